* gorlet_shield
.subckt gorlet_shield vcm vdiv vsh ib vdda vss

* divider, ten matched 300k segments each side
xru1 vcm nu1 vss rhigh w=0.5u l=92.5u b=0
xru2 nu1 nu2 vss rhigh w=0.5u l=92.5u b=0
xru3 nu2 nu3 vss rhigh w=0.5u l=92.5u b=0
xru4 nu3 nu4 vss rhigh w=0.5u l=92.5u b=0
xru5 nu4 nu5 vss rhigh w=0.5u l=92.5u b=0
xru6 nu5 nu6 vss rhigh w=0.5u l=92.5u b=0
xru7 nu6 nu7 vss rhigh w=0.5u l=92.5u b=0
xru8 nu7 nu8 vss rhigh w=0.5u l=92.5u b=0
xru9 nu8 nu9 vss rhigh w=0.5u l=92.5u b=0
xru10 nu9 vdiv vss rhigh w=0.5u l=92.5u b=0
xrl1 vdiv nl1 vss rhigh w=0.5u l=92.5u b=0
xrl2 nl1 nl2 vss rhigh w=0.5u l=92.5u b=0
xrl3 nl2 nl3 vss rhigh w=0.5u l=92.5u b=0
xrl4 nl3 nl4 vss rhigh w=0.5u l=92.5u b=0
xrl5 nl4 nl5 vss rhigh w=0.5u l=92.5u b=0
xrl6 nl5 nl6 vss rhigh w=0.5u l=92.5u b=0
xrl7 nl6 nl7 vss rhigh w=0.5u l=92.5u b=0
xrl8 nl7 nl8 vss rhigh w=0.5u l=92.5u b=0
xrl9 nl8 nl9 vss rhigh w=0.5u l=92.5u b=0
xrl10 nl9 vss vss rhigh w=0.5u l=92.5u b=0

* bias diode and tail
xmb ib ib vdda vdda sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt tail ib vdda vdda sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pair, weak inversion
xm1 d1 vdiv tail tail sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm2 vsh vsh tail tail sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* load mirror
xm3 d1 d1 vss vss sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm4 vsh d1 vss vss sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

xwvdiv vdiv vss cparasitic c=5f
xwtail tail vss cparasitic c=5f
.ends gorlet_shield

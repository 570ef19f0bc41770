* gorlet_ladder
.subckt gorlet_ladder vcm vdiv l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19 l20 l21 l22 l23 l24 l25 l26 l27 l28 l29 l30 l31 ib vdda vss

* bias from the reference sink
xmib ib ib vdda vdda sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 100 nA reference
xmnb nb ib vdda vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 50 nA
xmnd nb nb vss vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* centring source into l31
xrtop vdda st vss rhigh w=1u l=300u $ degeneration, lowers the loop gain
xmtop l31 gp st st sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u $ wide, so gp sits near d2a at every corner
xrz gp gz vss rhigh w=0.5u l=600u $ zero for the ladder pole
xcgp gz vdda cap_cmim w=40u l=40u

* level string
xrl31 l31 l30 vss rhigh w=2.5u l=90u
xrl30 l30 l29 vss rhigh w=2.5u l=90u
xrl29 l29 l28 vss rhigh w=2.5u l=90u
xrl28 l28 l27 vss rhigh w=2.5u l=90u
xrl27 l27 l26 vss rhigh w=2.5u l=90u
xrl26 l26 l25 vss rhigh w=2.5u l=90u
xrl25 l25 l24 vss rhigh w=2.5u l=90u
xrl24 l24 l23 vss rhigh w=2.5u l=90u
xrl23 l23 l22 vss rhigh w=2.5u l=90u
xrl22 l22 l21 vss rhigh w=2.5u l=90u
xrl21 l21 l20 vss rhigh w=2.5u l=90u
xrl20 l20 l19 vss rhigh w=2.5u l=90u
xrl19 l19 l18 vss rhigh w=2.5u l=90u
xrl18 l18 l17 vss rhigh w=2.5u l=90u
xrl17 l17 l16 vss rhigh w=2.5u l=90u
xrl16 l16 l15 vss rhigh w=2.5u l=90u
xrl15 l15 l14 vss rhigh w=2.5u l=90u
xrl14 l14 l13 vss rhigh w=2.5u l=90u
xrl13 l13 l12 vss rhigh w=2.5u l=90u
xrl12 l12 l11 vss rhigh w=2.5u l=90u
xrl11 l11 l10 vss rhigh w=2.5u l=90u
xrl10 l10 l9 vss rhigh w=2.5u l=90u
xrl9 l9 l8 vss rhigh w=2.5u l=90u
xrl8 l8 l7 vss rhigh w=2.5u l=90u
xrl7 l7 l6 vss rhigh w=2.5u l=90u
xrl6 l6 l5 vss rhigh w=2.5u l=90u
xrl5 l5 l4 vss rhigh w=2.5u l=90u
xrl4 l4 l3 vss rhigh w=2.5u l=90u
xrl3 l3 l2 vss rhigh w=2.5u l=90u
xrl2 l2 l1 vss rhigh w=2.5u l=90u
xrl1 l1 l0 vss rhigh w=2.5u l=90u

* The replica current flows through the string too, so the string and the replica carry
* one current with no mirror between them.
xmgap l0 gn vr vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sets the string current
xcgn gn vss cap_cmim w=40u l=40u

* replica of twenty segments
xrr20 vr r19 vss rhigh w=2.5u l=90u
xrr19 r19 r18 vss rhigh w=2.5u l=90u
xrr18 r18 r17 vss rhigh w=2.5u l=90u
xrr17 r17 r16 vss rhigh w=2.5u l=90u
xrr16 r16 r15 vss rhigh w=2.5u l=90u
xrr15 r15 r14 vss rhigh w=2.5u l=90u
xrr14 r14 r13 vss rhigh w=2.5u l=90u
xrr13 r13 r12 vss rhigh w=2.5u l=90u
xrr12 r12 r11 vss rhigh w=2.5u l=90u
xrr11 r11 r10 vss rhigh w=2.5u l=90u
xrr10 r10 r9 vss rhigh w=2.5u l=90u
xrr9 r9 r8 vss rhigh w=2.5u l=90u
xrr8 r8 r7 vss rhigh w=2.5u l=90u
xrr7 r7 r6 vss rhigh w=2.5u l=90u
xrr6 r6 r5 vss rhigh w=2.5u l=90u
xrr5 r5 r4 vss rhigh w=2.5u l=90u
xrr4 r4 r3 vss rhigh w=2.5u l=90u
xrr3 r3 r2 vss rhigh w=2.5u l=90u
xrr2 r2 r1 vss rhigh w=2.5u l=90u
xrr1 r1 vss vss rhigh w=2.5u l=90u

* replica amplifier, cascoded from vcm to hold its pair drains equal
xm1a c1a vdiv s1 vss sg13_lv_nmos w=40u l=8u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u $ large, its offset reaches l0 times 0.8
xm1b c1b vr s1 vss sg13_lv_nmos w=40u l=8u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u
xm1e d1a vcm c1a vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm1f gn vcm c1b vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm1c d1a d1a vdda vdda sg13_lv_pmos w=2u l=40u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm1d gn d1a vdda vdda sg13_lv_pmos w=2u l=40u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm1t s1 nb vss vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* centring amplifier
* Each input is a self-cascode, because a lone NMOS has a gain of only about 25 at 70 C and L16
* would follow the few tens of mV between d2a and gp.
xm2a d2a l16 c2a vss sg13_lv_nmos w=16u l=8u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u
xm2a2 c2a l16 s2 vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ narrow, lowers s2
xm2b gp vcm c2b vss sg13_lv_nmos w=16u l=8u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u
xm2b2 c2b vcm s2 vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2c d2a d2a vdda vdda sg13_lv_pmos w=2u l=40u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2d gp d2a vdda vdda sg13_lv_pmos w=2u l=40u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2t s2 nb vss vss sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads
xwvr vr vss cparasitic c=5f
xwl0 l0 vss cparasitic c=5f
xwl16 l16 vss cparasitic c=5f
xwl31 l31 vss cparasitic c=5f
xwgp gp vss cparasitic c=5f
xwgn gn vss cparasitic c=5f
.ends gorlet_ladder

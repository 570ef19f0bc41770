* gorlet_bias
.subckt gorlet_bias ibias ib_ia ib_pga ib_sh ib_lad vdda vss

* stacked reference diodes
xmcr ibias ibias nref vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ cascode diode, sets the output drain voltage
xmr nref nref vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long channel for matching

* ia reference
xmia dia nref vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcia ib_ia ibias dia vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pga reference
xmpga dpga nref vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcpga ib_pga ibias dpga vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* shield reference
xmsh dsh nref vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcsh ib_sh ibias dsh vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ladder reference
xmlad dlad nref vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmclad ib_lad ibias dlad vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

xwibias ibias vss cparasitic c=5f
xwnref nref vss cparasitic c=5f
.ends gorlet_bias

* gorlet_cmp
.subckt gorlet_cmp vin vth vcal cal trim0 trim1 trim2 trim3 out outb vdda vss

* local inverters
xmcalp calb cal vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcaln calb cal vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmtp0 trimb0 trim0 vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmtn0 trimb0 trim0 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmtp1 trimb1 trim1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmtn1 trimb1 trim1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmtp2 trimb2 trim2 vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmtn2 trimb2 trim2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmtp3 trimb3 trim3 vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmtn3 trimb3 trim3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* input select
xmsin vin calb gin vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsip vin cal gin vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmscn vcal cal gin vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmscp vcal calb gin vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* reference current
* Two followers at one current density hold vref at vcal, so the current in rref is vcm / rref
* and the trim step is vcm times rs / rref at every corner and temperature.
xmra1 pbias gref vref vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmra2 pbias gref vref vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmra3 pbias gref vref vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrb gref gref vcal vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmst pbias vcal vref vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ start-up, off once vref reaches vcal
xrref1 vref ref1 vss rhigh w=0.5u l=423u
xrref2 ref1 ref2 vss rhigh w=0.5u l=423u
xrref3 ref2 ref3 vss rhigh w=0.5u l=423u
xrref4 ref3 ref4 vss rhigh w=0.5u l=423u
xrref5 ref4 ref5 vss rhigh w=0.5u l=423u
xrref6 ref5 ref6 vss rhigh w=0.5u l=423u
xrref7 ref6 ref7 vss rhigh w=0.5u l=423u
xrref8 ref7 vss vss rhigh w=0.5u l=423u
xmpr1 pbias pbias vdda vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpr2 pbias pbias vdda vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpr3 pbias pbias vdda vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpr4 pbias pbias vdda vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpr5 pbias pbias vdda vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpr6 pbias pbias vdda vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpr7 pbias pbias vdda vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpr8 pbias pbias vdda vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpr9 pbias pbias vdda vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpr10 pbias pbias vdda vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpr11 pbias pbias vdda vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpr12 pbias pbias vdda vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpg1 gref pbias vdda vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpg2 gref pbias vdda vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpg3 gref pbias vdda vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpg4 gref pbias vdda vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpn1 nbias pbias vdda vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpn2 nbias pbias vdda vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpn3 nbias pbias vdda vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpn4 nbias pbias vdda vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpn5 nbias pbias vdda vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpn6 nbias pbias vdda vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpn7 nbias pbias vdda vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpn8 nbias pbias vdda vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnr1 nbias nbias vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnr2 nbias nbias vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnc vcal nbias vss vss sg13_lv_nmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ takes back the follower current, so no net current enters vcal

* input pair
* The trim current flows in the source resistors, so a step is a unit current times rs and
* does not follow the pair's gm.
xm1 vb gin s1 vss sg13_lv_nmos w=16u l=2u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u $ offset sigma about 1 mV
xm2 o1 vth s2 vss sg13_lv_nmos w=16u l=2u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u
xrs1 s1 tail vss rhigh w=0.5u l=88u
xrs2 s2 tail vss rhigh w=0.5u l=88u
xmt1 tail nbias vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt2 tail nbias vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt3 tail nbias vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt4 tail nbias vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt5 tail nbias vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt6 tail nbias vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt7 tail nbias vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt8 tail nbias vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt9 tail nbias vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt10 tail nbias vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt11 tail nbias vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt12 tail nbias vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt13 tail nbias vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt14 tail nbias vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt15 tail nbias vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt16 tail nbias vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* mirror load
xm3 vb vb vdda vdda sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm4 o1 vb vdda vdda sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmcl vdda vb o1 vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clamp, shortens the recovery of o1 at L0

* trim units
* A set bit steers its units to the threshold side and lowers the threshold, so code k adds
* (k - 7.5) steps. The switches are PMOS, because the source nodes follow the tap between 0.15
* and 0.65 V and an NMOS switch stops conducting near the top of that range at ss.
xmu0a dac0 pbias vdda vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsa0 s1 trim0 dac0 vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsb0 s2 trimb0 dac0 vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmu1a dac1 pbias vdda vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu1b dac1 pbias vdda vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsa1 s1 trim1 dac1 vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsb1 s2 trimb1 dac1 vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmu2a dac2 pbias vdda vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu2b dac2 pbias vdda vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu2c dac2 pbias vdda vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu2d dac2 pbias vdda vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsa2 s1 trim2 dac2 vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsb2 s2 trimb2 dac2 vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmu3a dac3 pbias vdda vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu3b dac3 pbias vdda vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu3c dac3 pbias vdda vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu3d dac3 pbias vdda vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu3e dac3 pbias vdda vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu3f dac3 pbias vdda vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu3g dac3 pbias vdda vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu3h dac3 pbias vdda vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsa3 s1 trim3 dac3 vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsb3 s2 trimb3 dac3 vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* half step in cal
xmuh dachalf pbias vdda vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsbh s2 calb dachalf vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsth tail cal dachalf vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* gain stage
xm8 o2 o1 vdda vdda sg13_lv_pmos w=0.4u l=1u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ short, keeps o1 light
xm9 o2 nb vss vss sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* sink reference copied from the load
xm6 nb vb vdda vdda sg13_lv_pmos w=0.4u l=1u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xm7 nb nb vss vss sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output inverters
xmip out o2 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmin out o2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmbp outb out vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmbn outb out vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire loads
xwgin gin vss cparasitic c=5f
xwo1 o1 vss cparasitic c=5f
xwvb vb vss cparasitic c=5f
xwtail tail vss cparasitic c=5f
xws1 s1 vss cparasitic c=5f
xws2 s2 vss cparasitic c=5f
xwvref vref vss cparasitic c=5f
xwgref gref vss cparasitic c=5f
xwpbias pbias vss cparasitic c=5f
xwnbias nbias vss cparasitic c=5f
.ends gorlet_cmp

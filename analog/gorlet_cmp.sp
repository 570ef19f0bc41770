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

* input pair
xm1 vb gin tail vss sg13_lv_nmos w=16u l=2u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u $ offset sigma about 1 mV
xm2 o1 vth tail vss sg13_lv_nmos w=16u l=2u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u
* The tail takes its gate from the load diode, so the stage biases itself and needs
* no start-up branch.
xm5 tail vb vss vss sg13_lv_nmos w=0.3u l=60u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, sets about 0.2 uA at tt

* mirror load
xm3 vb vb vdda vdda sg13_lv_pmos w=7.5u l=8u ng=15 as=1.36p ad=1.36p ps=13.44u pd=13.44u $ 15 units
xm4 o1 vb vdda vdda sg13_lv_pmos w=7.5u l=8u ng=15 as=1.36p ad=1.36p ps=13.44u pd=13.44u

* trim legs
* Code k puts k units on the output side and 15 - k on the diode side, so the ratio
* steps evenly about code 7.5.
xmso0 so0 trimb0 vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmlo0 o1 vb so0 vdda sg13_lv_pmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsd0 sd0 trim0 vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmld0 vb vb sd0 vdda sg13_lv_pmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmso1 so1 trimb1 vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlo1 o1 vb so1 vdda sg13_lv_pmos w=0.5u l=8u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsd1 sd1 trim1 vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmld1 vb vb sd1 vdda sg13_lv_pmos w=0.5u l=8u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmso2 so2 trimb2 vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmlo2 o1 vb so2 vdda sg13_lv_pmos w=0.5u l=8u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsd2 sd2 trim2 vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmld2 vb vb sd2 vdda sg13_lv_pmos w=0.5u l=8u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmso3 so3 trimb3 vdda vdda sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmlo3 o1 vb so3 vdda sg13_lv_pmos w=0.5u l=8u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsd3 sd3 trim3 vdda vdda sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmld3 vb vb sd3 vdda sg13_lv_pmos w=0.5u l=8u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* half step in cal
xmsoh soh calb vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmloh o1 vb soh vdda sg13_lv_pmos w=0.5u l=16u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half a unit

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
.ends gorlet_cmp

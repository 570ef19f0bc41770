gorlet loop stability of the ia, the pga and the shield follower

* pga state and the stimulus of each run, set by the control section
.param pga_reset=1 minimum_gain=1
.param shield_stimulus=0 pga_stimulus=0

* ia state and its double injection at the ota outputs, set by the control section
.param ia_reset=1 ia_mode=1 ia_probe=0 ia_current=0

* each operating point goes straight to gmin stepping, as in the other small-signal benches
.options noopiter

* references and supply
vdda vdda 0 {vdd}
vvcm vcm_source 0 {vcm}
rvcm vcm_source vcm 2k
iibias vdda ibias {ibias}

* the body is held at ac ground, so the shield drives the whole 10 nF electrode load
vbody body 0 {vcm/2}
rer vsh body 1meg
cer vsh body 10n

* electrodes with 300 mV offset, a test signal on each in turn
vhcp hcp body dc 0.15
rep hcp inp 1meg
cep hcp inp 10n
vhcn hcn body dc -0.15
ren hcn inn 1meg
cen hcn inn 10n

* logic pins through 1k
* The ia stays in reset in every run because its operating point does not converge
* with R1 alone. The pga reset and the gain code are driven on their own.
via_reset ia_reset_source 0 {vdd*ia_reset}
ria_reset ia_reset_source ia_reset 1k
vpga_reset pga_reset_source 0 {vdd*pga_reset}
rpga_reset pga_reset_source pga_reset 1k
vgain0 gain0_source 0 {vdd*(1-minimum_gain)}
rgain0 gain0_source gain0 1k
rgain1 gain1 0 1k
rgain2 gain2 0 1k
vgain3 gain3_source 0 {vdd*minimum_gain}
rgain3 gain3_source gain3 1k

* comparator pins: mid trim, cal off, pointer at 16
rth0 th0 0 1k
rth1 th1 0 1k
rth2 th2 0 1k
rth3 vdda th3 1k
rtl0 tl0 0 1k
rtl1 tl1 0 1k
rtl2 tl2 0 1k
rtl3 vdda tl3 1k
rcal cal 0 1k
rch0 vdda ch0 1k
rch1 ch1 0 1k
rch2 ch2 0 1k
rch3 ch3 0 1k
rch4 vdda ch4 1k
rcl0 vdda cl0 1k
rcl1 vdda cl1 1k
rcl2 vdda cl2 1k
rcl3 vdda cl3 1k
rcl4 cl4 0 1k

* the blocks of gorlet_afe, with the two reset pins apart
xbias ibias ib_ia ib_pga ib_sh ib_lad vdda 0 gorlet_bias
xshield vcm vdiv vsh ib_sh vdda 0 gorlet_shield
xia inp inn vsh iap ian iap_sense ian_sense ia_reset ib_ia vdda 0 gorlet_ia

* loop-gain probes between each ota output and its feedback network, 0 V at dc; gorlet_afe
* joins these pins directly
vlgp iap iap_sense dc 0 ac {abs(ia_probe)} {90-90*sgn(ia_probe)}
vlgn ian ian_sense dc 0 ac {abs(ia_mode*ia_probe)} {90-90*sgn(ia_mode*ia_probe)}
xpga iap ian vcm va gain0 gain1 gain2 gain3 pga_reset ib_pga vdda 0 gorlet_pga
xladder vcm vdiv l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15
+ l16 l17 l18 l19 l20 l21 l22 l23 l24 l25 l26 l27 l28 l29 l30 l31 ib_lad vdda 0 gorlet_ladder
xtapsel l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15
+ l16 l17 l18 l19 l20 l21 l22 l23 l24 l25 l26 l27 l28 l29 l30 l31
+ ch0 ch1 ch2 ch3 ch4 cl0 cl1 cl2 cl3 cl4 thi tlo vdda 0 gorlet_tapsel
xcmphi va thi vcm cal th0 th1 th2 th3 cmp_hi cmp_hi_b vdda 0 gorlet_cmp
xcmplo va tlo vcm cal tl0 tl1 tl2 tl3 cmp_lo_b cmp_lo vdda 0 gorlet_cmp

* wire loads as in gorlet_afe
xwva va 0 cparasitic c=40f
xwthi thi 0 cparasitic c=20f
xwtlo tlo 0 cparasitic c=20f
xwiap iap 0 cparasitic c=15f
xwian ian 0 cparasitic c=15f
xwvsh vsh 0 cparasitic c=30f
xwvdiv vdiv 0 cparasitic c=10f

* test currents into the non-inverting inputs of the shield and the pga
ishield 0 vdiv dc 0 ac {shield_stimulus}
ipga 0 xpga.xp dc 0 ac {pga_stimulus}

* current injections at the ia's loop-gain probes (the ota side of each probe is iap or ian)
iinjp 0 iap_sense dc 0 ac {ia_current}
iinjn 0 ian_sense dc 0 ac {ia_current} {90-90*ia_mode}

* The ia's loop gain comes from double injection at the probe between each ota output and its
* feedback network: T = (Tv Ti - 1)/(Tv + Ti + 2), with Tv from a voltage at the probe and Ti
* from a current beside it. Both otas are injected at once, in phase for the common-mode loop
* and in antiphase for the differential one. The pga and the shield are driven at their
* non-inverting inputs in closed loop, and read as T = v(inverting)/(v(non-inverting) -
* v(inverting)), which holds for an amplifier whose inverting input is reached only through
* its feedback network. The pga stays in reset while the ia is measured; its input capacitors
* load the ia alike in both states.
.control
define margin(loop) 180 + 180/pi*cph(loop)

* ia in reset and with reset open, common-mode and differential, each ota; these are the
* first eight analyses, so each voltage run is plot ac1, ac3, ac5 or ac7; the phase is taken
* relative to its value at 10 Hz, where the loop gain is real and positive
* ia reset common
alterparam ia_reset = 1
alterparam ia_mode = 1
alterparam ia_probe = 1
alterparam ia_current = 0
reset
ac dec 40 10 100meg
let voltage_p = -v(iap)/v(iap_sense)
let voltage_n = -v(ian)/v(ian_sense)
alterparam ia_probe = 0
alterparam ia_current = 1
reset
ac dec 40 10 100meg
let current_p = i(vlgp)/(1 + i(vlgp))
let current_n = i(vlgn)/(1 + i(vlgn))
let loop_p = (ac1.voltage_p*current_p - 1)/(ac1.voltage_p + current_p + 2)
let loop_n = (ac1.voltage_n*current_n - 1)/(ac1.voltage_n + current_n + 2)
let magnitude_p = vdb(loop_p)
let magnitude_n = vdb(loop_n)
let phase_p = 180/pi*cph(loop_p)
let phase_n = 180/pi*cph(loop_n)
let curve_p = 180 + phase_p - 360*floor(phase_p[0]/360 + 0.5)
let curve_n = 180 + phase_n - 360*floor(phase_n[0]/360 + 0.5)
meas ac unity_reset_common_p when magnitude_p=0 fall=1 > /dev/null
meas ac margin_reset_common_p find curve_p at=unity_reset_common_p > /dev/null
meas ac unity_reset_common_n when magnitude_n=0 fall=1 > /dev/null
meas ac margin_reset_common_n find curve_n at=unity_reset_common_n > /dev/null
echo "ia reset common: $&margin_reset_common_p deg at $&unity_reset_common_p Hz (p), $&margin_reset_common_n deg at $&unity_reset_common_n Hz (n)"
set pm_reset_common_p = "$&margin_reset_common_p"
set pm_reset_common_n = "$&margin_reset_common_n"

* ia reset differential
alterparam ia_reset = 1
alterparam ia_mode = -1
alterparam ia_probe = 1
alterparam ia_current = 0
reset
ac dec 40 10 100meg
let voltage_p = -v(iap)/v(iap_sense)
let voltage_n = -v(ian)/v(ian_sense)
alterparam ia_probe = 0
alterparam ia_current = 1
reset
ac dec 40 10 100meg
let current_p = i(vlgp)/(1 + i(vlgp))
let current_n = i(vlgn)/(-1 + i(vlgn))
let loop_p = (ac3.voltage_p*current_p - 1)/(ac3.voltage_p + current_p + 2)
let loop_n = (ac3.voltage_n*current_n - 1)/(ac3.voltage_n + current_n + 2)
let magnitude_p = vdb(loop_p)
let magnitude_n = vdb(loop_n)
let phase_p = 180/pi*cph(loop_p)
let phase_n = 180/pi*cph(loop_n)
let curve_p = 180 + phase_p - 360*floor(phase_p[0]/360 + 0.5)
let curve_n = 180 + phase_n - 360*floor(phase_n[0]/360 + 0.5)
meas ac unity_reset_differential_p when magnitude_p=0 fall=1 > /dev/null
meas ac margin_reset_differential_p find curve_p at=unity_reset_differential_p > /dev/null
meas ac unity_reset_differential_n when magnitude_n=0 fall=1 > /dev/null
meas ac margin_reset_differential_n find curve_n at=unity_reset_differential_n > /dev/null
echo "ia reset differential: $&margin_reset_differential_p deg at $&unity_reset_differential_p Hz (p), $&margin_reset_differential_n deg at $&unity_reset_differential_n Hz (n)"
set pm_reset_differential_p = "$&margin_reset_differential_p"
set pm_reset_differential_n = "$&margin_reset_differential_n"

* ia open common
alterparam ia_reset = 0
alterparam ia_mode = 1
alterparam ia_probe = 1
alterparam ia_current = 0
reset
ac dec 40 10 100meg
let voltage_p = -v(iap)/v(iap_sense)
let voltage_n = -v(ian)/v(ian_sense)
alterparam ia_probe = 0
alterparam ia_current = 1
reset
ac dec 40 10 100meg
let current_p = i(vlgp)/(1 + i(vlgp))
let current_n = i(vlgn)/(1 + i(vlgn))
let loop_p = (ac5.voltage_p*current_p - 1)/(ac5.voltage_p + current_p + 2)
let loop_n = (ac5.voltage_n*current_n - 1)/(ac5.voltage_n + current_n + 2)
let magnitude_p = vdb(loop_p)
let magnitude_n = vdb(loop_n)
let phase_p = 180/pi*cph(loop_p)
let phase_n = 180/pi*cph(loop_n)
let curve_p = 180 + phase_p - 360*floor(phase_p[0]/360 + 0.5)
let curve_n = 180 + phase_n - 360*floor(phase_n[0]/360 + 0.5)
meas ac unity_open_common_p when magnitude_p=0 fall=1 > /dev/null
meas ac margin_open_common_p find curve_p at=unity_open_common_p > /dev/null
meas ac unity_open_common_n when magnitude_n=0 fall=1 > /dev/null
meas ac margin_open_common_n find curve_n at=unity_open_common_n > /dev/null
echo "ia open common: $&margin_open_common_p deg at $&unity_open_common_p Hz (p), $&margin_open_common_n deg at $&unity_open_common_n Hz (n)"
set pm_open_common_p = "$&margin_open_common_p"
set pm_open_common_n = "$&margin_open_common_n"

* ia open differential
alterparam ia_reset = 0
alterparam ia_mode = -1
alterparam ia_probe = 1
alterparam ia_current = 0
reset
ac dec 40 10 100meg
let voltage_p = -v(iap)/v(iap_sense)
let voltage_n = -v(ian)/v(ian_sense)
alterparam ia_probe = 0
alterparam ia_current = 1
reset
ac dec 40 10 100meg
let current_p = i(vlgp)/(1 + i(vlgp))
let current_n = i(vlgn)/(-1 + i(vlgn))
let loop_p = (ac7.voltage_p*current_p - 1)/(ac7.voltage_p + current_p + 2)
let loop_n = (ac7.voltage_n*current_n - 1)/(ac7.voltage_n + current_n + 2)
let magnitude_p = vdb(loop_p)
let magnitude_n = vdb(loop_n)
let phase_p = 180/pi*cph(loop_p)
let phase_n = 180/pi*cph(loop_n)
let curve_p = 180 + phase_p - 360*floor(phase_p[0]/360 + 0.5)
let curve_n = 180 + phase_n - 360*floor(phase_n[0]/360 + 0.5)
meas ac unity_open_differential_p when magnitude_p=0 fall=1 > /dev/null
meas ac margin_open_differential_p find curve_p at=unity_open_differential_p > /dev/null
meas ac unity_open_differential_n when magnitude_n=0 fall=1 > /dev/null
meas ac margin_open_differential_n find curve_n at=unity_open_differential_n > /dev/null
echo "ia open differential: $&margin_open_differential_p deg at $&unity_open_differential_p Hz (p), $&margin_open_differential_n deg at $&unity_open_differential_n Hz (n)"
set pm_open_differential_p = "$&margin_open_differential_p"
set pm_open_differential_n = "$&margin_open_differential_n"
let worst_ia = min(min($pm_reset_common_p, $pm_reset_common_n), min($pm_reset_differential_p, $pm_reset_differential_n))
let worst_ia = min(worst_ia, min(min($pm_open_common_p, $pm_open_common_n), min($pm_open_differential_p, $pm_open_differential_n)))
set pm_ia = "$&worst_ia"

alterparam ia_reset = 1
alterparam ia_probe = 0
alterparam ia_current = 0
alterparam shield_stimulus = 1
reset
ac dec 50 1 100meg
let loop_shield = v(vsh)/(v(vdiv) - v(vsh))
let magnitude_shield = vdb(loop_shield)
let curve_shield = margin(loop_shield)
meas ac unity_shield when magnitude_shield=0 fall=1 > /dev/null
meas ac margin_shield find curve_shield at=unity_shield > /dev/null
set pm_shield = "$&margin_shield"

* pga in reset at the gain 1.5 code, in reset at the gain 12 code, then amplifying at 1.5
alterparam shield_stimulus = 0
alterparam pga_stimulus = 1
alterparam pga_reset = 1
alterparam minimum_gain = 1
reset
ac dec 50 1 100meg
let loop_reset_low_gain = v(xpga.xm)/(v(xpga.xp) - v(xpga.xm))
let magnitude_reset_low_gain = vdb(loop_reset_low_gain)
let curve_reset_low_gain = margin(loop_reset_low_gain)
meas ac unity_reset_low_gain when magnitude_reset_low_gain=0 fall=1 > /dev/null
meas ac margin_reset_low_gain find curve_reset_low_gain at=unity_reset_low_gain > /dev/null
set pm_reset_low_gain = "$&margin_reset_low_gain"

alterparam minimum_gain = 0
reset
ac dec 50 1 100meg
let loop_reset_high_gain = v(xpga.xm)/(v(xpga.xp) - v(xpga.xm))
let magnitude_reset_high_gain = vdb(loop_reset_high_gain)
let curve_reset_high_gain = margin(loop_reset_high_gain)
meas ac unity_reset_high_gain when magnitude_reset_high_gain=0 fall=1 > /dev/null
meas ac margin_reset_high_gain find curve_reset_high_gain at=unity_reset_high_gain > /dev/null
set pm_reset_high_gain = "$&margin_reset_high_gain"

alterparam pga_reset = 0
alterparam minimum_gain = 1
reset
ac dec 50 1 100meg
let loop_amplifying = v(xpga.xm)/(v(xpga.xp) - v(xpga.xm))
let magnitude_amplifying = vdb(loop_amplifying)
let curve_amplifying = margin(loop_amplifying)
meas ac unity_amplifying when magnitude_amplifying=0 fall=1 > /dev/null
meas ac margin_amplifying find curve_amplifying at=unity_amplifying > /dev/null
let worst_pga = min(min($pm_reset_low_gain, $pm_reset_high_gain), margin_amplifying)
set pm_pga = "$&worst_pga"

echo "pm_ia_deg = $pm_ia"
echo "pm_pga_deg = $pm_pga"
echo "pm_shield_deg = $pm_shield"
.endc
.end

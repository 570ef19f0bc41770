gorlet loop stability of the ia, the pga and the shield follower

* pga state and the stimulus of each run, set by the control section
.param pga_reset=1 minimum_gain=1
.param positive_stimulus=0 negative_stimulus=0 shield_stimulus=0 pga_stimulus=0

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
vhcp hcp body dc 0.15 ac {positive_stimulus}
rep hcp inp 1meg
cep hcp inp 10n
vhcn hcn body dc -0.15 ac {negative_stimulus}
ren hcn inn 1meg
cen hcn inn 10n

* logic pins through 1k
* The ia stays in reset in every run because its operating point does not converge
* with R1 alone. The pga reset and the gain code are driven on their own.
ria_reset vdda ia_reset 1k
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
xia inp inn vsh iap ian ia_reset ib_ia vdda 0 gorlet_ia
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

* dc holds
* The pga inputs and the mid nodes of each r1 are defined only by femtoamperes through
* pseudo-resistors, and the operating point then fails for some runs. Each is tied at dc
* to the node where the reset switches leave it, by an inductor whose reactance at 1 Hz
* is far above the pseudo-resistors.
lhold_xm va xpga.xm 1e15
lhold_xp vcm xpga.xp 1e15
lhold_p0 iap xia.r1mp0 1e15
lhold_p1 iap xia.r1p1 1e15
lhold_p2 iap xia.r1mp1 1e15
lhold_n0 ian xia.r1mn0 1e15
lhold_n1 ian xia.r1n1 1e15
lhold_n2 ian xia.r1mn1 1e15

* Each feedback loop closes inside its block, so no series probe can be placed from here.
* Each amplifier is driven at its non-inverting input in closed loop, and the loop gain
* is T = v(inverting)/(v(non-inverting) - v(inverting)). This holds for a differential
* amplifier whose inverting input is reached only through the feedback network. It reads
* the pga and the shield within a degree of a series break. It reads the ia about 10 degrees
* high, because its input pair couples the test signal into the feedback node through the
* common source.
.control
define margin(loop) 180 + 180/pi*cph(loop)

* ia amplifier p, ia amplifier n, then the shield
alterparam positive_stimulus = 1
reset
ac dec 50 1 100meg
let loop_p = v(xia.fbp)/(v(inp) - v(xia.fbp))
let magnitude_p = vdb(loop_p)
let curve_p = margin(loop_p)
meas ac unity_p when magnitude_p=0 fall=1 > /dev/null
meas ac margin_p find curve_p at=unity_p > /dev/null
set pm_ia = "$&margin_p"

alterparam positive_stimulus = 0
alterparam negative_stimulus = 1
reset
ac dec 50 1 100meg
let loop_n = v(xia.fbn)/(v(inn) - v(xia.fbn))
let magnitude_n = vdb(loop_n)
let curve_n = margin(loop_n)
meas ac unity_n when magnitude_n=0 fall=1 > /dev/null
meas ac margin_n find curve_n at=unity_n > /dev/null
let worst = min($pm_ia, margin_n)
set pm_ia = "$&worst"

alterparam negative_stimulus = 0
alterparam shield_stimulus = 1
reset
ac dec 50 1 100meg
let loop_shield = v(vsh)/(v(vdiv) - v(vsh))
let magnitude_shield = vdb(loop_shield)
let curve_shield = margin(loop_shield)
meas ac unity_shield when magnitude_shield=0 fall=1 > /dev/null
meas ac margin_shield find curve_shield at=unity_shield > /dev/null
set pm_shield = "$&margin_shield"

* pga in reset at the gain 1.5 code (3), in reset at the gain 12 code (2), amplifying at 1.5 (1)
alterparam shield_stimulus = 0
alterparam pga_stimulus = 1
set pm_pga = 360
foreach state 3 2 1
  let reset_state = floor($state/2)
  let minimum_gain_state = $state - 2*reset_state
  alterparam pga_reset = $&reset_state
  alterparam minimum_gain = $&minimum_gain_state
  reset
  ac dec 50 1 100meg
  let loop_pga = v(xpga.xm)/(v(xpga.xp) - v(xpga.xm))
  let magnitude_pga = vdb(loop_pga)
  let curve_pga = margin(loop_pga)
  meas ac unity_pga when magnitude_pga=0 fall=1 > /dev/null
  meas ac margin_pga find curve_pga at=unity_pga > /dev/null
  let worst = min($pm_pga, margin_pga)
  set pm_pga = "$&worst"
end

echo "pm_ia_deg = $pm_ia"
echo "pm_pga_deg = $pm_pga"
echo "pm_shield_deg = $pm_shield"
.endc
.end

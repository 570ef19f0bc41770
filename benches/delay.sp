Gorlet comparator delay at 5 mV overdrive with the threshold at L0 and at L31
.param vsupply={vdd - 0.025} vsupply_start={vdd - 0.025} vsupply_ramp=1n
.include $ROOT/benches/trim/circuit.sp
.options method=gear reltol=1e-4

* flip points found by the first run, about which the second run steps va
.param hi0=0.36 lo0=0.36 hi31=0.825 lo31=0.825
.param od=5m settle=150u ramp=1m seg=1.2m step=20u

* codes at L0 until seg, then L31; mid trim, cal off
vcal cal_pin 0 0
vth0 trim_hi0_pin 0 0
vth1 trim_hi1_pin 0 0
vth2 trim_hi2_pin 0 0
vth3 trim_hi3_pin 0 {vsupply}
vtl0 trim_lo0_pin 0 0
vtl1 trim_lo1_pin 0 0
vtl2 trim_lo2_pin 0 0
vtl3 trim_lo3_pin 0 {vsupply}
vcode code_source 0 pwl(0 0 {seg} 0 {seg + 5n} {vsupply})
rch0 code_source code_hi0_pin 1k
rch1 code_source code_hi1_pin 1k
rch2 code_source code_hi2_pin 1k
rch3 code_source code_hi3_pin 1k
rch4 code_source code_hi4_pin 1k
rcl0 code_source code_lo0_pin 1k
rcl1 code_source code_lo1_pin 1k
rcl2 code_source code_lo2_pin 1k
rcl3 code_source code_lo3_pin 1k
rcl4 code_source code_lo4_pin 1k

* first run: a slow ramp through each level
vramp ramp 0 pwl(0 0.33 {settle} 0.33 {settle + ramp} 0.39 {seg} 0.39 {seg + 1u} 0.795
+ {seg + settle} 0.795 {seg + settle + ramp} 0.855)

* second run: steps of 5 mV overdrive about each flip point, each held for one step time
vsteps steps 0 pwl(0 {hi0 - 4*od}
+ {settle} {hi0 - 4*od} {settle + 5n} {hi0 + od} {settle + step} {hi0 + od} {settle + step + 5n} {hi0 - od}
+ {settle + 2*step} {hi0 - od} {settle + 2*step + 5n} {lo0 + 4*od}
+ {settle + 3*step} {lo0 + 4*od} {settle + 3*step + 5n} {lo0 - od} {settle + 4*step} {lo0 - od} {settle + 4*step + 5n} {lo0 + od}
+ {seg} {lo0 + od} {seg + 5n} {hi31 - 4*od}
+ {seg + settle} {hi31 - 4*od} {seg + settle + 5n} {hi31 + od} {seg + settle + step} {hi31 + od} {seg + settle + step + 5n} {hi31 - od}
+ {seg + settle + 2*step} {hi31 - od} {seg + settle + 2*step + 5n} {lo31 + 4*od}
+ {seg + settle + 3*step} {lo31 + 4*od} {seg + settle + 3*step + 5n} {lo31 - od} {seg + settle + 4*step} {lo31 - od} {seg + settle + 4*step + 5n} {lo31 + od})

.param first=1
bsel va_source 0 v = first ? v(ramp) : v(steps)
xwhalf half 0 cparasitic c=1f
bhalf half 0 v = v(vdda) / 2

.save v(va) v(cmp_hi) v(cmp_lo) v(half)

* helper measures go to /dev/null, so that the log holds the two delays alone
.control
tran 0.5u 2.4m 0 2u
meas tran hi0 find v(va) when v(cmp_hi)=v(half) rise=1 from=150u to=1.15m > /dev/null
meas tran lo0 find v(va) when v(cmp_lo)=v(half) fall=1 from=150u to=1.15m > /dev/null
meas tran hi31 find v(va) when v(cmp_hi)=v(half) rise=1 from=1.35m to=2.35m > /dev/null
meas tran lo31 find v(va) when v(cmp_lo)=v(half) fall=1 from=1.35m to=2.35m > /dev/null
alterparam hi0 = $&hi0
alterparam lo0 = $&lo0
alterparam hi31 = $&hi31
alterparam lo31 = $&lo31
alterparam first = 0

* the second run moves to L31 as soon as the steps at L0 are done
alterparam seg = 300u
reset
tran 10n 0.55m 0 0.5u
meas tran hr0 when v(cmp_hi)=v(half) rise=1 from=150u to=170u > /dev/null
meas tran hf0 when v(cmp_hi)=v(half) fall=1 from=170u to=190u > /dev/null
meas tran lr0 when v(cmp_lo)=v(half) rise=1 from=210u to=230u > /dev/null
meas tran lf0 when v(cmp_lo)=v(half) fall=1 from=230u to=250u > /dev/null
meas tran hr31 when v(cmp_hi)=v(half) rise=1 from=450u to=470u > /dev/null
meas tran hf31 when v(cmp_hi)=v(half) fall=1 from=470u to=490u > /dev/null
meas tran lr31 when v(cmp_lo)=v(half) rise=1 from=510u to=530u > /dev/null
meas tran lf31 when v(cmp_lo)=v(half) fall=1 from=530u to=550u > /dev/null
let d0 = vector(4)
let d0[0] = hr0 - 150u
let d0[1] = hf0 - 170u
let d0[2] = lr0 - 210u
let d0[3] = lf0 - 230u
let d31 = vector(4)
let d31[0] = hr31 - 450u
let d31[1] = hf31 - 470u
let d31[2] = lr31 - 510u
let d31[3] = lf31 - 530u
let tpd_l0 = vecmax(d0) * 1e6
let tpd_l31 = vecmax(d31) * 1e6
echo "tpd_l0_us = $&tpd_l0"
echo "tpd_l31_us = $&tpd_l31"
.endc
.end

Gorlet comparator start-up from a supply ramp
* supply ramp in 10 us
.param vsupply={vdd} vsupply_start=0 vsupply_ramp=10u
.include $ROOT/benches/trim/circuit.sp
.options method=gear reltol=1e-4

* both thresholds at L16 and va 5 mV above it, mid trim, cal off
vcmp_va va_source 0 {vcm + 5m}
vcmp_cal cal_pin 0 0
vcmp_th0 trim_hi0_pin 0 0
vcmp_th1 trim_hi1_pin 0 0
vcmp_th2 trim_hi2_pin 0 0
vcmp_th3 trim_hi3_pin 0 {vdd}
vcmp_tl0 trim_lo0_pin 0 0
vcmp_tl1 trim_lo1_pin 0 0
vcmp_tl2 trim_lo2_pin 0 0
vcmp_tl3 trim_lo3_pin 0 {vdd}
vcmp_low code_low 0 0
vcmp_high code_high 0 {vdd}
rcmp_ch0 code_low code_hi0_pin 1k
rcmp_ch1 code_low code_hi1_pin 1k
rcmp_ch2 code_low code_hi2_pin 1k
rcmp_ch3 code_low code_hi3_pin 1k
rcmp_ch4 code_high code_hi4_pin 1k
rcmp_cl0 code_low code_lo0_pin 1k
rcmp_cl1 code_low code_lo1_pin 1k
rcmp_cl2 code_low code_lo2_pin 1k
rcmp_cl3 code_low code_lo3_pin 1k
rcmp_cl4 code_high code_lo4_pin 1k

.save v(cmp_hi) v(cmp_lo) v(vdda)

.control
tran 0.1u 200u 0 0.5u
meas tran cmp_vfinal find v(vdda) at=200u
let cmp_high = 0.9 * cmp_vfinal
let cmp_low = 0.1 * cmp_vfinal
meas tran cmp_hi_end find v(cmp_hi) at=200u
meas tran cmp_lo_end find v(cmp_lo) at=200u
meas tran cmp_hi_last when v(cmp_hi)=$&cmp_high rise=last
meas tran cmp_lo_last when v(cmp_lo)=$&cmp_low fall=last
let settle = 1e6 * cmp_hi_last
if cmp_lo_last > cmp_hi_last
  let settle = 1e6 * cmp_lo_last
end
if cmp_hi_end < cmp_high
  let settle = 1e6
end
if cmp_lo_end > cmp_low
  let settle = 1e6
end
echo "settle_us = $&settle"
.endc
.end

Gorlet start-up of the self-biased comparators from a supply ramp
.options method=gear

* the threshold path of gorlet_afe with its references, supply ramped in 10 us
.param vsupply={vdd} vsupply_start=0 vsupply_ramp=10u
.include $ROOT/benches/trim/circuit.sp

* both thresholds at L16 and va 5 mV above it, mid trim, cal off
vva va_source 0 {vcm + 5m}
vcal cal_pin 0 0
vth0 trim_hi0_pin 0 0
vth1 trim_hi1_pin 0 0
vth2 trim_hi2_pin 0 0
vth3 trim_hi3_pin 0 {vdd}
vtl0 trim_lo0_pin 0 0
vtl1 trim_lo1_pin 0 0
vtl2 trim_lo2_pin 0 0
vtl3 trim_lo3_pin 0 {vdd}
vcode_low code_low 0 0
vcode_high code_high 0 {vdd}
rch0 code_low code_hi0_pin 1k
rch1 code_low code_hi1_pin 1k
rch2 code_low code_hi2_pin 1k
rch3 code_low code_hi3_pin 1k
rch4 code_high code_hi4_pin 1k
rcl0 code_low code_lo0_pin 1k
rcl1 code_low code_lo1_pin 1k
rcl2 code_low code_lo2_pin 1k
rcl3 code_low code_lo3_pin 1k
rcl4 code_high code_lo4_pin 1k

.save v(vdda) v(cmp_hi) v(cmp_lo)

* Helper measures go to /dev/null, so that the log holds the figure alone. Comparators that
* have not settled by the end, four times the limit, print no figure. The step stays at most
* 0.1 us: with 0.5 us the ss power-up stopped with a time step too small at 3.6 us, with the
* supply near 0.4 V.
.control
tran 0.1u 200u
let stop_time = time[length(time) - 1]
if stop_time < 200u
  echo "transient stopped at $&stop_time s"
else
  meas tran supply_end find v(vdda) at=200u > /dev/null
  let high_band = 0.9 * supply_end
  let low_band = 0.1 * supply_end
  meas tran hi_end find v(cmp_hi) at=200u > /dev/null
  meas tran lo_end find v(cmp_lo) at=200u > /dev/null
  meas tran hi_last when v(cmp_hi)=$&high_band rise=last > /dev/null
  meas tran lo_last when v(cmp_lo)=$&low_band fall=last > /dev/null
  if hi_end > high_band & lo_end < low_band
    let settle = 1e6 * max(hi_last, lo_last)
    echo "settle_us = $&settle"
  else
    echo "comparators not settled at 200 us: cmp_hi $&hi_end V, cmp_lo $&lo_end V"
  end
end
.endc
.end

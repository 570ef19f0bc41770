Gorlet start-up of the comparators and of the chain from a supply ramp
.include $ROOT/analog/gorlet_afe.sp

.options method=gear

* supply ramp in 10 us, with the 300 mV electrode offset already present
vdd vdda 0 pwl(0 0 10u {vdd})
* vcm comes up with the supply, since a vcm present before it forward-biases the wells
vvcm vcm_source 0 pwl(0 0 10u {vcm})
vsignal hcp hcp_mid 0
vsignaln hcn hcn_mid 0

.include $ROOT/benches/chain.inc
.include $ROOT/benches/clock_buffered.inc

* comparator fixture with its own copy of the threshold path and the same ramp
* It is wrapped in a subcircuit so that its nodes stay apart from the chain's.
.param vsupply={vdd} vsupply_start=0 vsupply_ramp=10u
.subckt comparator_startup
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
.ends comparator_startup
xcomparators comparator_startup

.save v(xafe.va) v(vcm) v(xcomparators.vdda) v(xcomparators.cmp_hi) v(xcomparators.cmp_lo)

* Helper measures go to /dev/null, so that the log holds the two figures alone. A
* comparator or a chain that has not settled by the end prints no figure.
.control
tran 0.5u 1m
let stop_time = time[length(time) - 1]
if stop_time < 1m
  echo "transient stopped at $&stop_time s"
else
  meas tran supply_end find v(xcomparators.vdda) at=1m > /dev/null
  let high_band = 0.9 * supply_end
  let low_band = 0.1 * supply_end
  meas tran hi_end find v(xcomparators.cmp_hi) at=1m > /dev/null
  meas tran lo_end find v(xcomparators.cmp_lo) at=1m > /dev/null
  meas tran hi_last when v(xcomparators.cmp_hi)=$&high_band rise=last > /dev/null
  meas tran lo_last when v(xcomparators.cmp_lo)=$&low_band fall=last > /dev/null
  if hi_end > high_band & lo_end < low_band
    let settle = 1e6 * max(hi_last, lo_last)
    echo "settle_us = $&settle"
  else
    echo "comparators not settled at 1 ms: cmp_hi $&hi_end V, cmp_lo $&lo_end V"
  end

  let error = abs(v(xafe.va) - v(vcm))
  meas tran error_end find error at=1m > /dev/null
  if error_end < 7.5m
    meas tran chain_last when error=7.5m cross=last > /dev/null
    let chain_settle = 1e6 * chain_last
    echo "chain_settle_us = $&chain_settle"
  else
    echo "chain not settled at 1 ms: va is $&error_end V from vcm"
  end
end
.endc
.end

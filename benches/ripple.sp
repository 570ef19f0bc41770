Gorlet whole chain held between levels with square ripple on the supply
.include $ROOT/analog/gorlet_afe.sp
.options method=gear itl4=100

* the square's rising edge comes ripple_delay after the start of a clock period, whose rising
* (sampling) edge is at 5 us, so 5u is in phase with the clock and 0 is inverted
.param ripple_delay=5u

* supply and vcm on from the start, reset held until reset_time, so that the run starts from the
* chain's dc operating point with the electrodes settled (see the main bench); 50 mVpp square
* ripple locked to the clock from 0.5 ms
vdd vdda supply_ripple pwl(0 {vdd} 0.5m {vdd} {0.5m + 5n} {vdd - 0.025})
vvcm vcm_source 0 {vcm}
vripple supply_ripple 0 pulse(0 0.05 {0.5m + ripple_delay} 5n 5n 4.995u 10u)

* no signal, so va rests where the release of reset leaves it, between two levels
vsignal hcp hcp_mid 0
vsignaln hcn hcn_mid 0

.include $ROOT/benches/chain.inc
.include $ROOT/benches/clock_source.inc

.save v(req) v(xafe.va) v(xafe.thi) v(xafe.tlo)

.control
tran 0.5u 2.6m
wrdata ripple.dat v(req)
meas tran va_before avg v(xafe.va) from=0.4m to=0.5m
meas tran thi_before avg v(xafe.thi) from=0.4m to=0.5m
meas tran tlo_before avg v(xafe.tlo) from=0.4m to=0.5m
let margin = (thi_before - va_before) * 1000
let margin_low = (va_before - tlo_before) * 1000
if margin_low < margin
  let margin = margin_low
end
echo "va_margin_mv = $&margin"
.endc
.end

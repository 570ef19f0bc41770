Gorlet whole chain held between levels with square ripple on the supply
.include $ROOT/analog/gorlet_afe.sp
.options method=gear reltol=1e-4

* the square's rising edge comes ripple_delay after the start of a clock period, whose rising
* (sampling) edge is at 5 us, so 5u is in phase with the clock and 0 is inverted
.param ripple_delay=5u

* supply with 50 mVpp square ripple locked to the clock from 0.4 ms
vdd vdda supply_ripple {vdd}
vripple supply_ripple 0 pulse(-0.025 0.025 {0.4m + ripple_delay} 5n 5n 4.995u 10u)

* input step of half an LSB at va, so va sits 7.5 mV below thi
vstep hcp hcp_mid pwl(0 0 0.1m 0 0.1001m 12.5u)

.include $ROOT/benches/chain.inc

.save v(req) v(xafe.va) v(xafe.thi)

.control
tran 0.5u 2.5m
wrdata ripple.dat v(req)
meas tran va_before avg v(xafe.va) from=0.3m to=0.4m
meas tran thi_before avg v(xafe.thi) from=0.3m to=0.4m
let margin = (thi_before - va_before) * 1000
echo "va_margin_mv = $&margin"
.endc
.end

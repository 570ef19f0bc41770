Gorlet whole chain held between levels with square ripple on the supply
.include $ROOT/analog/gorlet_afe.sp
.options method=gear itl4=100

* The square rises on the sampling edge of the clock (5 us into each period) and falls with the
* clock. The ripple_phases row replays the control at the other phases on this run's record and
* takes this phase as given.
.param ripple_start=0.3m
.csparam ripple_start={ripple_start}
.csparam ripple_stop={ripple_start + 2m}

* supply and vcm on from the start and reset held until reset_time, so that the run starts from
* the chain's dc operating point with the electrodes settled (see the main bench); the PGA lets
* go of its reset up to 180 us after the IA, and va has settled by ripple_start
.param reset_time=30u
vdd vdda supply_ripple pwl(0 {vdd} {ripple_start} {vdd} {ripple_start + 5n} {vdd - 0.025})
vvcm vcm_source 0 {vcm}
vripple supply_ripple 0 pulse(0 0.05 {ripple_start + 5u} 5n 5n 4.995u 10u)

* no signal, so va rests where the release of reset leaves it, between two levels
vsignal hcp hcp_mid 0
vsignaln hcn hcn_mid 0

.include $ROOT/benches/chain.inc
.include $ROOT/benches/clock_source.inc

.save v(req) v(xafe.va) v(xafe.thi) v(xafe.tlo) v(rst_n) v(cal) v(cmp_hi_d) v(cmp_lo_d)

.control
tran 0.5u $&ripple_stop
wrdata ripple.dat v(req)
wrdata inputs.dat v(rst_n) v(cal) v(cmp_hi_d) v(cmp_lo_d)
let quiet_start = ripple_start - 50u
meas tran va_before avg v(xafe.va) from=$&quiet_start to=$&ripple_start
meas tran thi_before avg v(xafe.thi) from=$&quiet_start to=$&ripple_start
meas tran tlo_before avg v(xafe.tlo) from=$&quiet_start to=$&ripple_start
let margin = (thi_before - va_before) * 1000
let margin_low = (va_before - tlo_before) * 1000
if margin_low < margin
  let margin = margin_low
end
echo "va_margin_mv = $&margin"
.endc
.end

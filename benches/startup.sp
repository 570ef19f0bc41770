Gorlet start-up from a supply ramp
.include $ROOT/analog/gorlet_afe.sp
.options method=gear reltol=1e-4

* supply ramp in 10 us, with the 300 mV electrode offset already present
vdd vdda 0 pwl(0 0 10u {vdd})
vsignal hcp hcp_mid 0

.include $ROOT/benches/chain.inc

.save v(xafe.va) v(vcm)

.control
tran 0.5u 1m
let error = abs(v(xafe.va) - v(vcm))
meas tran error_end find error at=1m
meas tran last_out when error=7.5m cross=last
let settle = last_out * 1e6
if error_end > 7.5m
  let settle = 1e6
end
echo "chain_settle_us = $&settle"
.endc
.end

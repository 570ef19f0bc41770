Gorlet power-up of the whole chain: idle supply current and the settling of va
.include $ROOT/analog/gorlet_afe.sp
.options method=gear

* supply ramped from zero in 10 us with the 300 mV electrode offset already present, reset held
* for 200 us after the ramp (see the note on the reset length)
.param reset_time=200u
vdd vdda 0 pwl(0 0 10u {vdd})
* vcm comes up with the supply, since a vcm present before it forward-biases the wells
vvcm vcm_source 0 pwl(0 0 10u {vcm})
vsignal hcp hcp_mid 0
vsignaln hcn hcn_mid 0

.include $ROOT/benches/chain.inc
.include $ROOT/benches/clock_buffered.inc

.save i(vdd) i(vtie) i(vvcm) v(xafe.va) v(vcm)

* The run ends at 700 us, 60 us past the 64-clock reset pulse within which va must settle. Helper
* measures go to /dev/null, so that the log holds the figures alone; a chain that has not
* settled by the end prints no settling figure.
.control
tran 0.5u 700u
let stop_time = time[length(time) - 1]
if stop_time < 700u
  echo "transient stopped at $&stop_time s"
else
  meas tran i_supply avg i(vdd) from=600u to=700u > /dev/null
  meas tran i_logic avg i(vtie) from=600u to=700u > /dev/null
  meas tran i_vcm avg i(vvcm) from=600u to=700u > /dev/null
  let analog = (-i_supply - i_logic - i_vcm) * 1e6
  echo "i_ua = $&analog"

  let error = abs(v(xafe.va) - v(vcm))
  meas tran error_end find error at=700u > /dev/null
  if error_end < 7.5m
    meas tran chain_last when error=7.5m cross=last > /dev/null
    let chain_settle = 1e6 * chain_last
    echo "chain_settle_us = $&chain_settle"
  else
    echo "chain not settled at 700 us: va is $&error_end V from vcm"
  end
end
.endc
.end

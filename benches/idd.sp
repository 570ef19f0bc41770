Gorlet idle supply current
.include $ROOT/analog/gorlet_afe.sp
.options method=gear itl4=100

* supply brought up from zero, reset released at reset_time
vdd vdda 0 pwl(0 0 10u {vdd})
* vcm comes up with the supply, since a vcm present before it forward-biases the wells
vvcm vcm_source 0 pwl(0 0 10u {vcm})
vsignal hcp hcp_mid 0
vsignaln hcn hcn_mid 0

.include $ROOT/benches/chain.inc
.include $ROOT/benches/clock_buffered.inc

.save i(vdd) i(vtie) i(vvcm)

.control
tran 0.5u 500u
meas tran i_supply avg i(vdd) from=400u to=500u
meas tran i_logic avg i(vtie) from=400u to=500u
meas tran i_vcm avg i(vvcm) from=400u to=500u
let analog = (-i_supply - i_logic - i_vcm) * 1e6
echo "i_ua = $&analog"
.endc
.end

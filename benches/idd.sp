Gorlet idle supply current
.include $ROOT/analog/gorlet_afe.sp
.options method=gear reltol=1e-4

vdd vdda 0 {vdd}
vsignal hcp hcp_mid 0

.include $ROOT/benches/chain.inc

.save i(vdd) i(vtie) i(vvcm)

.control
tran 0.5u 300u
meas tran i_supply avg i(vdd) from=200u to=300u
meas tran i_logic avg i(vtie) from=200u to=300u
meas tran i_vcm avg i(vvcm) from=200u to=300u
let analog = (-i_supply - i_logic - i_vcm) * 1e6
echo "i_ua = $&analog"
.endc
.end

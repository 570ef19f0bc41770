Gorlet whole chain on the steep ECG segment
.include $ROOT/analog/gorlet_afe.sp
.include $ROOT/tests/cases/ecg_segment.sp
.options method=gear itl4=100

* supply brought up from zero in 10 us: the chain starts as it does at power-up, reset held
vdd vdda 0 pwl(0 0 10u {vdd})

* steep segment on the positive electrode
xecg hcp hcp_mid ecg_segment delay=0.3m
vsignaln hcn hcn_mid 0

.include $ROOT/benches/chain.inc

.save v(xafe.va) v(xafe.l0) v(xafe.l31) v(req) v(dir)

.control
tran 0.5u 3.5m 0 0.25u
wrdata main.dat v(xafe.va) v(xafe.l0) v(xafe.l31) v(req) v(dir)
.endc
.end

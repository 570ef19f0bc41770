Gorlet whole chain on the steep ECG segment
.include $ROOT/analog/gorlet_afe.sp
.include $ROOT/tests/cases/ecg_segment.sp
.options method=gear itl4=100

* supply and vcm on from the start, reset held until reset_time: the run starts from the chain's
* dc operating point, with the electrodes settled (a power-up leaves about 1 mV on the electrode
* capacitors, which decays with their 10 ms time constant and walks va; the idd bench takes
* the power-up)
.param reset_time=30u
vdd vdda 0 {vdd}
vvcm vcm_source 0 {vcm}

* steep segment on the positive electrode, from 0.3 ms, once the PGA has left its reset
xecg hcp hcp_mid ecg_segment delay=0.3m
vsignaln hcn hcn_mid 0

.include $ROOT/benches/chain.inc
.include $ROOT/benches/clock_source.inc

.save v(xafe.va) v(xafe.l0) v(xafe.l31) v(req) v(dir) v(xafe.xpga.rst)

.control
tran 0.5u 3.3m
wrdata main.dat v(xafe.va) v(xafe.l0) v(xafe.l31) v(req) v(dir)
meas tran pga_release when v(xafe.xpga.rst)=0.5 fall=1 > /dev/null
let release = pga_release * 1e6
echo "pga_release_us = $&release"
.endc
.end

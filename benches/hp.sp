Gorlet chain low corner, PGA at 12, reset open

.include $ROOT/analog/gorlet_afe.sp

vdda vdda 0 {vdd}
vvcm vcm_source 0 {vcm}
.param offset=0.15
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/static.inc

vsignal hcp hcp_mid dc 0 ac 0.5
vsignaln hcn hcn_mid dc 0 ac -0.5

.control
* the corner is where the gain falls 3 dB below its value at 10 Hz
ac dec 40 0.002 10
let gdb = db(mag(v(xafe.va)))
let top = gdb[length(gdb)-1]
let target = top - 3
meas ac f_low_hz when gdb=target rise=1
echo "gain at 10 Hz: $&top dB"
.endc
.end

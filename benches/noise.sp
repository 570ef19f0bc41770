Gorlet channel noise, PGA at 12, reset open

.include $ROOT/analog/gorlet_afe.sp

vdda vdda 0 {vdd}
vvcm vcm_source 0 {vcm}
.param offset=0
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/static.inc

* test source on inp's electrode; the electrodes are noiseless
vsignal hcp hcp_mid dc 0 ac 1
vsignaln hcn hcn_mid 0

.control
op
echo "operating point: iap $&v(xafe.iap) V, ian $&v(xafe.ian) V, va $&v(xafe.va) V"

* input-referred noise in the band, with each device's share written for the post step
noise v(xafe.va) vsignal dec 40 0.5 150 1000
let vn = noise2.inoise_total*1e6
set input_noise = "$&vn"
setplot noise2
print all > noise_by_device.txt

* whole-band noise at va
noise v(xafe.va) vsignal dec 20 0.5 200k
let vva = noise4.onoise_total*1e3
echo "vn_uvrms = $input_noise"
echo "va_mvrms = $&vva"
.endc
.end

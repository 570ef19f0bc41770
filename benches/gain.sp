Gorlet chain gain at 10 Hz, PGA at 12, reset open

.include $ROOT/analog/gorlet_afe.sp

vdda vdda 0 {vdd}
vvcm vcm_source 0 {vcm}
.param offset=0.15
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/static.inc

* 1 V differential, split over both half cells
vsignal hcp hcp_mid dc 0 ac 0.5
vsignaln hcn hcn_mid dc 0 ac -0.5

.control
* each offset polarity; the figure is the one farther from 600 V/V
op
echo "operating point, +300 mV: iap $&v(xafe.iap) V, ian $&v(xafe.ian) V, va $&v(xafe.va) V"
ac lin 1 10 10
let gpos = db(mag(v(xafe.va)))
set gain_pos = "$&gpos"
alterparam offset=-0.15
reset
op
echo "operating point, -300 mV: iap $&v(xafe.iap) V, ian $&v(xafe.ian) V, va $&v(xafe.va) V"
ac lin 1 10 10
let gneg = db(mag(v(xafe.va)))
let gpos = $gain_pos
let nominal = db(600)
let gain = gpos
if abs(gneg - nominal) > abs(gpos - nominal)
  let gain = gneg
end
echo "gain with +300 mV: $&gpos dB, with -300 mV: $&gneg dB"
echo "gain_db = $&gain"
.endc
.end

gorlet channel noise, pga at 12

.include $ROOT/analog/gorlet_afe.sp

* references and supply
vdda vdda 0 {vdd}
vvcm vcm_source 0 {vcm}
rvcm vcm_source vcm 5k
iibias vdda ibias {ibias}

* noiseless electrodes, differential test source on inp
rer vsh body 1meg noisy=0
cer vsh body 10n
vsig sig body dc 0 ac 1
rep sig inp 1meg noisy=0
cep sig inp 10n
ren body inn 1meg noisy=0
cen body inn 10n

* gain 12, mid trim codes, cal and reset low, both codes at 16
rg0 vdda g0 1k
rg1 g1 0 1k
rg2 g2 0 1k
rg3 g3 0 1k
rth0 th0 0 1k
rth1 th1 0 1k
rth2 th2 0 1k
rth3 vdda th3 1k
rtl0 tl0 0 1k
rtl1 tl1 0 1k
rtl2 tl2 0 1k
rtl3 vdda tl3 1k
rcal cal 0 1k
rch0 ch0 0 1k
rch1 ch1 0 1k
rch2 ch2 0 1k
rch3 ch3 0 1k
rch4 vdda ch4 1k
rcl0 cl0 0 1k
rcl1 cl1 0 1k
rcl2 cl2 0 1k
rcl3 cl3 0 1k
rcl4 vdda cl4 1k
rrst fe_rst 0 1k

xafe inp inn vsh vcm ibias g0 g1 g2 g3 th0 th1 th2 th3 tl0 tl1 tl2 tl3 cal
+ ch0 ch1 ch2 ch3 ch4 cl0 cl1 cl2 cl3 cl4 fe_rst cmp_hi cmp_lo vdda 0 gorlet_afe

.control
* the operating point with reset open is not solved: R1 holds each IA feedback node at DC
* with about 1e-15 S, below the round-off of the kit capacitors' 55 mOhm series resistors, so
* the solver falls back to a transient operating point that leaves the IA outputs at a rail.
* No figure is printed unless the IA outputs sit within 150 mV of the pins, which allows for the
* leakage through R1, and va within 100 mV of VCM.
op
let iap_error = abs(v(xafe.iap) - v(inp))
let ian_error = abs(v(xafe.ian) - v(inn))
let va_error = abs(v(xafe.va) - v(vcm))
echo "operating point: iap $&v(xafe.iap) V, ian $&v(xafe.ian) V, va $&v(xafe.va) V"
set valid = 1
if iap_error > 150m
  set valid = 0
end
if ian_error > 150m
  set valid = 0
end
if va_error > 100m
  set valid = 0
end

if $valid = 1
  * input-referred noise in the band, then the whole-band noise at va
  noise v(xafe.va) vsig dec 40 0.5 150
  let vn = noise2.inoise_total*1e6
  set input_noise = "$&vn"
  noise v(xafe.va) vsig dec 20 0.5 200k
  let vva = noise4.onoise_total*1e3
  echo "vn_uvrms = $input_noise"
  echo "va_mvrms = $&vva"
else
  echo "no noise figure, the operating point is not the one after reset"
end
.endc
.end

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
noise v(xafe.va) vsig dec 40 0.5 200k
setplot noise1
let vin2 = inoise_spectrum^2
let vout2 = onoise_spectrum^2
meas noise vin_sq integ vin2 from=0.5 to=150
meas noise vout_sq integ vout2 from=0.5 to=200k
let vn = sqrt(vin_sq)*1e6
let vva = sqrt(vout_sq)*1e3
echo "vn_uvrms = $&vn"
echo "va_mvrms = $&vva"
.endc
.end

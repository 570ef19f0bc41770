gorlet ia input impedance at 50 hz

* references and supply
vdda vdda 0 {vdd}
vvcm vcm_source 0 {vcm}
rvcm vcm_source vcm 5k
iibias vdda ibias {ibias}
xbias ibias ib_ia ib_pga ib_sh ib_lad vdda 0 gorlet_bias
xshield vcm vdiv vsh ib_sh vdda 0 gorlet_shield
cpga ib_pga 0 1p
clad ib_lad 0 1p

* electrodes with 300 mV offset and a differential test signal
.param off=0.15
rer vsh body 1meg
cer vsh body 10n
vhcp hcp body dc {off} ac 0.5
rep hcp pinp 1meg
cep hcp pinp 10n
vhcn hcn body dc {-off} ac -0.5
ren hcn pinn 1meg
cen hcn pinn 10n
vip pinp inp 0
vin pinn inn 0

* reset open, as the IA runs in use
rrst fe_rst 0 1k

* pga input load
xlp iap 0 cap_cmim w=20u l=20u
xln ian 0 cap_cmim w=20u l=20u

xia inp inn vsh iap ian fe_rst ib_ia vdda 0 gorlet_ia

.control
* the offset in each polarity; the lesser impedance and the larger capacitance are printed
ac lin 1 50 50
let zd = (v(inp)-v(inn))/i(vip)
let zpos = mag(zd)/1e6
let cpos = 2e12*imag(1/zd)/(2*pi*50)
set zp = "$&zpos"
set cp = "$&cpos"
alterparam off=-0.15
reset
ac lin 1 50 50
let zd = (v(inp)-v(inn))/i(vip)
let zneg = mag(zd)/1e6
let cneg = 2e12*imag(1/zd)/(2*pi*50)
let zpos = $zp
let cpos = $cp
let zmag = zpos
if zneg < zpos
  let zmag = zneg
end
let cpin = cpos
if cneg > cpos
  let cpin = cneg
end
echo "zin with +300 mV: $&zpos MOhm, with -300 mV: $&zneg MOhm"
echo "zin_mohm = $&zmag"
echo "pin_cap_pf = $&cpin"
.endc
.end

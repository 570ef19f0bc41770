gorlet ia input impedance at 50 hz

.param off=0.15
.include $ROOT/benches/ia_fixture.inc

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

gorlet ia alone, differential gain at 10 hz, reset open

.param off=0.15
* the bias and the shield stay schematic
.include $ROOT/analog/gorlet_bias.sp
.include $ROOT/analog/gorlet_shield.sp
.include $ROOT/benches/ia_fixture.inc

.control
* each offset polarity; the figure is the one farther from 1 + 2 cg / c1 = 50
op
echo "operating point, +300 mV: inp $&v(inp) V, inn $&v(inn) V, iap $&v(iap) V, ian $&v(ian) V"
ac lin 1 10 10
let gpos = db(mag((v(iap)-v(ian))/(v(inp)-v(inn))))
set gain_pos = "$&gpos"
alterparam off=-0.15
reset
op
echo "operating point, -300 mV: inp $&v(inp) V, inn $&v(inn) V, iap $&v(iap) V, ian $&v(ian) V"
ac lin 1 10 10
let gneg = db(mag((v(iap)-v(ian))/(v(inp)-v(inn))))
let gpos = $gain_pos
let nominal = db(50)
let gain = gpos
if abs(gneg - nominal) > abs(gpos - nominal)
  let gain = gneg
end
echo "gain with +300 mV: $&gpos dB, with -300 mV: $&gneg dB"
echo "gain_db = $&gain"
.endc
.end

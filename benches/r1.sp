gorlet ia, conductance of R1 at the operating point with reset open

* R1 of each OTA is a gate-biased hv PMOS whose gate the replica in gorlet_ia sets from the pin.
* A copy of R1 beside the IA takes the IA's own gate node (xia.rgp, xia.rgn) and sits at the
* IA's output voltage, so it shows the conductance that R1 has in place at Vds = 0; the copy
* draws no current from the IA. Its size is R1's in analog/gorlet_ia.sp.

.param off=0.15
.include $ROOT/benches/ia_fixture.inc

* copies of R1 at 1 mV and at 0 V, source and well at the IA output
esp sp 0 iap 0 1
edp dp 0 iap 0 1
vdp1 dp dp1 1m
vdp0 sp dp0 0
xcp1 dp1 xia.rgp sp sp sg13_hv_pmos w=2u l=1.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcp0 dp0 xia.rgp sp sp sg13_hv_pmos w=2u l=1.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
esn sn 0 ian 0 1
edn dn 0 ian 0 1
vdn1 dn dn1 1m
vdn0 sn dn0 0
xcn1 dn1 xia.rgn sn sn sg13_hv_pmos w=2u l=1.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcn0 dn0 xia.rgn sn sn sg13_hv_pmos w=2u l=1.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
op
let gp = (i(vdp0)-i(vdp1))/1m*1e12
let gn = (i(vdn0)-i(vdn1))/1m*1e12
let glo = gp
let ghi = gn
if gn < gp
  let glo = gn
  let ghi = gp
end
echo "operating point: inp $&v(inp) iap $&v(iap) fbp $&v(xia.fbp) rgp $&v(xia.rgp) inn $&v(inn) ian $&v(ian) fbn $&v(xia.fbn) rgn $&v(xia.rgn)"
echo "g_p_ps = $&gp"
echo "g_n_ps = $&gn"
echo "g_lo_ps = $&glo"
echo "g_hi_ps = $&ghi"
.endc
.end

Gorlet chain supply and common-mode rejection at 50 Hz, PGA at 12, reset open

.include $ROOT/analog/gorlet_afe.sp

* one stimulus at a time, set by the control section
.param differential=1 supply=0 common=0

vdda vdda 0 dc {vdd} ac {supply}
vvcm vcm_source 0 {vcm}
.param offset=0.15
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/static.inc

vsignal hcp hcp_mid dc 0 ac {differential/2 + common}
vsignaln hcn hcn_mid dc 0 ac {-differential/2 + common}

.control
* differential, supply and common-mode gain to va at each offset polarity
set psrr_min = 1000
set cmrr_min = 1000
foreach polarity 0.15 -0.15
  alterparam offset=$polarity
  alterparam differential=1
  alterparam supply=0
  alterparam common=0
  reset
  ac lin 1 50 50
  let gd = mag(v(xafe.va))
  set gd = "$&gd"
  alterparam differential=0
  alterparam supply=1
  reset
  ac lin 1 50 50
  let gs = mag(v(xafe.va))
  set gs = "$&gs"
  alterparam supply=0
  alterparam common=1
  reset
  ac lin 1 50 50
  let gc = mag(v(xafe.va))
  let iacm = mag((v(xafe.iap) + v(xafe.ian))/2)
  let gd = $gd
  let gs = $gs
  let psrr = db(gd/gs)
  let cmrr = db(gd/gc)
  echo "offset $polarity: differential gain $&gd, supply gain $&gs, common-mode gain $&gc, psrr $&psrr dB, cmrr $&cmrr dB"
  echo "IA common-mode gain at offset $polarity: $&iacm"
  let pmin = $psrr_min
  let cmin = $cmrr_min
  if psrr < pmin
    set psrr_min = "$&psrr"
  end
  if cmrr < cmin
    set cmrr_min = "$&cmrr"
  end
end

* the lesser figure of the two polarities
echo "psrr_db = $psrr_min"
echo "cmrr_db = $cmrr_min"
.endc
.end

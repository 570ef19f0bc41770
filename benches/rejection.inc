* chain rejection at 50 Hz, PGA at 12, reset open; the deck sets rejected_supply to 1 for the
* supply or to 0 for the common mode
.include $ROOT/analog/gorlet_afe.sp

.csparam supply_rejection={rejected_supply}

vdda vdda 0 dc {vdd} ac 0
vvcm vcm_source 0 {vcm}
.param offset=0.15
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/static.inc

vsignal hcp hcp_mid dc 0 ac 0.5
vsignaln hcn hcn_mid dc 0 ac -0.5

.control
* differential and rejected gain to va at each offset polarity, the lesser ratio printed
set least = 1000
foreach polarity 0.15 -0.15
  alterparam offset=$polarity
  reset
  ac lin 1 50 50
  let differential = mag(v(xafe.va))
  set differential = "$&differential"

  * the rejected input alone, altered in place since a reset costs a parse
  if supply_rejection
    alter @vdda[acmag]=1
    alter @vsignal[acmag]=0
    alter @vsignaln[acmag]=0
  else
    alter @vsignal[acmag]=1
    alter @vsignaln[acmag]=1
  end
  ac lin 1 50 50
  let rejected = mag(v(xafe.va))
  let differential = $differential
  let ratio = db(differential/rejected)
  let iacm = mag((v(xafe.iap) + v(xafe.ian))/2)
  echo "offset $polarity: differential gain $&differential, rejected gain $&rejected, ratio $&ratio dB, mean IA output $&iacm V per volt of the rejected input"
  let least = $least
  if ratio < least
    set least = "$&ratio"
  end
end

if supply_rejection
  echo "psrr_db = $least"
else
  echo "cmrr_db = $least"
end
.endc

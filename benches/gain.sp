Gorlet chain gain at 10 Hz, PGA at 12, 300 mV electrode offset
.include $ROOT/analog/gorlet_afe.sp

* null is a differential step at reset release, ramp and common are differential and
* common-mode slopes in V/s, amplitude is the differential test peak
.param null=0 ramp=0 common=0 amplitude=0

* supply and VCM brought up together from zero in 10 us
* a VCM present before the supply forward-biases the wells and stops the start-up transient,
* and the supply waveform has a point every microsecond to 100 us, which keeps the time step
* short while the comparators first switch
vdd vdda 0 pwl(0 0
+ 1u {0.1*vdd} 2u {0.2*vdd} 3u {0.3*vdd} 4u {0.4*vdd} 5u {0.5*vdd} 6u {0.6*vdd} 7u {0.7*vdd}
+ 8u {0.8*vdd} 9u {0.9*vdd} 10u {vdd} 11u {vdd} 12u {vdd} 13u {vdd} 14u {vdd} 15u {vdd}
+ 16u {vdd} 17u {vdd} 18u {vdd} 19u {vdd} 20u {vdd} 21u {vdd} 22u {vdd} 23u {vdd} 24u {vdd}
+ 25u {vdd} 26u {vdd} 27u {vdd} 28u {vdd} 29u {vdd} 30u {vdd} 31u {vdd} 32u {vdd} 33u {vdd}
+ 34u {vdd} 35u {vdd} 36u {vdd} 37u {vdd} 38u {vdd} 39u {vdd} 40u {vdd} 41u {vdd} 42u {vdd}
+ 43u {vdd} 44u {vdd} 45u {vdd} 46u {vdd} 47u {vdd} 48u {vdd} 49u {vdd} 50u {vdd} 51u {vdd}
+ 52u {vdd} 53u {vdd} 54u {vdd} 55u {vdd} 56u {vdd} 57u {vdd} 58u {vdd} 59u {vdd} 60u {vdd}
+ 61u {vdd} 62u {vdd} 63u {vdd} 64u {vdd} 65u {vdd} 66u {vdd} 67u {vdd} 68u {vdd} 69u {vdd}
+ 70u {vdd} 71u {vdd} 72u {vdd} 73u {vdd} 74u {vdd} 75u {vdd} 76u {vdd} 77u {vdd} 78u {vdd}
+ 79u {vdd} 80u {vdd} 81u {vdd} 82u {vdd} 83u {vdd} 84u {vdd} 85u {vdd} 86u {vdd} 87u {vdd}
+ 88u {vdd} 89u {vdd} 90u {vdd} 91u {vdd} 92u {vdd} 93u {vdd} 94u {vdd} 95u {vdd} 96u {vdd}
+ 97u {vdd} 98u {vdd} 99u {vdd} 100u {vdd})
vvcm vcm_source 0 pwl(0 0 10u {vcm})
rvcm vcm_source vcm 2k
iibias vdda ibias {ibias}

* electrodes, +150 mV half cell on inp and -150 mV on inn, test signal from 70 ms
vhp ep_cell body pwl(0 0.15 40m 0.15 40.000005m {0.15 + null/2} 1 {0.15 + null/2 + (common + ramp/2)*(1 - 40m)})
vsp ep ep_cell sin(0 {amplitude/2} 10 70m)
rep ep inp 1meg
cep ep inp 10n
vhn en_cell body pwl(0 -0.15 40m -0.15 40.000005m {-0.15 - null/2} 1 {-0.15 - null/2 + (common - ramp/2)*(1 - 40m)})
vsn en en_cell sin(0 {-amplitude/2} 10 70m)
ren en inn 1meg
cen en inn 10n
rer vsh body 1meg
cer vsh body 10n

* logic pins through 1k: gain 12, mid trim codes, cal off, thresholds at L31 and L0
* the outer thresholds keep the comparators still, because a comparator edge during a run can
* stop the transient with a time step too small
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
rch0 vdda ch0 1k
rch1 vdda ch1 1k
rch2 vdda ch2 1k
rch3 vdda ch3 1k
rch4 vdda ch4 1k
rcl0 cl0 0 1k
rcl1 cl1 0 1k
rcl2 cl2 0 1k
rcl3 cl3 0 1k
rcl4 cl4 0 1k

* reset held with the supply and released at 40 ms
* the shield lifts the body towards the supply during the ramp, and the electrodes take about
* 40 ms (four times R_e C_e) to settle, so a release at 200 us would leave va far from VCM
vrst rst_source 0 pwl(0 0 10u {vdd} 40m {vdd} 40.000005m 0)
rrst rst_source fe_rst 1k

xafe inp inn vsh vcm ibias g0 g1 g2 g3 th0 th1 th2 th3 tl0 tl1 tl2 tl3 cal
+ ch0 ch1 ch2 ch3 ch4 cl0 cl1 cl2 cl3 cl4 fe_rst cmp_hi cmp_lo vdda 0 gorlet_afe

.control
save v(xafe.va) v(inp) v(inn) v(xafe.iap) v(xafe.ian) v(xafe.xpga.xm)

* hold the IA outputs
* the simulator leaves a fraction of a picoampere on the IA feedback node that sees the plus
* plates of Cg, which walks iap by about 1 V/s and would drive va into the clamp of R2 within
* milliseconds. Quiet runs find a differential step at release and differential and
* common-mode slopes at the electrodes that hold both IA outputs at their level before release
* from 50 to 70 ms. The step and the differential slope are corrected by the IA gain of 50, the
* common-mode slope by the response measured between the last two runs.
set null_value = 0
set ramp_value = 0
set common_value = 0
set pass = 0
repeat 4
  alterparam null = $null_value
  alterparam ramp = $ramp_value
  alterparam common = $common_value
  reset
  tran 0.5u 72m 0 0.5m
  let ia_out = v(xafe.iap) - v(xafe.ian)
  let ia_level = (v(xafe.iap) + v(xafe.ian))/2
  let before = (time gt 39m) and (time lt 39.99m)
  let early = (time gt 48m) and (time lt 52m)
  let late = (time gt 68m) and (time lt 72m)
  let dm_before = mean(ia_out*before)/mean(before)
  let dm_early = mean(ia_out*early)/mean(early)
  let dm_drift = (mean(ia_out*late)/mean(late) - dm_early)/20m
  let cm_drift = (mean(ia_level*late)/mean(late) - mean(ia_level*early)/mean(early))/20m
  let dm_offset = dm_early - dm_before - dm_drift*10m
  echo "step $null_value V, slopes $ramp_value and $common_value V/s: IA output offset $&dm_offset V, drifts $&dm_drift and $&cm_drift V/s"
  let common_gain = 1
  if $pass > 0
    if abs($common_value - $last_common) > 1e-6
      let common_gain = (cm_drift - $last_cm_drift)/($common_value - $last_common)
    end
  end
  if common_gain < 1
    let common_gain = 1
  end
  let next_null = $null_value - dm_offset/50
  let next_ramp = $ramp_value - dm_drift/50
  let next_common = $common_value - cm_drift/common_gain
  set last_common = $common_value
  set last_cm_drift = "$&cm_drift"
  set null_value = "$&next_null"
  set ramp_value = "$&next_ramp"
  set common_value = "$&next_common"
  let next_pass = $pass + 1
  set pass = "$&next_pass"
end

* 10 Hz test, 100 uV peak differential
alterparam null = $null_value
alterparam ramp = $ramp_value
alterparam common = $common_value
alterparam amplitude = 100u
reset
tran 0.5u 182m 0 0.5m
wrdata gain.dat v(xafe.va) v(inp) v(inn) v(xafe.iap) v(xafe.ian) v(xafe.xpga.xm)
.endc
.end

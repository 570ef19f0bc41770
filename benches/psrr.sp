Gorlet input-referred PSRR at 50 Hz, both offset polarities
.include $ROOT/analog/gorlet_afe.sp

vdd vdda 0 dc {vdd} ac 0

* references
vvcm vcmsrc 0 {vcm}
rvcm vcmsrc vcm 2k
ibias vdda ibias {ibias}

* electrodes, +150 mV half cell on inp and -150 mV on inn
vhp ep body dc 0.15 ac 0.5
rep ep inp 1meg
cep ep inp 10n
vhn en body dc -0.15 ac 0.5 180
ren en inn 1meg
cen en inn 10n
rer vsh body 1meg
cer vsh body 10n

* logic levels through 1k, gain code 0001, trims at mid code, pointer at 16
vlo lo 0 0
vhi hi 0 {vdd}
rg0 hi gain0 1k
rg1 lo gain1 1k
rg2 lo gain2 1k
rg3 lo gain3 1k
rth0 lo trim_hi0 1k
rth1 lo trim_hi1 1k
rth2 lo trim_hi2 1k
rth3 hi trim_hi3 1k
rtl0 lo trim_lo0 1k
rtl1 lo trim_lo1 1k
rtl2 lo trim_lo2 1k
rtl3 hi trim_lo3 1k
rcal lo cal 1k
rch0 hi code_hi0 1k
rch1 lo code_hi1 1k
rch2 lo code_hi2 1k
rch3 lo code_hi3 1k
rch4 hi code_hi4 1k
rcl0 hi code_lo0 1k
rcl1 hi code_lo1 1k
rcl2 hi code_lo2 1k
rcl3 hi code_lo3 1k
rcl4 lo code_lo4 1k
rrst lo fe_rst 1k

xdut inp inn vsh vcm ibias gain0 gain1 gain2 gain3
+ trim_hi0 trim_hi1 trim_hi2 trim_hi3 trim_lo0 trim_lo1 trim_lo2 trim_lo3 cal
+ code_hi0 code_hi1 code_hi2 code_hi3 code_hi4 code_lo0 code_lo1 code_lo2 code_lo3 code_lo4
+ fe_rst cmp_hi cmp_lo vdda 0 gorlet_afe

.control
save xdut.va inp inn

* a symmetric front end cancels its own supply error, so both polarities are run
foreach polarity 1 -1
  let half_cell = 0.15*$polarity
  let other_half_cell = -0.15*$polarity
  alter vhp dc = $&half_cell
  alter vhn dc = $&other_half_cell

  alter vdd acmag = 0
  alter vhp acmag = 0.5
  alter vhn acmag = 0.5
  ac lin 1 50 50
  let differential = mag(v(xdut.va)/(v(inp)-v(inn)))
  set differential_gain = "$&differential"

  alter vdd acmag = 1
  alter vhp acmag = 0
  alter vhn acmag = 0
  ac lin 1 50 50
  let supply = mag(v(xdut.va))
  let psrr = db($differential_gain/supply)
  if $polarity = 1
    echo "psrr_pos_db = $&psrr"
    set worst = "$&psrr"
  else
    echo "psrr_neg_db = $&psrr"
    if psrr < $worst
      set worst = "$&psrr"
    end
  end
end
echo "psrr_db = $worst"
.endc
.end

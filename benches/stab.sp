gorlet ia loop stability

* references and supply
vdda vdda 0 {vdd}
vvcm vcm_source 0 {vcm}
rvcm vcm_source vcm 5k
iibias vdda ibias {ibias}
xbias ibias ib_ia ib_pga ib_sh ib_lad vdda 0 gorlet_bias
xshield vcm vdiv vsh ib_sh vdda 0 gorlet_shield
cpga ib_pga 0 1p
csh_lad ib_lad 0 1p

* electrodes with 300 mV offset and a common-mode test signal
rer vsh body 1meg
cer vsh body 10n
vhcp hcp body dc 0.15 ac 1
rep hcp inp 1meg
cep hcp inp 10n
vhcn hcn body dc -0.15 ac 1
ren hcn inn 1meg
cen hcn inn 10n

* reset held, so each amplifier is a unity follower through its switch
rrst vdda fe_rst 1k

* pga input load
xlp iap 0 cap_cmim w=20u l=20u
xln ian 0 cap_cmim w=20u l=20u

xia inp inn vsh iap ian fe_rst ib_ia vdda 0 gorlet_ia

* the loop gain of a unity follower is T = H/(1-H), with H the closed-loop response
.control
ac dec 20 1 100meg
let hp = v(iap)/v(inp)
let hn = v(ian)/v(inn)
let tp = hp/(1-hp)
let tn = hn/(1-hn)
let tpm = vdb(tp)
let tnm = vdb(tn)
let tpp = 180/pi*cph(tp)
let tnp = 180/pi*cph(tn)
meas ac fu_p when tpm=0 fall=1
meas ac fu_n when tnm=0 fall=1
meas ac ph_p find tpp at=fu_p
meas ac ph_n find tnp at=fu_n
let pm_p = 180 + ph_p
let pm_n = 180 + ph_n
let pm_ia = min(pm_p, pm_n)
let fu_ia = min(fu_p, fu_n)/1e3
echo "pm_ia_deg = $&pm_ia"
echo "pm_ia_p_deg = $&pm_p"
echo "pm_ia_n_deg = $&pm_n"
echo "fu_ia_khz = $&fu_ia"
.endc
.end

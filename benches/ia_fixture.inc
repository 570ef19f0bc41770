* the IA alone with its bias and shield, reset open, for the IA's own benches; the bench sets off
vdda vdda 0 {vdd}
vvcm vcm_source 0 {vcm}
rvcm vcm_source vcm 5k
iibias vdda ibias {ibias}
xbias ibias ib_ia ib_pga ib_sh ib_lad vdda 0 gorlet_bias
xshield vcm vdiv vsh ib_sh vdda 0 gorlet_shield
cpga ib_pga 0 1p
clad ib_lad 0 1p

* electrodes, +off on inp's half cell and -off on inn's, 1 V differential for .ac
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

* reset open, as the IA runs in use, and the PGA's input load
rrst fe_rst 0 1k
xlp iap 0 cap_cmim w=20u l=20u
xln ian 0 cap_cmim w=20u l=20u

xia inp inn vsh iap ian iap ian fe_rst ib_ia vdda 0 gorlet_ia

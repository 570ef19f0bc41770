* references; the bench drives vcm_source
rvcm vcm_source vcm 2k
iibias vdda ibias {ibias}

* electrodes, +offset on inp's half cell and -offset on inn's (the bench sets offset); the bench
* puts its signals from hcp_mid to hcp and from hcn_mid to hcn
vhcp hcp_mid body {offset}
rep hcp inp 1meg noisy=0
cep hcp inp 10n
vhcn hcn_mid body {-offset}
ren hcn inn 1meg noisy=0
cen hcn inn 10n
rer vsh body 1meg noisy=0
cer vsh body 10n

* static pins: gain 12, mid trim codes, cal off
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

xafe inp inn vsh vcm ibias g0 g1 g2 g3 th0 th1 th2 th3 tl0 tl1 tl2 tl3 cal
+ ch0 ch1 ch2 ch3 ch4 cl0 cl1 cl2 cl3 cl4 fe_rst cmp_hi cmp_lo vdda 0 gorlet_afe


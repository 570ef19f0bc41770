* gorlet_ia
.subckt gorlet_ia inp inn vsh iap ian fe_rst ib vdda vss

* bias reference
xmb ib ib vdda vdda sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit of the 100 nA reference

* input stack inp
xstp0a inp stmp0 stmp0 stmp0 sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long hv channel for tens of tohm
xstp0b stp1 stmp0 stmp0 stmp0 sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long hv channel for tens of tohm
xstp1a stp1 stmp1 stmp1 stmp1 sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long hv channel for tens of tohm
xstp1b vsh stmp1 stmp1 stmp1 sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long hv channel for tens of tohm

* ota p, tail and pair
xtailp csp ib vdda vdda sg13_lv_pmos w=10u l=4u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u $ 1 ua tail
xinp d1p inp csp csp sg13_hv_pmos w=3300u l=1u ng=30 as=660p ad=627p ps=3532u pd=3311u $ hv for zero gate leakage, area for flicker
xfbp d2p fbp csp csp sg13_hv_pmos w=3300u l=1u ng=30 as=660p ad=627p ps=3532u pd=3311u $ hv for zero gate leakage, area for flicker
xldpa d2p d2p vss vss sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long channel keeps load noise low
xldpb d1p d2p vss vss sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long channel keeps load noise low

* ota p, second stage
xcsp iap d1p vss vss sg13_lv_nmos w=4u l=10u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ twice the load for zero systematic offset
xsrcp iap ib vdda vdda sg13_lv_pmos w=10u l=4u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u $ 1 ua second stage
xccp iap zp cap_cmim w=70.7u l=70.7u $ about 7.5 pf, margin against the fb gate and the pga load
xrzp zp d1p vss rhigh w=0.5u l=60u b=0 $ moves the miller zero to the left half plane

* feedback p, c1 = 2 cu and r1
xc1pa iap fbp cap_cmim w=8.1u l=8.1u
xc1pb iap fbp cap_cmim w=8.1u l=8.1u
xr1p0a iap r1mp0 r1mp0 r1mp0 sg13_hv_pmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ l beyond the 10 um model range, see note
xr1p0b r1p1 r1mp0 r1mp0 r1mp0 sg13_hv_pmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ l beyond the 10 um model range, see note
xr1p1a r1p1 r1mp1 r1mp1 r1mp1 sg13_hv_pmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ l beyond the 10 um model range, see note
xr1p1b fbp r1mp1 r1mp1 r1mp1 sg13_hv_pmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ l beyond the 10 um model range, see note

* reset switch p
xswnp fbp fe_rst iap vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ conducts at 0.45 v slow and cold
xswpp fbp rst_b iap iap sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ well on the output, no leakage into fb

* input stack inn
xstn0a inn stmn0 stmn0 stmn0 sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long hv channel for tens of tohm
xstn0b stn1 stmn0 stmn0 stmn0 sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long hv channel for tens of tohm
xstn1a stn1 stmn1 stmn1 stmn1 sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long hv channel for tens of tohm
xstn1b vsh stmn1 stmn1 stmn1 sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long hv channel for tens of tohm

* ota n, tail and pair
xtailn csn ib vdda vdda sg13_lv_pmos w=10u l=4u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u $ 1 ua tail
xinn d1n inn csn csn sg13_hv_pmos w=3300u l=1u ng=30 as=660p ad=627p ps=3532u pd=3311u $ hv for zero gate leakage, area for flicker
xfbn d2n fbn csn csn sg13_hv_pmos w=3300u l=1u ng=30 as=660p ad=627p ps=3532u pd=3311u $ hv for zero gate leakage, area for flicker
xldna d2n d2n vss vss sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long channel keeps load noise low
xldnb d1n d2n vss vss sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long channel keeps load noise low

* ota n, second stage
xcsn ian d1n vss vss sg13_lv_nmos w=4u l=10u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ twice the load for zero systematic offset
xsrcn ian ib vdda vdda sg13_lv_pmos w=10u l=4u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u $ 1 ua second stage
xccn ian zn cap_cmim w=70.7u l=70.7u $ about 7.5 pf, margin against the fb gate and the pga load
xrzn zn d1n vss rhigh w=0.5u l=60u b=0 $ moves the miller zero to the left half plane

* feedback n
xc1na ian fbn cap_cmim w=8.1u l=8.1u
xc1nb ian fbn cap_cmim w=8.1u l=8.1u
xr1n0a ian r1mn0 r1mn0 r1mn0 sg13_hv_pmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ l beyond the 10 um model range, see note
xr1n0b r1n1 r1mn0 r1mn0 r1mn0 sg13_hv_pmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ l beyond the 10 um model range, see note
xr1n1a r1n1 r1mn1 r1mn1 r1mn1 sg13_hv_pmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ l beyond the 10 um model range, see note
xr1n1b fbn r1mn1 r1mn1 r1mn1 sg13_hv_pmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ l beyond the 10 um model range, see note

* reset switch n
xswnn fbn fe_rst ian vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ conducts at 0.45 v slow and cold
xswpn fbn rst_b ian ian sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ well on the output, no leakage into fb

* gain capacitor cg = 49 cu
xcg0 fbp fbn cap_cmim w=8.1u l=8.1u
xcg1 fbp fbn cap_cmim w=8.1u l=8.1u
xcg2 fbp fbn cap_cmim w=8.1u l=8.1u
xcg3 fbp fbn cap_cmim w=8.1u l=8.1u
xcg4 fbp fbn cap_cmim w=8.1u l=8.1u
xcg5 fbp fbn cap_cmim w=8.1u l=8.1u
xcg6 fbp fbn cap_cmim w=8.1u l=8.1u
xcg7 fbp fbn cap_cmim w=8.1u l=8.1u
xcg8 fbp fbn cap_cmim w=8.1u l=8.1u
xcg9 fbp fbn cap_cmim w=8.1u l=8.1u
xcg10 fbp fbn cap_cmim w=8.1u l=8.1u
xcg11 fbp fbn cap_cmim w=8.1u l=8.1u
xcg12 fbp fbn cap_cmim w=8.1u l=8.1u
xcg13 fbp fbn cap_cmim w=8.1u l=8.1u
xcg14 fbp fbn cap_cmim w=8.1u l=8.1u
xcg15 fbp fbn cap_cmim w=8.1u l=8.1u
xcg16 fbp fbn cap_cmim w=8.1u l=8.1u
xcg17 fbp fbn cap_cmim w=8.1u l=8.1u
xcg18 fbp fbn cap_cmim w=8.1u l=8.1u
xcg19 fbp fbn cap_cmim w=8.1u l=8.1u
xcg20 fbp fbn cap_cmim w=8.1u l=8.1u
xcg21 fbp fbn cap_cmim w=8.1u l=8.1u
xcg22 fbp fbn cap_cmim w=8.1u l=8.1u
xcg23 fbp fbn cap_cmim w=8.1u l=8.1u
xcg24 fbp fbn cap_cmim w=8.1u l=8.1u
xcg25 fbp fbn cap_cmim w=8.1u l=8.1u
xcg26 fbp fbn cap_cmim w=8.1u l=8.1u
xcg27 fbp fbn cap_cmim w=8.1u l=8.1u
xcg28 fbp fbn cap_cmim w=8.1u l=8.1u
xcg29 fbp fbn cap_cmim w=8.1u l=8.1u
xcg30 fbp fbn cap_cmim w=8.1u l=8.1u
xcg31 fbp fbn cap_cmim w=8.1u l=8.1u
xcg32 fbp fbn cap_cmim w=8.1u l=8.1u
xcg33 fbp fbn cap_cmim w=8.1u l=8.1u
xcg34 fbp fbn cap_cmim w=8.1u l=8.1u
xcg35 fbp fbn cap_cmim w=8.1u l=8.1u
xcg36 fbp fbn cap_cmim w=8.1u l=8.1u
xcg37 fbp fbn cap_cmim w=8.1u l=8.1u
xcg38 fbp fbn cap_cmim w=8.1u l=8.1u
xcg39 fbp fbn cap_cmim w=8.1u l=8.1u
xcg40 fbp fbn cap_cmim w=8.1u l=8.1u
xcg41 fbp fbn cap_cmim w=8.1u l=8.1u
xcg42 fbp fbn cap_cmim w=8.1u l=8.1u
xcg43 fbp fbn cap_cmim w=8.1u l=8.1u
xcg44 fbp fbn cap_cmim w=8.1u l=8.1u
xcg45 fbp fbn cap_cmim w=8.1u l=8.1u
xcg46 fbp fbn cap_cmim w=8.1u l=8.1u
xcg47 fbp fbn cap_cmim w=8.1u l=8.1u
xcg48 fbp fbn cap_cmim w=8.1u l=8.1u

* local inverter for the pmos switch gates
xinvp rst_b fe_rst vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum inverter
xinvn rst_b fe_rst vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum inverter

* wire loads
xwfbp fbp vss cparasitic c=5f
xwfbn fbn vss cparasitic c=5f
xwd1p d1p vss cparasitic c=5f
xwd1n d1n vss cparasitic c=5f
xwcsp csp vss cparasitic c=5f
xwcsn csn vss cparasitic c=5f
.ends gorlet_ia

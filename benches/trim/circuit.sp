* threshold path of gorlet_afe with its references

* supplies and references
vdd vdda 0 pwl(0 {vsupply_start} {vsupply_ramp} {vsupply})
* vcm rises in proportion with the supply, since a vcm present before it forward-biases the wells
vvcm vcm_source 0 pwl(0 {vcm*vsupply_start/vsupply} {vsupply_ramp} {vcm})
rvcm vcm_source vcm 2k
iibias vdda ibias {ibias}

* the reference electrode loads the shield
vbody body 0 {vcm/2}
rer vsh body 1meg
cer vsh body 10n

xbias ibias ib_ia ib_pga ib_sh ib_lad vdda 0 gorlet_bias
xshield vcm vdiv vsh ib_sh vdda 0 gorlet_shield
xladder vcm vdiv l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15
+ l16 l17 l18 l19 l20 l21 l22 l23 l24 l25 l26 l27 l28 l29 l30 l31 ib_lad vdda 0 gorlet_ladder
xtapsel l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15
+ l16 l17 l18 l19 l20 l21 l22 l23 l24 l25 l26 l27 l28 l29 l30 l31
+ code_hi0 code_hi1 code_hi2 code_hi3 code_hi4 code_lo0 code_lo1 code_lo2 code_lo3 code_lo4
+ thi tlo vdda 0 gorlet_tapsel
xcmphi va thi vcm cal trim_hi0 trim_hi1 trim_hi2 trim_hi3 cmp_hi cmp_hi_b vdda 0 gorlet_cmp
xcmplo va tlo vcm cal trim_lo0 trim_lo1 trim_lo2 trim_lo3 cmp_lo_b cmp_lo vdda 0 gorlet_cmp

* unused reference sinks
xdia ib_ia ib_ia vdda vdda sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdpga ib_pga ib_pga vdda vdda sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* va comes from the PGA output, 10 kOhm at the comparators' frequencies
rva va_source va 10k

* wire loads between blocks, as in gorlet_afe
xwva va 0 cparasitic c=40f
xwthi thi 0 cparasitic c=20f
xwtlo tlo 0 cparasitic c=20f
xwvsh vsh 0 cparasitic c=30f
xwvdiv vdiv 0 cparasitic c=10f

* logic pins through kit buffers
xbcal cal cal_pin vdda 0 sg13g2_buf_1
xbth0 trim_hi0 trim_hi0_pin vdda 0 sg13g2_buf_1
xbth1 trim_hi1 trim_hi1_pin vdda 0 sg13g2_buf_1
xbth2 trim_hi2 trim_hi2_pin vdda 0 sg13g2_buf_1
xbth3 trim_hi3 trim_hi3_pin vdda 0 sg13g2_buf_1
xbtl0 trim_lo0 trim_lo0_pin vdda 0 sg13g2_buf_1
xbtl1 trim_lo1 trim_lo1_pin vdda 0 sg13g2_buf_1
xbtl2 trim_lo2 trim_lo2_pin vdda 0 sg13g2_buf_1
xbtl3 trim_lo3 trim_lo3_pin vdda 0 sg13g2_buf_1
xbch0 code_hi0 code_hi0_pin vdda 0 sg13g2_buf_1
xbch1 code_hi1 code_hi1_pin vdda 0 sg13g2_buf_1
xbch2 code_hi2 code_hi2_pin vdda 0 sg13g2_buf_1
xbch3 code_hi3 code_hi3_pin vdda 0 sg13g2_buf_1
xbch4 code_hi4 code_hi4_pin vdda 0 sg13g2_buf_1
xbcl0 code_lo0 code_lo0_pin vdda 0 sg13g2_buf_1
xbcl1 code_lo1 code_lo1_pin vdda 0 sg13g2_buf_1
xbcl2 code_lo2 code_lo2_pin vdda 0 sg13g2_buf_1
xbcl3 code_lo3 code_lo3_pin vdda 0 sg13g2_buf_1
xbcl4 code_lo4 code_lo4_pin vdda 0 sg13g2_buf_1

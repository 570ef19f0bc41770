* gorlet_afe
.subckt gorlet_afe inp inn vsh vcm ibias
+ gain0 gain1 gain2 gain3
+ trim_hi0 trim_hi1 trim_hi2 trim_hi3 trim_lo0 trim_lo1 trim_lo2 trim_lo3 cal
+ code_hi0 code_hi1 code_hi2 code_hi3 code_hi4 code_lo0 code_lo1 code_lo2 code_lo3 code_lo4
+ fe_rst cmp_hi cmp_lo vdda vss

* bias and shield
xbias ibias ib_ia ib_pga ib_sh ib_lad vdda vss gorlet_bias
xshield vcm vdiv vsh ib_sh vdda vss gorlet_shield

* signal path
xia inp inn vsh iap ian iap ian fe_rst ib_ia vdda vss gorlet_ia
xpga iap ian vcm va gain0 gain1 gain2 gain3 fe_rst ib_pga vdda vss gorlet_pga

* thresholds
xladder vcm vdiv l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15
+ l16 l17 l18 l19 l20 l21 l22 l23 l24 l25 l26 l27 l28 l29 l30 l31 ib_lad vdda vss gorlet_ladder
xtapsel l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15
+ l16 l17 l18 l19 l20 l21 l22 l23 l24 l25 l26 l27 l28 l29 l30 l31
+ code_hi0 code_hi1 code_hi2 code_hi3 code_hi4 code_lo0 code_lo1 code_lo2 code_lo3 code_lo4
+ thi tlo vdda vss gorlet_tapsel

* comparators, cmp_lo taken from the inverted output
xcmphi va thi vcm cal trim_hi0 trim_hi1 trim_hi2 trim_hi3 cmp_hi cmp_hi_b vdda vss gorlet_cmp
xcmplo va tlo vcm cal trim_lo0 trim_lo1 trim_lo2 trim_lo3 cmp_lo_b cmp_lo vdda vss gorlet_cmp

* wire loads between blocks, estimated from the floorplan
xwva va vss cparasitic c=40f
xwthi thi vss cparasitic c=20f
xwtlo tlo vss cparasitic c=20f
xwiap iap vss cparasitic c=15f
xwian ian vss cparasitic c=15f
xwvsh vsh vss cparasitic c=30f
xwvdiv vdiv vss cparasitic c=10f
.ends gorlet_afe

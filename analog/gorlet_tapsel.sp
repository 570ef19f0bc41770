* gorlet_tapsel
.subckt gorlet_tapsel l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19 l20 l21 l22 l23 l24 l25 l26 l27 l28 l29 l30 l31 code_hi0 code_hi1 code_hi2 code_hi3 code_hi4 code_lo0 code_lo1 code_lo2 code_lo3 code_lo4 thi tlo vdda vss

* code_hi inverters
xmihip0 hib0 code_hi0 vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmihin0 hib0 code_hi0 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmihip1 hib1 code_hi1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmihin1 hib1 code_hi1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmihip2 hib2 code_hi2 vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmihin2 hib2 code_hi2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmihip3 hib3 code_hi3 vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmihin3 hib3 code_hi3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmihip4 hib4 code_hi4 vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmihin4 hib4 code_hi4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* hi tree
xmehi0_0n l0 hib0 hi0_0 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmehi0_0p l0 code_hi0 hi0_0 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmohi0_0n l1 code_hi0 hi0_0 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmohi0_0p l1 hib0 hi0_0 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmehi0_1n l2 hib0 hi0_1 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmehi0_1p l2 code_hi0 hi0_1 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmohi0_1n l3 code_hi0 hi0_1 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmohi0_1p l3 hib0 hi0_1 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmehi0_2n l4 hib0 hi0_2 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmehi0_2p l4 code_hi0 hi0_2 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmohi0_2n l5 code_hi0 hi0_2 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmohi0_2p l5 hib0 hi0_2 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmehi0_3n l6 hib0 hi0_3 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmehi0_3p l6 code_hi0 hi0_3 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmohi0_3n l7 code_hi0 hi0_3 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmohi0_3p l7 hib0 hi0_3 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmehi0_4n l8 hib0 hi0_4 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmehi0_4p l8 code_hi0 hi0_4 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmohi0_4n l9 code_hi0 hi0_4 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmohi0_4p l9 hib0 hi0_4 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmehi0_5n l10 hib0 hi0_5 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmehi0_5p l10 code_hi0 hi0_5 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmohi0_5n l11 code_hi0 hi0_5 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmohi0_5p l11 hib0 hi0_5 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmehi0_6n l12 hib0 hi0_6 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmehi0_6p l12 code_hi0 hi0_6 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmohi0_6n l13 code_hi0 hi0_6 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmohi0_6p l13 hib0 hi0_6 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmehi0_7n l14 hib0 hi0_7 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmehi0_7p l14 code_hi0 hi0_7 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmohi0_7n l15 code_hi0 hi0_7 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmohi0_7p l15 hib0 hi0_7 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmehi0_8n l16 hib0 hi0_8 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmehi0_8p l16 code_hi0 hi0_8 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmohi0_8n l17 code_hi0 hi0_8 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmohi0_8p l17 hib0 hi0_8 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmehi0_9n l18 hib0 hi0_9 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmehi0_9p l18 code_hi0 hi0_9 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmohi0_9n l19 code_hi0 hi0_9 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmohi0_9p l19 hib0 hi0_9 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmehi0_10n l20 hib0 hi0_10 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmehi0_10p l20 code_hi0 hi0_10 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmohi0_10n l21 code_hi0 hi0_10 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmohi0_10p l21 hib0 hi0_10 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmehi0_11n l22 hib0 hi0_11 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmehi0_11p l22 code_hi0 hi0_11 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmohi0_11n l23 code_hi0 hi0_11 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmohi0_11p l23 hib0 hi0_11 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmehi0_12n l24 hib0 hi0_12 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmehi0_12p l24 code_hi0 hi0_12 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmohi0_12n l25 code_hi0 hi0_12 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmohi0_12p l25 hib0 hi0_12 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmehi0_13n l26 hib0 hi0_13 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmehi0_13p l26 code_hi0 hi0_13 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmohi0_13n l27 code_hi0 hi0_13 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmohi0_13p l27 hib0 hi0_13 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmehi0_14n l28 hib0 hi0_14 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmehi0_14p l28 code_hi0 hi0_14 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmohi0_14n l29 code_hi0 hi0_14 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmohi0_14p l29 hib0 hi0_14 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmehi0_15n l30 hib0 hi0_15 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmehi0_15p l30 code_hi0 hi0_15 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmohi0_15n l31 code_hi0 hi0_15 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmohi0_15p l31 hib0 hi0_15 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmehi1_0n hi0_0 hib1 hi1_0 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmehi1_0p hi0_0 code_hi1 hi1_0 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmohi1_0n hi0_1 code_hi1 hi1_0 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmohi1_0p hi0_1 hib1 hi1_0 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmehi1_1n hi0_2 hib1 hi1_1 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmehi1_1p hi0_2 code_hi1 hi1_1 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmohi1_1n hi0_3 code_hi1 hi1_1 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmohi1_1p hi0_3 hib1 hi1_1 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmehi1_2n hi0_4 hib1 hi1_2 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmehi1_2p hi0_4 code_hi1 hi1_2 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmohi1_2n hi0_5 code_hi1 hi1_2 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmohi1_2p hi0_5 hib1 hi1_2 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmehi1_3n hi0_6 hib1 hi1_3 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmehi1_3p hi0_6 code_hi1 hi1_3 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmohi1_3n hi0_7 code_hi1 hi1_3 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmohi1_3p hi0_7 hib1 hi1_3 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmehi1_4n hi0_8 hib1 hi1_4 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmehi1_4p hi0_8 code_hi1 hi1_4 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmohi1_4n hi0_9 code_hi1 hi1_4 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmohi1_4p hi0_9 hib1 hi1_4 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmehi1_5n hi0_10 hib1 hi1_5 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmehi1_5p hi0_10 code_hi1 hi1_5 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmohi1_5n hi0_11 code_hi1 hi1_5 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmohi1_5p hi0_11 hib1 hi1_5 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmehi1_6n hi0_12 hib1 hi1_6 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmehi1_6p hi0_12 code_hi1 hi1_6 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmohi1_6n hi0_13 code_hi1 hi1_6 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmohi1_6p hi0_13 hib1 hi1_6 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmehi1_7n hi0_14 hib1 hi1_7 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmehi1_7p hi0_14 code_hi1 hi1_7 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmohi1_7n hi0_15 code_hi1 hi1_7 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmohi1_7p hi0_15 hib1 hi1_7 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmehi2_0n hi1_0 hib2 hi2_0 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmehi2_0p hi1_0 code_hi2 hi2_0 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmohi2_0n hi1_1 code_hi2 hi2_0 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmohi2_0p hi1_1 hib2 hi2_0 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmehi2_1n hi1_2 hib2 hi2_1 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmehi2_1p hi1_2 code_hi2 hi2_1 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmohi2_1n hi1_3 code_hi2 hi2_1 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmohi2_1p hi1_3 hib2 hi2_1 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmehi2_2n hi1_4 hib2 hi2_2 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmehi2_2p hi1_4 code_hi2 hi2_2 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmohi2_2n hi1_5 code_hi2 hi2_2 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmohi2_2p hi1_5 hib2 hi2_2 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmehi2_3n hi1_6 hib2 hi2_3 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmehi2_3p hi1_6 code_hi2 hi2_3 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmohi2_3n hi1_7 code_hi2 hi2_3 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmohi2_3p hi1_7 hib2 hi2_3 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmehi3_0n hi2_0 hib3 hi3_0 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmehi3_0p hi2_0 code_hi3 hi3_0 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmohi3_0n hi2_1 code_hi3 hi3_0 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmohi3_0p hi2_1 hib3 hi3_0 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmehi3_1n hi2_2 hib3 hi3_1 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmehi3_1p hi2_2 code_hi3 hi3_1 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmohi3_1n hi2_3 code_hi3 hi3_1 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmohi3_1p hi2_3 hib3 hi3_1 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmehi4_0n hi3_0 hib4 thi vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmehi4_0p hi3_0 code_hi4 thi vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmohi4_0n hi3_1 code_hi4 thi vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmohi4_0p hi3_1 hib4 thi vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* code_lo inverters
xmilop0 lob0 code_lo0 vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmilon0 lob0 code_lo0 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmilop1 lob1 code_lo1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmilon1 lob1 code_lo1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmilop2 lob2 code_lo2 vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmilon2 lob2 code_lo2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmilop3 lob3 code_lo3 vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmilon3 lob3 code_lo3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmilop4 lob4 code_lo4 vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmilon4 lob4 code_lo4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* lo tree
xmelo0_0n l0 lob0 lo0_0 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmelo0_0p l0 code_lo0 lo0_0 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmolo0_0n l1 code_lo0 lo0_0 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmolo0_0p l1 lob0 lo0_0 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmelo0_1n l2 lob0 lo0_1 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmelo0_1p l2 code_lo0 lo0_1 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmolo0_1n l3 code_lo0 lo0_1 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmolo0_1p l3 lob0 lo0_1 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmelo0_2n l4 lob0 lo0_2 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmelo0_2p l4 code_lo0 lo0_2 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmolo0_2n l5 code_lo0 lo0_2 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmolo0_2p l5 lob0 lo0_2 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmelo0_3n l6 lob0 lo0_3 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmelo0_3p l6 code_lo0 lo0_3 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmolo0_3n l7 code_lo0 lo0_3 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmolo0_3p l7 lob0 lo0_3 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmelo0_4n l8 lob0 lo0_4 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmelo0_4p l8 code_lo0 lo0_4 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmolo0_4n l9 code_lo0 lo0_4 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmolo0_4p l9 lob0 lo0_4 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmelo0_5n l10 lob0 lo0_5 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmelo0_5p l10 code_lo0 lo0_5 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmolo0_5n l11 code_lo0 lo0_5 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmolo0_5p l11 lob0 lo0_5 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmelo0_6n l12 lob0 lo0_6 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmelo0_6p l12 code_lo0 lo0_6 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmolo0_6n l13 code_lo0 lo0_6 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmolo0_6p l13 lob0 lo0_6 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmelo0_7n l14 lob0 lo0_7 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmelo0_7p l14 code_lo0 lo0_7 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmolo0_7n l15 code_lo0 lo0_7 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmolo0_7p l15 lob0 lo0_7 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmelo0_8n l16 lob0 lo0_8 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmelo0_8p l16 code_lo0 lo0_8 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmolo0_8n l17 code_lo0 lo0_8 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmolo0_8p l17 lob0 lo0_8 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmelo0_9n l18 lob0 lo0_9 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmelo0_9p l18 code_lo0 lo0_9 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmolo0_9n l19 code_lo0 lo0_9 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmolo0_9p l19 lob0 lo0_9 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmelo0_10n l20 lob0 lo0_10 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmelo0_10p l20 code_lo0 lo0_10 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmolo0_10n l21 code_lo0 lo0_10 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmolo0_10p l21 lob0 lo0_10 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmelo0_11n l22 lob0 lo0_11 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmelo0_11p l22 code_lo0 lo0_11 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmolo0_11n l23 code_lo0 lo0_11 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmolo0_11p l23 lob0 lo0_11 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmelo0_12n l24 lob0 lo0_12 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmelo0_12p l24 code_lo0 lo0_12 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmolo0_12n l25 code_lo0 lo0_12 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmolo0_12p l25 lob0 lo0_12 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmelo0_13n l26 lob0 lo0_13 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmelo0_13p l26 code_lo0 lo0_13 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmolo0_13n l27 code_lo0 lo0_13 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmolo0_13p l27 lob0 lo0_13 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmelo0_14n l28 lob0 lo0_14 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmelo0_14p l28 code_lo0 lo0_14 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmolo0_14n l29 code_lo0 lo0_14 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmolo0_14p l29 lob0 lo0_14 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmelo0_15n l30 lob0 lo0_15 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmelo0_15p l30 code_lo0 lo0_15 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmolo0_15n l31 code_lo0 lo0_15 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmolo0_15p l31 lob0 lo0_15 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmelo1_0n lo0_0 lob1 lo1_0 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmelo1_0p lo0_0 code_lo1 lo1_0 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmolo1_0n lo0_1 code_lo1 lo1_0 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmolo1_0p lo0_1 lob1 lo1_0 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmelo1_1n lo0_2 lob1 lo1_1 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmelo1_1p lo0_2 code_lo1 lo1_1 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmolo1_1n lo0_3 code_lo1 lo1_1 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmolo1_1p lo0_3 lob1 lo1_1 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmelo1_2n lo0_4 lob1 lo1_2 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmelo1_2p lo0_4 code_lo1 lo1_2 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmolo1_2n lo0_5 code_lo1 lo1_2 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmolo1_2p lo0_5 lob1 lo1_2 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmelo1_3n lo0_6 lob1 lo1_3 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmelo1_3p lo0_6 code_lo1 lo1_3 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmolo1_3n lo0_7 code_lo1 lo1_3 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmolo1_3p lo0_7 lob1 lo1_3 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmelo1_4n lo0_8 lob1 lo1_4 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmelo1_4p lo0_8 code_lo1 lo1_4 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmolo1_4n lo0_9 code_lo1 lo1_4 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmolo1_4p lo0_9 lob1 lo1_4 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmelo1_5n lo0_10 lob1 lo1_5 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmelo1_5p lo0_10 code_lo1 lo1_5 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmolo1_5n lo0_11 code_lo1 lo1_5 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmolo1_5p lo0_11 lob1 lo1_5 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmelo1_6n lo0_12 lob1 lo1_6 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmelo1_6p lo0_12 code_lo1 lo1_6 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmolo1_6n lo0_13 code_lo1 lo1_6 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmolo1_6p lo0_13 lob1 lo1_6 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmelo1_7n lo0_14 lob1 lo1_7 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmelo1_7p lo0_14 code_lo1 lo1_7 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmolo1_7n lo0_15 code_lo1 lo1_7 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmolo1_7p lo0_15 lob1 lo1_7 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmelo2_0n lo1_0 lob2 lo2_0 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmelo2_0p lo1_0 code_lo2 lo2_0 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmolo2_0n lo1_1 code_lo2 lo2_0 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmolo2_0p lo1_1 lob2 lo2_0 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmelo2_1n lo1_2 lob2 lo2_1 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmelo2_1p lo1_2 code_lo2 lo2_1 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmolo2_1n lo1_3 code_lo2 lo2_1 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmolo2_1p lo1_3 lob2 lo2_1 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmelo2_2n lo1_4 lob2 lo2_2 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmelo2_2p lo1_4 code_lo2 lo2_2 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmolo2_2n lo1_5 code_lo2 lo2_2 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmolo2_2p lo1_5 lob2 lo2_2 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmelo2_3n lo1_6 lob2 lo2_3 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmelo2_3p lo1_6 code_lo2 lo2_3 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmolo2_3n lo1_7 code_lo2 lo2_3 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmolo2_3p lo1_7 lob2 lo2_3 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmelo3_0n lo2_0 lob3 lo3_0 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmelo3_0p lo2_0 code_lo3 lo3_0 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmolo3_0n lo2_1 code_lo3 lo3_0 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmolo3_0p lo2_1 lob3 lo3_0 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmelo3_1n lo2_2 lob3 lo3_1 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmelo3_1p lo2_2 code_lo3 lo3_1 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmolo3_1n lo2_3 code_lo3 lo3_1 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmolo3_1p lo2_3 lob3 lo3_1 vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmelo4_0n lo3_0 lob4 tlo vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmelo4_0p lo3_0 code_lo4 tlo vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmolo4_0n lo3_1 code_lo4 tlo vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmolo4_0p lo3_1 lob4 tlo vdda sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* wire loads
xwthi thi vss cparasitic c=5f
xwtlo tlo vss cparasitic c=5f
.ends gorlet_tapsel

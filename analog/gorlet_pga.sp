* gorlet_pga
.subckt gorlet_pga iap ian vcm va gain0 gain1 gain2 gain3 fe_rst ib vdda vss

* input capacitors, 12 units a side
* the kit's cap_cmim has a 55 mohm series resistor at its plus pin, and round-off in it
* puts femtoamperes into whatever node it touches, so xm and xp take only minus pins
xcin1 ian xm cap_cmim w=5.77u l=5.77u
xcin2 ian xm cap_cmim w=5.77u l=5.77u
xcin3 ian xm cap_cmim w=5.77u l=5.77u
xcin4 ian xm cap_cmim w=5.77u l=5.77u
xcin5 ian xm cap_cmim w=5.77u l=5.77u
xcin6 ian xm cap_cmim w=5.77u l=5.77u
xcin7 ian xm cap_cmim w=5.77u l=5.77u
xcin8 ian xm cap_cmim w=5.77u l=5.77u
xcin9 ian xm cap_cmim w=5.77u l=5.77u
xcin10 ian xm cap_cmim w=5.77u l=5.77u
xcin11 ian xm cap_cmim w=5.77u l=5.77u
xcin12 ian xm cap_cmim w=5.77u l=5.77u
xcip1 iap xp cap_cmim w=5.77u l=5.77u
xcip2 iap xp cap_cmim w=5.77u l=5.77u
xcip3 iap xp cap_cmim w=5.77u l=5.77u
xcip4 iap xp cap_cmim w=5.77u l=5.77u
xcip5 iap xp cap_cmim w=5.77u l=5.77u
xcip6 iap xp cap_cmim w=5.77u l=5.77u
xcip7 iap xp cap_cmim w=5.77u l=5.77u
xcip8 iap xp cap_cmim w=5.77u l=5.77u
xcip9 iap xp cap_cmim w=5.77u l=5.77u
xcip10 iap xp cap_cmim w=5.77u l=5.77u
xcip11 iap xp cap_cmim w=5.77u l=5.77u
xcip12 iap xp cap_cmim w=5.77u l=5.77u

* feedback banks of 1, 2, 4 and 8 units
xcf1_1 b1 xm cap_cmim w=5.77u l=5.77u
xcf2_1 b2 xm cap_cmim w=5.77u l=5.77u
xcf2_2 b2 xm cap_cmim w=5.77u l=5.77u
xcf4_1 b4 xm cap_cmim w=5.77u l=5.77u
xcf4_2 b4 xm cap_cmim w=5.77u l=5.77u
xcf4_3 b4 xm cap_cmim w=5.77u l=5.77u
xcf4_4 b4 xm cap_cmim w=5.77u l=5.77u
xcf8_1 b8 xm cap_cmim w=5.77u l=5.77u
xcf8_2 b8 xm cap_cmim w=5.77u l=5.77u
xcf8_3 b8 xm cap_cmim w=5.77u l=5.77u
xcf8_4 b8 xm cap_cmim w=5.77u l=5.77u
xcf8_5 b8 xm cap_cmim w=5.77u l=5.77u
xcf8_6 b8 xm cap_cmim w=5.77u l=5.77u
xcf8_7 b8 xm cap_cmim w=5.77u l=5.77u
xcf8_8 b8 xm cap_cmim w=5.77u l=5.77u

* matching banks on the reference side
xcr1_1 vcm xp cap_cmim w=5.77u l=5.77u
xcr2_1 vcm xp cap_cmim w=5.77u l=5.77u
xcr2_2 vcm xp cap_cmim w=5.77u l=5.77u
xcr4_1 vcm xp cap_cmim w=5.77u l=5.77u
xcr4_2 vcm xp cap_cmim w=5.77u l=5.77u
xcr4_3 vcm xp cap_cmim w=5.77u l=5.77u
xcr4_4 vcm xp cap_cmim w=5.77u l=5.77u
xcr8_1 vcm xp cap_cmim w=5.77u l=5.77u
xcr8_2 vcm xp cap_cmim w=5.77u l=5.77u
xcr8_3 vcm xp cap_cmim w=5.77u l=5.77u
xcr8_4 vcm xp cap_cmim w=5.77u l=5.77u
xcr8_5 vcm xp cap_cmim w=5.77u l=5.77u
xcr8_6 vcm xp cap_cmim w=5.77u l=5.77u
xcr8_7 vcm xp cap_cmim w=5.77u l=5.77u
xcr8_8 vcm xp cap_cmim w=5.77u l=5.77u

* bank selection
xmgi0 gainb0 gain0 vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmgip0 gainb0 gain0 vdda vdda sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsa0 b1 gain0 va vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsap0 b1 gainb0 va vdda sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsc0 b1 gainb0 vcm vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmscp0 b1 gain0 vcm vdda sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

xmgi1 gainb1 gain1 vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmgip1 gainb1 gain1 vdda vdda sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsa1 b2 gain1 va vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsap1 b2 gainb1 va vdda sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsc1 b2 gainb1 vcm vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmscp1 b2 gain1 vcm vdda sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

xmgi2 gainb2 gain2 vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmgip2 gainb2 gain2 vdda vdda sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsa2 b4 gain2 va vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsap2 b4 gainb2 va vdda sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsc2 b4 gainb2 vcm vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmscp2 b4 gain2 vcm vdda sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

xmgi3 gainb3 gain3 vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmgip3 gainb3 gain3 vdda vdda sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsa3 b8 gain3 va vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsap3 b8 gainb3 va vdda sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsc3 b8 gainb3 vcm vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmscp3 b8 gain3 vcm vdda sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* reset switches
* thick-oxide devices with their wells on the driven side, so no gate or junction
* current reaches xm or xp, where r2 turns a femtoampere into millivolts
xmri frb fe_rst vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrip frb fe_rst vdda vdda sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* release delay
* The PGA lets go of its reset 100 us (ff) to about 180 us (tt) after fe_rst falls. The IA's outputs step apart at its
* own release by the switch charge, which follows the pin voltage, and settle with a time constant
* of about 50 us; held in reset until then, the input capacitors take the step up, so it never
* reaches va.
xmhc hold frb vdda vdda sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ sets the hold node at once when fe_rst rises
xmhs0 hold nb hs1 vss sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ w/l 1/133, about 3.5 nA, empties the node once fe_rst falls
xmhs1 hs1 nb hs2 vss sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmhs2 hs2 nb hs3 vss sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmhs3 hs3 nb vss vss sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xch vdda hold cap_cmim w=26u l=26u $ about 1 pF, to vdda: the node then rises with the supply at power-up; to ground it stopped the ss power-up of the main bench with a time step too small at 3 us
xmhi hold_b hold vss vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, since its input ramps slowly
xmhip hold_b hold vdda vdda sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmhr rst hold_b vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmhrp rst hold_b vdda vdda sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmho rstb rst vdda vdda sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhon rstb rst vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrm xm rstb va va sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1.7 mohm at ss and 0 c; each um more adds 7e-14 s of drain junction beside r2 at 70 c
xmrp xp rstb vcm vcm sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ equal to xmrm, so that their charge at release cancels

* pseudo-resistors r2, gate-biased hv pmos with source and well on the driven side
xmr2m xm gm va va sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ about 3e-14 s; its gate follows xm
xmr2p xp gp vcm vcm sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xmr2m, its gate follows xp

* r2 gate bias, one translinear loop of hv pmos a side, referred to the node that r2 holds:
* vsg(r2) + vsg(b) = vsg(c) + vsg(d), so the thresholds cancel and g follows ic id / ib.
* Referred to xm and xp, r2 conducts exponentially when the node is pulled away from the
* driven side, which keeps the dc loop closed while the solver steps gmin. The follower b is
* wide, so that its node sits only 0.39 v above xm at ss and 0 c; the diodes c and d run at
* 0.3 nA, far below b's current density, to give r2 its small conductance.
xmrr0 nref ib rr1 vdda sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ w/l 1/20 of the diode's: 5 nA
xmrr1 rr1 ib rr2 vdda sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmrr2 rr2 ib vdda vdda sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmrn1 nref nref vss vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ hv: an lv diode falls to 50 mv at ff and 70 c
xmrn2 nref nref vss vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* r2 gate bias, xm side
xmysm0 ym ib ysm1 vdda sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 5 nA into the follower node
xmysm1 ysm1 ib ysm2 vdda sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmysm2 ysm2 ib vdda vdda sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmybm vss xm ym ym sg13_hv_pmos w=200u l=0.5u ng=20 as=37.4p ad=34p ps=228u pd=207u $ follower b on xm at 4.7 nA; w/l 400 for a low vsg
xmycm zm zm ym ym sg13_hv_pmos w=272u l=0.5u ng=28 as=48.8p ad=46.2p ps=304u pd=290u $ diode c at 0.3 nA, deep weak inversion
xmydm gm gm zm zm sg13_hv_pmos w=272u l=0.5u ng=28 as=48.8p ad=46.2p ps=304u pd=290u $ diode d, as c
xmyrm gm rst vss vss sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ pulls r2's gate down in reset: from below the loop settles within tens of us of release, from above the 0.3 nA sink takes 0.6 ms
xmykm0 gm nref ykm1 vss sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 0.3 nA sink, w/l 0.015 against the reference's 0.25
xmykm1 ykm1 nref vss vss sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* r2 gate bias, xp side
xmysp0 yp ib ysp1 vdda sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 5 nA into the follower node
xmysp1 ysp1 ib ysp2 vdda sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmysp2 ysp2 ib vdda vdda sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmybp vss xp yp yp sg13_hv_pmos w=200u l=0.5u ng=20 as=37.4p ad=34p ps=228u pd=207u $ follower b on xp at 4.7 nA; w/l 400 for a low vsg
xmycp zp zp yp yp sg13_hv_pmos w=272u l=0.5u ng=28 as=48.8p ad=46.2p ps=304u pd=290u $ diode c at 0.3 nA, deep weak inversion
xmydp gp gp zp zp sg13_hv_pmos w=272u l=0.5u ng=28 as=48.8p ad=46.2p ps=304u pd=290u $ diode d, as c
xmyrp gp rst vss vss sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ pulls r2's gate down in reset: from below the loop settles within tens of us of release, from above the 0.3 nA sink takes 0.6 ms
xmykp0 gp nref ykp1 vss sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 0.3 nA sink, w/l 0.015 against the reference's 0.25
xmykp1 ykp1 nref vss vss sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bias
xmb ib ib vdda vdda sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbt nb ib vdda vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnb nb nb vss vss sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbn vbn ib vdda vdda sg13_lv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdn0 vbn vbn dn1 vss sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ narrow diode sets the cascode headroom
xmdn1 dn1 vbn vss vss sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmbp vbp nb vss vss sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdp vbp vbp vdda vdda sg13_lv_pmos w=0.4u l=10u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ narrow diode sets the cascode headroom

* tail and input pair
* the pair is thick oxide because thin-oxide gate current into r2 shifts va by volts
xmt tail nb vss vss sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm1 d1 xm tail vss sg13_hv_nmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xm2 d2 xp tail vss sg13_hv_nmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u

* pmos loads, output copies at one half
xm3 d1 d1 vdda vdda sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm4 d2 d2 vdda vdda sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm5 s5 d1 vdda vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm5c d7 vbp s5 vdda sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm6 s6 d2 vdda vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm6c va vbp s6 vdda sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* nmos mirror with equal drain voltages
xm7c d7 vbn s7 vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm7 s7 d7 vss vss sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm8c va vbn s8 vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm8 s8 d7 vss vss sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* load setting the closed-loop bandwidth
xcl va vss cap_cmim w=30u l=30u

* wire loads, estimated
xwxm xm vss cparasitic c=10f
xwxp xp vss cparasitic c=10f
xwb1 b1 vss cparasitic c=2f
xwb2 b2 vss cparasitic c=3f
xwb4 b4 vss cparasitic c=5f
xwb8 b8 vss cparasitic c=8f
xwgm gm vss cparasitic c=3f
xwgp gp vss cparasitic c=3f
xwtail tail vss cparasitic c=5f
.ends gorlet_pga

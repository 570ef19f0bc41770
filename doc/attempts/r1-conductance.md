# Attempts on R1's conductance band (r1_floor, r1_ceiling)

The band is 1e-13 to 4.5e-13 S at tt, ss and ff, at 0 and 70 C. Attempts 1 to 3 ran a replica
deck with ideal current sources (scratch, not committed); attempt 4 is the committed circuit, read
by the r1 bench. Pins at 0.15, 0.30 and 0.45 V.

| Attempt | Circuit | Result |
|---|---|---|
| 1 | follower hv 0.3/10 um, diodes hv 140 um, R1 hv 2/1.5 um, 4 nA into the follower node, 2 nA sink | 1.87e-13 to 3.47e-13 S at every corner and temperature; but the follower node needs 1.17 V at a 0.45 V pin at ss, above the 1.08 V supply |
| 2 | follower and first diode lv, second diode and R1 hv, 0.6 nA sink | follower node 0.86 V at ss; 1.06e-13 to 1.54e-12 S, a factor 3 to 8 from 0 to 70 C because the lv follower runs in moderate inversion |
| 3 | lv follower 1/4 um at 16 nA, lv and hv diodes 400 um at 0.3 nA | 2.1e-13 to 3.5e-13 S except 7.3e-13 at ff, 70 C with ideal sources; in place the lv diode sits near zero Vsg and G fell to 6e-15 at ss, 0 C |
| 4 | attempt 1 in gorlet_ia with its own mirrors (hv NMOS sink reference) | r1 bench at a7e13bd: floor met (least 0.20 pS); greatest 0.64 pS at tt, 70 C, 0.78 pS at ff, 70 C, and 8.25 pS at ss, 0 C with a 0.45 V pin, where the follower's source runs out of headroom |
| 4b | as 4 with R1 2/2.5 um | G scaled down by 0.6, but the operating point at tt fell back to a transient in three of four runs, so R1 stayed at 1.5 um |
| 5 | replica deck with ideal sources: follower hv 5/1 um at 0.8 nA, diodes hv 460 um at 0.2 nA, R1 hv 1.25/1 um | the follower node stays at 0.95 V at ss with a 0.45 V pin, but G spans 0.93e-13 to 6.0e-13 S (a factor 5.6 from 0 to 70 C at ff); not taken into the circuit |

## Analysis

With every device of the loop an hv PMOS in weak inversion, G follows I_c I_d / I_b and the
geometry only, and holds within a factor of 1.9. The loop needs the follower one hv Vsg above the
pin; at ss and 0 C that is about 0.7 V, so a 0.45 V pin leaves the follower's current source no
headroom, its current falls and G rises. The remaining excess at 70 C is R1's own drain junction
in parallel. A loop that starts lower (a follower of lower threshold whose partner diode is of the
same type, at equal inversion level) is the next try.

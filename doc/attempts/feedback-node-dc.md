# Attempts on the operating point of the IA's feedback nodes with reset open

At DC each feedback node (fbp, fbn) of the IA is held by R1 alone, 0.3 to 0.9 pS in the r1
bench. The operating point with reset open is still lost by ngspice in some runs and falls back to
a transient one, which cannot settle nodes of tens of seconds and gives no figure. In the
clean-clone run of 0407309 this happened in the r1 bench at tt (0 C with a 0.45 V pin, and 70 C
with either pin), in the hp bench at tt (70 C) and in the start-up bench at tt.

All runs below are `signoff sim` on copies of the working tree after b9649d5, extracted IA, other
blocks schematic, unless a row says otherwise. The scratch decks were copies of signoff's run
folders with one line changed; they are not committed.

| Attempt | Change | Result |
|---|---|---|
| 1 | pivtol = 1e-19 in [spice] options (R1 sits near ngspice's default least pivot of 1e-13) | r1 at tt, 0 C, 0.45 V pin converges (0.45 and 0.84 pS); tt, 70 C still falls back; psrr over mismatch at tt, sample 4, now falls back at both offset signs (-26 dB), where without it that sample converges (74.9 dB at +0.15 V, scratch deck) |
| 2 | the two dummies on fbp and fbn (hv NMOS 2.5 um, gate on rst_b) left out of the IA and its layout, 4.86 um of blank kept in their place (LVS and DRC clean), pivtol as 1 | r1, hp and start-up converge at tt and ff at 0 and 70 C; r1 at ss, 0 C falls back at both offset signs, and so do zin and stab at ss; stab at ss gives no IA margin at all |
| 3 | as 2 without pivtol | as 2; zin at ss reads 876 MOhm and the IA margin at ss -44 deg from transient operating points |
| 4 | as 3, and in a scratch copy of the r1 deck at ss, 0 C two diode-connected hv PMOS (0.3 um by 10 um) across each R1, one each way, so that a large error across R1 conducts in either direction | the operating point converges (0.29 and 8.4 pS, as with a nodeset); but the pair alone conducts 0.46 pS at ss, 1.0 pS at tt and 2.3 pS at ff at 70 C with 1 mV across (scratch deck of the pair), above R1's ceiling of 0.45 pS, so it was not taken into the circuit |

## What the runs show

- In the failing r1 deck at tt, 0 C, each of these alone made the operating point converge:
  pivtol 1e-19, gmin 1e-15, R1 as an ideal 5 TOhm resistor, the dummies left out, or the reset
  switches left out. More Newton iterations (itl1 5,000), gmin steps or abstol 1e-16 did not.
- At ss, 0 C without the dummies, a scratch deck with a nodeset near the expected state (outputs a
  few millivolts above the pins) converges to a true operating point (R1 0.29 and 8.4 pS), so the
  state exists and the solver's path from zero loses it. gmin 1e-14 or 1e-15, pivrel 1e-6 and
  itl1 3,000 did not help. The nodeset was a diagnosis, not a bench change.
- The dummy's own junction at the drawn size leaks 0.5 fA out of the node at 0 C and 5.3 fA at
  70 C (tt, 0.45 V); its gate current is below 1e-17 A.
- With the dummies left out and true operating points, hp reads the low corner at 70 C as 0.54 Hz
  at tt, 0.50 at ss and 0.95 at ff (the stretch row asks for 0.5 Hz). At tt and ff, against the
  clean-clone run of 0407309 with the dummies: noise 3.13 and 3.66 uVrms (3.15 and 3.91), gain
  55.21 and 54.21 dB (55.23 and 54.50), psrr 72.9 and 77.6 dB (76.3 and 86.5); the IA's margin
  95.4 and 97.4 deg (95.5 and 96.1 in the run of b16f760).

## Analysis

R1 is a PMOS whose gate follows the pin. When the OTA output sits above the feedback node, R1's
current grows exponentially with the difference; when it sits below, R1 saturates at a few
femtoamperes. A small current out of the node (the dummy's junction and channel) keeps R1 on its
exponential side, which may be why it helped at ss, 0 C; at tt the same dummy puts its
on-channel conductances into the feedback node's column of the matrix, a likely reason for the
lost pivot there (neither explanation was checked further). The mend that remains is in the circuit:
a defined small current out of each feedback node, or an element that conducts a large error
across R1 in either direction while leaking far less than R1 at 70 C (attempt 4 leaked more), so
that the state is reached from any start. The dummies stay in the committed IA
until such a mend has been run at every corner, since removing them alone moves the failures from
tt to ss.

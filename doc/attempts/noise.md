# Attempts on the noise row

The noise row needs .noise with reset open, and so the operating point with fe_rst low. Every
attempt below was run at tt with the noise bench's circuit (PGA at 12, no electrode offset,
noiseless electrodes). None gave an operating point with the IA outputs at the pins, so the bench
prints no figure, and the row stays open.

| Attempt | Run | Printed | Why it failed |
|---|---|---|---|
| 1 | .noise with default options | dynamic gmin, true gmin and source stepping failed; transient operating point with iap at 35 mV, ian at 33 mV, va at 0.11 V | the fallback leaves both IA outputs at the lower rail |
| 2 | as 1, with gmin = 1e-20 and abstol = 1e-18 | the same three steppings failed, then the transient operating point | as 1 |
| 3 | nodesets on all 478 nodes from the end of a transient (supply from zero, reset released at 40 ms, 60 ms), default options | the steppings failed; transient operating point with iap at 14 mV, ian at 19 mV, va at 0.23 V; 715 uVrms input noise from 0.5 to 150 Hz | the nodesets are released after the first iterations and the solver leaves the transient state |
| 4 | as 3, with reltol = 0.01, vntol = 1 mV, abstol = 1 nA, no gmin or source stepping | transient operating point with va at 1.21 V and the PGA input at -2.0 V | the loose tolerances did not accept the transient state either |
| 5 | as 3, with gmin = 1e-20, pivrel = 1 and pivtol = 1e-30 | no result within 600 s, stopped during source stepping | |
| 6 | as 3, with KLU | KLU cannot place a nodeset on an element absent from its matrix; the operating point and .noise were aborted | |

With the validity check of the bench bypassed, the state of attempt 1 gives 1,992 uVrms input
noise and 95 mVrms at va, which shows why the bench prints nothing in that state.

## Analysis

With reset open, each IA feedback node is held at DC only by R1, about 1e-15 S at tt. The same
node meets the plus pins of the 49 Cg units, and each carries the kit's 55 mOhm series resistor,
18 S. A conductance sixteen orders of magnitude below its neighbours is lost to round-off in
double precision, so the feedback node has no defined DC voltage in the solver. The state after
a reset is also not a DC equilibrium of the circuit: the physical leakage of the feedback node
moves the IA output over minutes through R1 C1. An operating point for .noise therefore needs a
conductance at the feedback nodes of about 1e-13 S or more, which the circuit does not have with
reset open.

The old deck also integrated its spectra with a measure, which ngspice does not allow after
.noise. The bench now reads inoise_total and onoise_total of two .noise runs (0.5 to 150 Hz at
the input, 0.5 Hz to 200 kHz at va).

## After the IA redesign

| Attempt | Run | Printed | Why it failed |
|---|---|---|---|
| 7 | noise bench at a7e13bd: C1 of six units, Cg as two units, R1 from a replica, gmin 1e-16 | transient fallback at tt, iap 0.274 V, va 0.13 V | the IA converges alone at every corner; the chain fails only with the tap selector and the comparators both present, see the note on the IA operating point |
| 8 | noise bench at 1a7d460: IA tails of 40 um by 16 um, R2 gates following xm and xp | true operating point at every corner; 3.16 uVrms at tt, 8.61 at ss, 3.60 at ff | at ss each R2 gives 5.2 uVrms, because its replica's follower runs out of headroom 0.6 V above ground at 1.08 V and R2's conductance rises; at tt the input pair gives 1.9 uVrms, the loads 1.6, the PGA's mirror devices 1.5 |
| 9 | scratch replica deck with ideal sources for R2, follower and first diode lv, R2 hv 0.3/10 um | follower node 1.00 V at ss; R2 from 0.79e-13 to 2.8e-13 S | the follower node still leaves its source 80 mV at ss, and R2 exceeds 1.5e-13 S at ff, 70 C; not taken into the circuit |
| 10 | PGA R2 replica with an lv follower and lv first diode (R2 hv 0.5/10 um, 0.33 nA diodes), scratch edit of the PGA | ss: gain back to 55.3 dB and noise 3.67 uVrms; ff: 12.4 uVrms | the lv follower's thin-oxide gate sits on xm and xp, and its gate current at ff, 70 C makes 6.9 uVrms on each side; not kept |
| 11 | PGA R2 gate loop reordered behind a matched hv NMOS follower and diode (then an hv PMOS pair) that copy xm, so the loop steps down before it steps up; working tree, gain and noise benches | gain 55.37 dB at ss at a true operating point; the noise bench at ss (no offset) fell back to a transient operating point, and psrr samples at ss too | the copy stops following xm once xm is more than about 0.2 V below VCM, so while the solver steps gmin R2 saturates as in the first PGA circuits; not kept |
| 12 | PGA R2 loop in its first order with a wide follower (hv 100/0.5 um, 2.35 nA), diodes of 136/0.5 um at 0.15 nA and R2 of 0.3/10 um; noise bench, 10e1387, schematic IA | true operating point at tt, ss and ff; 3.11 uVrms at tt, 2.97 at ss, 3.68 at ff | ss now meets the row; at tt and ff the input pair, the first-stage loads and the PGA's mirror devices remain |
| 13 | as 12 at twice the widths and currents (follower 200/0.5 um at 4.7 nA, diodes 272/0.5 um at 0.3 nA), R2's gate held low in reset; noise bench on the extracted IA, the commit that sized it | 3.00 uVrms at ss, 3.91 at ff; 3.14 at tt with the loop of attempt 12 | kept: the shorter stacks let the ss start-up transient run through |

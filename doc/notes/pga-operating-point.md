# PGA operating point at the high-impedance inputs

The OTA inputs (xm, xp) are defined at DC only by R2. Three leakage sources each moved va by volts
in the first circuits, and the operating point either failed or converged to a wrong state.

| Failure | Cause | Fix |
|---|---|---|
| va pulled to 0.29 V | thin-oxide gate current of the input pair and the reset switches, about 0.1 pA each | sg13_hv input pair and sg13_hv PMOS reset switches with their wells on va and vcm |
| xp at -0.06 V | round-off in the 55 mohm series resistor that cap_cmim places at its plus pin, about 1 fA per capacitor | every capacitor meets xm or xp with its minus pin |
| no convergence | a series pair of pseudo-resistors leaves a mid node defined by femtoamperes | one device for each R2 |
| the chain's operating point not found with both resets open | R2 was diode-connected (and then gate-biased from vcm): while ngspice steps gmin, xp and xm are pulled below the driven side and R2 saturates at about G Ut, so the DC loop stays open until gmin is below R2's own conductance | each R2 is gate-biased from a translinear replica that follows the node R2 holds (xm or xp), so a node pulled away turns R2 on exponentially |

The last row was found on scratch copies of the noise bench at tt: the chain converged with the
PGA in reset or with the IA in reset, but not with both open; with xp and xm followed by the R2
gates it converges at tt, ss and ff (noise bench at 1a7d460, schematic). R2's gate bias per side
is a follower on the node (hv PMOS 0.3/10 um at 2.5 nA), two hv PMOS diodes of 140 um and a 2.5 nA
sink, all from the PGA's 5 nA reference.

## Headroom of the R2 gate loop

The first loop put its follower one narrow hv Vsg (0.73 V at ss and 0 C) above xm, so at 1.08 V
its 5 nA source had no headroom, R2's conductance rose to 4e-11 S and its noise dominated the
chain: 8.6 uVrms input-referred and 33.9 dB of gain at ss (noise and gain benches at 1a7d460). A
thin-oxide follower has the headroom, but its gate current, about 0.1 pA at 70 C, lands on xm.

The follower is now a wide hv PMOS (200 um by 0.5 um, 4.7 nA), 0.39 V above xm at ss, and the
two diodes run at 0.3 nA (272 um by 0.5 um), far below the follower's current density, which gives
R2 (0.3 by 10 um) its small conductance. A replica deck with the PGA's own mirrors and the same
current densities (half the widths and currents) gives R2 3.2e-14 S at ss and 0 C, 2.5e-14 at tt
and 2.1e-14 at ff at 0 C, and 0.8e-13 to 2.1e-13 S at 70 C, where R2's drain junction and the
diodes' off current add. With it the gain at ss is 55.19 dB and the noise 3.00 uVrms at a true
operating point (gain and noise benches at the commit that sized it, extracted IA). A loop that
copies xm first and steps down before it steps up keeps its nodes lower still, but the copy stops
following xm about 0.2 V below VCM, and the chain then lost its operating point during gmin
stepping (attempt 11 in the noise attempts).

The diodes' 0.3 nA would take 0.6 ms to pull R2's gate down from the supply after power-up, and
va then leaves VCM when reset is released. A thick-oxide NMOS holds each R2 gate low while
fe_rst is high, so the loop settles from below, where the diodes' exponential current brings it in
within tens of microseconds. A first cut with a six-device source stack and a four-device sink
stack stopped the ss start-up transient with a time step too small at 3.5 us; with the stacks of
three and two devices of this version the transient runs through (startup bench at ss).

## Still open

At ff and 70 C the diodes run near zero Vsg, where their off current sets part of the 0.15 nA, so
R2's conductance and the PGA's low corner rise there (0.95 Hz in the hp bench at ff and 70 C,
with the first cut of this loop).

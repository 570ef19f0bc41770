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

## Still open

At ss the follower sits one hv Vsg above xm (0.6 V), so its 5 nA source runs out of headroom at
1.08 V. R2's conductance then rises and its noise dominates the chain: 5.2 uVrms from each R2 of
8.6 uVrms input-referred at ss (noise bench at 1a7d460). A loop that starts lower is needed, as
for R1 (see the attempts on R1's conductance band).

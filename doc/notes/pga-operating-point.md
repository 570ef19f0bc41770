# PGA operating point at the high-impedance inputs

The OTA inputs (xm, xp) are defined at DC only by R2, which is above 1e14 ohm at 27 C. Three
leakage sources each moved va by volts in the first circuits, and the operating point either
failed or converged to a wrong state.

| Failure | Cause | Fix |
|---|---|---|
| va pulled to 0.29 V | thin-oxide gate current of the input pair and the reset switches, about 0.1 pA each | sg13_hv input pair and sg13_hv PMOS reset switches with their wells on va and vcm |
| xp at -0.06 V | round-off in the 55 mohm series resistor that cap_cmim places at its plus pin, about 1 fA per capacitor | every capacitor meets xm or xp with its minus pin |
| no convergence | a series pair of pseudo-resistors leaves a mid node defined by femtoamperes | one diode-connected sg13_hv PMOS (0.3/80 um) for each R2 |

With these fixes the chain converges at tt through source stepping. It still fails to converge
with the present gorlet_cmp in the chain, and converges when fe_rst is high.

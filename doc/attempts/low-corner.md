# Attempts on the low corner row

The low corner row asks for the low -3 dB corner of the chain at 70 C. The IA's corner is set by
R1 C1 (seconds) and the PGA's by R2 Cf. None of the runs below gave a figure, so the row stays
unmet. It is a stretch row and gates nothing.

| Attempt | Run | Printed | Why it failed |
|---|---|---|---|
| 1 | .ac from 1 mHz to 10 Hz with reset open (the first deck) | a gain curve of the chain in the transient operating point | the operating point has the IA outputs at a rail, as in the noise attempts |
| 2 | two identical chains in one transient at tt and 70 C, outputs held by electrode slopes, a 20 uV differential step on one chain at 70 ms, supply ramp without extra points | time step too small at 13 us | a comparator's first edge stopped the start-up |
| 3 | as 2, with supply points every microsecond from 11 to 100 us, at 70 C | IA step gain 47; the difference between the chains' IA outputs moved from 0.94 mV to 1.08 mV and back to 0.65 mV within 60 ms; IA decay rate -3.7 /s in the first half of the window and +34.8 /s in the second | the simulator's current at the IA feedback nodes differs between the chains by about 10 fA, far above the 20 aA that a 1 mV step drives through R1 |
| 4 | the bench as it stands (supply points every microsecond to 100 us), at 70 C | IA decay rate -4.6 /s and +16.1 /s in the two halves | as 3 |
| 5 | as 4, at 27 C | IA decay rate -1.5 /s and -2.3 /s in the two halves | as 3 |

## Analysis

The IA decay after a step is the current through R1, V/R1, which is about 20 aA for 1 mV at
R1 = 50 TOhm. The transient solver's current at the feedback nodes is uncertain by about 10 fA
(see the note on the IA output drift), so a step response cannot show R1 C1 within a run of
reasonable length. A small-signal run (.ac) would, but it needs the operating point with reset
open, which the solver does not find (see the attempts on the noise row). The bench keeps the
step method, and its script gives no figure unless the decay rates of the IA and the PGA agree
within 25 % between the two halves of the window.

# IA common-mode gain and CMRR

## Failure

The architecture (section Blocks) takes the common-mode gain of the IA as 1. The cmrr bench
measures 3.87 at 50 Hz at tt, and a common-mode to differential gain of 0.20 V/V at the IA
outputs, for either offset polarity. With a differential gain of about 592 V/V at 50 Hz this
gives a CMRR of 47.9 dB without mismatch, against the 80 dB of the stretch row.

| Figure (tt, 50 Hz, 300 mV offset) | pos | neg |
|---|---|---|
| IA common-mode gain | 3.868 | 3.872 |
| IA common mode to differential, V/V | 0.205 | 0.200 |
| chain differential gain, V/V | 591.2 | 592.2 |
| CMRR, dB | 47.86 | 48.08 |

By hand, the gate overlap of each 3,300 um input device to its drain is about 0.6 pF, which
against C1 (0.2 pF) gives a common-mode gain of about 4. The conversion to a differential signal
would then come from the difference between the two sides, whose pins sit at 0.45 and 0.15 V.
This estimate has not been checked by simulation.

## Fix

None yet. The row is a stretch row and gates nothing.

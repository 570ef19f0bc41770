# Loop gain of the feedback amplifiers

## Method

The stability bench runs the blocks of gorlet_afe with the IA in reset, the PGA loaded by both
comparators and every block by its wire loads. The body is held at AC ground, so the shield
drives the whole 10 nF of the reference electrode. Every feedback loop closes inside its own
subcircuit, so a testbench cannot place a series probe in it. The bench drives each amplifier at
its non-inverting input in closed loop and takes T = v(inverting)/(v(non-inverting) - v(inverting)),
which is exact for a differential amplifier whose inverting input is reached only through the
feedback network.

The PGA inputs and the mid nodes of each R1 are defined at DC only by femtoamperes through
pseudo-resistors. Without help, the operating point at tt failed for the PGA in reset at the
gain 12 code and out of reset at gain 1.5, and the transient fallback left va at 0.26 V and
0.18 V. Each of these nodes is tied at DC by a 1e15 H inductor to the node where the reset
switches leave it.

## Results at tt

The last column comes from a series break (double injection of a voltage and a current) at the
gate of the inverting input transistor, run on copies of the blocks that carry a zero-volt source
there. The copies were used for this comparison alone.

| Loop | State | Unity gain (bench) | Bench | Series break |
|---|---|---|---|---|
| IA amplifier p | reset | 245 kHz | 55.2 deg | 44.3 deg |
| IA amplifier n | reset | 253 kHz | 60.7 deg | 51.4 deg |
| PGA | reset, gain 1.5 code | 25 kHz | 83.4 deg | 82.9 deg |
| PGA | reset, gain 12 code | 22 kHz | 83.7 deg | 83.2 deg |
| PGA | gain 1.5 | 10 kHz | 89.3 deg | 88.7 deg |
| Shield | 10 nF electrode | 19 Hz | 131.3 deg | 131.3 deg |

The bench agrees with the series break within a degree for the PGA and the shield. For the IA it
reads about 10 degrees high, because the 3,300 um input pair couples the test signal into the
feedback node through its common source. The shield has a loop gain of only 1.5 at 1 Hz, since
its transconductance of about 1.5 uS works against the 1 MOhm of the reference electrode. It is
stable, with a single pole set by the 10 nF.

## Failure: IA margin

With the series break the p amplifier has 44 deg, 16 deg short of the specification's 60 deg,
and the n amplifier has 51 deg, 9 deg short. The closed-loop response from inp to iap peaks by
2.7 dB at 219 kHz, which agrees with a margin near 44 deg. The design target of 70 deg in the
Budgets section of Gorlet architecture is not met either.

The compensation is too light for the load. Trial runs of the p amplifier on copies gave:

| Change | Margin |
|---|---|
| none | 44.3 deg |
| Cg removed | 46.6 deg |
| zero resistor shorted | -1.3 deg |
| zero resistor at one third | 15.6 deg |
| zero resistor doubled | 54.1 deg |
| Miller capacitor of twice the area | 66.0 deg at 208 kHz |

Cg is therefore not the cause. The margin rests on the zero of the Miller branch, and the next pole
of the OTA lies close to its unity-gain frequency.

## Fix

Not made yet. A Miller capacitor of twice the area reached 66 deg in the trial. The bench figure
of the IA stays optimistic until gorlet_ia, gorlet_pga and gorlet_shield carry a zero-volt source
in series with the gate of each inverting input transistor (xfbp, xfbn, xm1 and xm2), which would
let the bench use a series break.

# Release order of the IA and the PGA

## What failed

With the reset line moved clear of the feedback nodes (see Reset line beside the feedback node),
va still stood 36 mV below VCM 1 ms after power-up at tt, and the chain start-up row had no
figure. A scratch copy of the start-up deck that saved the inner nodes (working tree after
b16f760, extracted IA, not committed) showed the cause. After fe_rst fell at 200 us, iap - ian
moved by -1.5 mV within 3 us and then by another -1.7 mV with a time constant of about 50 us,
to -3.2 mV. The PGA released at the same edge, so that whole step reached va at a gain of 12. The
step is the switch charge of the T-switches, which follows the pin voltage (0.45 V on one side and
0.15 V on the other with the 300 mV electrode offset), so no fixed dummy cancels it.

A first delay of 5 us in the PGA changed nothing (0.039 V at 1 ms), since the IA had not settled.

## Fix

The PGA now holds its reset longer than the IA: 100 us at ff, read from a scratch copy of the ff
start-up deck, and about 180 us at tt, scaled from the 5.4 us that the first delay gave there (not
read directly). A 1 pF node, capacitively tied to the
supply so that it rises with it at power-up, is set at once while fe_rst is high and emptied by a 3.5 nA sink from the PGA's bias once fe_rst falls. A long-channel
inverter and two buffers turn it into the PGA's reset, so the input capacitors take up the IA's
release step and the IA's settling. The node draws no current while the chain runs.

| Run (extracted IA, other blocks schematic) | va from VCM at 1 ms before | chain_settle_us after |
|---|---|---|
| `signoff sim signoff/gorlet.toml startup --corner tt` | 0.036 V | 73 |
| `signoff sim signoff/gorlet.toml startup --corner ss` | not run | 125 |
| `signoff sim signoff/gorlet.toml main --corner ss`, track | 2.37 LSB (CI of b16f760) | 1.61 LSB, 9 crossings |
| `signoff sim signoff/gorlet.toml startup --corner ff` | 0.118 V (CI of b16f760) | none, 0.023 V at 1 ms |

The "after" column comes from the working tree after b16f760. At the PGA's own release, xm and xp
rise together by 44 mV as R2's gate loop starts, and va does not move.

## What is still missed

At ff (1.32 V, 70 C) the delay is 100 us, and va leaves the band after the PGA's release. A
scratch copy of the ff deck that saved the inner nodes showed that iap - ian rises by 1.8 mV from
350 us to 1 ms, about 2.7 mV/ms, so va climbs by 32 mV/ms. That is 1.5 pA into C1, far more than
R1 at its ff, 70 C conductance (1.7 pS) carries with a few millivolts across it. The drift has the
size of the one described in IA output drift in transient runs, which changed with the
integration step. Whether it is numerical or a leak at the feedback node was not settled.

With the 1 pF tied to ground instead, the ss power-up of the main bench stopped with a time step
too small at 3 us; tied to the supply it runs through. In the main bench at ff the downswing
crosses only 6 levels (13 up), since va climbs with the drift above; the same tree with the PGA of
b16f760 also gives 6, so the delay is not the cause.

# Electrode charge left by the power-up

## What failed

At ff, 70 C the whole-chain benches saw iap - ian climb by about 2.7 mV/ms after the IA's reset
was released, so va climbed by about 32 mV/ms once the PGA let go: crossings lost levels on the
downswing (6 at ff, at least 8), the ripple bench counted false REQs at ff with the input meant to
be held between levels, and the chain did not settle in the startup bench at ff. The same runs
with the schematic IA in place of the extracted one drifted as well.

## Cause

Scratch decks of the IA at ff (with its bias, shield, electrodes and the PGA, no comparators)
were run for 1 or 2 ms with reset released at 0.1 or 0.2 ms; the slopes are in mV/ms:

| start of the run | IA | window | iap | ian | va |
|---|---|---|---|---|---|
| dc operating point with the supply on, reset held | schematic | 0.5 to 1.5 ms | -0.02 | +0.03 | -1.4 |
| the same, time step at most 0.1 us | schematic | 0.5 to 1.5 ms | -0.03 | +0.03 | -1.5 |
| dc operating point with the supply on, reset held | extracted | 0.5 to 1.5 ms | +0.04 | +0.05 | -0.6 |
| supply and vcm from zero in 10 us, as the chain benches did | extracted | 0.5 to 1.5 ms | +1.2 | -1.7 | +32 |
| the same | schematic | 0.5 to 0.95 ms | +1.1 | -1.8 | +29 |

So the drift is neither numerical nor a leak of the feedback nodes: it comes from the power-up.
During the ramp vsh overshoots to 0.54 V at 20 us before it settles at 0.30 V, and the electrodes'
body node and both pins follow it through the 10 nF electrode capacitors. At 0.5 ms inp stood
0.22 mV above body + 150 mV and inn 0.82 mV above body - 150 mV, and both return with the
electrodes' 1 MOhm by 10 nF, 10 ms: inp - inn moved by 0.055 mV/ms, which the IA's in-band gain of
50 turns into the 2.7 mV/ms seen. The reading is that the pins' own capacitance (the IA's input
gates and the input stacks) takes a different charge at the two pin levels on that swing and
leaves it on the electrode capacitors; it was not checked by changing the pin capacitance.

## Fix

The main bench (track, crossings) and the ripple bench (ripple, ripple_phases) describe the chain
on a signal and with its input held between levels, not at power-up. Both now start from the
chain's dc operating point with the supply and vcm on and reset held until reset_time, so the
electrodes start settled; no node is tied and the stimulus is unchanged. The operating point with
reset held converges by dynamic gmin stepping: in `signoff sim signoff/gorlet.toml main` and
`... ripple` on the tree of ffc127a no run fell back to a transient operating point. There the
main bench crossed 9 levels at tt, ss and ff (6 at ff in the clean-clone run of b1dbfb5), and the
ripple bench in phase with the clock counted no false REQ at tt and ff (4 at ff before) and one
at ss, which the supply square itself causes (see the ripple row of the pending list); at the
other phases one run at ff still counts one (ripple_phases, then five runs of their own; the
phases are now replayed on the ripple run's record). The idd bench keeps the chain's power-up from
zero (it moved there from the start-up bench, which now runs the comparators alone), so
chain_startup still sees the electrodes settle at ff; a power-up with a smaller swing of vsh, or
with pins whose capacitances match, is the circuit's part of that row and is not done yet.

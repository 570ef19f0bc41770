# Chain start-up settling

## Bench

The start-up bench brings up two circuits from one 10 us supply ramp in a single transient of 1 ms.
The whole chain, from the shared chain fixture, starts with the 300 mV electrode offset and leaves
reset at 200 us. Beside it, the comparator threshold path runs as its own subcircuit, so that its
nodes stay apart from the chain's, with both thresholds at L16 and va 5 mV above them. The deck
prints settle_us for the comparators and chain_settle_us for va, each from the start of the ramp. A
circuit that has not settled by 1 ms prints a message and no figure.

The deck uses `method=trap` with `xmu=0.3`, the setting given in IA output drift in transient
runs. With the undamped trapezoidal rule and the default step limit of 0.5 us, the run stops at
2.06 us with a time step too small at node dia of the bias block, although the chain alone runs
through. A step limit of 0.25 us also carries it through. This is the kind of stop described in
Start-up of the chain in transient benches.

## Failure

At tt the comparators settle after 37.5 us. The chain does not settle. va sits within 0.5 mV of
VCM at the release of reset, leaves the half-LSB band (7.5 mV) at 258 us and keeps falling:

| Time | va - VCM |
|---|---|
| 250 us | -6.2 mV |
| 400 us | -23.6 mV |
| 640 us | -34.3 mV |
| 1 ms | -44.6 mV |

The undamped rule with a 0.25 us step ends 57.9 mV low. The chain alone drifts the same with the
current tolerance at 1e-15 A as with the default, so the current tolerance is not the cause. In
the chain alone with default options, the inputs and feedback nodes of the IA hold within 0.1 mV
while iap falls by about 4 mV/ms, and ian rises by 1.7 mV and then settles. Branch currents at the
p feedback node show 0.8 pA through C1, supplied by Cg (0.5 pA) and by the gate of the feedback
transistor (0.3 pA). R1 and the reset switches carry a few femtoamperes at most. This matches the
drift described in IA output drift in transient runs, amplified by the PGA at 12. The electrodes,
which are still settling at the release (Start-up of the chain in transient benches), moved the
IA inputs by less than 0.1 mV in this run.

## Fix

None yet. The row of the chain start-up stays unmeasured until the drift after reset release is
explained, either as an artefact of the capacitor integration or as a fault of the circuit.

The bench has changed since. The chain's power-up now runs alone in the idd bench (gear
integration, 700 us, reset released at 200 us), which also gives the supply current, and the
start-up bench brings up the comparator threshold path alone for 200 us.

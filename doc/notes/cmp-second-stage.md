# Comparator offset change with input level

## Failure

The first stage drove a PMOS gain stage whose NMOS sink took its gate from the load diode node
(vb), like the tail. The tail runs in triode at L0 and in saturation at L31, so the sink current
changed against the tail current with the input level. The untrimmed threshold moved by 24 mV
between L16 and L31 at tt with the first sizes.

## Fix

The sink current is now copied from the load diode through a PMOS (xm6) matched to the gain-stage
PMOS (xm8) and an NMOS diode (xm7). At balance xm8 then sits at the load diode voltage at every
input level. The remaining change between L0, L16 and L31 is about 0.1 mV at tt and ss and 1.7 mV
at L0 at ff (block testbench with ideal sources, trim code 7 and 8). A 6.4 um by 8 um gain-stage
PMOS also loaded o1 so heavily that the delay at L0 reached 6 us, so xm8 is 0.4 um by 1 um.

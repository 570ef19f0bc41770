# Comparator trim

## What failed

- The first trim was a mirror ratio inside the stage with its pair in weak inversion, so a step
  was n kT/q ln(ratio) and rose with absolute temperature: 2.6, 2.9 and 3.2 mV a step at ss, tt
  and ff, and the trim span fell to 19.5 mV at ss.
- The cal half step came from a half-unit leg of 16 um, beyond the model's 10 um range, which
  carried far less than half a unit: 0.23 of a step, which biased every trimmed threshold by
  about -0.8 mV.
- At ff the 18 um2 tail device, with its gate on the load diode near 1 V, drew about 10 nA of gate
  current out of that node at 70 C, an imbalance that a trim at 27 C cannot remove: 5.1 mV of
  threshold error in 4 of 16 samples.

## Fix

Two matched NMOS followers hold a reference node at vcal (VCM) across an rhigh string of about
11 MOhm, so the reference current is VCM/rref. Fifteen PMOS unit currents and one cal unit from it
are steered into rhigh resistors in the sources of the input pair, so a step is VCM Rs / rref and
follows no transistor parameter, and cal adds exactly one unit, half a step. The tail is biased
from the reference, and no large, strongly driven gate sits on the diode node.

## Results

`signoff sim` of the trim and delay benches with 16 samples on the working tree that became 0ec80e3, schematic.

| Figure | tt | ss | ff |
|---|---|---|---|
| step, mean of 32 comparators | 2.996 mV | 2.962 mV | 3.040 mV |
| threshold after trim, worst of 16 at L0, L8, L16, L24 and L31 | 2.36 mV | 2.40 mV | 2.39 mV |
| trim span, least | 22.0 mV | 21.7 mV | 22.4 mV |
| cmp_delay_l0, cmp_delay_l31 | 1.10, 0.85 us | 1.75, 1.17 us | 0.55, 0.51 us |

The comparator now draws 0.53 uA at tt (0.4 uA in the plan's budget) and up to 1.06 uA at ff,
where rref is low at bcs and 70 C.

# IA operating point with reset open

## What failed

In the first cut each feedback node (fbp, fbn) was held at DC only by R1, a zero-bias stack near
1e-15 S at tt, and met the plus pins of 49 Cg units, each behind the kit's 55 mOhm series
resistor (18 S). The pivot lost R1 to round-off, the operating point fell back to a transient one
with the IA outputs at a rail, and transients drifted.

## Fixes in gorlet_ia

- Each feedback node meets one plus pin: C1 is six units with their plus plates on the OTA
  output, and Cg is two 7.35 pF units in opposite orientation.
- R1 is one hv PMOS (2 um by 1.5 um) whose gate comes from a translinear replica referred to the
  input pin: a follower on the pin and two diodes, all hv PMOS, at 2 nA (R1 + follower = two
  diodes, so the thresholds cancel). Because the gate follows the pin, leakage that pulls the
  feedback node down turns R1 on exponentially instead of saturating it.
- The input stacks were pairs of diode-connected devices around a middle node that only
  attoamperes defined; at ss that node was below gmin and the operating point failed even with an
  ideal R1. Each stack is now one hv PMOS with gate and well on vsh, so no node floats.
- The reset switch is a T-switch of hv NMOS devices with its middle node held at the pin by a
  small lv switch; see the note on the reset switch.
- ngspice's gmin is 1e-16 S in the configuration's [spice] options, more than 1,000 times below
  the smallest R1 conductance printed by the r1 bench.

## Runs

- `signoff sim signoff/gorlet.toml zin --corner tt|ss|ff` at a7e13bd (schematic, reset open,
  300 mV offset of each sign): no transient fallback at any corner; zin 1,009, 1,428 and
  728 MOhm at tt, ss and ff.
- `signoff sim signoff/gorlet.toml r1 --corner tt|ss|ff` at a7e13bd (schematic, 0 and 70 C,
  offset of each sign): no transient fallback in any of the twelve runs.

## Still open: the whole chain

The noise bench, which instantiates gorlet_afe, still falls back to a transient operating point
at tt. Scratch copies of its deck at a7e13bd (not committed) showed:

| Copy | Operating point |
|---|---|
| as committed | transient fallback, iap 0.274 V, va 0.13 V |
| without the two comparators | converges, iap 0.301 V, va 0.599 V |
| without the PGA | converges |
| without the tap selector, thresholds from sources at L17 and L15 | converges; 3.59 uVrms input noise from 0.5 to 150 Hz |
| comparators with the tail biased by an ideal source, or with start-up sinks | transient fallback |
| comparators emptied down to their wire load | transient fallback |

So the self-biased stages of the comparators are not the cause: the failure needs the tap
selector and the comparators together, and an empty comparator instance (which leaves its input
node with a capacitor only) breaks it too. The cause is not found yet; the noise, va_noise and
the other small-signal rows of the chain stay open.

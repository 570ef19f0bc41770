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

## The whole chain

With the IA alone converging, the noise bench on gorlet_afe still fell back to a transient
operating point at tt. Scratch copies of its deck (not committed) narrowed it down:

| Copy | Operating point |
|---|---|
| as committed at a7e13bd | transient fallback, iap 0.274 V, va 0.13 V |
| without the two comparators, or without the tap selector, or without the PGA | converges |
| comparators emptied down to their wire load, or with an ideal tail source | transient fallback |
| PGA reset held, IA reset open | converges |
| IA reset held, PGA reset open (stab bench) | converges |
| both open, nodesets from a converged copy | converges, 3.12 uVrms |

So the self-biased stages of the comparators were not the cause: the solution existed, and
ngspice's gmin stepping lost it when both resets were open. The PGA's R2 then saturated while xp
and xm were pulled low (see the note on the PGA operating point). With each R2 gate following the
node that R2 holds, the noise bench finds a true operating point at tt, ss and ff (1a7d460).

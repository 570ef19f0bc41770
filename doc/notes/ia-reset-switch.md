# Reset switch across R1

## What failed

The plan asks for a T-switch of at most 5 kOhm at ss, 1.08 V and 0 C whose middle node is held at
the pin while open. Device runs at a7e13bd's parent (scratch decks, schematic models, one device
at a time, 1 mV across, not committed) showed that no thin-oxide device can sit on the feedback
node:

| lv NMOS 3 um by 0.13 um at the feedback node, ff, 70 C | gate at 0 V, well at 0 V | gate at the pin |
|---|---|---|
| current out of the node, node at 0.45 V | 1.09 pA (gate tunnelling) | 38 fA |
| conductance to the middle node at the pin, node at 0.15 V | 4.5e-10 S | 1.5e-8 S |

Either figure is far above R1's 2e-13 S: the current would need an IA output shift of several
hundred millivolts, and a conductance of 1e-10 S at the feedback node makes 4kTG noise about 500
times R1's. On the output side a thin-oxide switch leaks the amplified output into the pin through
the held middle node; with it, zin at ff fell to 53 MOhm.

## Fix

Both devices of the T-switch are hv NMOS (10 um by 0.45 um), whose off current at the feedback
node is 10 fA at ff, 70 C. zin is then 728 MOhm at ff (zin bench, a7e13bd).

## What is still missed

An hv NMOS with its gate at 1.08 V barely conducts at a 0.45 V pin at ss and 0 C: 2.3 MOhm for
10 um (8.3 kOhm at tt). The 5 kOhm target is met only at low pins. The stability of the follower
in reset at a high pin is therefore not assured; stability_ia stays on the pending list until the
series-break bench runs in reset. A gate driven above the supply during reset (a bootstrap
capacitor charged while fe_rst is low) is the next step.

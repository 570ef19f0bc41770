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

Both devices of the T-switch are hv NMOS, whose off current at the feedback node is 10 fA or less
at ff, 70 C. The feedback-side device is 4 um wide and a dummy of 2.5 um on the opposite phase sits
on the feedback node, because the switch's channel charge at release otherwise steps the IA
outputs apart. zin is 2,050 MOhm at ff and 4,040 MOhm at tt (zin bench, working tree after
e599b9b, schematic).

| Feedback-side switch and dummy (um) | IA output step at release, tt, 0.45 V pin | at 0.15 V pin | difference |
|---|---|---|---|
| 10 and none | +8.4 mV | +16 mV | 7.5 mV |
| 10 and 5 | +0.1 mV | +7.0 mV | 6.9 mV |
| 4 and 2.5 | -0.6 mV | +2.5 mV | 3.1 mV |

The steps were read 300 us after release in a scratch transient of the IA alone (not committed).
The difference reaches va times the PGA gain, about 37 mV at gain 12 with the present sizes, and
decays only with the PGA's low corner.

## What is still missed

An hv NMOS with its gate at 1.08 V barely conducts at a 0.45 V pin at ss and 0 C: 2.3 MOhm for
10 um (8.3 kOhm at tt). The 5 kOhm target is met only at low pins. In reset the differential loop
of the OTA at the 0.45 V pin then has 37 deg of margin at ss (double injection at the OTA output,
scratch deck), while every other state and corner has 68 deg or more. A gate driven above the
supply during reset by a bootstrap capacitor would lower the resistance, but its node has no
defined DC voltage, so no operating point of the benches could show it.

On the first drawn IA the steps were larger, because the reset line ran beside a feedback line
(see Reset line beside the feedback node). Since the step still follows the pin voltage, the PGA
now stays in reset for about 180 us after the IA, so the step does not reach va (see Release order
of the IA and the PGA).

# Reset line beside the feedback node

## What failed

With the first drawn IA, the tracking and chain start-up rows that the schematic IA met were missed
at every corner (main bench 4.29 LSB at tt, clean-clone run of b16f760), and va stood 0.15 V from
VCM 1 ms after power-up. The IA outputs stepped apart by about 8 mV when reset was released.

The extraction gave 8.0 fF from fe_rst onto fbn and 3.2 fF onto fbp. A connectivity trace of the
drawn GDS (a KLayout script in a scratch folder, not committed) placed most of it on one run:
the fbn line from R1 of the n-side and the fe_rst line up to the reset inverter's PMOS dropped side
by side through 154 um of Metal3, 1.2 um apart. The full 1.2 V swing of fe_rst through 8 fF puts
about 10 fC on the feedback node. Across C1 (600 fF), that is 16 mV at ian, and only the smaller
fbp coupling partly offsets it.

## Fix

The reset inverter's PMOS now sits in the row below the channel, beside the switches, so fe_rst
never rises past the channel. The layout script keeps fe_rst and rst_b 8 um from fbp and fbn
wherever their lines run side by side for more than 20 um. After this change the trace finds
6 um2 of near area between fe_rst and each feedback node, the same on both sides.

| Run (tt, extracted IA, other blocks schematic) | before | after |
|---|---|---|
| `signoff sim signoff/gorlet.toml main --corner tt`, track | 4.29 LSB | 1.64 LSB |
| `signoff sim signoff/gorlet.toml startup --corner tt`, va from VCM at 1 ms | 0.146 V | 0.036 V |

The "after" figures come from the working tree after b16f760. `signoff run signoff/gorlet_ia.toml`
on that tree passed DRC, LVS, the IA-alone gain row and the layout fault.

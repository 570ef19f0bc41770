# Gorlet datasheet

Gorlet is a DC-coupled dry-electrode ECG channel for IHP SG13G2. The electrode pins drive a
baseline-stabilised instrumentation amplifier (IA) with a gain of 50 in band and 1 at DC, a
capacitively coupled PGA with a gain of 1.5 to 12, and two comparators on a 32-level ladder. The
level-crossing control, lc_ctrl, moves a 5-bit level pointer by one level at each accepted
crossing and reports each move on REQ and DIR. The macro runs from one 1.2 V supply that it
shares with switching logic.

## Operation

Each electrode pin is tied to the shield voltage (vsh, VCM/2) by a stack of sub-threshold hv
PMOS pseudo-resistors, so the pins rest at vsh plus their half-cell offsets. Each IA amplifier
feeds back through C1 (2 Cu) in parallel with R1, a thick-oxide PMOS pseudo-resistor, and Cg
(49 Cu) joins the two inverting nodes. The differential gain is 1 + 2 Cg/C1 = 50 in band, and the
common-mode gain is 1. The PGA takes the two IA outputs through 12 Cp each and sets its gain
with the feedback banks selected by gain[3:0].

The ladder places L_k = VCM + (k - 16) LSB with LSB = VCM/40 (15 mV), from L0 = 0.36 V to
L31 = 0.825 V. lc_ctrl sets code_hi = min(p + 1, 31) and code_lo = max(p - 1, 0), so the
comparators watch a window of two LSB centred on L_p. A crossing is accepted when the
synchronised comparator output is high on two clock edges in a row. DIR is set on the accepting
edge and REQ is high for the whole next clock period. Every code change clears the two-edge
history and ignores two edges while the taps settle.

While fe_rst is high the reset switches close across R1 and R2. Each IA amplifier then follows
its pin, Cg charges to the electrode offset, and va returns to VCM. The PGA stays in reset for
about 180 us after fe_rst falls, so the IA's release step settles on the PGA's input capacitors
and not at va. With rst_n low, fe_rst is
high, p is 16, and REQ and DIR are low. At power-up rst_n must stay low until the shield has
settled, at least 200 us after the supply ramp.

## Pins of gorlet_afe

| Pin | Direction | Function |
|---|---|---|
| inp, inn | in | electrode pins, DC coupled, 0.15 to 0.45 V |
| vsh | out | shield and reference electrode, VCM/2 |
| vcm | in | 0.6 V reference |
| ibias | in | 100 nA bias current into the pin |
| gain0 to gain3 | in | each pin adds 1, 2, 4 or 8 Cp of feedback, gain = 12 / sum (0001 gives 12, 1000 gives 1.5), 0000 is not allowed |
| trim_hi0 to trim_hi3, trim_lo0 to trim_lo3 | in | comparator offset codes |
| cal | in | each comparator compares its threshold with VCM |
| code_hi0 to code_hi4, code_lo0 to code_lo4 | in | tap codes from lc_ctrl |
| fe_rst | in | closes the reset switches of the IA and the PGA |
| cmp_hi, cmp_lo | out | va above thi, va below tlo |
| vdda, vss | supply | 1.2 V, shared with the supply of lc_ctrl |

## Pins of lc_ctrl

| Pin | Direction | Function |
|---|---|---|
| clk | in | 100 kHz clock, rising edge samples |
| rst_n | in | asynchronous reset, low active |
| cal | in | trim mode |
| cmp_hi, cmp_lo | in | comparator outputs, synchronised inside |
| code_hi[4:0], code_lo[4:0] | out | tap codes |
| fe_rst | out | front-end reset |
| req, dir | out | one request per level move, dir high for up |
| sat | out | baseline stabiliser active, low in this version |

## Trim procedure

Each comparator is trimmed once by the production tester, at 27 C and 1.2 V, and the code is
held at every supply and temperature afterwards.

1. Hold rst_n high and the clock running, and raise cal. Both tap codes go to 16, each
   comparator compares L16 with VCM, REQ follows the synchronised cmp_hi and DIR the synchronised
   cmp_lo.
2. Set trim_hi and trim_lo to 0, wait 40 us, and note REQ and DIR.
3. Step both codes up by one every 40 us (four clock periods) and read REQ and DIR just before
   each step. REQ and DIR follow each comparator three clock edges late, so shorter steps are
   read one code late at some phases to the clock.
4. For each comparator keep the first code at which its output differs from its output at code
   0. An output that is already flipped at code 0 keeps code 0, and one that never flips keeps
   code 15.
5. Drop cal. The release of cal is a code change, so no crossing is accepted on the next two
   edges.

In cal mode each comparator adds half a trim step, so the first flipping code leaves at most half
a step of error. The trim bench runs this procedure on each of 16 fixed-seed mismatch samples,
reading the comparator outputs themselves with 30 us steps. It then holds the codes, ramps va
through L0, L8, L16, L24 and L31 at the corner, and reports the threshold error before and after
trim and each comparator's trim span. The same trim is also followed by ramps at 1.08 V and 70 C
with the codes held, which report the threshold error after trim.

## Characteristics

The measured characteristics, each with the run and the view that it comes from, are given in the
Results section of the Gorlet README.

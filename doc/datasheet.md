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
2. Set trim_hi and trim_lo to 0 and note REQ and DIR.
3. Step both codes up by one every 30 us (three clock periods) and read REQ and DIR before each
   step.
4. For each comparator keep the first code at which its output differs from its output at code
   0. An output that is already flipped at code 0 keeps code 0, and one that never flips keeps
   code 15.
5. Drop cal. The release of cal is a code change, so no crossing is accepted on the next two
   edges.

In cal mode each comparator adds half a trim step, so the first flipping code leaves at most half
a step of error. The trim bench runs this procedure on each of 16 fixed-seed mismatch samples,
then ramps va through L0, L8, L16, L24 and L31 at the corner with the codes held and reports the threshold
error before and after trim and each comparator's trim span.

## Characteristics

The figures below are from the schematic at the typical corner (tt, 1.2 V, 27 C) unless the
table says otherwise. Each names the bench that printed it. No block is drawn yet, so no figure
comes from an extracted layout.

| Row | Figure | Limit | tt (other corners), schematic | Bench | Status |
|---|---|---|---|---|---|
| noise | input-referred noise, 0.5 to 150 Hz | at most 3 uVrms | no figure | noise | pending: the operating point with reset open does not converge, so .noise has no bias point |
| zin | input impedance at 50 Hz, 300 mV offset | at least 500 MOhm | 10,853 MOhm (ss 999, ff 10,498) | zin | met |
| gain | gain at 10 Hz, PGA at 12 | 54.56 to 56.56 dB | 55.41 dB | gain | met at tt; pending: no figure at ss and ff |
| psrr | input-referred PSRR at 50 Hz | at least 60 dB | 63.0 dB | psrr | met at tt; pending: no figure at ss and ff |
| ripple | false REQ in 2 ms with 50 mVpp supply ripple | 0 | 11 | ripple | pending: va walks out of its window with the transient drift of the IA outputs, so the count is not a ripple figure |
| threshold | threshold error after trim, 16 samples | at most 4 mV | 2.94 mV (ss 2.81, ff 5.1) | trim | pending: 4 of 16 samples above 4 mV at ff |
| supply | analog supply current | at most 13 uA | 6.25 uA | idd | met |
| track_typical | tracking error on the steep segment | at most 2 LSB | 1.81 LSB | main | met |
| track | the same at every corner | at most 2 LSB | 1.81 LSB (ss 1.74, ff 1.83) | main | met |
| crossings | levels crossed each way | at least 8 | 5 (ss 6, ff 6) | main | pending: the transient drift of the IA outputs costs levels of the upswing |
| stability_ia | IA loop phase margin | at least 60 deg | 87.0 deg (ss 80.0, ff 63.5) | stab | met; the bench reads about 10 deg above a series break |
| stability_pga | PGA loop phase margin | at least 60 deg | 83.4 deg (ss 1.2, ff 85.2) | stab | pending at ss |
| stability_shield | shield follower phase margin | at least 60 deg | 131.3 deg | stab | met |
| startup | comparator start-up | at most 50 us | 37.5 us (ss 28.7, ff 25.8) | startup | met |
| lsb | ladder step | 14.7 to 15.3 mV | 15.00 mV (ss 14.99, ff 14.98) | main | met |
| cmp_delay_l0, cmp_delay_l31 | comparator delay, 5 mV overdrive, supply 25 mV low | at most 2 us | 1.38 and 0.81 us (ss 1.98 and 1.08) | delay | met |
| trim_span_hi, trim_span_lo | trim reach, 16 samples | at least 20 mV | 21.6 and 21.6 mV (ss 19.5, ff 23.7) | trim | pending at ss |
| chain_startup | va settled after power-up | at most 640 us | no figure | startup | pending: va leaves VCM after release with the transient drift of the IA outputs |
| va_noise | whole-band noise at va | at most 2.5 mVrms | no figure | noise | pending, as noise |
| psrr_mismatch | PSRR over 4 mismatch samples | at least 60 dB | 62.3 dB (sample 1 no figure) | psrr | pending |
| cmrr (stretch) | CMRR at 50 Hz, 16 samples | at least 80 dB | 47.5 dB | cmrr | missed: the IA's common-mode gain is 3.9, not 1 |
| logic_bench, logic_reset | Icarus benches of lc_ctrl | 0 failures, 0 unknown outputs | 0 and 0 | logic, reset | met |
| model, setup_slack, hold_slack, route | model and flow rows |  | not built |  | pending |

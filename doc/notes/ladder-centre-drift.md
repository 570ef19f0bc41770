# Ladder centre at low supply and high temperature

## Failure

The trim is made at 27 C and 1.2 V and its codes are then held. At 1.08 V and 70 C the threshold
error after trim reached 4.69 mV at ss and 4.51 mV at tt (sample 3, low comparator at L31), and
3.55 mV at ff, against the 4 mV of the threshold row (`signoff sim signoff/gorlet.toml trim
--corner tt,ss,ff --at temp=70 --at vdd=1.08` on 680e19b, 16 samples, schematic). The trim bench
had run only at the three named corners, so this crossing was not seen.

## Cause

In cal each comparator compares L16 with VCM, so the trim removes L16's error at the trim
condition and only its change reaches the thresholds. The centring amplifier is an NMOS pair with
a PMOS mirror load. Its two drains sat about 55 mV apart, d2a at the load diode and gp where the
top source needed its gate, and a lone NMOS of the kit has a gm/gds of only 25 to 40 at 30 nA.
L16 therefore sat 1.3 mV below VCM at tt, 1.2 V, 27 C. At 1.08 V and 70 C the output device (xm2b)
kept only 98 mV of drain voltage at tt and 64 mV at ss with bcs passives, its gds rose by a factor
of two to six, and L16 fell to 2.3 mV (tt), 2.5 mV (ss) and 5.9 mV (ss, bcs passives) below VCM.
Every level dropped by as much after trim.

## Fix

- Each input of the centring amplifier is a self-cascode, the 16 um by 8 um device over a 2 um by
  8 um device with the same gate. The narrow lower device takes the tail node about 90 mV lower,
  so the output side keeps 216 mV or more across its two devices, and the pair's gain no longer
  limits the error.
- The top source (xmtop) is 8 um by 1 um in two fingers instead of 4 um by 2 um, the same gate
  area. Its gate now sits within 27 mV of d2a at every crossing, where it sat 39 to 71 mV below.

## Results

L16 - VCM from a DC run of the bias, shield and ladder schematics with VCM through 100 Ohm, at the
crossings of process, passives, supply and temperature (scratch deck, not committed).

| Process, passives, supply, temperature | before | after |
|---|---|---|
| tt, typical, 1.2 V, 27 C (trim condition) | -1.31 mV | 0.07 mV |
| tt, typical, 1.08 V, 70 C | -2.29 mV | 0.11 mV |
| ss, wcs, 1.08 V, 70 C | -2.48 mV | 0.08 mV |
| ff, bcs, 1.08 V, 70 C | -2.23 mV | 0.19 mV |
| ss, bcs, 1.08 V, 70 C | -5.90 mV | 0.01 mV |
| ss, wcs, 1.08 V, 0 C | -1.31 mV | 0.02 mV |
| ff, bcs, 1.32 V, 0 C | -1.15 mV | 0.10 mV |
| ff, wcs, 1.08 V, 70 C | -1.01 mV | 0.25 mV |

Over these and six more crossings (tt at 1.08 V, 0 C and 1.32 V, 70 C; ss, wcs at 1.32 V, 0 and
70 C; ff, bcs at 1.08 V, 0 C and 1.32 V, 70 C) L16 stays within -0.06 and +0.18 mV of its value at
the trim condition, L0 within -0.14 and +0.12 mV, and L31 within -0.22 and +0.36 mV; the L31 share
is the replica amplifier's, which is unchanged.

`signoff sim signoff/gorlet.toml trim --corner tt,ss,ff` on the circuit of this fix, 16 samples,
schematic:

| Row | tt | ss | ff |
|---|---|---|---|
| threshold_low_supply_hot (1.08 V, 70 C) | 2.78 mV | 2.73 mV | 2.88 mV |
| threshold | 2.17 mV | 2.40 mV | 2.89 mV |
| trim_span_hi, trim_span_lo, least | 22.21, 22.32 mV | 21.96, 22.03 mV | 22.59, 22.62 mV |

Adding devices changes the order of the mismatch draws, so a sample number names another draw
than before the fix.

The centring loop was read in the same scratch deck at six conditions: tt at 1.2 V, 27 C; ss, wcs
at 1.08 V, 0 and 70 C; ss, bcs at 1.08 V, 70 C; ff, bcs at 1.32 V, 0 and 70 C. By voltage
injection at the gate of xmtop its least phase margin is 51.1 deg (ss, wcs, 0 C) and 56.0 deg at
tt, against 55.6 and 60.3 deg before, with the crossover near 200 kHz. A 20 nA, 1 us current
step into L16 settles within 10 us with 41 % undershoot at tt (39 % before). After a 2 uA,
0.2 us kick into L0, which moves L16 by about 150 mV, L16 is within 2.4 mV 10 us later at tt
(2.1 mV before) and within 3.5 mV at the worst condition (3.1 mV before).

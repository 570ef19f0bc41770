# Gorlet

Gorlet is a DC-coupled dry-electrode ECG channel for IHP SG13G2, delivered as a hard macro. It
takes the two electrode pins and the shield to level-crossing events: a baseline-stabilised
instrumentation amplifier with a gain of 50, a capacitively coupled PGA of 1.5 to 12, and a
level-crossing converter whose clocked control emits REQ and DIR. It runs from one 1.2 V supply
(1.08 to 1.32 V, 0 to 70 C) with VCM (0.6 V), IBIAS (100 nA) and a 100 kHz clock from the system.

```
            vsh (0.30 V) -- shield, reference electrode
inp --+-- stack -- vsh
      +-- ota_p - iap -+                        vcm -- ladder L0..L31 -- tapsel -- thi, tlo
           C1||R1  Cg  +- PGA (12/sum g) - va --+-- cmp_hi -+
      +-- ota_n - ian -+                        +-- cmp_lo -+-- lc_ctrl -- req, dir, sat
inn --+-- stack -- vsh            fe_rst shorts R1 and R2 <-----+ code_hi, code_lo, fe_rst
```

| Block | Source | Contents |
|---|---|---|
| gorlet_ia | `analog/gorlet_ia.sp` | input stacks, two two-stage Miller OTAs, C1, R1, Cg, reset switches |
| gorlet_pga | `analog/gorlet_pga.sp` | current-mirror OTA, input caps, gain banks, R2, reset switches |
| gorlet_shield | `analog/gorlet_shield.sp` | VCM/2 divider and follower |
| gorlet_bias | `analog/gorlet_bias.sp` | IBIAS mirror |
| gorlet_ladder | `analog/gorlet_ladder.sp` | 31 rhigh segments with replica and servo, LSB = VCM/40 |
| gorlet_tapsel | `analog/gorlet_tapsel.sp` | two 32:1 transmission-gate trees |
| gorlet_cmp | `analog/gorlet_cmp.sp` | NMOS-input self-biased comparator with cal switch and 4-bit trim |
| gorlet_afe | `analog/gorlet_afe.sp` | the macro's top level, with estimated wire loads |
| lc_ctrl | `rtl/lc_ctrl.sv` | level pointer, synchronisers, two-edge acceptance, REQ and DIR, reset, cal |

The IA core is drawn by `layout/gorlet_ia.py` (`make layout`, which writes the GDS into `build/`
and the picture `layout/gorlet_ia.png`); `signoff/gorlet_ia.toml` holds its DRC, LVS, area and its
gain on the extracted netlist, and every bench of the chain simulates the extracted IA. The other
blocks are on the schematic with estimated wire loads. The real-number model, the OpenROAD flow of
lc_ctrl and the baseline stabiliser are not built. The IA netlist is written by
`tools/gorlet_ia_netlist.py` (`make netlists`), and `make crossings` runs each block's shortest
bench at the corner crossings into `doc/crossings.md`. The datasheet
(`doc/datasheet.md`) gives the pins, the operation and the trim procedure, and the design notes in
`doc/notes/` record each design failure met so far.

## Use

The sign-off tool `signoff` must be on the PATH, with ngspice 45, Icarus Verilog and the IHP
SG13G2 kit under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off; this
project is not signed off yet, and what is still open stands in `signoff/pending`.

    make test     # builds the control and the stimulus, then runs the unit tests of the measurement scripts
    make main     # the whole chain on the steep ECG segment at the typical corner

`make signoff` runs `signoff run signoff/gorlet.toml`, every bench at every corner, which is what
CI (`.ci/run`) does after `make test`. On a clean clone of eb89604 on 8 cores CI took 60 minutes
(3,625 s) and about 25,800 core-seconds, ending with SIGNOFF OPEN for gorlet, every failing row
standing in the pending list, and SIGNOFF PASS for gorlet_ia. The bench runs took 23,751
core-seconds: trim (8,674, 16 samples at three corners), trim_held (4,110, the same samples at
1.08 V and 70 C), main (2,684), cmrr (2,325), ripple (1,505), idd (1,156), psrr (973), stab (924),
gain (391), delay (283), noise (250), r1 (148), startup (132), hp (123) and zin (73). A run costs
about twice its time alone when eight share the machine, so these shares move between runs.
That is over the aim of 30 minutes and 3 core-hours, and the pending list tracks it.

## Results

Figures from `.ci/run` on a clean clone of eb89604 (`signoff run signoff/gorlet.toml`), at tt
(1.2 V, 27 C), ss (1.08 V, 0 C, wcs passives) and ff (1.32 V, 70 C, bcs passives), with the IA
extracted from its layout and the other blocks on the schematic. Where only the worst figure of a
row is given, it stands in the column of its corner. Rows marked pending stand in
`signoff/pending` with their reason.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| noise, 0.5 to 150 Hz, no electrode offset | at most 3 uVrms | 3.15 | 3.00 | 3.91 | pending, fails at every corner with 300 mV offset |
| va_noise | at most 2.5 mVrms | 2.91 | 2.60 | 3.20 | pending |
| zin, 50 Hz, reset open | at least 500 MOhm | 24,162 | 28,669 | 9,966 | met |
| gain, 10 Hz, PGA at 12 | 54.56 to 56.56 dB | 55.23 | 55.19 | 54.50 | pending |
| psrr, 50 Hz | at least 60 dB | 76.3 | 51.0 | 86.6 | pending |
| psrr_mismatch, 4 samples at tt | at least 60 dB | 74.9 (least) | | | met |
| stability_ia | at least 60 deg | 95.4 (reset open) | 37.6 | 96.1 (reset open) | pending, met with reset open; in reset the differential loop at the 0.45 V pin fails at tt, ss and ff |
| stability_pga | at least 60 deg | 86.7 | 79.7 | 87.7 | met |
| stability_shield | at least 60 deg | 131.3 | 127.6 | 138.1 | met |
| r1_floor, r1_ceiling | 0.1 to 0.45 pS | 0.45 to 0.90 at 0 C with the offset reversed; -41,397 (0 C) and up to 19,477 (70 C) from transient fallbacks | 0.32 to 8.5 | 0.47 to 1.7 | pending |
| supply | at most 13 uA | 6.21 | | | met |
| track_typical, track | at most 2 LSB | 1.62 | 1.61 | 1.58 | met |
| crossings | at least 8 | 9 | 9 | 9 | met |
| threshold, 16 samples, worst | at most 4 mV | 2.17 | 2.40 | 2.89 | met |
| threshold_low_supply_hot, 1.08 V and 70 C, codes from 27 C and 1.2 V, 16 samples, worst | at most 4 mV | 2.78 | 2.73 | 2.88 | met |
| trim_span_hi/lo, 16 samples, least | at least 20 mV | | 21.96/22.03 | | met |
| cmp_delay_l0/l31, worst | at most 2 us | | 1.76/1.16 | | met |
| startup | at most 50 us | 22.5 | 29.1 | 17.0 | met |
| chain_startup | at most 640 us | 73 | 125 | none | pending |
| ripple, in phase with the clock | no REQ | 0 | 1 | 0 | pending |
| ripple_phases, phases with a false REQ | none of 5 | 0 | 3 | 1 | pending |
| lsb | 14.7 to 15.3 mV | 15.00 | 14.99 | 14.98 | met |
| low_corner (stretch), 70 C | at most 0.5 Hz | 7.87 (transient fallback) | 0.54 | 0.98 | missed |
| cmrr (stretch), 16 samples at tt | at least 80 dB | 58.6 (least) | | | missed |
| IA alone, gain at 10 Hz (extracted) | 33.5 to 34.5 dB | 33.91 | 33.83 | 33.52 | met |
| IA core area | reported | 99,079 um2 | | | |

zin on the extracted IA is about five times the schematic's (4,043 MOhm at tt with
`signoff sim ... zin --corner tt --schematic`): the schematic's input devices carry the kit's
pre-layout capacitance estimate, the extracted ones Magic's capacitance; the difference was not
traced further.

The IA's loop gain is read by double injection at a probe that the stab bench puts between each OTA
output (iap, ian) and the sense pin of its feedback network (iap_sense, ian_sense), which
gorlet_afe joins to the output, with reset held and open, in common and differential mode; the figure is the
least of the eight margins, which at tt and ff is a margin with reset open. The noise bench prints each device's share of the input noise in its
log.

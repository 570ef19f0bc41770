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
CI (`.ci/run`) does after `make test`. On a clean clone on 8 cores CI takes about 55 minutes (the pending list tracks this) and
ends with SIGNOFF OPEN: every failing row stands in the pending list.

## Results

Figures on the schematic at tt (1.2 V, 27 C), ss (1.08 V, 0 C, wcs passives) and ff (1.32 V,
70 C, bcs passives), from `signoff run signoff/gorlet.toml` at 1a7d460 unless marked. The
comparator rows (threshold, trim spans, delays) come from `signoff sim` runs of the trim and
delay benches at 0ec80e3, where the comparator's trim changed. Rows marked pending stand in
`signoff/pending` with their reason. The datasheet (`doc/datasheet.md`) has not been brought up
to these figures yet.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| noise, 0.5 to 150 Hz | at most 3 uVrms | 3.16 | 8.61 | 3.60 | pending |
| va_noise | at most 2.5 mVrms | 2.90 | 2.13 | 3.23 | pending |
| zin, 50 Hz, reset open | at least 500 MOhm | 4,042 | 4,488 | 2,050 | met |
| gain, 10 Hz, PGA at 12 | 54.56 to 56.56 dB | 55.34 | 33.9 (fallback) | 54.34 | pending |
| psrr, 50 Hz | at least 60 dB | 90.4 | 51.2 (fallback) | 81.2 | pending |
| stability_ia | at least 60 deg | 95.0 | 37.2 | 97.6 | pending |
| stability_pga | at least 60 deg | 85.6 | 78.9 | 86.0 | met |
| stability_shield | at least 60 deg | 131.3 | 127.6 | 138.1 | met |
| r1_floor, r1_ceiling | 0.1 to 0.45 pS | 0.33 to 0.83 | 0.20 to 8.1 | 0.37 to 0.78 | ceiling pending |
| supply | at most 13 uA | 6.10 | | | met |
| track_typical | at most 2 LSB | 1.64 | | | met |
| threshold (0ec80e3) | at most 4 mV | 2.36 | 2.40 | 2.39 | met |
| trim_span_hi/lo (0ec80e3) | at least 20 mV | 22.0 | 21.7 | 22.4 | met |
| cmp_delay_l0/l31 (0ec80e3) | at most 2 us | 1.10/0.85 | 1.75/1.17 | 0.55/0.51 | met |
| startup | at most 50 us | 21.9 | 28.9 | 25.8 | met |
| ripple | no REQ | 0 | 1 | 3 | pending |
| low_corner (stretch), 70 C | at most 0.5 Hz | 0.81 | 4.05 | 0.68 | missed |

The IA's loop gain is read by double injection at a probe that the stab bench puts between each OTA
output (iap, ian) and the sense pin of its feedback network (iap_sense, ian_sense), which
gorlet_afe joins to the output, with reset held and open, in common and differential mode; the figure is the
least of the eight margins. The noise bench prints each device's share of the input noise in its
log.

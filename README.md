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

All circuits are first cuts on the schematic. No block is drawn yet, and the real-number model,
the OpenROAD flow of lc_ctrl and the baseline stabiliser are not built. The datasheet
(`doc/datasheet.md`) gives the pins, the operation and the trim procedure, and the design notes in
`doc/notes/` record each design failure met so far.

## Use

The sign-off tool `signoff` must be on the PATH, with ngspice 45, Icarus Verilog and the IHP
SG13G2 kit under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off; this
project is not signed off yet, and what is still open stands in `signoff/pending`.

    make test     # builds the control and the stimulus, then runs the unit tests of the measurement scripts
    make main     # the whole chain on the steep ECG segment at the typical corner

`make signoff` runs `signoff run signoff/gorlet.toml`, every bench at every corner, which is what
CI (`.ci/run`) does after `make test`. On a clean clone on 8 cores CI takes about 27 minutes and
ends with SIGNOFF OPEN: every failing row stands in the pending list.

## Results

Figures at the typical corner (tt, 1.2 V, 27 C), with the slow and fast corners in parentheses,
all from the schematic. The main bench's figures (track, crossings, lsb) come from
`signoff sim signoff/gorlet.toml main --corner C` runs of this version at each corner, and the
others from a `signoff run signoff/gorlet.toml` of the version before, whose benches other than
main are the same. Rows marked pending stand in `signoff/pending` with their reason.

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

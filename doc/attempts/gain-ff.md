# Attempts on the gain row at ff

## The miss

The gain row read 54.50 dB at ff (at least 54.56), 55.23 at tt and 55.19 at ss, on the extracted
IA with the schematic PGA (clean-clone runs of 0407309 and b1dbfb5). An .ac sweep of a scratch
copy of the gain deck at ff, 1.32 V, 70 C split the loss: the IA gave 33.52 dB against 33.98 for
its capacitor ratio, and the PGA 21.02 dB against 21.58 for 12 units over one, both flat from
1 Hz to 100 Hz, so neither came from a high-pass corner.

Read at the operating point of the same copy (`@n...[vds]`, `[vdss]`, `[gds]` on the schematic
PGA):

- The NMOS mirror's diode node d7 sat at 0.104 V. Its lv devices (1 um by 10 um) run at 16 nA in
  weak inversion, and at ff, 70 C their gate-source voltage is that low, so the cascode xm7c
  above the diode had 10 mV across it and the diode device 94 mV, both in triode.
- The OTA's open-loop gain, va over xp - xm in the closed loop, was 714 (57 dB) at 10 Hz, flat from
  0.1 Hz to 30 Hz, so it is the dc gain and not a pole. With the comparators' input switches
  moved off va (a diagnostic copy only) it rose to 916, so their thin-oxide input gates load va
  with about 0.1 nS of the 0.5 nS in all; moving the idle bank switches off va changed it little
  (941). An ideal tail current left it at 714.

At a feedback factor of about 1/40 (12 input units, one feedback unit, 14 idle bank units and the
pair's gate), a gain of 714 costs about 5 %, the 0.5 dB seen.

## Attempt 1: the PGA's mirror and output copies (not kept)

- xm7 and xm8 are sg13_hv_nmos of the same size: d7 now sits near 0.5 V at ff, 70 C, so xm7c is
  saturated and both mirror devices see the same drain voltage (0.148 and 0.151 V).
- The output copies xm5 and xm6 are 1:1 instead of one half, which doubles the output
  transconductance and with it the open-loop gain; the cascodes xm7c and xm8c are 4 um by 2 um,
  w/l 2, so that their gate-source voltage, and with it s7 and s8, holds at the doubled current.
- The load xcl grows from 1.35 pF (30 um square) to about 2.7 pF (42 um square), so that the
  closed-loop bandwidth, and with it the noise at va, stays where it was.

Each step was run with `signoff sim signoff/gorlet.toml BENCH` on a copy of the project, the IA
extracted and the PGA schematic:

| step | gain at ff | noise tt / ss / ff (uVrms) | va_noise tt / ss / ff (mVrms) |
|---|---|---|---|
| before | 54.50 dB | 3.15 / 3.00 / 3.91 | 2.91 / 2.60 / 3.20 |
| hv mirror devices | 54.60 dB | 3.15 at tt | 2.93 at tt |
| and cascodes 2 um by 2 um | 54.63 dB | | |
| and 1:1 copies, cascodes 4 um by 2 um | 54.75 dB (55.35 tt, 55.29 ss) | 3.05 / 2.89 / 3.81 | 3.30 / 2.92 / 3.66 |
| and xcl 42 um square | 54.75 dB | 3.05 / 2.89 / 3.81 | 2.87 / 2.56 / 3.19 |
| as the last, with lv mirror devices | 54.67 dB | | |

With the PGA of the fifth row, stability_pga reads 84.0, 72.6 and 85.2 deg at tt, ss and ff (79.7 deg at ss
before), and the supply current 6.24 uA at tt (the step before it; 6.22 uA before).

The supply figure is from the idd bench with the step before the load was resized; the stab,
gain and noise figures of the fifth row are from runs with every step of it in place.

### Why it is not kept

The startup bench at ss (power-up from zero, 1.08 V, 0 C) stops with a time step too small at
2.9145 us with the changed PGA (`signoff sim signoff/gorlet.toml startup --corner ss`), where the
PGA as it stands settles the comparators in 29.0 us and the chain in 125 us. It stops at the same
instant with the lv mirror devices kept and only the copies, cascodes and load changed, so the
hv devices are not the trigger. The same bench also stopped at 2.9137 us in a copy whose only
change was the clock fed to the control without its kit buffer, so the ss power-up has a step that
small changes of the netlist expose, at a supply of about 0.31 V; the node that stops it was not
found (the fastest node at the last accepted point was a decoder node of the tap selector, at
-0.46 V/us). Until that power-up step is mended, the PGA stays as it was and the gain row stays
open at 54.50 dB at ff.

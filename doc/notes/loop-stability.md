# Loop gain of the feedback amplifiers

## Method

The stability bench runs the blocks of gorlet_afe with every block loaded by its wire loads and
the body held at AC ground, so the shield drives the whole 10 nF of the reference electrode.

The IA's loop gain is read inside its loops. gorlet_ia brings each OTA output (iap, ian) and the top
of its feedback network (C1, R1 and the reset switch; iap_sense, ian_sense) out on separate pins,
which gorlet_afe joins, so the loop can be broken outside the drawn core. The stab bench puts a 0 V
probe between each pair. It applies a voltage at the probe
and then a current beside it, and combines them as T = (Tv Ti - 1)/(Tv + Ti + 2). Both OTAs are
injected at once, in phase for the common-mode loop (the unity follower, where Cg carries no
current) and in antiphase for the differential one, with reset held and with reset open, and the
least of the eight margins is the figure. The PGA stays in reset while the IA is measured.

The PGA and the shield are driven at their non-inverting inputs in closed loop and read as
T = v(inverting)/(v(non-inverting) - v(inverting)). The first cut read the IA the same way, about
10 deg above a series break, because the 3,300 um input pair couples the test signal into the
feedback node through its common source; that reading is no longer used.

## Results

From `signoff run signoff/gorlet.toml` at 1a7d460, schematic.

| Loop | tt | ss | ff |
|---|---|---|---|
| IA, least of eight | 95.0 deg | 37.2 deg | 97.6 deg |
| PGA, least of reset at 1.5, reset at 12 and gain 1.5 | 85.6 deg | 78.9 deg | 86.0 deg |
| Shield, 10 nF electrode | 131.3 deg | 127.6 deg | 138.1 deg |

The IA's 37.2 deg at ss is the differential loop in reset at the 0.45 V pin, where the thick-oxide
reset switch is 2.3 MOhm and C1 bypasses it into C1 + 2 Cg. That loop fails the 60 deg row at
every corner: at tt and ff the bench's least of eight is the margin with reset open, and the IA's
tt and ff figures above stand for reset open only.

## Failures and fixes

- The long first-stage loads (8 um by 80 um, for flicker noise) put the mirror pole near 100 kHz,
  close to the follower's crossover, and the first redesign had 36 deg in reset at tt. The Miller
  zero resistor was lengthened from 60 um to 200 um of rhigh (about 0.5 MOhm), which puts the
  left-half-plane zero near the crossover: 79 deg at tt in the same scratch run.
- At a 0.15 V output the second stage (two 4 um by 10 um devices in series) was in triode, and
  the n OTA's loop gain fell to 41 dB at ff. One 6 um by 6 um device keeps 52 dB or more.

## Shield loop gain

The shield follower's loop gain is about 1.5 at 1 Hz, since its transconductance of about 1.5 uS
works against the 1 MOhm of the reference electrode. It is stable, with a single pole set by the
10 nF. The DC current into the body is the pins' leakage, femtoamperes to picoamperes, so the vsh
error it leaves is below a microvolt, and the shield is not changed.

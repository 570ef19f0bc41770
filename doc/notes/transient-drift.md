# IA output drift in transient runs

## Failure

With reset open, a transient run of the chain walks iap by 0.8 to 1.2 V/s at tt, while ian moves
by about 0.1 V/s. The PGA turns this into 10 to 15 V/s at va, so va reaches the clamp of R2 within
about 20 ms, and a tone at 10 Hz or 50 Hz cannot be read. The physical leakage at the feedback
node (about 0.2 fA at tt, see the note on the IA input pair) accounts for 1 mV/s.

The drift is numerical. It changes with the time step (0.8 V/s at 0.5 ms, 1.2 V/s at 1 ms, and
about 5 V/s at 20 us, where trapezoidal ringing adds to it), with the offset polarity (0.3 V/s
with inp at 0.15 V), and with the potential of the simulator's ground. A copy of the IA with
zero-volt sources in each branch at fbp, used for diagnosis only, showed about 0.3 pA flowing
into the plus pins of Cg that the voltage across Cg does not account for, while the Cg current at
fbn matched C dV/dt. Tighter tolerances (reltol down to 1e-7) left it unchanged. Moving the
simulator's ground to the level of fbp removed it at fbp and raised a similar current at fbn. The
current behaves as round-off in the kit's 55 mOhm series resistors of the 49 Cg units, which
meet fbp with their plus pins.

When the operating point at the start of a transient fails and the solver falls back to a
transient operating point, a gmin of 1e-12 S stays at the internal node of every capacitor. At
fbp this draws 49 x 0.45 V x 1e-12 S = 22 pA and walks iap by about 120 V/s. The figure of
0.1 V/ms seen with method=gear and reltol=1e-4 matches this case.

The simulator's current at the feedback nodes also changes by about 10 fA with small changes of
state, so two identical chains in one run drift apart by about 0.4 mV at the IA outputs within
10 ms once their inputs differ by 20 uV.

## Fix

The gain, psrr, cmrr and hp benches hold the IA outputs with the electrodes. Four quiet runs find
a differential step at reset release and differential and common-mode slopes at the electrodes
that keep both IA outputs at their level before release, measured from 50 to 70 ms. The step and
the differential slope are corrected by the IA gain of 50, the common-mode slope by the response
measured between runs (about 3.9, see the note on the IA common-mode gain). After four runs the
remaining drift at the IA outputs is below 0.01 V/s at tt. Without mismatch the slopes are 6 to
17 mV/s differential and 0.04 to 0.12 V/s common mode, so the electrodes move by a few
millivolts during a measurement.

Tone amplitudes are then read by a least-squares fit of the tone with a quadratic baseline over
whole periods (benches/tone.py). A fit that leaves more than 2 % of the tone, va more than
150 mV from the PGA input, or an IA output within 50 mV of a rail gives no figure.

The hold cannot reach the R1 C1 decay. A 1 mV step across R1 carries about 20 aA, far below the
simulator's 10 fA, so the low corner is not read from a transient (see the attempts on the low
corner).

## Whole-chain transients

The whole-chain benches (main, ripple, idd, startup) cannot hold the IA outputs by correction,
because their figures come from one run. The slope there depends on the integration method and
the time step:

| run (IA with bias, shield and electrodes, tt, 0.4 to 1.2 ms) | drift of iap - ian |
|---|---|
| gear, reltol 1e-4 | about 120 mV/ms |
| gear, default tolerances | -4.7 mV/ms |
| trap, step at most 0.1 us | -5.1 mV/ms |
| trap, step at most 0.5 us | -4.4 mV/ms |
| trap, step at most 2 us | -1.2 mV/ms |
| trap with xmu = 0.3, step at most 0.5 us | -1.9 mV/ms |
| trap, 0.5 us, ideal capacitors in place of C1 and Cg | -0.9 mV/ms |
| trap, 0.5 us, R1 removed | -4.4 mV/ms |

These benches use `method=trap` with `xmu=0.3`, which damps the trapezoidal rule, and a step of at
most 0.5 us (0.25 us in the whole-chain bench, whose power-up at ss stops with a time step too
small at 3.5 us otherwise). A step of 2 us drifts less but makes the Icarus co-simulation stop
with a time reversal at a rejected step. In the whole-chain bench the remaining slope costs two
to three levels of the upswing, so the segment crosses 5 levels up at tt and 6 at ss and ff,
where its 0.28 mV rise at 600 V/V would cross 11. In the ripple bench, which has no input signal,
va walks out of its window within 0.3 ms, so the REQs it counts there come from the drift and not
from the ripple.

## Later finding

The benches have since dropped the trapezoidal rule and its damping for Gear. The drift of about
2.7 mV/ms at the IA outputs that the whole-chain benches still showed at ff came from the
power-up, not from the solver: the electrode capacitors keep the charge that the power-up leaves
on them for their 10 ms time constant (see the note on electrode charge left by the power-up).

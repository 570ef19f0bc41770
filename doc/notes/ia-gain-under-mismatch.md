# IA gain under mismatch

## Failure

In a run of the gain bench at tt with four fixed-seed mismatch samples, three samples gave no
figure, because the 10 Hz tone fit left 3.4 to 6.2 % of the tone. In sample 1 the IA output swing
fitted at 4.26 mV for 100 uV at the pins (a gain of 42.6 against 50.7 without mismatch), with
5.4 % of the tone left outside the fit, so the IA output was not a clean sine. ian sat at 0.153
to 0.158 V. Sample 3 gave 55.53 dB (IA 50.1, PGA 11.92).

The cause has not been found. One possible cause, not checked, is the n-side IA output at the
0.15 V pin level, close to the lower limit of its second stage, where the loop gain would depend
on the sample's offset.

## Fix

None yet.

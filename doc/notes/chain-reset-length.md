# Reset length at power-up

## Failure

With reset released 50 us after the supply ramp, va ran to the upper rail within 100 us and
the whole-chain bench at tt crossed no level downwards (track error 35 LSB). The shield output
overshoots to about 0.96 V during the ramp and returns to VCM/2 only after some 45 us, and the
electrodes carry that swing onto both pins through their 10 nF. The IA followers lagged the
falling pins by 3.2 mV at release, so Cg was charged 3.4 mV short of the electrode offset, and
the IA and PGA then amplified the difference by 600.

## Fix

Reset is held for 200 us after the ramp in the chain benches. At release the IA outputs then
sit within 0.1 mV of their pins, and va leaves reset within 2 LSB of VCM (the rest is charge
from the reset switches). The 64-clock reset pulse of the baseline stabiliser is 640 us, so the
same margin holds for a stabiliser reset once the shield has settled.

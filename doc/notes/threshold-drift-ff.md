# Threshold error after trim at ff

## Failure

The trim bench trims each comparator in cal mode at 27 C and 1.2 V and then ramps va through L0,
L16 and L31 with the codes held. At ff (1.32 V, 70 C) the worst error of the 16 samples is
5.1 mV, and 4 samples exceed the specification's 4 mV, while the same samples stay within 2.9 mV
at tt. The budget in the architecture allows 1.2 mV for drift after trim, and the drift from
27 C and 1.2 V to 70 C and 1.32 V is larger. The trim span grows to 23.7 mV at ff and shrinks to
19.5 mV at ss from 21.6 mV at tt (the least of 16 samples each), so the trim step itself moves by
about 10 % over temperature and supply, which is at the edge of the limit that the fix of R5 set,
and the span at ss falls short of the 20 mV that the trim must reach.

## Fix

Not made yet. The step of the trim and the offset of the input pair must follow each other over
temperature, and the ladder's contribution at the ends must be separated from the comparator's
by running the ramps at each tap with the trim at mid code.

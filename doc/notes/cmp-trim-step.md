# Comparator trim step over temperature

The trim moves load units between the diode and output sides of the first-stage mirror, and the
input pair runs in weak inversion, so the step is n kT/q times a width ratio. With 15 base units
and unit legs the step is 2.9 mV at tt, 2.6 mV at ss (0 C) and 3.2 to 3.3 mV at ff (70 C), from a
block testbench with ideal sources. That is about 10 % low at ss and 10 to 15 % high at ff, so the
step misses the 10 % target at ff. It has not been corrected.

# IA operating point with reset open

## What failed

With fe_rst low, ngspice does not find the operating point of gorlet_ia. The feedback node of
each OTA is held at DC only by R1 (above 1 POhm at tt), while every cap_cmim of the PDK carries
a 55 mOhm series resistor to an internal node. The Newton iteration fails, gmin and source
stepping fail, and the fallback transient operating point leaves both outputs at the lower rail.
Lower gmin (1e-20), tighter abstol, relaxed pivtol and pivrel, nodesets and KLU were all run and
none converges reliably on the PDK capacitors. The same circuit with ideal capacitors converges
with gmin = 1e-20. A transient operating point from power-up (optran) was also run, with and
without a reset pulse on fe_rst, and ends in a wrong state because the charge left on C1 and Cg
by the start-up decays only with R1 C1.

R1 is limited to two pseudo-resistor elements because a string of four or more elements does not
converge even with reset held.

## Fix

The stability and input impedance testbenches solve the operating point with fe_rst held high.
The switch then closes each OTA as a unity follower, which is the loop that the stability row
asks for, and the loop keeps the inverting node on the pin as it does in amplification, so the
input network seen at 50 Hz is the same.

The noise testbench needs the open-reset point and has no fix yet. Its row is open.

## Consequence for R1

Each R1 is therefore two symmetrical hv PMOS elements with L = 40 um, which is beyond the 10 um
range that the PDK model is validated for. Its small-signal resistance at ff and 70 C is 13.9 TOhm,
so R1 C1 is 2.8 s there. This is short of the 25 TOhm and 5 s that the architecture asks for in
its noise budget.

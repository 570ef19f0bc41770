# IA input pair gate leakage

## What failed

The first sizing of the IA used sg13_lv_pmos for the two input pairs. At ff and 70 C a thin-oxide
PMOS of 3,300 um2 with 0.45 V from gate to source draws 7.6 nA of gate tunnelling current in the
PSP model. The inverting input of each OTA sits on the feedback node, which is held only by R1
(at least 25 TOhm at ff and 70 C). A leakage of a few femtoamperes is enough to move the output by
tens of millivolts, so the thin-oxide pair would rail the IA within milliseconds of every reset.

## Fix

Both input pairs are sg13_hv_pmos (W = 3,300 um, L = 1 um, 30 fingers), which draw no gate current
in the model. The thick oxide raises the source-gate voltage, so a short channel and a wide device
are used to keep the pair out of the tail's headroom. At tt the pair runs at 0.39 V source-gate
voltage with 0.5 uA per side, which leaves about 0.13 V across the tail at a 0.45 V input slow
and cold. This corner has not been simulated yet.

The reset switch follows the same rule. It is a transmission gate of an sg13_hv_nmos with its gate
on fe_rst and an sg13_hv_pmos with its well on the OTA output. The NMOS is needed because an hv
PMOS with its gate at 0 V reaches only 70 MOhm at 0.45 V (ss, 0 C) and nothing at 0.15 V. Its n+
junction on the feedback node leaks to the substrate (about 1 fA at ff and 70 C, 0.2 fA at tt),
which appears as a DC shift of the IA output of up to about 110 mV at tt and is removed by the
capacitive coupling of the PGA.

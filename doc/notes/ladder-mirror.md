# Ladder current without a mirror

## Failure

The first plan fed the replica current into L31 through a PMOS mirror. At ss and 1.08 V less
25 mV of ripple the mirror output has only 0.23 V between vdda and L31, so the mirror must run
in weak inversion, where its current error is about 28/V times its threshold mismatch. A current
error of e moves L0 by 240 mV times e after trim, so keeping that under 0.5 mV at the worst of
16 samples needs each mirror device near 4,000 um2. This was found by hand calculation, and no
mirror was simulated.

## Fix

The replica of 20 segments is placed in series below the string. The string current flows from
the centring source at L31 through the 31 segments and an NMOS gap device into the replica top
(vr, 0.30 V). The replica amplifier drives the gap gate so that vr equals vdiv, and the centring
amplifier drives the degenerated PMOS source at L31 so that L16 equals VCM. The string and the
replica then carry one current, and no mirror error exists. The gap sits at 60 mV (4 LSB) at
every corner because L0 and vr are both fixed fractions of VCM.

## Related failures on the way

The gap driven by the centring amplifier and the top source driven by the replica amplifier
gave a cross-coupled pair of loops, because the gap is saturated at 60 mV. L16 then missed VCM
by up to 37 mV at ff. The amplifiers were swapped as described above.

With the replica amplifier's pair drains at different voltages, its pair output conductance set
a systematic offset of 2.8 mV at tt and 6.9 mV at ff at vr. An NMOS cascode with its gate on vcm
holds both drains equal and brings vr within 0.4 mV of vdiv at tt, ss and ff.

The centring loop first oscillated near 85 kHz, because the amplifier output and the string
capacitance form two integrators. A series rhigh resistor (about 1.8 MOhm) with the compensation
capacitor adds a zero. The loop's phase margin and step response are given in the note on the
ladder centre at low supply and high temperature.

# Start-up of the chain in transient benches

## Failures

With VCM at 0.6 V from time zero and the supply ramped from zero, transient runs of gorlet_afe
stopped with a time step too small at node vcm between 1 and 30 us, depending on the options and
the time-step history. VCM present before the supply forward-biases the wells of the devices
that it reaches.

With VCM ramped together with the supply, runs still stopped at 13 to 28 us in some
configurations, when the two comparators first switch as the ladder comes up, with trapezoidal
ringing on their outputs. Under mismatch at tt, 3 of 4 samples of the psrr bench and 11 of 16 of
the cmrr bench stopped this way at 1.6 to 14 us. A comparator edge later in a run stopped one
run at 16 ms.

During the supply ramp the shield follower lifts vsh and with it the body, so both electrode pins
rise to about 1.2 V at 13 us and settle back with R_e C_e (10 ms). At a reset release of 200 us
the pins are still settling, and the IA output then moves by 15 to 30 mV differential, which
puts va 0.2 to 0.35 V from VCM.

## Fixes in the benches

| Failure | Fix |
|---|---|
| VCM before the supply | VCM ramps with the supply in 10 us |
| comparator edges at start-up | supply waveform points every 1 us to 100 us, which cap the time step (4 of 4 mismatch samples of the gain bench then started) |
| comparator edges during a run | code_hi at 31 and code_lo at 0, so va stays between the thresholds |
| electrodes still settling at release | reset released at 40 ms, four times R_e C_e |

These are bench choices. The start-up of the shield, which lifts the body, is a property of the
circuit and was not changed.

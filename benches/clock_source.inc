* the 100 kHz clock straight into the control, for the benches that start from the chain's dc
* operating point (main, ripple), where no analog node sees it; rising (sampling) edge at 5 us.
* Its kit buffer cost two thirds of the ripple bench's time points (first 0.3 ms at tt, scratch
* runs: 3,121 points and 107 s with it, 1,641 points and 39 s without). The power-up benches keep
* it: without it the startup bench's power-up at ss stopped with a time step too small at 2.9 us.
vclk clk 0 pulse(0 {vdd} 5u 5n 5n 4.995u 10u)

* the 100 kHz clock straight into the control, for the benches that start from the chain's dc
* operating point (main, ripple), where no analog node sees it; rising (sampling) edge at 5 us.
* Its kit buffer cost two thirds of the ripple bench's time points (first 0.3 ms at tt, scratch
* runs: 3,121 points and 107 s with it, 1,641 points and 39 s without). The power-up bench keeps
* it: without it the chain's power-up at ss stopped with a time step too small at 2.9 us. A digital
* oscillator (d_osc) in place of the pulse saves the time points that each edge costs, but the
* co-simulation with Icarus then stopped with a time reversal at ss in three of five ripple phases
* (with its default output delay of 1 ns).
vclk clk 0 pulse(0 {vdd} 5u 5n 5n 4.995u 10u)

* pointer at 16 (thi at L17, tlo at L15) and reset open, for the small-signal benches
rch0 vdda ch0 1k
rch1 ch1 0 1k
rch2 ch2 0 1k
rch3 ch3 0 1k
rch4 vdda ch4 1k
rcl0 vdda cl0 1k
rcl1 vdda cl1 1k
rcl2 vdda cl2 1k
rcl3 vdda cl3 1k
rcl4 cl4 0 1k
rrst fe_rst 0 1k

* each operating point goes straight to gmin stepping: the plain Newton attempt does not converge
* on the chain within its 500 iterations and cost about a third of each run (psrr at tt)
.options noopiter

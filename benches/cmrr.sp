Gorlet chain common-mode rejection at 50 Hz, PGA at 12, reset open
.param rejected_supply=0
.include $ROOT/benches/rejection.inc
.end

Gorlet chain supply rejection at 50 Hz, PGA at 12, reset open
.param rejected_supply=1
.include $ROOT/benches/rejection.inc
.end

* whole chain with its control, shared by the transient benches
.param offset=0.15
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/logic.inc

* whole chain with its control, shared by the transient benches
* vcm comes up with the supply, since a vcm present before it forward-biases the wells
vvcm vcm_source 0 pwl(0 0 10u {vcm})
.param offset=0.15
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/logic.inc

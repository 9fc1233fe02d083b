naktu-ook link at half the step: trtol/8 halves every step of the trapezoidal method
.param residual_mv=0
.option xtrtol=1.25
.include $ROOT/benches/link.inc
.end

naktu-ook link with a residual offset: the threshold stands residual_mv off the calibrated one
.option xtrtol=20
.include $ROOT/benches/link.inc
.end

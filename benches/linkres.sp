naktu-ook link with a residual offset: the threshold stands residual_mv off the calibrated one
* trtol 10, as in the link bench
.option xtrtol=10
.include $ROOT/benches/link.inc
.end

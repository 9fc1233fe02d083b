naktu-ook link: wake, calibration and one PRBS7 period of 50 GHz OOK
.param residual_mv=0
* trtol 20 moved the one level by 1% against trtol 1 on the first cut's deck
.option xtrtol=20
.include $ROOT/benches/link.inc
.end

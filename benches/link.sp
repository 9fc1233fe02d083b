naktu-ook link: wake, calibration and one PRBS7 period of 50 GHz OOK
.param residual_mv=0
* At fast, trtol 20 stopped the wake 12 ns after en with 'timestep too small' in a unit of
* the extracted core or the bias core's diode; 10 runs through it.
.option xtrtol=10
.include $ROOT/benches/link.inc
.end

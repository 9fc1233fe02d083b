naktu-ook core: one level of the extracted core at 30 mV EMF, into its own loads
.include $ROOT/spice/naktu_input.spice
.include $ROOT/spice/naktu_tank.spice

.param vin=30m fcarrier=50g ton=1n tstop=4n

* supplies
Vvcc vcc 0 {vdd}
Vvh1 vh1 0 {vdd}

* bias currents
* idet is PTAT squared over rppd, as the bias makes it. It is 168 uA at 27 C, times (T/300.15 K)^2
* and times 439.47 ohm (an R_L bar at tt, 27 C) over the same bar's resistance at the corner,
* which a 0.1 V source reads. itl1 is PTAT.
Vrsense rsense 0 0.1
Xrsense rsense 0 0 rppd w=2u l=3.13u
Bidet vcc idet I = 168u * ((temper + 273.15) / 300.15)^2 * (-i(Vrsense)) * 439.47 / 0.1
Bitl1 vcc itl1 I = 50u * (temper + 273.15) / 300.15

* carrier, 100 ohm differential source, on at ton
Venv env 0 PWL(0 0 {ton} 0 {ton+10p} 1)
Bcarp sp 0 V = 0.5 * vin * v(env) * sin(2 * pi * fcarrier * time)
Bcarn sn 0 V = -0.5 * vin * v(env) * sin(2 * pi * fcarrier * time)
Rsp sp inp 50
Rsn sn inn 50

Xinput inp inn bp bn idet 0 naktu_input
Xcore vcc 0 bp bn idet itl1 vh1 colp coln detp detn o1p o1n naktu_core

.option method=gear reltol=1e-4
.save v(detp) v(detn) v(bp) v(bn) v(sp) v(sn) i(Vrsense)
.tran 1p {tstop} 0 1p

.control
run

* levels averaged over whole carrier periods, carrier off and settled on
let out = v(detn) - v(detp)
let base = v(bp) - v(bn)
let emf = v(sp) - v(sn)
meas tran off_v avg out from=0.4n to=0.9n
meas tran on_v avg out from=3n to=4n
meas tran base_pp pp base from=3n to=4n
meas tran emf_pp pp emf from=3n to=4n
meas tran isense avg i(Vrsense) from=0.4n to=0.9n

let one_level_mv = 1000 * (on_v - off_v)
let zero_level_mv = 1000 * off_v
let base_ratio = base_pp / emf_pp
let sense_ohm = -0.1 / isense
echo "one_level_mv = $&one_level_mv"
echo "zero_level_mv = $&zero_level_mv"
echo "base_ratio = $&base_ratio"
echo "rsense_ohm = $&sense_ohm"
.endc
.end

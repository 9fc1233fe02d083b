naktu-ook model blocks, large signal: the detector under a carrier staircase and the limiter under a slow ramp
* Every analysis shares one operating point: awake, searching at code 32, no carrier at t = 0.
.include $ROOT/spice/naktu_afe.spice

.param fcarrier=50g

Vvcc vcc 0 {vdd}
Vvddl vddl 0 {vddl}
Iref 0 iref 50u
Riref iref 0 100meg

Ven en 0 {vddl}
Vrun run 0 {vddl}
Vsearch search 0 {vddl}
Vt5 t5 0 {vddl}
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0

* carrier staircase, 100 ohm differential source
Vamp amp 0 PWL(0 0 0.3n 0 0.31n 6m 0.75n 6m 0.76n 12m 1.2n 12m 1.21n 20m 1.65n 20m 1.66n 30m 2.1n 30m 2.11n 0)
Bcarp sp 0 V = 0.5*v(amp)*sin(2*pi*fcarrier*time)
Bcarn sn 0 V = -0.5*v(amp)*sin(2*pi*fcarrier*time)
Rsp sp inp 50
Rsn sn inn 50

Xafe vcc vddl 0 inp inn iref en run search t0 t1 t2 t3 t4 t5 bias_ok data decision detp detn colp coln naktu_afe
Cdata data 0 20f

* limiter transfer: a slow triangle of current from detp to detn once the carrier is off
* Up and down ramps are averaged, which takes out the limiter's lag to first order.
Isweep detp detn PWL(0 0 3n 0 13n -20u 33n 20u 43n 0)

Btemp temp_c 0 V = temper
Rtemp temp_c 0 1k

.option method=trap reltol=1e-4 abstol=1e-10 rshunt=1e12

.control
op
let temp_k = v(temp_c) + 273.15
let vdet_quiet = v(detn) - v(detp)
let vo3_quiet = v(xafe.o3p) - v(xafe.o3n)

* carrier staircase, 0.45 ns a level, each averaged over its last 0.15 ns
tran 500p 43n
let vdet = v(detn) - v(detp)
let v3 = v(xafe.o3p) - v(xafe.o3n)
let vb = v(xafe.bp) - v(xafe.bn)
meas tran det0 avg vdet from=0.1n to=0.3n
meas tran out0 avg v3 from=0.1n to=0.3n
meas tran det6 avg vdet from=0.6n to=0.75n
meas tran det12 avg vdet from=1.05n to=1.2n
meas tran det20 avg vdet from=1.5n to=1.65n
meas tran out20 avg v3 from=1.5n to=1.65n
meas tran det30 avg vdet from=1.95n to=2.1n
meas tran base6 rms vb from=0.6n to=0.75n
meas tran base30 rms vb from=1.95n to=2.1n
let v1 = v(xafe.o1p) - v(xafe.o1n)
let v2 = v(xafe.xlim.o2p) - v(xafe.xlim.o2n)
wrdata model_tran.txt vdet v1 v2 v3


echo "temp_k = $&op1.temp_k"
echo "vdet_quiet = $&op1.vdet_quiet"
echo "vo3_quiet = $&op1.vo3_quiet"
.endc
.end

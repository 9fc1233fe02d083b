naktu-ook ac: base amplitude over the band and the detector node's time constant, receiver active
.include $ROOT/spice/naktu_afe.spice

* supplies, reference and the active state: en and run high, search low, code 32
Vvcc vcc 0 {vdd}
Vvddl vddl 0 {vddl}
Iref 0 iref 50u
Riref iref 0 100meg
Ven en 0 {vddl}
Vrun run 0 {vddl}
Vsearch search 0 0
Vt5 t5 0 {vddl}
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0

* 100 ohm differential source, 1 V of EMF for the first sweep
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac 0.5 180
Rsp sp inp 50
Rsn sn inn 50

* baseband current at the detector collectors for the second sweep
Icp colp 0 dc 0 ac 0
Icn coln 0 dc 0 ac 0 180

Xafe vcc vddl 0 inp inn iref en run search t0 t1 t2 t3 t4 t5 bias_ok data decision detp detn colp coln naktu_afe
Cdata data 0 20f

.option reltol=1e-4 rshunt=1e12

.control
op
let vdetp = v(detp)
let vcolp = v(colp)
print vdetp vcolp

* base amplitude over the EMF, 47.5 to 52.5 GHz
ac lin 21 47.5g 52.5g
let ratio = mag(v(xafe.bp) - v(xafe.bn))
let base_ratio_min = vecmin(ratio)
let base_ratio_max = vecmax(ratio)
let base_ratio_50g = ratio[10]
print base_ratio_min base_ratio_max base_ratio_50g
destroy

* detector transimpedance from the unit collectors to the stage-1 bases
* The -3 dB point of V(detn) - V(detp) for a differential collector current gives the effective
* time constant of the detector output, cascode and load node together.
alter vsp acmag = 0
alter vsn acmag = 0
alter icp acmag = 0.5
alter icn acmag = 0.5
ac dec 40 10meg 100g
let z = mag(v(detn) - v(detp))
let z_dc = z[0]
meas ac f3db when z = $&z_dc*0.7071 fall=1
let tau_eff_ps = 1e12 / (2 * pi * f3db)
let rload_ohm = z_dc
print z_dc rload_ohm tau_eff_ps

* the same current through the limiter: its gain and the chain's time constant up to o3
let o3 = mag(v(xafe.o3p) - v(xafe.o3n))
let o3_dc = o3[0]
meas ac f3db_o3 when o3 = $&o3_dc*0.7071 fall=1
let limiter_gain = o3_dc / z_dc
let tau_chain_ps = 1e12 / (2 * pi * f3db_o3)
print limiter_gain tau_chain_ps
.endc
.end

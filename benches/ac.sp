naktu-ook ac: base amplitude over the band, the detector node's time constant and the chain's gain, receiver active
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

* baseband current at the detector collectors for the second sweep and the step
* The 2 uA differential step moves the detector output by about 1 mV, the overdrive that the
* chain sees with the threshold 1.5 mV off, and stage 1 stays linear.
Icp colp 0 dc 0 ac 0 pulse(0 1u 1n 1p 1p 10n 20n)
Icn coln 0 dc 0 ac 0 180 pulse(0 -1u 1n 1p 1p 10n 20n)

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

* chain after the detector output, to the c2c comparators' inputs
let chain = mag(v(xafe.xc2c.outp) - v(xafe.xc2c.outn)) / z
let chain_gain = chain[0]
meas ac f3db_chain when chain = $&chain_gain*0.7071 fall=1
let chain_bw_ghz = f3db_chain / 1e9
print chain_gain chain_bw_ghz
destroy

* step response of the linear path, collectors to the detector output and to o1
tran 1p 2.5n 0.8n 2p
let xdet = v(detn) - v(detp)
let xo1 = v(xafe.o1p) - v(xafe.o1n)
meas tran det_from find xdet at=0.95n
meas tran det_to find xdet at=2.45n
meas tran o1_from find xo1 at=0.95n
meas tran o1_to find xo1 at=2.45n
let det_25 = det_from + 0.25 * (det_to - det_from)
let det_75 = det_from + 0.75 * (det_to - det_from)
let o1_25 = o1_from + 0.25 * (o1_to - o1_from)
let o1_75 = o1_from + 0.75 * (o1_to - o1_from)
meas tran t_det_25 when xdet = $&det_25 rise=1
meas tran t_det_75 when xdet = $&det_75 rise=1
meas tran t_o1_25 when xo1 = $&o1_25 rise=1
meas tran t_o1_75 when xo1 = $&o1_75 rise=1
let det_step_mv = (det_to - det_from) * 1000
let det_2575_ps = (t_det_75 - t_det_25) * 1e12
let o1_2575_ps = (t_o1_75 - t_o1_25) * 1e12
print det_step_mv det_2575_ps o1_2575_ps
.endc
.end

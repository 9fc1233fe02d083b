naktu-ook model blocks, small signal: input network, detector node, limiter stages and noise
* Every analysis shares one operating point: awake, searching at code 32, no carrier at t = 0.
.include $ROOT/spice/naktu_afe.spice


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

* 100 ohm differential source
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac 0.5 180
Rsp sp inp 50
Rsn sn inn 50

Xafe vcc vddl 0 inp inn iref en run search t0 t1 t2 t3 t4 t5 bias_ok data decision detp detn colp coln naktu_afe
Cdata data 0 20f

* test current into detp
Itest detp 0 dc 0 ac 0

Btemp temp_c 0 V = temper
Rtemp temp_c 0 1k

* KLU breaks .noise in this ngspice, so the default sparse solver is kept
.option method=gear reltol=1e-4

.control
op
let temp_k = v(temp_c) + 273.15
let vdet_quiet = v(detn) - v(detp)
let vo3_quiet = v(xafe.o3p) - v(xafe.o3n)

* threshold step: the code moved by four, as the logic's default step moves it
alter vt2 dc = $&v(vddl)
op
let vdet_step = abs(v(detn) - v(detp) - op1.vdet_quiet)
alter vt2 dc = 0

* input network, EMF to base amplitude
ac lin 41 40g 60g
let base_ratio = mag(v(xafe.bp) - v(xafe.bn))
wrdata model_input.txt base_ratio
destroy

* detector node and limiter stages, test current into detp
alter vsp acmag = 0
alter vsn acmag = 0
alter itest acmag = 1
ac dec 20 1e6 1e11
let freq = real(frequency)
let npoint = length(freq)
let z_det = mag(v(detn) - v(detp))
let h1 = mag(v(xafe.o1p) - v(xafe.o1n)) / z_det
let h2 = mag(v(xafe.xlim.o2p) - v(xafe.xlim.o2n)) / z_det
let h3 = mag(v(xafe.o3p) - v(xafe.o3n)) / z_det
let hd = mag(v(xafe.xc2c.outp) - v(xafe.xc2c.outn)) / z_det
wrdata model_stages.txt z_det h1 h2 h3 hd

* noise at the limiter output, referred to the detector output by the limiter's gain
noise v(xafe.o3p, xafe.o3n) itest dec 20 1e6 1e11 1
setplot previous
let s_out = onoise_spectrum * onoise_spectrum
wrdata model_noise.txt s_out

* noise at the c2c preamplifier's output, the last linear node before the comparators
noise v(xafe.xc2c.outp, xafe.xc2c.outn) itest dec 20 1e6 1e11 1
setplot previous
let s_decision = onoise_spectrum * onoise_spectrum
wrdata model_decision_noise.txt s_decision

* noise at the bases around the carrier, which the carrier mixes down at the one level
alter itest acmag = 0
alter vsp acmag = 0.5
alter vsn acmag = 0.5
noise v(xafe.bp, xafe.bn) vsp lin 11 45g 55g 1
setplot previous
let s_base = onoise_spectrum * onoise_spectrum
wrdata model_base_noise.txt s_base


echo "temp_k = $&op1.temp_k"
echo "vdet_quiet = $&op1.vdet_quiet"
echo "vo3_quiet = $&op1.vo3_quiet"
echo "vdet_step = $&op2.vdet_step"
.endc
.end

naktu-ook noise: .noise at the detector and limiter outputs, searching at code 32, an estimate
.include $ROOT/spice/naktu_afe.spice

* supplies and reference
Vvcc vcc 0 {vdd}
Vvddl vddl 0 {vddl}
Iref 0 iref 50u
Riref iref 0 100meg

* awake and searching, code 32, no carrier
* The logic's outputs are held at their levels while the search decides the MSB.
Ven en 0 {vddl}
Vrun run 0 {vddl}
Vsearch search 0 {vddl}
Vt5 t5 0 {vddl}
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0

* 50 ohm source a side, quiet
Rsp inp 0 50
Rsn inn 0 50

Xafe vcc vddl 0 inp inn iref en run search t0 t1 t2 t3 t4 t5 bias_ok data decision detp detn colp coln naktu_afe
Cdata data 0 20f

* test current drawn from detp, the input the offset bench's noise takes
Itest detp 0 dc 0 ac 1

* a copy of the c2c's decision average, for its response at this corner
Vavg avg_in 0 dc 0 ac 1
Xavg avg_in avg_out 0 naktu_c2c_average

* circuit temperature, for the loads' thermal noise
Btemp temp_c 0 V = temper
Rtemp temp_c 0 1k

.option method=gear reltol=1e-4

.control
op
let temp_k = v(temp_c) + 273.15

* responses: detector node, limiter and decision average
ac dec 10 1e6 1e11
let freq = real(frequency)
let npoint = length(freq)
let z_det = mag(v(detn) - v(detp))
let h_lim = mag(v(xafe.o3p) - v(xafe.o3n)) / z_det
let h_avg = mag(v(avg_out))
let z0 = z_det[0]
let g0 = h_lim[0]
let w_lim = (h_lim / g0) * (h_lim / g0)
let w_avg = h_avg * h_avg

* band integrals on the log grid, trapezoids
let df = vector(npoint)
let df[0] = (freq[1] - freq[0]) / 2
let df[npoint - 1] = (freq[npoint - 1] - freq[npoint - 2]) / 2
let k = 1
while k < npoint - 1
  let df[k] = (freq[k + 1] - freq[k - 1]) / 2
  let k = k + 1
end
let lim_bw = (mean(w_lim * df) * npoint)
let avg_bw = (mean(w_avg * df) * npoint)

* the loads' thermal noise, as it should appear at the detector output
let load_expected = sqrt(2 * 4 * 1.380649e-23 * op1.temp_k * (mean(z_det * z_det / z0 * df) * npoint))

* detector output alone
noise v(detn, detp) itest dec 10 1e6 1e11 1
setplot noise1
let s_det = onoise_spectrum * onoise_spectrum
let det_lim = sqrt((mean(s_det * ac1.w_lim * ac1.df) * ac1.npoint))
let det_avg = sqrt((mean(s_det * ac1.w_avg * ac1.df) * ac1.npoint))
let det_all = sqrt((mean(s_det * ac1.df) * ac1.npoint))
let det_density = onoise_spectrum[20]
setplot noise2
print all > noise_detector.txt

* limiter output, referred to the detector output by the limiter's gain: every source the
* comparator sees
noise v(xafe.o3p, xafe.o3n) itest dec 10 1e6 1e11 1
setplot noise3
let s_out = onoise_spectrum * onoise_spectrum
let ref_lim = sqrt((mean(s_out * ac1.df) * ac1.npoint)) / ac1.g0
let ref_avg = sqrt((mean(s_out * ac1.w_avg * ac1.df) * ac1.npoint)) / ac1.g0

* seeded noise for the offset bench: 100 ps samples of a current into detp with the density
* that the decision average sees
let s_in = inoise_spectrum * inoise_spectrum
let i_density = sqrt((mean(s_in * ac1.w_avg * ac1.df) * ac1.npoint) / ac1.avg_bw)
let sample_na = 1e9 * i_density / sqrt(2 * 100e-12)
setplot noise4
print all > noise_limiter.txt
setplot noise3

let noise_det_lim_mv = noise1.det_lim * 1000
let noise_det_avg_mv = noise1.det_avg * 1000
let noise_det_all_mv = noise1.det_all * 1000
let noise_lim_mv = ref_lim * 1000
let noise_lim_avg_mv = ref_avg * 1000
let det_density_nv = noise1.det_density * 1e9
let lim_bw_ghz = ac1.lim_bw / 1e9
let avg_bw_mhz = ac1.avg_bw / 1e6
let lim_gain = ac1.g0
let det_ohm = ac1.z0
let load_expected_mv = ac1.load_expected * 1000
let offset_noise_na = sample_na
echo "noise_det_lim_mv = $&noise_det_lim_mv"
echo "noise_det_avg_mv = $&noise_det_avg_mv"
echo "noise_det_all_mv = $&noise_det_all_mv"
echo "noise_lim_mv = $&noise_lim_mv"
echo "noise_lim_avg_mv = $&noise_lim_avg_mv"
echo "det_density_nv = $&det_density_nv"
echo "lim_bw_ghz = $&lim_bw_ghz"
echo "avg_bw_mhz = $&avg_bw_mhz"
echo "lim_gain = $&lim_gain"
echo "det_ohm = $&det_ohm"
echo "load_expected_mv = $&load_expected_mv"
echo "offset_noise_na = $&offset_noise_na"
.endc
.end

naktu-ook bias: naktu_bias alone with its documented loads, settling, currents and power-down leakage

.include $ROOT/spice/naktu_bias.spice

vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
vss vss 0 0
ven en_src 0 pwl(0 0 100n 0 100.1n {vddl} 300n {vddl} 300.1n 0)
ren en_src en 50
iiref 0 iref 50u
rshunt iref 0 10meg

xbias vcc vddl vss iref en idet itl1 itl idac ic2c hdrb bias_ok naktu_bias

* loads as the receiving blocks draw them
xd1 idet idet vss vss npn13G2 Nx=1
xd2 idet idet vss vss npn13G2 Nx=1
xd3 idet idet vss vss npn13G2 Nx=1
xd4 idet idet vss vss npn13G2 Nx=1
xd5 idet idet vss vss npn13G2 Nx=1
xd6 idet idet vss vss npn13G2 Nx=1
xd7 idet idet vss vss npn13G2 Nx=1
xd8 idet idet vss vss npn13G2 Nx=1
xd9 idet idet vss vss npn13G2 Nx=1
xd10 idet idet vss vss npn13G2 Nx=1
xd11 idet idet vss vss npn13G2 Nx=1
xd12 idet idet vss vss npn13G2 Nx=1
xd13 idet idet vss vss npn13G2 Nx=1
xd14 idet idet vss vss npn13G2 Nx=1
xd15 idet idet vss vss npn13G2 Nx=1
xd16 idet idet vss vss npn13G2 Nx=1
xt1 itl1 itl1 vss vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xt itl itl vss vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdac idac idac vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc2c ic2c ic2c vss vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xhdr hdrb vss cparasitic c=100f

.option method=gear reltol=1e-4
.save v(vcc) v(vddl) v(en) v(bias_ok) v(hdrb) v(idet) v(itl1) v(itl) v(idac) v(ic2c) i(vcc) i(vddl)
+ i(v.xbias.videt) i(v.xbias.vitl1) i(v.xbias.vitl) i(v.xbias.vidac) i(v.xbias.vic2c)
.tran 50p 600n 0 50p

.control
run

* final values: sample mean over the last 50 ns with en high and after the state settled with en low
let end_on = (time gt 250n) & (time lt 300n)
let end_off = (time gt 550n) & (time lt 600n)
let idet_f = mean(end_on * i(v.xbias.videt)) / mean(end_on)
let itl1_f = mean(end_on * i(v.xbias.vitl1)) / mean(end_on)
let itl_f = mean(end_on * i(v.xbias.vitl)) / mean(end_on)
let idac_f = mean(end_on * i(v.xbias.vidac)) / mean(end_on)
let ic2c_f = mean(end_on * i(v.xbias.vic2c)) / mean(end_on)
let vcc_on = mean(end_on * i(vcc)) / mean(end_on)
let vddl_on = mean(end_on * i(vddl)) / mean(end_on)
let vcc_off = mean(end_off * i(vcc)) / mean(end_off)
let vddl_off = mean(end_off * i(vddl)) / mean(end_off)

* last sample outside 1% of the final value after en rises
let on = (time gt 100.05n) & (time lt 300n)
let s_idet = 1e9 * vecmax(on * (time - 100.05n) * (abs(i(v.xbias.videt) - idet_f) gt 0.01 * abs(idet_f)))
let s_itl1 = 1e9 * vecmax(on * (time - 100.05n) * (abs(i(v.xbias.vitl1) - itl1_f) gt 0.01 * abs(itl1_f)))
let s_itl = 1e9 * vecmax(on * (time - 100.05n) * (abs(i(v.xbias.vitl) - itl_f) gt 0.01 * abs(itl_f)))
let s_idac = 1e9 * vecmax(on * (time - 100.05n) * (abs(i(v.xbias.vidac) - idac_f) gt 0.01 * abs(idac_f)))
let s_ic2c = 1e9 * vecmax(on * (time - 100.05n) * (abs(i(v.xbias.vic2c) - ic2c_f) gt 0.01 * abs(ic2c_f)))

* bias_ok: last sample below half of vddl after en rises
let half = 0.5 * vecmax(v(vddl))
let ok_low = on * (v(bias_ok) lt half)
let ok_ns = 1e9 * vecmax(ok_low * (time - 100.05n))

* headroom of the PTAT outputs
let vds_idet = mean(end_on * (v(vcc) - v(idet))) / mean(end_on)
let vds_itl = mean(end_on * (v(vcc) - v(itl1))) / mean(end_on)

* hdrb low while en is high, high after en falls
let hdr_on = (time gt 200n) & (time lt 280n)
let hdrb_on = vecmax(hdr_on * v(hdrb))
let hdrb_off = vecmin(v(hdrb) + 10 * (1 - end_off))

let idet_ua = 1e6 * idet_f
let itl1_ua = 1e6 * itl1_f
let itl_ua = 1e6 * itl_f
let idac_ua = 1e6 * idac_f
let ic2c_ua = 1e6 * ic2c_f
let active_uw = -1e6 * (vcc_on * vecmax(v(vcc)) + vddl_on * vecmax(v(vddl)))
let sleep_na = -1e9 * (vcc_off + vddl_off)
let sleep_vcc_na = -1e9 * vcc_off
let sleep_vddl_na = -1e9 * vddl_off

echo "idet_ua = $&idet_ua"
echo "itl1_ua = $&itl1_ua"
echo "itl_ua = $&itl_ua"
echo "idac_ua = $&idac_ua"
echo "ic2c_ua = $&ic2c_ua"
echo "settle_idet_ns = $&s_idet"
echo "settle_itl1_ns = $&s_itl1"
echo "settle_itl_ns = $&s_itl"
echo "settle_idac_ns = $&s_idac"
echo "settle_ic2c_ns = $&s_ic2c"
echo "bias_ok_ns = $&ok_ns"
echo "vds_idet_v = $&vds_idet"
echo "vds_itl_v = $&vds_itl"
echo "hdrb_on_v = $&hdrb_on"
echo "hdrb_off_v = $&hdrb_off"
echo "active_uw = $&active_uw"
echo "sleep_na = $&sleep_na"
echo "sleep_vcc_na = $&sleep_vcc_na"
echo "sleep_vddl_na = $&sleep_vddl_na"
.endc

.end

naktu-ook bias: naktu_bias alone with the loads of the receiving blocks, settling, currents, tracking and power-down

.include $ROOT/spice/naktu_bias.spice

* The supplies ramp up in 10 ns with en low and the run starts from zero (uic), because the
* operating point in power-down fails for some mismatch draws.
vcc vcc 0 pwl(0 0 10n {vdd})
vddl vddl 0 pwl(0 0 10n {vddl})
vss vss 0 0
ven en_src 0 pwl(0 0 100n 0 100.1n {vddl} 300n {vddl} 300.1n 0)
ren en_src en 50
iiref 0 iref 50u
rshunt iref 0 10meg

xbias vcc vddl vss iref en idet itl1 itl idac ic2c hdrb bias_ok naktu_bias

* idet: the core's 16-unit reference diode, the bases of its 40 detector units and the centre-tap
* decoupling of naktu_input
* The detector units take their collector current from a bench supply of their own, so that
* the supply figures below are the bias block's.
vload vload 0 pwl(0 0 10n {vdd})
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
xdet vload idet vss vss npn13G2 Nx=1 m=40
xcvb idet vss cap_cmim w=20u l=20u

* itl1 and itl: the tail diodes and the gates of the tails they feed (stage 1, stages 2 and 3)
xt1 itl1 itl1 vss vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xt1g vss itl1 vss vss sg13_hv_nmos w=4u l=1u m=6 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xt itl itl vss vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtg vss itl vss vss sg13_hv_nmos w=4u l=1u m=12 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* idac: the DAC's reference behind its replica switch, and the gates of its 65 unit sinks
* The replica switch's gate takes vddl from a bench source of its own, as the detector units do.
vlogic vlogic 0 pwl(0 0 10n {vddl})
xdacs idac vlogic dref vss sg13_hv_nmos w=11u l=0.45u ng=5 as=2.42p ad=2.42p ps=15.4u pd=15.4u
xdac dref idac vss vss sg13_hv_nmos w=0.8u l=4u m=22 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xdacg vss idac vss vss sg13_hv_nmos w=0.8u l=4u m=65 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* ic2c: the c2c's reference diode and the gates of its three tails
xc2c ic2c ic2c vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc2cg vss ic2c vss vss sg13_hv_nmos w=60u l=1u ng=30 as=10.8p ad=10.2p ps=121.4u pd=112u

* limiter headers
xhdr hdrb vss cparasitic c=100f

* rppd with the detector loads' geometry, 50 mV across, for R_L, and the run's temperature in kelvin
vrl rl_top 0 50m
xrl rl_top rl_bot vss rppd w=2u l=3.13u
vrlm rl_bot 0 0
btemp kelvin 0 v = temper + 273.15

.option method=gear reltol=1e-4
.save v(vcc) v(vddl) v(en) v(bias_ok) v(hdrb) v(idet) v(itl1) v(itl) v(idac) v(ic2c) i(vcc) i(vddl) i(vrlm) v(kelvin)
+ i(v.xbias.videt) i(v.xbias.vitl1) i(v.xbias.vitl) i(v.xbias.vidac) i(v.xbias.vic2c)
* Steps of up to 0.5 ns took 85% off the run. The settling times are interpolated crossings, so
* they do not depend on the step.
.tran 50p 600n 0 500p uic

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
let rl = 50m / mean(end_on * i(vrlm)) * mean(end_on)

* last crossing into 1% of the final value after en rises
let band_idet = abs(i(v.xbias.videt) - idet_f) - 0.01 * abs(idet_f)
let band_itl1 = abs(i(v.xbias.vitl1) - itl1_f) - 0.01 * abs(itl1_f)
let band_itl = abs(i(v.xbias.vitl) - itl_f) - 0.01 * abs(itl_f)
let band_idac = abs(i(v.xbias.vidac) - idac_f) - 0.01 * abs(idac_f)
let band_ic2c = abs(i(v.xbias.vic2c) - ic2c_f) - 0.01 * abs(ic2c_f)
meas tran in_idet when band_idet=0 fall=LAST from=100.05n to=300n
meas tran in_itl1 when band_itl1=0 fall=LAST from=100.05n to=300n
meas tran in_itl when band_itl=0 fall=LAST from=100.05n to=300n
meas tran in_idac when band_idac=0 fall=LAST from=100.05n to=300n
meas tran in_ic2c when band_ic2c=0 fall=LAST from=100.05n to=300n
let s_idet = 1e9 * (in_idet - 100.05n)
let s_itl1 = 1e9 * (in_itl1 - 100.05n)
let s_itl = 1e9 * (in_itl - 100.05n)
let s_idac = 1e9 * (in_idac - 100.05n)
let s_ic2c = 1e9 * (in_ic2c - 100.05n)
let settle = s_idet
let settle = (settle + s_itl1 + abs(settle - s_itl1)) / 2
let settle = (settle + s_itl + abs(settle - s_itl)) / 2
let settle = (settle + s_idac + abs(settle - s_idac)) / 2
let settle = (settle + s_ic2c + abs(settle - s_ic2c)) / 2

* bias_ok: last rise through half of vddl after en rises
let half = 0.5 * vecmax(v(vddl))
meas tran ok_at when v(bias_ok)=$&half rise=LAST from=100.05n to=300n
let ok_ns = 1e9 * (ok_at - 100.05n)

* headroom of the PTAT outputs
let vds_idet = mean(end_on * (v(vcc) - v(idet))) / mean(end_on)
let vds_itl = mean(end_on * (v(vcc) - v(itl1))) / mean(end_on)

* hdrb low while en is high, high after en falls
let hdr_on = (time gt 200n) & (time lt 280n)
let hdrb_on = vecmax(hdr_on * v(hdrb))
let hdrb_off = vecmin(v(hdrb) + 10 * (1 - end_off))

* tracking: idet R_L scaled to 300 K by T^2 (flat for a PTAT-squared idet) and idac R_L (the DAC
* step scale), at the corner's own temperature from the run above
let scale = (300.15 / mean(end_on * v(kelvin)) * mean(end_on))^2
let idet_t2r = 1000 * idet_f * rl * scale
let idac_rl = 1000 * idac_f * rl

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
echo "settle_ns = $&settle"
echo "bias_ok_ns = $&ok_ns"
echo "vds_idet_v = $&vds_idet"
echo "vds_itl_v = $&vds_itl"
echo "hdrb_on_v = $&hdrb_on"
echo "hdrb_off_v = $&hdrb_off"
echo "active_uw = $&active_uw"
echo "sleep_na = $&sleep_na"
echo "sleep_vcc_na = $&sleep_vcc_na"
echo "sleep_vddl_na = $&sleep_vddl_na"
echo "idet_t2r_mv = $&idet_t2r"
echo "idac_rl_mv = $&idac_rl"
echo "rl_ohm = $&rl"
.endc

.end

naktu-ook startup: bias settling from power-down, sg13_lv oxide stress and bias_ok without iref

.include $ROOT/spice/naktu_afe.spice
.include $ROOT/spice/naktu_rx.spice

* supplies and pins
* The supplies ramp up in 10 ns with en low and the run starts from zero (uic), because the
* operating point of the whole receiver in power-down does not converge.
vcc vcc 0 pwl(0 0 10n {vdd})
vddl vddl 0 pwl(0 0 10n {vddl})
vss vss 0 0
rinp inp 0 50
rinn inn 0 50
vclk clk_src 0 pulse(0 {vddl} 0 50p 50p 4.95n 10n)
rclk clk_src clk 50
vthr thr_hi 0 {vddl}
rthr2 thr_hi thr2 1k
rthr1 thr1 0 1k
rthr0 thr0 0 1k
cdata data 0 20f

* en: on at 100 ns, off 300 to 320 ns, off again at 500 ns, on at 600 ns
ven en_src 0 pwl(0 0 100n 0 100.1n {vddl} 300n {vddl} 300.1n 0 320n 0 320.1n {vddl}
+ 500n {vddl} 500.1n 0 600n 0 600.1n {vddl})
ren en_src en 50

* iref from the bench, missing from 500 ns until 100 ns after the last en rise
iiref 0 iref pwl(0 50u 500n 50u 500.1n 0 700n 0 700.1n 50u)
rshunt iref 0 10meg

xrx vcc vddl vss inp inn iref en clk thr0 thr1 thr2 data ready trim0 trim1 trim2 trim3 trim4 trim5 naktu_rx

* rshunt keeps gear from stalling at wake; xtrtol undoes ngspice's cut of trtol for A devices.
.option method=gear reltol=1e-4 rshunt=1e12 xtrtol=7
.save v(vddl) v(en) v(ready) v(xrx.run) v(xrx.bias_ok) v(xrx.xafe.xc2c.outp) v(xrx.xafe.xc2c.outn)
+ v(xrx.xafe.xc2c.tail2) v(xrx.xafe.xc2c.tail3)
+ i(v.xrx.xafe.xbias.videt) i(v.xrx.xafe.xbias.vitl1) i(v.xrx.xafe.xbias.vitl)
+ i(v.xrx.xafe.xbias.vidac) i(v.xrx.xafe.xbias.vic2c)
* A 500 ps step limit in place of 100 ps took 40% off the run at fast. With the resampling below,
* the settling times moved by under 0.15 ns and the largest thin-oxide voltage by under 0.1 mV
* (extracted core, hand runs of the deck of revision 9dded0a at fast); the solver's own error
* control still resolves the edges.
.tran 100p 900n 0 500p uic

.control
run

* sg13_lv oxide in the c2c: the first comparators' gates to their sources and to the bulk (vss)
* The input pair is sg13_hv, so the first thin-oxide gates are outp and outn.
let ox_p2 = vecmax(abs(v(xrx.xafe.xc2c.outp) - v(xrx.xafe.xc2c.tail2)))
let ox_n2 = vecmax(abs(v(xrx.xafe.xc2c.outn) - v(xrx.xafe.xc2c.tail2)))
let ox_p3 = vecmax(abs(v(xrx.xafe.xc2c.outp) - v(xrx.xafe.xc2c.tail3)))
let ox_n3 = vecmax(abs(v(xrx.xafe.xc2c.outn) - v(xrx.xafe.xc2c.tail3)))
let ox_pb = vecmax(abs(v(xrx.xafe.xc2c.outp)))
let ox_nb = vecmax(abs(v(xrx.xafe.xc2c.outn)))
let oxide = (ox_p2 + ox_n2 + abs(ox_p2 - ox_n2)) / 2
let oxide = (oxide + ox_p3 + abs(oxide - ox_p3)) / 2
let oxide = (oxide + ox_n3 + abs(oxide - ox_n3)) / 2
let oxide = (oxide + ox_pb + abs(oxide - ox_pb)) / 2
let oxide = (oxide + ox_nb + abs(oxide - ox_nb)) / 2

* The means and settling figures below read samples (the last one outside 1%), so the run is
* resampled at the 100 ps print step by linear interpolation, because the solver's own steps
* reach 500 ps. The oxide peaks above are read before, on the solver's own points, and carried
* into the resampled plot that linearize makes.
set oxide_peak = "$&oxide"
linearize
let oxide = $oxide_peak

* final values: sample mean over the last 50 ns of each on window
let end_a = (time gt 250n) & (time lt 300n)
let end_b = (time gt 450n) & (time lt 500n)
let idet_a = mean(end_a * i(v.xrx.xafe.xbias.videt)) / mean(end_a)
let itl1_a = mean(end_a * i(v.xrx.xafe.xbias.vitl1)) / mean(end_a)
let itl_a = mean(end_a * i(v.xrx.xafe.xbias.vitl)) / mean(end_a)
let idac_a = mean(end_a * i(v.xrx.xafe.xbias.vidac)) / mean(end_a)
let ic2c_a = mean(end_a * i(v.xrx.xafe.xbias.vic2c)) / mean(end_a)
let idet_b = mean(end_b * i(v.xrx.xafe.xbias.videt)) / mean(end_b)
let itl1_b = mean(end_b * i(v.xrx.xafe.xbias.vitl1)) / mean(end_b)
let itl_b = mean(end_b * i(v.xrx.xafe.xbias.vitl)) / mean(end_b)
let idac_b = mean(end_b * i(v.xrx.xafe.xbias.vidac)) / mean(end_b)
let ic2c_b = mean(end_b * i(v.xrx.xafe.xbias.vic2c)) / mean(end_b)

* settling: the last sample outside 1% of the final value, from each en rise to run
* The window closes at run because the search then switches the DAC and the limiter, whose
* kicks on the bias lines are the loads' doing, not the bias settling.
meas tran run_first when v(xrx.run)=0.6 rise=1 from=100n
meas tran run_second when v(xrx.run)=0.6 rise=1 from=320n
let first = (time gt 100.05n) & (time lt run_first)
let second = (time gt 320.05n) & (time lt run_second)
let s_idet_a = vecmax(first * (time - 100.05n) * (abs(i(v.xrx.xafe.xbias.videt) - idet_a) gt 0.01 * abs(idet_a)))
let s_itl1_a = vecmax(first * (time - 100.05n) * (abs(i(v.xrx.xafe.xbias.vitl1) - itl1_a) gt 0.01 * abs(itl1_a)))
let s_itl_a = vecmax(first * (time - 100.05n) * (abs(i(v.xrx.xafe.xbias.vitl) - itl_a) gt 0.01 * abs(itl_a)))
let s_idac_a = vecmax(first * (time - 100.05n) * (abs(i(v.xrx.xafe.xbias.vidac) - idac_a) gt 0.01 * abs(idac_a)))
let s_ic2c_a = vecmax(first * (time - 100.05n) * (abs(i(v.xrx.xafe.xbias.vic2c) - ic2c_a) gt 0.01 * abs(ic2c_a)))
let s_idet_b = vecmax(second * (time - 320.05n) * (abs(i(v.xrx.xafe.xbias.videt) - idet_b) gt 0.01 * abs(idet_b)))
let s_itl1_b = vecmax(second * (time - 320.05n) * (abs(i(v.xrx.xafe.xbias.vitl1) - itl1_b) gt 0.01 * abs(itl1_b)))
let s_itl_b = vecmax(second * (time - 320.05n) * (abs(i(v.xrx.xafe.xbias.vitl) - itl_b) gt 0.01 * abs(itl_b)))
let s_idac_b = vecmax(second * (time - 320.05n) * (abs(i(v.xrx.xafe.xbias.vidac) - idac_b) gt 0.01 * abs(idac_b)))
let s_ic2c_b = vecmax(second * (time - 320.05n) * (abs(i(v.xrx.xafe.xbias.vic2c) - ic2c_b) gt 0.01 * abs(ic2c_b)))
let first_max = s_idet_a
let first_max = (first_max + s_itl1_a + abs(first_max - s_itl1_a)) / 2
let first_max = (first_max + s_itl_a + abs(first_max - s_itl_a)) / 2
let first_max = (first_max + s_idac_a + abs(first_max - s_idac_a)) / 2
let first_max = (first_max + s_ic2c_a + abs(first_max - s_ic2c_a)) / 2
let second_max = s_idet_b
let second_max = (second_max + s_itl1_b + abs(second_max - s_itl1_b)) / 2
let second_max = (second_max + s_itl_b + abs(second_max - s_itl_b)) / 2
let second_max = (second_max + s_idac_b + abs(second_max - s_idac_b)) / 2
let second_max = (second_max + s_ic2c_b + abs(second_max - s_ic2c_b)) / 2
let settle = (first_max + second_max + abs(first_max - second_max)) / 2
let settle_ns = settle * 1e9
let first_ns = first_max * 1e9
let second_ns = second_max * 1e9

* flags while iref is missing (600 to 700 ns)
let late = (time gt 600n) & (time lt 700n)
let ok_late = vecmax(late * v(xrx.bias_ok))
let ready_late = vecmax(late * v(ready))
let half = 0.5 * vecmax(v(vddl))
let bias_ok_flag = ok_late gt half
let ready_flag = ready_late gt half
let tail = time gt 850n
let ok_tail = vecmin(v(xrx.bias_ok) + 10 * (1 - tail))
let ok_after_flag = ok_tail gt half

* currents at the end of the first on window, in uA
let idet_ua = idet_a * 1e6
let itl1_ua = itl1_a * 1e6
let itl_ua = itl_a * 1e6
let idac_ua = idac_a * 1e6
let ic2c_ua = ic2c_a * 1e6

echo "settle_ns = $&settle_ns"
echo "settle_first_ns = $&first_ns"
echo "settle_second_ns = $&second_ns"
echo "lv_oxide_max_v = $&oxide"
echo "bias_ok_without_iref = $&bias_ok_flag"
echo "ready_without_iref = $&ready_flag"
echo "bias_ok_after_iref = $&ok_after_flag"
echo "idet_ua = $&idet_ua"
echo "itl1_ua = $&itl1_ua"
echo "itl_ua = $&itl_ua"
echo "idac_ua = $&idac_ua"
echo "ic2c_ua = $&ic2c_ua"
.endc

.end

* link bench body, shared by link.sp (no residual) and linkres.sp (a residual from the row)
.include $ROOT/spice/naktu_afe.spice
.include $ROOT/spice/naktu_rx.spice
.include $ROOT/benches/prbs7_env.inc

.param tbit={1n/gbps} ten=10n tstart={ten+200n} tstop={tstart+128*tbit+1n}
.param vin={vin_mv*1m} fcarrier=50g

* supplies and reference
Vvcc vcc 0 {vdd}
Vvddl vddl 0 {vddl}
Iref 0 iref 50u
Riref iref 0 100meg

* enable, clock and threshold
Ven ens 0 PWL(0 0 {ten} 0 {ten+50p} {vddl})
Ren ens en 50
Vclk clks 0 PULSE(0 {vddl} 3.3n 50p 50p 4.95n 10n)
Rclk clks clk 50
Rthr2 thr2 vddl 1k
Rthr1 thr1 0 1k
Rthr0 thr0 0 1k

* carrier, 100 ohm differential source
Bcarp sp 0 V = 0.5*vin*v(env)*sin(2*pi*fcarrier*time)
Bcarn sn 0 V = -0.5*vin*v(env)*sin(2*pi*fcarrier*time)
Rsp sp inp 50
Rsn sn inn 50

* receiver, the blocks of naktu_rx with the detector output reachable
Xafe vcc vddl 0 inp inn iref en run search trim0 trim1 trim2 trim3 trim4 trim5 bias_ok data decision detp detn colp coln naktu_afe
Xlogic vddl 0 clk en bias_ok decision thr0 thr1 thr2 run search trim0 trim1 trim2 trim3 trim4 trim5 ready naktu_logic
Cdata data 0 20f
Xtrim0 trim0 0 cparasitic c=5f
Xtrim1 trim1 0 cparasitic c=5f
Xtrim2 trim2 0 cparasitic c=5f
Xtrim3 trim3 0 cparasitic c=5f
Xtrim4 trim4 0 cparasitic c=5f
Xtrim5 trim5 0 cparasitic c=5f
Cready ready 0 5f

* residual offset once ready
* A current into detp of residual/R_L raises the trip by residual_mv at the detector output. R_L
* is read from a copy of the load resistor at the run's corner.
Vrl rlp 0 1
XRLcopy rlp rln 0 rppd w=2u l=2.82u
Vrlsense rln 0 0
Bres 0 detp I = residual_mv*1m*i(Vrlsense)*min(max(v(ready)/vddl, 0), 1)

* step policy
* Trapezoidal steps with the local truncation error held by trtol, which the deck that includes
* this body sets through xtrtol (ngspice otherwise cuts trtol to 1 for the logic's A devices).
* Gear damped the 50 GHz carrier and took twice the points. abstol at 100 pA saves 7% of the
* Newton iterations and moved the one level by 0.05%. rshunt keeps the wake from stalling.
.option method=trap reltol=1e-4 abstol=1e-10 rshunt=1e12
.save v(env) v(sp) v(sn) v(en) v(data) v(ready) i(vvcc) i(vvddl)
.save v(xafe.bp) v(xafe.bn) v(detp) v(detn)
.save v(xafe.o1p) v(xafe.o1n) v(xafe.xlim.o2p) v(xafe.xlim.o2n) v(xafe.o3p) v(xafe.o3n)
.save v(xafe.xcore.e1) v(xafe.xlim.e2) v(xafe.xlim.e3)
.save v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(bias_ok)

.tran 500p {tstop}

.control
run
set wr_singlescale
set wr_vecnames
wrdata link.dat v(env) v(en) v(data) v(ready) i(vvcc) i(vvddl)
+ v(detp) v(detn) v(xafe.o1p) v(xafe.o1n) v(xafe.xlim.o2p) v(xafe.xlim.o2n) v(xafe.o3p) v(xafe.o3n)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(bias_ok)

* bit timing from the envelope, which opens with seven ones
meas tran t_first when v(env)=0.5 rise=1
meas tran t_seventh when v(env)=0.5 fall=1
let tbit = (t_seventh - t_first) / 7
let ones_from = t_first + 3 * tbit
let ones_to = t_first + 6 * tbit
let quiet_from = t_first - 20e-9
let quiet_to = t_first - 1e-9
let data_to = t_first + 127 * tbit

* levels during the opening ones
let base = v(xafe.bp) - v(xafe.bn)
let emf = v(sp) - v(sn)
let x = v(detn) - v(detp)
meas tran base_peak max base from=$&ones_from to=$&ones_to
meas tran emf_peak max emf from=$&ones_from to=$&ones_to
meas tran x_one avg x from=$&ones_from to=$&ones_to
meas tran x_zero avg x from=$&quiet_from to=$&quiet_to
let base_ratio = base_peak / emf_peak
let one_level_mv = (x_one - x_zero) * 1000
let threshold_fraction = 3 / one_level_mv

* limiter headroom over the data period
let vce1 = v(xafe.o1p) - v(xafe.xcore.e1)
let vce2 = v(xafe.o1n) - v(xafe.xcore.e1)
let vce3 = v(xafe.xlim.o2p) - v(xafe.xlim.e2)
let vce4 = v(xafe.xlim.o2n) - v(xafe.xlim.e2)
let vce5 = v(xafe.o3p) - v(xafe.xlim.e3)
let vce6 = v(xafe.o3n) - v(xafe.xlim.e3)
let vbc1 = v(detp) - v(xafe.o1p)
let vbc2 = v(detn) - v(xafe.o1n)
let vbc3 = v(xafe.o1p) - v(xafe.xlim.o2p)
let vbc4 = v(xafe.o1n) - v(xafe.xlim.o2n)
let vbc5 = v(xafe.xlim.o2p) - v(xafe.o3p)
let vbc6 = v(xafe.xlim.o2n) - v(xafe.o3n)
let vce_min_v = 10
let vbc_max_v = -10
foreach k 1 2 3 4 5 6
  meas tran vce_least min vce$k from=$&t_first to=$&data_to
  meas tran vbc_most max vbc$k from=$&t_first to=$&data_to
  if vce_least < vce_min_v
    let vce_min_v = vce_least
  end
  if vbc_most > vbc_max_v
    let vbc_max_v = vbc_most
  end
end

* stored code after calibration
let trim_code = 0
let weight = 1
foreach node trim0 trim1 trim2 trim3 trim4 trim5
  meas tran level find v($node) at=$&quiet_to
  if level > 0.6
    let trim_code = trim_code + weight
  end
  let weight = weight * 2
end

print base_ratio one_level_mv threshold_fraction vce_min_v vbc_max_v trim_code
rusage totiter accept
.endc

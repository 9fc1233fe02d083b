naktu-ook offset: trip point after calibration and at code 32, one mismatch sample
.include $ROOT/spice/naktu_afe.spice
.include $ROOT/spice/naktu_rx.spice

.param vin=30m fcarrier=50g

* supplies and reference
Vvcc vcc 0 {vdd}
Vvddl vddl 0 {vddl}
Iref 0 iref 50u
Riref iref 0 100meg

* enable, clock and threshold
Ven ens 0 PWL(0 0 10n 0 10.05n {vddl})
Ren ens en 50
Vclk clks 0 PULSE(0 {vddl} 3.3n 50p 50p 4.95n 10n)
Rclk clks clk 50
Rthr2 thr2 vddl 1k
Rthr1 thr1 0 1k
Rthr0 thr0 0 1k

* input: quiet, then a short 30 mV burst for the one level
Venv env 0 PWL(0 0 420n 0 420.01n 1)
Bcarp sp 0 V = 0.5*vin*v(env)*sin(2*pi*fcarrier*time)
Bcarn sn 0 V = -0.5*vin*v(env)*sin(2*pi*fcarrier*time)
Rsp sp inp 50
Rsn sn inn 50

Xafe vcc vddl 0 inp inn iref en run search t0 t1 t2 t3 t4 t5 bias_ok data detp detn colp coln naktu_afe
Xlogic vddl 0 clk en bias_ok data thr0 thr1 thr2 lrun lsearch lt0 lt1 lt2 lt3 lt4 lt5 ready naktu_logic
Cdata data 0 20f

* code 32 by hand
* The second run selects these in place of the logic, so both runs see the same mismatch draw.
Vsel sel 0 DC 0
Vfrun frun 0 PWL(0 0 40n 0 40.1n {vddl})
Xmrun run lrun frun sel vddl 0 sg13g2_mux2_1
Xmsearch search lsearch 0 sel vddl 0 sg13g2_mux2_1
Xmt0 t0 lt0 0 sel vddl 0 sg13g2_mux2_1
Xmt1 t1 lt1 0 sel vddl 0 sg13g2_mux2_1
Xmt2 t2 lt2 0 sel vddl 0 sg13g2_mux2_1
Xmt3 t3 lt3 0 sel vddl 0 sg13g2_mux2_1
Xmt4 t4 lt4 0 sel vddl 0 sg13g2_mux2_1
Xmt5 t5 lt5 vddl sel vddl 0 sg13g2_mux2_1

* trip ramp, drawn from detp
* From -20 uA to +60 uA in 200 ns moves x by 0.15 mV/ns, so the chain's 0.4 ns adds 0.06 mV.
.param tramp=200n
Iramp detp 0 PWL(0 0 {tramp} 0 {tramp+1n} -20u {tramp+201n} 60u {tramp+202n} 0)

* rshunt keeps gear from stalling at wake. ngspice cuts trtol to 1 for the logic's A devices,
* which took the 50 GHz carrier to 0.6 ps steps; 7 gave the same one level in a third of the time.
.option method=gear reltol=1e-4 rshunt=1e12 xtrtol=7
.save v(en) v(data) v(ready) v(detp) v(detn) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)

.control
* calibrated
tran 500p 426n
let x = v(detn) - v(detp)
meas tran x_zero avg x from=190n to=200n
meas tran x_flip find x when v(data)=0.6 rise=1 from=202n to=401n
meas tran x_quiet avg x from=410n to=419n
meas tran x_burst avg x from=423n to=426n
meas tran t0_v find v(t0) at=195n
meas tran t1_v find v(t1) at=195n
meas tran t2_v find v(t2) at=195n
meas tran t3_v find v(t3) at=195n
meas tran t4_v find v(t4) at=195n
meas tran t5_v find v(t5) at=195n
meas tran ready_v find v(ready) at=195n
let trim_code = (t0_v gt 0.6) + 2*(t1_v gt 0.6) + 4*(t2_v gt 0.6) + 8*(t3_v gt 0.6) + 16*(t4_v gt 0.6) + 32*(t5_v gt 0.6)
let ready_before_ramp = ready_v gt 0.6
let residual_signed_mv = (x_flip - x_zero) * 1000 - 3
let residual_mv = abs(residual_signed_mv)
let one_level_mv = (x_burst - x_quiet) * 1000
print residual_mv residual_signed_mv trim_code one_level_mv ready_before_ramp

* code 32, logic bypassed from the start
* The ramp starts 100 ns earlier here, because there is no search to wait for.
alterparam tramp=60n
reset
alter vsel dc = 1.2
tran 500p 262n
let x = v(detn) - v(detp)
meas tran x_zero32 avg x from=50n to=60n
meas tran x_flip32 find x when v(data)=0.6 rise=1 from=62n to=261n
let untrimmed_signed_mv = (x_flip32 - x_zero32) * 1000
let untrimmed_mv = abs(untrimmed_signed_mv)

print untrimmed_mv untrimmed_signed_mv
.endc
.end

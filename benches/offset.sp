naktu-ook offset: trip point after calibration and at code 32, one mismatch sample
.include $ROOT/spice/naktu_afe.spice

.param vin=30m fcarrier=50g

* planted offset, off unless a row asks for one
* boundary_steps puts the untrimmed offset at that many DAC steps, and round_mv moves it off
* that point by a few tens of uV, so a boundary at a half step is approached from either side.
.param boundary_steps=0 round_mv=0
.csparam boundary_steps = {boundary_steps}
.csparam round_mv = {round_mv}
.csparam vdd_corner = {vdd}

* supplies and reference
* The supplies ramp up with en low and the run starts from zero (uic), because the operating
* point of the whole receiver in power-down takes longer than the rest of the run.
Vvcc vcc 0 PWL(0 0 5n {vdd})
Vvddl vddl 0 PWL(0 0 5n {vddl})
Iref 0 iref 50u
Riref iref 0 100meg

* enable, clock and threshold
Ven ens 0 PWL(0 0 15n 0 15.05n {vddl})
Ren ens en 50
* The clock stops after the ready edge, because its edges would cost the ramps time points and
* nothing but the logic's input bridge sees it.
Vclk clks 0 PULSE(0 {vddl} 3.3n 50p 50p 4.95n 10n 16)
Rclk clks clk 50
Rthr2 thr2 vddl 1k
Rthr1 thr1 0 1k
Rthr0 thr0 0 1k

* input: quiet, then a short 30 mV burst for the one level
Venv env 0 PWL(0 0 285n 0 285.01n 1)
Bcarp sp 0 V = 0.5*vin*v(env)*sin(2*pi*fcarrier*time)
Bcarn sn 0 V = -0.5*vin*v(env)*sin(2*pi*fcarrier*time)
Rsp sp inp 50
Rsn sn inn 50

Xafe vcc vddl 0 inp inn iref en run search t0 t1 t2 t3 t4 t5 bias_ok data decision detp detn colp coln naktu_afe
Xlogic vddl 0 clk en bias_ok decision thr0 thr1 thr2 sel run search t0 t1 t2 t3 t4 t5 ready offset_logic
Cdata data 0 20f

* code 32 after the search
* The second trip is taken at code 32 on the same mismatch draw, so sel forces the logic's
* outputs to code 32 with run high and search low, ahead of the output drivers.
Vsel sel 0 PWL(0 0 225n 0 225.1n {vddl})

* trip ramps, drawn from detp
* Each trip is the mean of the crossing on the way up and on the way down, which cancels the
* chain's delay. The first spans -5 to 25 uA at 1 uA/ns, the second -80 to 80 uA at 8 uA/ns. The
* second returns to zero over 3 ns: a 1 ns return stopped two fast seeds there with 'timestep too
* small' in stage 3, even at trtol 5.
Iramp detp 0 PWL(0 0 160n 0 161n -5u 191n 25u 221n -5u 222n 0
+ 235n 0 236n -80u 256n 80u 276n -80u 279n 0)

* decision noise while searching and the planted offset, both set by the control section
* The noise comes from a file that the control section writes, because a PWL source breaks the
* step at each of its 603 corners and the noise then held two thirds of the run's time points.
Anoise %i([detp]) decision_noise
.model decision_noise filesource(file="offset_noise.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
Iplant detp 0 dc 0

* calibration logic, as naktu_logic in naktu_rx, with the code-32 override
.subckt offset_logic vddl vss clk en bias_ok data thr0 thr1 thr2 sel run search t0 t1 t2 t3 t4 t5 ready
Ain [thr2 thr1 thr0 data bias_ok en clk sel] [lthr2 lthr1 lthr0 ldata lbias len lclk lsel] rx_in
.model rx_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
Acal [lthr2 lthr1 lthr0 ldata lbias len lclk] [ltrim5 ltrim4 ltrim3 ltrim2 ltrim1 ltrim0 lsearch lready lrun] rx_cal
.model rx_cal d_cosim(simulation="$ROOT/build/cosim/naktu_cal_cosim.so" delay=10p)
Aselb lsel lselb sel_inv
Aor5 [ltrim5 lsel] otrim5 sel_or
Aand4 [ltrim4 lselb] otrim4 sel_and
Aand3 [ltrim3 lselb] otrim3 sel_and
Aand2 [ltrim2 lselb] otrim2 sel_and
Aand1 [ltrim1 lselb] otrim1 sel_and
Aand0 [ltrim0 lselb] otrim0 sel_and
Aands [lsearch lselb] osearch sel_and
Aorr [lrun lsel] orun sel_or
.model sel_inv d_inverter(rise_delay=10p fall_delay=10p)
.model sel_or d_or(rise_delay=10p fall_delay=10p)
.model sel_and d_and(rise_delay=10p fall_delay=10p)
Aout [otrim5 otrim4 otrim3 otrim2 otrim1 otrim0 osearch lready orun] [dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dsearch dready drun] rx_out
.model rx_out dac_bridge(out_low=0 out_high=1.1 out_undef=0.55 t_rise=50p t_fall=50p)
Xdrv5 t5 dtrim5 vddl vss sg13g2_buf_2
Xdrv4 t4 dtrim4 vddl vss sg13g2_buf_2
Xdrv3 t3 dtrim3 vddl vss sg13g2_buf_2
Xdrv2 t2 dtrim2 vddl vss sg13g2_buf_2
Xdrv1 t1 dtrim1 vddl vss sg13g2_buf_2
Xdrv0 t0 dtrim0 vddl vss sg13g2_buf_2
Xdrvs search dsearch vddl vss sg13g2_buf_2
Xdrvr run drun vddl vss sg13g2_buf_2
Xdrvy ready dready vddl vss sg13g2_buf_2
.ends offset_logic

* step policy
* ngspice cuts trtol to 1 for the logic's A devices, and xtrtol sets it. At slow, trtol 3, 7 and
* 10 gave the same residual within 0.002 mV and one level within 0.3%, and 15 moved the residual
* by 0.015 mV. Too long a step into a sharp event sends a Newton iterate to a NaN in the HBT
* temperature limiter and stops the run: with 10 on a trip ramp, with 7 (extracted core) where
* the code-32 override switches and where the last ramp ends, and with 5, once the noise no
* longer broke the step every 100 ps, in stage 3 as it followed a DAC step of the search (fast
* seed 3, where 4, 3 and gear all ran to the same residual within 0.001 mV). rshunt keeps the
* solver from stalling at wake. KLU is safe here because the run starts from zero and has no
* operating point, which is where it failed on the whole receiver. reltol 5e-5 carries two fast
* seeds through the wake, where at 1e-4 they stopped 27 ns into the run in a stage-3 or bias unit;
* trtol 1 and gear carried them too, to the same residual within 0.001 mV.
.option method=trap reltol=5e-5 rshunt=1e12 xtrtol=3 klu
.save v(data) v(ready) v(run) v(search) v(detp) v(detn)
.save v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)

.control
* decision noise of the corner, from the noise bench (offset_noise_na; twelve-unit extracted core,
* make test run of revision 2b9ee02)
* rms of 100 ps samples of a current into detp, linear between samples
let noise_na = 0
if abs(vdd_corner - 1.5) < 1e-6
  let noise_na = 1251
end
if abs(vdd_corner - 1.43) < 1e-6
  let noise_na = 1106
end
if abs(vdd_corner - 1.58) < 1e-6
  let noise_na = 1472
end
if noise_na = 0
  echo "Error: the offset bench has no noise figure for vdd = $&vdd_corner"
end

* noise from run to the last decision
* run rises on the eighth clock edge at every corner, and noise_window_ok checks it.
let noise_from = 73.3e-9
let noise_samples = 603

* no noise until the samples are drawn
echo "0 0" > offset_noise.txt
echo "1 0" >> offset_noise.txt

* planted offset: a first run without noise finds the untrimmed offset and the step
* The untrimmed offset comes from the calibrated trip and the code, so this run needs no
* code-32 ramp.
if boundary_steps > 0
  tran 100p 222n 0 1n uic
  let x = v(detn) - v(detp)
  meas tran p_zero avg x from=155n to=160n
  meas tran p_up find x when v(data)=0.6 rise=1 from=161n to=191n
  meas tran p_down find x when v(data)=0.6 fall=1 from=191n to=221n
  meas tran p_x1 find x at=165n
  meas tran p_x2 find x at=185n
  meas tran p_t0 find v(t0) at=158n
  meas tran p_t1 find v(t1) at=158n
  meas tran p_t2 find v(t2) at=158n
  meas tran p_t3 find v(t3) at=158n
  meas tran p_t4 find v(t4) at=158n
  meas tran p_t5 find v(t5) at=158n
  meas tran p_search avg x from=138n to=143n
  let p_code = (p_t0 gt 0.6) + 2*(p_t1 gt 0.6) + 4*(p_t2 gt 0.6) + 8*(p_t3 gt 0.6) + 16*(p_t4 gt 0.6) + 32*(p_t5 gt 0.6)
  let p_ohm = (p_x2 - p_x1) / 20e-6
  * The last search cycle holds the result with the half unit, 3.5 steps above the stored code.
  let p_step = (p_search - p_zero) / 3.5
  let p_untrimmed = (p_up + p_down) / 2 - p_zero + p_step * (p_code - 32)
  let p_target = boundary_steps + round_mv * 1e-3 / p_step
  * A current drawn from detp raises the rest level, so it lowers the trip.
  let plant_ua = 1e6 * (p_untrimmed - p_target * p_step) / p_ohm
  let plant_a = plant_ua * 1e-6
  alter @iplant[dc] = plant_a
  print plant_ua
end

* seeded noise samples, linear between samples
let samples = sgauss(vector(noise_samples))
echo "0 0" > offset_noise.txt
let k = 0
while k < noise_samples
  let sample_t = noise_from + k * 100e-12
  let sample_a = noise_na * 1e-9 * samples[k]
  echo "$&sample_t $&sample_a" >> offset_noise.txt
  let k = k + 1
end
let sample_t = noise_from + noise_samples * 100e-12
echo "$&sample_t 0" >> offset_noise.txt
echo "1 0" >> offset_noise.txt

tran 100p 285.5n 0 1n uic
let x = v(detn) - v(detp)

* calibration timing
meas tran t_run when v(run)=0.6 rise=1
meas tran t_search_end when v(search)=0.6 fall=1
meas tran t_ready when v(ready)=0.6 rise=1
let t_last = t_search_end - 10e-9
let noise_window_ok = (t_run gt noise_from) & (t_run lt noise_from + 1e-9) & (t_last lt noise_from + noise_samples * 100e-12)
let ready_ns = t_ready * 1e9

* calibrated trip
meas tran x_zero avg x from=155n to=160n
meas tran x_up find x when v(data)=0.6 rise=1 from=161n to=191n
meas tran x_down find x when v(data)=0.6 fall=1 from=191n to=221n
meas tran t0_v find v(t0) at=158n
meas tran t1_v find v(t1) at=158n
meas tran t2_v find v(t2) at=158n
meas tran t3_v find v(t3) at=158n
meas tran t4_v find v(t4) at=158n
meas tran t5_v find v(t5) at=158n
let trim_code = (t0_v gt 0.6) + 2*(t1_v gt 0.6) + 4*(t2_v gt 0.6) + 8*(t3_v gt 0.6) + 16*(t4_v gt 0.6) + 32*(t5_v gt 0.6)
let residual_signed_mv = ((x_up + x_down) / 2 - x_zero) * 1000 - 3
let residual_mv = abs(residual_signed_mv)
let ramp_lag_mv = (x_up - x_down) / 2 * 1000

* trip at code 32
meas tran x_zero32 avg x from=230n to=235n
meas tran x_up32 find x when v(data)=0.6 rise=1 from=236n to=256n
meas tran x_down32 find x when v(data)=0.6 fall=1 from=256n to=276n
let untrimmed = (x_up32 + x_down32) / 2 - x_zero32
let untrimmed_signed_mv = untrimmed * 1000
let untrimmed_mv = abs(untrimmed_signed_mv)

* one level, 0.35 to 0.5 ns into the burst
meas tran x_quiet avg x from=280n to=285n
meas tran x_burst avg x from=285.35n to=285.5n
let one_level_mv = (x_burst - x_quiet) * 1000

print residual_mv residual_signed_mv untrimmed_mv untrimmed_signed_mv trim_code one_level_mv
print ready_ns noise_window_ok ramp_lag_mv

* where the planted offset landed, in mV from the boundary at boundary_steps
if boundary_steps > 0
  meas tran x_search avg x from=138n to=143n
  let step_mv = (x_search - x_zero) / 3.5 * 1000
  let placed_mv = residual_signed_mv + 3 + step_mv * (trim_code - 32)
  let boundary_distance_mv = placed_mv - boundary_steps * step_mv
  print step_mv placed_mv boundary_distance_mv
end
.endc
.end

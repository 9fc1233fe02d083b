* naktu_rx: the receiver with its calibration logic in d_cosim and the logic's output drivers

* calibration logic and its output cells
.subckt naktu_logic vddl vss clk en bias_ok data thr0 thr1 thr2 run search t0 t1 t2 t3 t4 t5 ready
* The bridges switch at mid-rail with 10 ps delay, so the sampling instants stay those of the logic.
Ain [thr2 thr1 thr0 data bias_ok en clk] [lthr2 lthr1 lthr0 ldata lbias len lclk] rx_in
.model rx_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
Acal [lthr2 lthr1 lthr0 ldata lbias len lclk] [ltrim5 ltrim4 ltrim3 ltrim2 ltrim1 ltrim0 lsearch lready lrun] rx_cal
.model rx_cal d_cosim(simulation="$ROOT/build/cosim/naktu_cal_cosim.so" delay=10p)
Aout [ltrim5 ltrim4 ltrim3 ltrim2 ltrim1 ltrim0 lsearch lready lrun] [dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dsearch dready drun] rx_out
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
.ends naktu_logic

.subckt naktu_rx vcc vddl vss inp inn iref en clk thr0 thr1 thr2 data ready trim0 trim1 trim2 trim3 trim4 trim5
* The trim pins are the DAC code lines, driven by the logic's output cells.
Xafe vcc vddl vss inp inn iref en run search trim0 trim1 trim2 trim3 trim4 trim5 bias_ok data decision detp detn colp coln naktu_afe

* The search reads the averaged decision, and the data pin stays unretimed.
Xlogic vddl vss clk en bias_ok decision thr0 thr1 thr2 run search trim0 trim1 trim2 trim3 trim4 trim5 ready naktu_logic
.ends naktu_rx

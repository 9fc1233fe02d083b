naktu_cal in d_cosim: one calibration with a fixed comparator pattern
* Run from the project root after `make cosim`. Expected: run at 80 ns, ready at 160 ns, trim 15.

.param vddl=1.2

* Bench inputs
* bias_ok arrives at 32 ns, 26 ns after en. data reads 1 0 1 1 0 0 at the six decision edges
* (90 to 140 ns), so the search ends on 19 and the step of 4 leaves 15.
vclk clk 0 pulse(0 {vddl} 0 100p 100p 4.9n 10n)
ven en 0 pwl(0 0 6n 0 6.1n {vddl})
vbias bias_ok 0 pwl(0 0 32n 0 32.1n {vddl})
vdata data 0 pwl(0 0 85n 0 85.1n {vddl} 95n {vddl} 95.1n 0 105n 0 105.1n {vddl} 125n {vddl} 125.1n 0)
vthr2 thr2 0 {vddl}
vthr1 thr1 0 0
vthr0 thr0 0 0

* Logic
abridge_in [thr2 thr1 thr0 data bias_ok en clk] [d_thr2 d_thr1 d_thr0 d_data d_bias d_en d_clk] to_digital
.model to_digital adc_bridge(in_low=0.4 in_high=0.8 rise_delay=10p fall_delay=10p)

acal [d_thr2 d_thr1 d_thr0 d_data d_bias d_en d_clk]
+ [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_search d_ready d_run] naktu_cal
.model naktu_cal d_cosim(simulation="build/cosim/naktu_cal_cosim.so" delay=10p)

abridge_out [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_search d_ready d_run]
+ [trim5 trim4 trim3 trim2 trim1 trim0 search ready run] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vddl} t_rise=100p t_fall=100p)

.control
tran 0.1n 200n
meas tran run_ns when v(run)=0.6 rise=1
meas tran search_end_ns when v(search)=0.6 fall=1
meas tran ready_ns when v(ready)=0.6 rise=1
meas tran start_trim5 find v(trim5) at=4n
meas tran start_trim4 find v(trim4) at=4n
meas tran start_trim3 find v(trim3) at=4n
meas tran start_trim2 find v(trim2) at=4n
meas tran start_trim1 find v(trim1) at=4n
meas tran start_trim0 find v(trim0) at=4n
meas tran trim5 find v(trim5) at=195n
meas tran trim4 find v(trim4) at=195n
meas tran trim3 find v(trim3) at=195n
meas tran trim2 find v(trim2) at=195n
meas tran trim1 find v(trim1) at=195n
meas tran trim0 find v(trim0) at=195n
.endc
.end

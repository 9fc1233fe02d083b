naktu_cal as sg13g2 stdcell transistors: one calibration with a fixed comparator pattern
* Runs beside .spiceinit and build/logic/naktu_cal.spice. Expected: run at 50 ns, ready at 130 ns, trim 15.

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include naktu_cal.spice

.param vddl=1.2
.temp 27

vddl vddl 0 {vddl}

* Bench inputs
* bias_ok comes with en to keep the run short, because 1300 PSP devices cost about 60 ms a
* nanosecond. data reads 1 0 1 1 0 0 at the decision edges from 60 to 110 ns, so the search ends
* on 19 and the step of 4 leaves 15.
vclk clk 0 pulse(0 {vddl} 0 100p 100p 4.9n 10n)
ven en 0 pwl(0 0 6n 0 6.1n {vddl})
vbias bias_ok 0 pwl(0 0 6n 0 6.1n {vddl})
vdata data 0 pwl(0 0 55n 0 55.1n {vddl} 65n {vddl} 65.1n 0 75n 0 75.1n {vddl} 95n {vddl} 95.1n 0)
vthr2 thr2 0 {vddl}
vthr1 thr1 0 0
vthr0 thr0 0 0

xcal vddl 0 clk en bias_ok data thr0 thr1 thr2 run ready search trim0 trim1 trim2 trim3 trim4 trim5
+ naktu_cal_cells

* Output loads
crun run 0 5f
cready ready 0 5f
csearch search 0 5f
ctrim0 trim0 0 5f
ctrim1 trim1 0 5f
ctrim2 trim2 0 5f
ctrim3 trim3 0 5f
ctrim4 trim4 0 5f
ctrim5 trim5 0 5f

.control
save run ready search trim0 trim1 trim2 trim3 trim4 trim5 vddl#branch
set num_threads=1
* The step may grow to 1 ns between clock edges, which took a third off the run and moved the
* sequence by under 0.03 ns.
tran 0.1n 140n 0 1n
meas tran run_ns when v(run)=0.6 rise=1
meas tran search_end_ns when v(search)=0.6 fall=1
meas tran ready_ns when v(ready)=0.6 rise=1
meas tran start_trim5 find v(trim5) at=4n
meas tran start_trim4 find v(trim4) at=4n
meas tran start_trim3 find v(trim3) at=4n
meas tran start_trim2 find v(trim2) at=4n
meas tran start_trim1 find v(trim1) at=4n
meas tran start_trim0 find v(trim0) at=4n
meas tran trim5 find v(trim5) at=138n
meas tran trim4 find v(trim4) at=138n
meas tran trim3 find v(trim3) at=138n
meas tran trim2 find v(trim2) at=138n
meas tran trim1 find v(trim1) at=138n
meas tran trim0 find v(trim0) at=138n
.endc
.end

naktu-ook sleep: power-down current from vcc and vddl, logic as stdcell transistors
.include $ROOT/spice/naktu_afe.spice
.include $ROOT/build/logic/naktu_cal.spice

* supplies and reference
Vvcc vcc 0 {vdd}
Vvddl vddl 0 {vddl}
Iref 0 iref 50u
Riref iref 0 100meg

* en held low, clock running
Ven en 0 DC 0
Vclk clks 0 PULSE(0 {vddl} 3.3n 50p 50p 4.95n 10n)
Rclk clks clk 50
Rthr2 thr2 vddl 1k
Rthr1 thr1 0 1k
Rthr0 thr0 0 1k
Rinp inp 0 50
Rinn inn 0 50

Xafe vcc vddl 0 inp inn iref en run search t0 t1 t2 t3 t4 t5 bias_ok data decision detp detn colp coln naktu_afe
Xcal vddl 0 clk en bias_ok data thr0 thr1 thr2 run ready search t0 t1 t2 t3 t4 t5 naktu_cal_cells
Cdata data 0 20f
Cready ready 0 5f

* rshunt keeps gear from stalling on the floating nodes of power-down.
.option method=gear reltol=1e-4 rshunt=1e12
.save v(data) v(ready) i(vvcc) i(vvddl)

* The mean over whole clock periods, once the start-up transient has gone. At fast the means over
* 100 to 200, 200 to 300 and 400 to 600 ns agree within 0.03%.
.tran 1n 300n

.control
run
meas tran vcc_avg avg i(vvcc) from=100n to=300n
meas tran vddl_avg avg i(vvddl) from=100n to=300n
meas tran data_max max v(data) from=100n to=300n
meas tran ready_max max v(ready) from=100n to=300n
let vcc_ua = -vcc_avg * 1e6
let vddl_ua = -vddl_avg * 1e6
let supply_ua = vcc_ua + vddl_ua
print supply_ua vcc_ua vddl_ua data_max ready_max
.endc
.end

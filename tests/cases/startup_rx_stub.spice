* naktu_rx stand-in for the startup bench's own measurement test: known current waveforms

.subckt stub_bias
* exponential approach after each en rise (100.05 ns, 320.05 ns), zero outside the on windows
.param t1 = 100.05n t2 = 320.05n
bidet 0 ndet i = {idet} * ((time > t1) * (time < 300n) * (1 - exp(-(time - t1) / {tau_det_a})) + (time > t2) * (time < 500n) * (1 - exp(-(time - t2) / {tau_det_b})))
bitl1 0 ntl1 i = 50u * ((time > t1) * (time < 300n) * (1 - exp(-(time - t1) / 2n)) + (time > t2) * (time < 500n) * (1 - exp(-(time - t2) / 2n)))
bitl 0 ntl i = 50u * ((time > t1) * (time < 300n) * (1 - exp(-(time - t1) / 2n)) + (time > t2) * (time < 500n) * (1 - exp(-(time - t2) / 2n)))
bidac 0 ndac i = 10u * ((time > t1) * (time < 300n) * (1 - exp(-(time - t1) / {tau_dac_a})) + (time > t2) * (time < 500n) * (1 - exp(-(time - t2) / {tau_dac_b})))
bic2c 0 nc2c i = 20u * ((time > t1) * (time < 300n) * (1 - exp(-(time - t1) / 2n)) + (time > t2) * (time < 500n) * (1 - exp(-(time - t2) / 2n)))
videt ndet 0 dc 0
vitl1 ntl1 0 dc 0
vitl ntl 0 dc 0
vidac ndac 0 dc 0
vic2c nc2c 0 dc 0
.ends

.subckt stub_c2c
* gates at 1.0 V and 1.45 V (a pulse), common sources at 0.2 V and 0.3 V
voutp outp 0 1.0
voutn outn 0 pulse(0.5 1.45 400n 1n 1n 20n 2000n)
vtail2 tail2 0 0.2
vtail3 tail3 0 0.3
.ends

.subckt stub_afe
xbias stub_bias
xc2c stub_c2c
.ends

.subckt naktu_rx vcc vddl vss inp inn iref en clk thr0 thr1 thr2 data ready trim0 trim1 trim2 trim3 trim4 trim5
xafe stub_afe
* bias_ok up at 130 ns, down at 500 ns, up at ok_late ns, and ready likewise from 280 ns, both
* with 50 mV of leakage while low
* run 100 ns after each en rise
vrun run vss pwl(0 0 200n 0 200.1n 1.2 300n 1.2 300.1n 0 420n 0 420.1n 1.2 500n 1.2 500.1n 0)
vok bias_ok vss pwl(0 0.05 130n 0.05 130.1n 1.2 500n 1.2 500.1n 0.05 {ok_late * 1n} 0.05 {ok_late * 1n + 0.1n} 1.2)
vready ready vss pwl(0 0.05 280n 0.05 280.1n 1.2 500n 1.2 500.1n 0.05 {ready_late * 1n} 0.05 {ready_late * 1n + 0.1n} 1.2)
.ends

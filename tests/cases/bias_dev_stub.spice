* naktu_bias stand-in for the bias_dev bench's own measurement test: known currents and levels

.subckt naktu_bias vcc vddl vss iref en idet itl1 itl idac ic2c hdrb bias_ok
.param t1 = 100.05n
bidet vcc ndet i = 168u * (time > t1) * (time < 300n) * (1 - exp(-(time - t1) / {tau_det}))
bitl1 vcc ntl1 i = 50u * (time > t1) * (time < 300n) * (1 - exp(-(time - t1) / 2n))
bitl vcc ntl i = 50u * (time > t1) * (time < 300n) * (1 - exp(-(time - t1) / 2n))
bidac vcc ndac i = 10u * (time > t1) * (time < 300n) * (1 - exp(-(time - t1) / {tau_dac}))
bic2c vcc nc2c i = 20u * (time > t1) * (time < 300n) * (1 - exp(-(time - t1) / 2n))
videt ndet idet dc 0
vitl1 ntl1 itl1 dc 0
vitl ntl itl dc 0
vidac ndac idac dc 0
vic2c nc2c ic2c dc 0
* 100 uA of own current while on, 20 nA from vcc and 3 nA from vddl while off
bown vcc vss i = (time > t1) * (time < 300n) * 100u + ((time < t1) + (time > 300n)) * 20n
bownl vddl vss i = 3n
vok bias_ok vss pwl(0 0 {t1 + ok_ns * 1n} 0 {t1 + ok_ns * 1n + 0.1n} 1.2 300n 1.2 300.1n 0)
vhdr hdrb vss pwl(0 1.5 170n 1.5 170.1n 0 290n 0 290.1n 1.5)
.ends

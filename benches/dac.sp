naktu-ook dac: trim DAC code sweep at the cascode emitters of the detector loads

* supplies ramp from zero, because the operating point of bias and DAC together often fails
VCC vcc 0 pwl(0 0 10n {vdd})
VDDL vddl 0 pwl(0 0 10n {vddl})
VEN en_src 0 pwl(0 0 20n 0 20.1n {vddl})
REN en_src en 50
IIREF 0 iref 50u
RSHUNT iref 0 10meg

* bias block, the source of idac and of the detector reference, with its other loads
XBIAS vcc vddl 0 iref en idet itl1 itl idac ic2c hdrb bias_ok naktu_bias
XT1 itl1 itl1 0 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XT itl itl 0 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XC2C ic2c ic2c 0 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCHDR hdrb 0 cparasitic c=100f

* detector at rest: the core's reference diode and twenty units a side at its density, so that
* the 2 I_0 drawn from colp and coln goes as T^2/R like the core's own
* Each group is one device with m, because only its total current matters here, and the bench's
* npn units draw no mismatch, so that they add no offset to dac_zero_mv.
XQREF idet idet 0 0 npn13G2 Nx=1 m=16 mm_ok=0
XQP colp idet 0 0 npn13G2 Nx=1 m=24 mm_ok=0
XQN coln idet 0 0 npn13G2 Nx=1 m=24 mm_ok=0

* cascodes and loads as in the core
XQCP detp vcc colp 0 npn13G2 Nx=1 m=2 mm_ok=0
XQCN detn vcc coln 0 npn13G2 Nx=1 m=2 mm_ok=0
XRLP vcc detp 0 rppd w=2u l=2.82u
XRLN vcc detn 0 rppd w=2u l=2.82u
XCWP colp 0 cparasitic c=8f
XCWN coln 0 cparasitic c=8f
XCDP detp 0 cparasitic c=6f
XCDN detn 0 cparasitic c=6f

* DAC, its outputs and logic supply through 0 V probes
* The output probes raise each pin by 10 mV for 2 ns at code 32, for its capacitance.
VPP colp dacp pwl(0 0 103n 0 103.1n -10m 105n -10m 105.1n 0)
VPN coln dacn pwl(0 0 106n 0 106.1n -10m 108n -10m 108.1n 0)
VDL vddl dacl 0
XDAC vcc dacl 0 dacp dacn idac t0 t1 t2 t3 t4 t5 search naktu_dac

* code: 32 from 100 to 120 ns, with search high from 112 to 116 ns, then one code every 10 ns,
* as the search steps, up to 63, round through 0 to 31 and back to 32 at 750 ns
VT0 t0 0 pulse(0 {vddl} 120n 50p 50p 9.95n 20n)
VT1 t1 0 pulse(0 {vddl} 130n 50p 50p 19.95n 40n)
VT2 t2 0 pulse(0 {vddl} 150n 50p 50p 39.95n 80n)
VT3 t3 0 pulse(0 {vddl} 190n 50p 50p 79.95n 160n)
VT4 t4 0 pulse(0 {vddl} 270n 50p 50p 159.95n 320n)
VT5 t5 0 pulse(0 {vddl} 100n 50p 50p 329.95n 650n)
VSRCH search 0 pwl(0 0 112n 0 112.05n {vddl} 116n {vddl} 116.05n 0)

.option method=gear reltol=1e-4
.save v(detp) v(detn) i(vpp) i(vpn) i(vdl)
.tran 0.1n 760n 0 0.2n uic

.control
run
let x = v(detn) - v(detp)

* each code read as the mean over the last 0.5 ns of its slot, 33 to 63 and 0 to 32 in turn
let xlow = vector(64)
let k = 1
while k < 65
  let t_end = 120n + 10n * k
  let w = (time gt t_end - 0.5n) & (time lt t_end)
  let code = k + 32 - 64 * floor((k + 32) / 64)
  let xlow[code] = mean(w * x) / mean(w)
  let k = k + 1
end
let w = (time gt 111.5n) & (time lt 112n)
let x_before = mean(w * x) / mean(w)
let w = (time gt 115.5n) & (time lt 116n)
let x_search = mean(w * x) / mean(w)

* figures in mV
let steps = 1000 * (xlow[1,63] - xlow[0,62])
let mean_step = 1000 * (xlow[63] - xlow[0]) / 63
let span = 1000 * (xlow[63] - xlow[0])
let max_error = vecmax(abs(steps - mean_step))
let carry_error = abs(steps[31] - mean_step)
let zero = 1000 * xlow[32]
let half_step = 1000 * (x_before - x_search)
echo "dac_step_mv = $&mean_step"
echo "dac_span_mv = $&span"
echo "dac_max_step_error_mv = $&max_error"
echo "dac_carry_error_mv = $&carry_error"
echo "dac_zero_mv = $&zero"
echo "dac_half_step_mv = $&half_step"

* capacitance in fF: charge into each pin over 1 ns from its step, less its steady current
meas tran charge_colp integ i(vpp) from=103n to=104n
meas tran steady_colp avg i(vpp) from=102n to=103n
meas tran charge_coln integ i(vpn) from=106n to=107n
meas tran steady_coln avg i(vpn) from=105n to=106n
let cap_p = 1e15 * (charge_colp - steady_colp * 1n) / 10m
let cap_n = 1e15 * (charge_coln - steady_coln * 1n) / 10m
let cap = (cap_p + cap_n + abs(cap_p - cap_n)) / 2
echo "dac_cap_colp_ff = $&cap_p"
echo "dac_cap_coln_ff = $&cap_n"
echo "dac_node_cap_ff = $&cap"

* power-down: a second run from zero with en held low and every code bit low, mean current
* drawn by the DAC from vddl, colp and coln from 250 to 300 ns
alter @ven[pwl] = [ 0 0 300n 0 ]
alter @vt0[pulse] = [ 0 0 120n 50p 50p 9.95n 20n ]
alter @vt1[pulse] = [ 0 0 130n 50p 50p 19.95n 40n ]
alter @vt2[pulse] = [ 0 0 150n 50p 50p 39.95n 80n ]
alter @vt3[pulse] = [ 0 0 190n 50p 50p 79.95n 160n ]
alter @vt4[pulse] = [ 0 0 270n 50p 50p 159.95n 320n ]
alter @vt5[pulse] = [ 0 0 100n 50p 50p 329.95n 650n ]
alter @vsrch[pwl] = [ 0 0 300n 0 ]
tran 0.1n 300n 0 2n uic
meas tran off_vddl avg i(vdl) from=250n to=300n
meas tran off_colp avg i(vpp) from=250n to=300n
meas tran off_coln avg i(vpn) from=250n to=300n
let leak = 1e9 * (off_vddl + off_colp + off_coln)
echo "dac_powerdown_na = $&leak"
.endc

.end

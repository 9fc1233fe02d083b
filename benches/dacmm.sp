naktu-ook dacmm: trim DAC at codes 32, 31, 0, 63 and 32, for the mismatch seeds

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
VPP colp dacp 0
VPN coln dacn 0
VDL vddl dacl 0
XDAC vcc dacl 0 dacp dacn idac t0 t1 t2 t3 t4 t5 search naktu_dac

* code: 32 from 100 to 120 ns, then 31, 0, 63 and 32 again, 10 ns each
* The dac bench walks all 64 codes at each corner. Over the mismatch seeds only the mean step
* and the 31-to-32 carry are rows, and these five codes give both, in a third of the time.
VT5 t5 0 pwl(0 0 100n 0 100.05n {vddl} 120n {vddl} 120.05n 0 140n 0 140.05n {vddl})
VT4 t4 0 pwl(0 0 120n 0 120.05n {vddl} 130n {vddl} 130.05n 0 140n 0 140.05n {vddl} 150n {vddl} 150.05n 0)
VT3 t3 0 pwl(0 0 120n 0 120.05n {vddl} 130n {vddl} 130.05n 0 140n 0 140.05n {vddl} 150n {vddl} 150.05n 0)
VT2 t2 0 pwl(0 0 120n 0 120.05n {vddl} 130n {vddl} 130.05n 0 140n 0 140.05n {vddl} 150n {vddl} 150.05n 0)
VT1 t1 0 pwl(0 0 120n 0 120.05n {vddl} 130n {vddl} 130.05n 0 140n 0 140.05n {vddl} 150n {vddl} 150.05n 0)
VT0 t0 0 pwl(0 0 120n 0 120.05n {vddl} 130n {vddl} 130.05n 0 140n 0 140.05n {vddl} 150n {vddl} 150.05n 0)
VSRCH search 0 0

.option method=gear reltol=1e-4
.save v(detp) v(detn)
* The codes are read at points, so the step may grow to 1 ns between the code edges. Against the
* 0.2 ns limit and 0.5 ns means of the dac bench this took 40% off a slow seed and moved the
* step by 0.00001 mV and the carry error by 0.001 mV.
.tran 0.1n 160n 0 1n uic

.control
run
let x = v(detn) - v(detp)

* each code read 0.1 ns before the end of its slot
meas tran x32 find x at=119.9n
meas tran x31 find x at=129.9n
meas tran x0 find x at=139.9n
meas tran x63 find x at=149.9n
meas tran x32b find x at=159.9n

* figures in mV
let mean_step = 1000 * (x63 - x0) / 63
let carry_error = abs(1000 * (x32 - x31) - mean_step)
let repeat_error = 1000 * abs(x32b - x32)
echo "dac_step_mv = $&mean_step"
echo "dac_carry_error_mv = $&carry_error"
echo "dac_repeat_mv = $&repeat_error"
.endc

.end

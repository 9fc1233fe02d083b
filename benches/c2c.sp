naktu_c2c development bench: decision average, PRBS7 run from a 1 kohm source, delays, oxide and power-down

XC2C vcc vddl 0 o3p o3n ic2c en run search data decision naktu_c2c
CLOAD data 0 20f

VCC vcc 0 {vdd}
VDDL vddl 0 {vddl}

* wake as the receiver sees it
* en and the stage-3 headers at 20 ns, with stage 3 at vcc until its tail is up at 40 ns,
* ic2c at 30 ns, run and search at 50 ns, search low again at 92 ns
* The logic's lines come through 1 kohm, about a small stdcell driver.
VEN ens 0 PWL(0 0 20n 0 20.05n {vddl})
REN ens en 1k
IC2C vcc ic2c PWL(0 0 30n 0 31n 20u)
VRUN runs 0 PWL(0 0 50n 0 50.05n {vddl})
RRUN runs run 1k
VSEARCH searchs 0 PWL(0 0 50n 0 50.05n {vddl} 92n {vddl} 92.05n 0)
RSEARCH searchs search 1k
VCM cm 0 PWL(0 0 20n 0 21n {vdd} 40n {vdd} 41n {vdd - 0.15})

* stage 3 outputs: 1 kohm each, +-0.3 V differential, 30 ps edges
* One step up at 55 ns and down at 65 ns, then 8 ns of 70% ones and 8 ns of 30% ones in
* 0.4 ns bits from 75 ns while searching, and a PRBS7 run at 2.5 Gb/s from 100 ns.
VPAT pattern 0 PWL(0.000n -1 55.000n -1 55.030n 1 65.000n 1 65.030n -1 75.000n -1 75.030n 1 75.800n 1 75.830n -1 76.200n -1 76.230n 1 77.000n 1 77.030n -1 77.400n -1 77.430n 1 77.800n 1 77.830n -1 78.200n -1 78.230n 1 79.800n 1 79.830n -1 80.200n -1 80.230n 1 81.000n 1 81.030n -1 81.400n -1 81.430n 1 81.800n 1 81.830n -1 82.200n -1 82.230n 1 83.000n 1 83.030n -1 83.800n -1 83.830n 1 84.200n 1 84.230n -1 85.000n -1 85.030n 1 85.400n 1 85.430n -1 85.800n -1 85.830n 1 86.200n 1 86.230n -1 87.800n -1 87.830n 1 88.200n 1 88.230n -1 89.000n -1 89.030n 1 89.400n 1 89.430n -1 89.800n -1 89.830n 1 90.200n 1 90.230n -1 100.000n -1 102.400n -1 102.430n 1 102.800n 1 102.830n -1 104.800n -1 104.830n 1 105.600n 1 105.630n -1 107.200n -1 107.230n 1 107.600n 1 107.630n -1 108.000n -1 108.030n 1 108.400n 1 108.430n -1 109.600n -1 109.630n 1 111.200n 1 111.230n -1 112.000n -1 112.030n 1 112.400n 1 112.430n -1 113.600n -1 113.630n 1 114.000n 1 114.030n -1 114.400n -1 114.430n 1 115.200n 1 115.230n -1 116.000n -1 116.030n 1 117.200n 1 117.230n -1 117.600n -1 117.630n 1 118.000n 1 118.030n -1 118.400n -1 118.430n 1 118.800n 1 118.830n -1 119.200n -1)
* Schmitt thresholds, on a copy of the decision's gate driven by a slow triangle
VTRI tri 0 PWL(0 0 60n {vddl} 120n 0)
XSCH tri schout vddl 0 naktu_c2c_schmitt
CSCH schout 0 3f

BSP sourcep 0 V = V(cm) + 0.15 * V(pattern)
BSN sourcen 0 V = V(cm) - 0.15 * V(pattern)
RSP sourcep o3p 1k
RSN sourcen o3n 1k

.option method=gear reltol=1e-4
.tran 2p 120n

.control
run
let vin = v(o3p) - v(o3n)
let half = v(vddl)[0] / 2
meas tran pd_vddl avg i(vddl) from=10n to=19n
meas tran pd_vcc avg i(vcc) from=10n to=19n

* load on stage 3 between en and run, where the clamp once pulled on the powered outputs
let stage3_load = (v(sourcep) - v(o3p) + v(sourcen) - v(o3n)) / 1k
meas tran wake_load avg stage3_load from=42n to=49n
meas tran data_idle max v(data) from=1n to=50n
meas tran rise1 trig vin val=0 rise=2 td=101n targ v(data) val=$&half rise=2 td=101n
meas tran rise2 trig vin val=0 rise=5 td=101n targ v(data) val=$&half rise=5 td=101n
meas tran rise3 trig vin val=0 rise=9 td=101n targ v(data) val=$&half rise=9 td=101n
meas tran fall1 trig vin val=0 fall=2 td=101n targ v(data) val=$&half fall=2 td=101n
meas tran fall2 trig vin val=0 fall=5 td=101n targ v(data) val=$&half fall=5 td=101n
meas tran fall3 trig vin val=0 fall=9 td=101n targ v(data) val=$&half fall=9 td=101n

* Schmitt thresholds as fractions of vddl
meas tran sch_high find v(tri) when v(schout)=$&half fall=1
meas tran sch_low find v(tri) when v(schout)=$&half rise=1 td=60n
let sch_high_frac = sch_high / v(vddl)[0]
let sch_low_frac = sch_low / v(vddl)[0]

* decision: delay of each step, then the mean of a fast pattern
meas tran dec_rise trig vin val=0 rise=1 td=54n targ v(decision) val=$&half rise=1 td=54n
meas tran dec_fall trig vin val=0 fall=1 td=64n targ v(decision) val=$&half fall=1 td=64n
meas tran dec_idle max v(decision) from=1n to=49.9n
meas tran dec_start find v(decision) at=54.9n
meas tran dec_after max v(decision) from=95n to=120n
meas tran dec_ones find v(decision) at=82.9n
meas tran dec_zeros find v(decision) at=90.9n
let decision_errors = (dec_idle gt half) + (dec_start gt half) + (dec_after gt half) + (dec_ones lt half) + (dec_zeros gt half)

* every sg13_lv gate net, against vss and against vddl
let oxide_max = vecmax(abs(v(data)))
foreach net outp outn dio cmp cmpb cmpd datab runb enb diox cmpx cmpxb cmpxd datax avg
  let swing = vecmax(abs(v(xc2c.$net)))
  if swing > oxide_max
    let oxide_max = swing
  end
  let swing = vecmax(abs(v(vddl) - v(xc2c.$net)))
  if swing > oxide_max
    let oxide_max = swing
  end
end
let swing = vecmax(abs(v(decision)))
if swing > oxide_max
  let oxide_max = swing
end
let swing = vecmax(abs(v(vddl) - v(decision)))
if swing > oxide_max
  let oxide_max = swing
end
* the lv pair's gates against its own source
let swing = vecmax(abs(v(xc2c.outp) - v(xc2c.tail2)))
if swing > oxide_max
  let oxide_max = swing
end
let swing = vecmax(abs(v(xc2c.outn) - v(xc2c.tail2)))
if swing > oxide_max
  let oxide_max = swing
end
let swing = vecmax(abs(v(xc2c.outp) - v(xc2c.tail3)))
if swing > oxide_max
  let oxide_max = swing
end
let swing = vecmax(abs(v(xc2c.outn) - v(xc2c.tail3)))
if swing > oxide_max
  let oxide_max = swing
end
let powerdown_na = -1e9 * (pd_vddl + pd_vcc)
let rise_ps = 1e12 * (rise1 + rise2 + rise3) / 3
let fall_ps = 1e12 * (fall1 + fall2 + fall3) / 3
let mismatch_ps = abs(rise_ps - fall_ps)
let idle = data_idle
let wake_load_ua = wake_load * 1e6
let dec_rise_ns = dec_rise * 1e9
let dec_fall_ns = dec_fall * 1e9
let dec_ns = (dec_rise_ns + dec_fall_ns + abs(dec_rise_ns - dec_fall_ns)) / 2
meas tran active_vddl avg i(vddl) from=102n to=119n
meas tran active_vcc avg i(vcc) from=102n to=119n
let active_uw = -1e6 * (active_vddl * v(vddl)[0] + active_vcc * v(vcc)[0])
echo "c2c_rise_ps = $&rise_ps"
echo "c2c_fall_ps = $&fall_ps"
echo "c2c_edge_mismatch_ps = $&mismatch_ps"
echo "c2c_data_idle_v = $&idle"
echo "c2c_lv_oxide_v = $&oxide_max"
echo "c2c_powerdown_na = $&powerdown_na"
echo "c2c_wake_load_ua = $&wake_load_ua"
echo "c2c_active_uw = $&active_uw"
echo "c2c_decision_rise_ns = $&dec_rise_ns"
echo "c2c_decision_fall_ns = $&dec_fall_ns"
echo "c2c_decision_ns = $&dec_ns"
echo "c2c_schmitt_high = $&sch_high_frac"
echo "c2c_schmitt_low = $&sch_low_frac"
echo "c2c_decision_errors = $&decision_errors"
.endc

.end

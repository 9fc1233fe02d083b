naktu_c2c development bench: PRBS7 run from a 1 kohm source, delays, oxide and power-down

XC2C vcc vddl 0 o3p o3n ic2c run data naktu_c2c
CLOAD data 0 20f

VCC vcc 0 {vdd}
VDDL vddl 0 {vddl}

* ic2c arrives at 100 ns, run and the stage 3 headers at 150 ns
IC2C vcc ic2c PWL(0 0 100n 0 101n 20u)
VRUN run 0 PWL(0 0 150n 0 150.1n {vddl})
VCM cm 0 PWL(0 0 150n 0 151n {vdd - 0.15})

* stage 3 outputs: 1 kohm each, +-0.3 V differential, 30 ps edges, 2.5 Gb/s from 180 ns
VPAT pattern 0 PWL(0.000n -1 180.000n -1 182.400n -1 182.430n 1 182.800n 1 182.830n -1 184.800n -1 184.830n 1 185.600n 1 185.630n -1 187.200n -1 187.230n 1 187.600n 1 187.630n -1 188.000n -1 188.030n 1 188.400n 1 188.430n -1 189.600n -1 189.630n 1 191.200n 1 191.230n -1 192.000n -1 192.030n 1 192.400n 1 192.430n -1 193.600n -1 193.630n 1 194.000n 1 194.030n -1 194.400n -1 194.430n 1 195.200n 1 195.230n -1 196.000n -1 196.030n 1 197.200n 1 197.230n -1 197.600n -1 197.630n 1 198.000n 1 198.030n -1 198.400n -1 198.430n 1 198.800n 1 198.830n -1 199.200n -1)
BSP sourcep 0 V = V(cm) + 0.15 * V(pattern)
BSN sourcen 0 V = V(cm) - 0.15 * V(pattern)
RSP sourcep o3p 1k
RSN sourcen o3n 1k

.option method=gear reltol=1e-4
.tran 2p 200n

.control
run
let vin = v(o3p) - v(o3n)
let half = v(vddl)[0] / 2
meas tran pd_vddl avg i(vddl) from=80n to=99n
meas tran pd_vcc avg i(vcc) from=80n to=99n
meas tran data_idle max v(data) from=1n to=150n
meas tran rise1 trig vin val=0 rise=2 td=181n targ v(data) val=$&half rise=2 td=181n
meas tran rise2 trig vin val=0 rise=5 td=181n targ v(data) val=$&half rise=5 td=181n
meas tran rise3 trig vin val=0 rise=9 td=181n targ v(data) val=$&half rise=9 td=181n
meas tran fall1 trig vin val=0 fall=2 td=181n targ v(data) val=$&half fall=2 td=181n
meas tran fall2 trig vin val=0 fall=5 td=181n targ v(data) val=$&half fall=5 td=181n
meas tran fall3 trig vin val=0 fall=9 td=181n targ v(data) val=$&half fall=9 td=181n
* every sg13_lv gate net, against vss and against vddl
let oxide_max = vecmax(abs(v(data)))
foreach net outp outn dio cmp cmpb cmpd datab runb diox cmpx cmpxb cmpxd datax
  let swing = vecmax(abs(v(xc2c.$net)))
  if swing > oxide_max
    let oxide_max = swing
  end
  let swing = vecmax(abs(v(vddl) - v(xc2c.$net)))
  if swing > oxide_max
    let oxide_max = swing
  end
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
meas tran active_vddl avg i(vddl) from=182n to=199n
meas tran active_vcc avg i(vcc) from=182n to=199n
let active_uw = -1e6 * (active_vddl * v(vddl)[0] + active_vcc * v(vcc)[0])
echo "c2c_rise_ps = $&rise_ps"
echo "c2c_fall_ps = $&fall_ps"
echo "c2c_edge_mismatch_ps = $&mismatch_ps"
echo "c2c_data_idle_v = $&idle"
echo "c2c_lv_oxide_v = $&oxide_max"
echo "c2c_powerdown_na = $&powerdown_na"
echo "c2c_active_uw = $&active_uw"
.endc

.end

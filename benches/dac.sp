naktu_dac code sweep into the detector loads

XDAC vcc vddl 0 detp detn idac t0 t1 t2 t3 t4 t5 search naktu_dac

* supplies and reference
VCC vcc 0 {vdd}
VDDL vddl 0 {vddl}
IDAC vcc idac 10u

* detector loads, the core's own resistor
* w=2u l=2.52u gives 360 ohm at tt, as in naktu_det
* Each load has its own supply and a 0 V probe, so the .ac below can read the DAC's node capacitance.
VLP loadp 0 dc {vdd} ac 0
VLN loadn 0 dc {vdd} ac 0
XRP loadp detpl 0 rppd w=2u l=2.52u
XRN loadn detnl 0 rppd w=2u l=2.52u
VPP detpl detp 0
VPN detnl detn 0

* code bits, set by the sweep below
VT0 t0 0 0
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 0
VT4 t4 0 0
VT5 t5 0 0
VSRCH search 0 0

.control
setplot const
let xlow = vector(64)
let xhigh = vector(64)
let high = vector(1)
let caps = vector(2)

* logic high level from the running corner
op
let high[0] = v(vddl)
destroy

* all 64 codes, search low then high
let s = 0
while s < 2
  let level = s * high
  alter vsrch dc = $&level
  let c = 0
  while c < 64
    let k = 0
    while k < 6
      let bit = floor(c / 2^k) - 2 * floor(c / 2^(k + 1))
      let level = bit * high
      if k = 0
        alter vt0 dc = $&level
      end
      if k = 1
        alter vt1 dc = $&level
      end
      if k = 2
        alter vt2 dc = $&level
      end
      if k = 3
        alter vt3 dc = $&level
      end
      if k = 4
        alter vt4 dc = $&level
      end
      if k = 5
        alter vt5 dc = $&level
      end
      let k = k + 1
    end
    op
    if s = 0
      let xlow[c] = v(detn) - v(detp)
    else
      let xhigh[c] = v(detn) - v(detp)
    end
    destroy
    let c = c + 1
  end
  let s = s + 1
end

* figures in mV
let steps = 1000 * (xlow[1,63] - xlow[0,62])
let mean_step = 1000 * (xlow[63] - xlow[0]) / 63
let span = 1000 * (xlow[63] - xlow[0])
let max_error = vecmax(abs(steps - mean_step))
let carry_error = abs(steps[31] - mean_step)
let zero = 1000 * xlow[32]
let half_step = 1000 * (xlow[32] - xhigh[32])
let half_mean = mean(1000 * (xlow - xhigh))
echo "dac_step_mv = $&mean_step"
echo "dac_span_mv = $&span"
echo "dac_max_step_error_mv = $&max_error"
echo "dac_carry_error_mv = $&carry_error"
echo "dac_zero_mv = $&zero"
echo "dac_half_step_mv = $&half_step"
echo "dac_half_step_mean_mv = $&half_mean"

* node capacitance at code 32, search low, 1 GHz
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = $&high
alter vsrch dc = 0
alter @vlp[acmag] = 1
ac lin 1 1e9 1e9
let caps[0] = 1e15 * imag(i(vpp) / v(detp)) / (2 * pi * 1e9)
destroy
alter @vlp[acmag] = 0
alter @vln[acmag] = 1
ac lin 1 1e9 1e9
let caps[1] = 1e15 * imag(i(vpn) / v(detn)) / (2 * pi * 1e9)
destroy
let cap = vecmax(caps)
let cap_p_value = caps[0]
let cap_n_value = caps[1]
echo "dac_cap_detp_ff = $&cap_p_value"
echo "dac_cap_detn_ff = $&cap_n_value"
echo "dac_node_cap_ff = $&cap"

* power-down: no reference current, currents drawn from vcc, vddl and the loads
alter idac dc = 0
op
let leak = -1e9 * (i(vcc) + i(vddl) + i(vlp) + i(vln))
echo "dac_powerdown_na = $&leak"
.endc

.end

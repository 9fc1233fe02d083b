Trim DAC
========

The trim DAC (``spice/naktu_dac.spice``) nulls the detector offset. It sinks a code-dependent
current from the cascode emitters of the detector loads, colp and coln, so that code ``c`` gives
``x = V(detn) - V(detp) = (c - 32) * 0.75 mV``. A higher code sinks more through the detp side
and looks more like carrier. The cascode carries the DAC current up to the load, so the step is
R_L I_unit times the cascode's α, and a unit moved from one side to the other counts twice. colp
and coln sit one V_BE under vcc (0.60 V at slow, 0.71 V at tt, 0.84 V at fast) and are low
impedance, so the DAC's drain capacitance stays off the load node.

Design
------

Every current is a multiple of one unit sink, an sg13_hv nMOS of 0.8 µm by 4 µm at about 1 µA,
mirrored from the bias block's flat current idac (21.4 µA at tt). The reference is 25 units behind
a replica of the switches, so that it sees the same drain voltage as the sinks at every corner.
Without the replica the reference sat at its own V_GS (0.95 V) against 0.3 V on the sinks, and
the step came out 10% lower at slow than at fast, against 6.5% with it. There are 65 units:

* seven thermometer segments of eight units for t5, t4 and t3,
* binary groups of four, two and one unit for t2, t1 and t0,
* one permanent unit on coln, which balances code 32,
* one search unit, steered onto coln while ``search`` is high and into vcc otherwise, so that the
  search rounds instead of truncating.

Each group that always switches together is one device with ``m``. The kit scales the threshold
and mobility mismatch of a MOS device with m W L, so a group keeps the spread of its units while
it costs the simulator one device, and the layout keeps the units. A hand run of 30 mismatch
samples at tt gave 2.5% (1σ) for one unit and 0.93% for an ``m=8`` group, which is 2.5% over √8
within the sampling error. The 31-to-32 step compares segment 4 against the seven binary units,
15 units in all, so its spread is √15 times 2.5% of a unit, 0.072 mV (1σ). The first size, 0.6 µm
by 3 µm, had 3.45% a unit and reached 0.27 mV in 40 samples against the 0.3 mV row.

The steering switches are sg13_hv nMOS with their gates on vddl levels, a code bit on the colp
side and its complement on the coln side. They run saturated, as cascodes, so each sink drain
sits at vddl less a switch V_GS (0.30 V at slow, 0.41 V at tt, 0.52 V at fast) and its
capacitance stays behind the switch. A thermometer switch is 2 µm wide for its eight units, and the
binary switches are 2, 2 and 0.5 µm for four, two and one unit, so the sinks' drain voltages stay
within about 50 mV of each other (n V_T ln 4 in weak inversion). The
switch drains load colp, the cascodes' emitter node, and 4 µm switches held the detector's time
constant at slow 0.8 ps higher; 1 µm took the sinks out of saturation at slow (see the design
failures, Detector time constant). The thermometer needs no decoder. Segment k is on
colp while the top bits count at least k, and each side of a segment is a small series and
parallel network of switches driven directly by t5, t4, t3 and their complements (segment 6, for
example, has t5 and t4 in series to colp, and t5b and t4b in parallel to coln). Seven sg13_lv
inverters on vddl give the complements.

The DAC holds 70 MOS devices: the reference and its replica switch, 12 sink groups, 34
thermometer switches, 6 binary switches, 2 search switches and 7 inverters.

Ports
-----

=========  ===========  ==================================================
Port       Level        Function
=========  ===========  ==================================================
vcc        supply       dump of the search unit while search is low
vddl       supply       switch gates and inverters
vss        supply       ground
colp       vcc − V_BE   detp cascode emitter, sinks c units
coln       vcc − V_BE   detn cascode emitter, sinks 64 − c units (65 − c while searching)
idac       diode        21.4 µA from the bias block, zero in power-down
t0..t5     vddl         code, t5 is the MSB
search     vddl         adds one unit on coln while high
=========  ===========  ==================================================

Bench and results
-----------------

``benches/dac.sp`` loads the DAC as the core does: rppd loads of 399 ohm (2 µm by 2.82 µm) from
vcc to detp and detn, two cascode units a side with their bases on vcc, and a detector at rest
that draws 2 I_0 from colp and coln. The detector is the core's 16-unit reference diode and
24 units a side with their bases on idet, held as one device each and without mismatch, so
2 I_0 goes as T^2/R like the core's own. idet and idac come from the bias block itself, so the
step figure includes the flat current's tracking of the load resistor.

The bench is a transient from zero, because the operating point of bias and DAC together failed
often and some dc sweep points fell back to slow gmin stepping. The supplies ramp up, en rises
at 20 ns, and the code is 32 from 100 to 120 ns. In that window each pin is raised by 10 mV for
2 ns, and the charge it takes over 1 ns, less its steady current, gives its capacitance. search
is high from 112 to 116 ns for the half step. From 120 ns the code moves by one every 10 ns, the
search clock's period, up to 63, round through 0 to 31 and back to 32, so that every step is read
between two neighbouring slots. Each code is the mean of x over the last 0.5 ns of its slot. A
second run from zero with en held low gives the power-down current, the mean current the DAC
draws from vddl, colp and coln 250 to 300 ns after the supplies came up.

The figures below come from the full run of revision 9dded0a (schematic, the DAC with 2 µm
switches and a 26-unit reference): the dac bench at each corner and, in that run, at the 20
mismatch seeds at slow and at fast. From the next revision the seeds run ``benches/dacmm.sp``,
which reads only codes 32, 31, 0, 63 and 32 again after the same wake, for the mean step and the
carry in a third of the time; its seeds gave 0.647 to 0.840 mV and a carry error of 0.208 mV at
most (``signoff sim signoff/naktu.toml dacmm --corner slow,fast --samples 20``).

=============================  =====  =====  =====  ==================================
Figure (dac.sp)                tt     slow   fast   20 samples each at slow and fast
=============================  =====  =====  =====  ==================================
Mean step (mV)                 0.739  0.703  0.756  0.647 to 0.840
31-to-32 carry error (mV)      0.016  0.045  0.013  at most 0.203 (slow) and 0.162 (fast)
Largest step error (mV)        0.069  0.144  0.051  at most 0.314
Span, codes 0 to 63 (mV)       46.6   44.3   47.6
Half step at code 32 (mV)      0.375  0.358  0.383
x at code 32 (mV)              0.006  0.014  0.009  −2.2 to 3.2
Capacitance on colp (fF)       19.0   20.0   17.8
Capacitance on coln (fF)       21.9   22.5   21.4
Power-down current (nA)        9.7    9.2    15.5
=============================  =====  =====  =====  ==================================

The bias block and the reference have changed since that run: a 1 µm pg mirror, the flat
copies on a 1 µm gate line of their own with six-unit V_BE diodes, and a 25-unit reference (see
the bias block, Flat current). A worktree run of revision 1dbc864 (dac bench at tt, slow and fast)
gives a mean step of 0.748, 0.721 and 0.754 mV, a carry error of 0.016, 0.050 and 0.013 mV, a
largest step error of 0.072, 0.157 and 0.050 mV and a span of 47.1, 45.4 and 47.5 mV. The
capacitances moved by about 1% at most, and the power-down current read 8.7, 9.1 and 15.5 nA. Over
the 20 seeds of that revision dacmm gives 0.695 to 0.748 mV at slow (σ 0.016 mV) and 0.711 to
0.810 mV at fast (σ 0.025 mV), all 40 inside the row, and a carry error of 0.227 mV at most
(``signoff sim signoff/naktu.toml dacmm --corner slow,fast --samples 20``).

The steps track the load resistor through the bias block's flat current. Over the corners and
over the mismatch seeds they stay inside the dac_step row (0.675 to 0.825 mV), and the step at
slow is the lowest. The spread over the seeds is mostly the bias block's idac. Its largest term
at fast is the area mismatch of the V_BE diode's units, which the settling budget keeps at six
a side (see the bias block, Mismatch).

The nominal step errors are not mismatch. The sinks' switching kicks the idac line, which then
recovers over a few nanoseconds, and 10 ns after a code change x is still a few hundredths of a
millivolt from its final value. The search clock gives the comparator the same 10 ns. The spread
of x at code 32 over the samples is mostly that of the two load resistors, which keep their
mismatch in the bench.

The capacitance is that of the switch drains on each node. The sink drains stay behind the
saturated switches, so the figure no longer grows with every cell steered to a node, as it did
when the first cut's pMOS switches sat in triode on detp and detn (36 fF).

The power-down current is what the DAC draws 250 to 300 ns after powering up with en low. colp
and coln float in power-down, so the figure still includes a little of their drift, and it is an
upper bound on the static leakage.

Planted fault
-------------

``tests/faults/dac_short_segment.patch`` builds segment 4 from seven units in place of eight. The
31-to-32 step then loses one unit, about 0.75 mV, which the dac_carry_error row (0.3 mV) catches
at every corner. The faults check of ``signoff run`` plants it in a copy, and there the row read
0.64 to 0.72 mV at the three corners.

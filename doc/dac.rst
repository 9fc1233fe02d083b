Trim DAC
========

The trim DAC (``spice/naktu_dac.spice``) nulls the detector offset. It sinks a
code-dependent current from the two detector loads, so that code ``c`` gives
``x = V(detn) - V(detp) = (c - 32) * 0.75 mV``. A higher code sinks more from
detp and looks more like carrier.

Design
------

Every current comes from one unit sink, an sg13_hv nMOS (w=0.4u l=4u) at
about 1.05 uA (one 0.75 mV step on the 360 ohm loads), mirrored from the 10 uA ``idac`` into a diode-connected
reference of eight fingers. There are 65 unit instances:

* seven thermometer segments of eight units for t5..t3,
* binary cells of four, two and one unit for t2..t0,
* one permanent unit on detn, which balances code 32,
* one search unit, steered to detn while ``search`` is high and to vcc
  otherwise, so that the search rounds instead of truncating.

Each unit is its own instance, because copies made with ``m`` share one
mismatch draw in this PDK. With the kit's hv mismatch (7 mV um for the
threshold, gm/I near 4) a unit has sigma of about 2.3%. The 31-to-32 step
compares segment 4 against the seven binary units, 15 units in all, so its
sigma is about 9% of a step (0.07 mV) and 3 sigma stays near 0.2 mV. A plain
binary DAC would need units four times larger for the same carry error, and
the reference gate would then take too long to charge at wake (10 uA into
the gate capacitance of all units).

The steering switches are sg13_hv pMOS with their sources on detp and detn.
A gate at vss turns a switch fully on (vsg of 1.3 V at slow), and a gate at
vddl leaves vsg at 0.17 to 0.31 V, which is below the hv threshold at every
corner. An nMOS switch with its gate at vddl would leave the sinks less than
0.3 V at slow, because the hv nMOS threshold is close to 0.9 V when cold.
Every switch is built from 0.15u/0.45u fingers, one finger for each unit of
its cell, so every sink sees the same drain voltage (about 1.34 V at slow in the bench) and
channel-length modulation adds no step error. A 0.15u finger at slow carries
one unit with a 0.1 V drop, and two units would push it into saturation.

The decoder and switch drivers are small sg13_lv gates on vddl. The
permanent unit has an always-on finger of its own so that its drain sits at
the same voltage as the switched units.

Ports
-----

=========  =========  ==========================================
Port       Level      Function
=========  =========  ==========================================
vcc        supply     analog supply, switch wells, search dump
vddl       supply     decoder and drivers
vss        supply     ground
detp       vcc - 0.1  detector load, sinks c units
detn       vcc - 0.1  detector load, sinks 63 - c + 1 (+1 with search)
idac       diode      10 uA from the bias block, zero in power-down
t0..t5     vddl       code, t5 is the MSB
search     vddl       adds one unit on detn while high
=========  =========  ==========================================

Bench and results
-----------------

``benches/dac.sp`` loads the DAC with the detector's own loads, ``rppd w=2u l=2.52u`` (360 ohm
at tt) from vcc to detp and detn. The 10 uA reference is a bench current source. The bench sets
all 64 codes with ``alter`` and ``op``, first with search low and then high, and then runs an .ac
at 1 GHz at code 32 for the capacitance that the DAC adds to each node. The power-down figure is
an operating point with idac at zero.

The figures below are schematic runs from ``signoff run signoff/naktu.toml`` in the CI run of
2026-12-20 (steps and carry errors) and from ``signoff sim`` of the dac bench at each corner
(capacitance and power-down) on the same netlist.

=============================  =====  =====  =====  ==============================
Figure                         tt     slow   fast   20 seeds each at slow and fast
=============================  =====  =====  =====  ==============================
Mean step (mV)                 0.761  0.850  0.669
31-to-32 carry error (mV)      0.000  0.000  0.000  at most 0.157
Capacitance on detn (fF)       36.1   36.9   37.8
Power-down current (nA)        0.56   0.03   36.0
=============================  =====  =====  =====  ==============================

The step follows the load resistor, because idac comes from iref and does not track rppd, so the
resistor corners alone move it by about 11% either way and the dac_step row (0.675 to 0.825 mV) is
missed at slow and fast. An idac that follows rppd is the fix.

The node capacitance is well above the 15 fF that was aimed at. The switches
must stay in triode to keep the sink drain voltage, and in triode every cell
that is steered to a node shows its own common node (switch channel and
junctions, eight sink drains) at that node. At code 63 all seven segments sit
on detp, so that node takes more (not measured). A cascode under each switch
would hide the sink drains.

Planted fault
-------------

``tests/faults/dac_short_segment.patch`` removes one unit of segment 4. The
31-to-32 step then loses a whole unit, which the dac_carry_error row (0.3 mV)
catches; the faults check of ``signoff run`` plants it in a copy.

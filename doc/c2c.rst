CML-to-CMOS stage
=================

The c2c (``spice/naktu_c2c.spice``) turns the third limiter stage's output
(``o3p``, ``o3n``, common mode 1.28 to 1.43 V, about +-0.3 V differential,
1 kohm a side) into CMOS ``data`` on vddl. Data is high when o3p is above o3n.

Design
------

The signal passes four parts:

1. A preamplifier, an sg13_hv nMOS pair (w=8u l=0.45u) with 1.33 kohm rppd
   loads to vddl and a 300 uA tail. Its gates take stage 3's own common mode,
   and its drains (0.8 to 1.26 V) sit below the gates, so the pair stays on
   hv oxide and everything after it sees vddl levels only.
2. Two mirror-load sg13_lv comparators of opposite sense (150 uA each). One
   alone gives unequal rise and fall, because its mirror side is slower.
3. Two inverter paths, cross-coupled by weak inverters at each node, so each
   data edge is the crossing of one rising and one falling path. The first
   gates of the paths take run (a NAND and a NOR), which holds both paths at
   opposite rails in power-down while the comparators float.
4. A NAND with run and an inverter that drives data into 20 fF. A dummy NAND
   loads the other path alike.

All bias comes from ``ic2c`` (20 uA from iref) through one hv mirror. The
input pair's gates are ``inp`` and ``inn``, behind 200 ohm rppd gate
stoppers, and its common source is ``tail``.

While run is low, hv clamps pull inp and inn to vss, and data is held low by
the gating. In power-down the limiter's headers are off, so the clamps carry
leakage only. No sg13_lv gate ever connects to a vcc-domain net.

Ports
-----

=======  ==========  ============================================
Port     Level       Function
=======  ==========  ============================================
vcc      supply      not used inside, kept for the common port order
vddl     supply      every stage
vss      supply      ground
o3p/o3n  vcc - 0.15  stage 3 outputs
ic2c     diode       20 uA from the bias block, zero in power-down
run      vddl        low: clamp the inputs, hold data low
data     vddl        CMOS data, high for carrier
=======  ==========  ============================================

Bench and results
-----------------

``benches/c2c.sp`` holds the rows c2c_edge_mismatch and c2c_lv_oxide. It drives o3p
and o3n through 1 kohm from a common-mode node at vcc - 0.15 V with a 48-bit
PRBS7 run at 2.5 Gb/s (+-0.3 V differential, 30 ps edges) and loads data
with 20 fF. Power-down lasts until 100 ns (no ic2c, run low, source common
mode at 0 V because stage 3's headers are off), ic2c starts at 100 ns, and run
and the common mode rise at 150 ns. Delays run from the input's zero crossing
to data at vddl/2, averaged over three edges of each sense.

=======================  =====  =====  =====
Figure                   tt     slow   fast
=======================  =====  =====  =====
Rising delay (ps)        325.3  393.1  278.7
Falling delay (ps)       323.6  375.1  298.2
Edge mismatch (ps)       1.7    17.9   19.5
Data while run low (V)   0.000  0.000  0.000
Largest lv oxide (V)     1.294  1.267  1.340
Power-down current (nA)  1.2    0.1    49.6
Active power (mW)        0.83   0.72   0.96
=======================  =====  =====  =====

Active power is taken from vddl and vcc over the data run and includes the
20 uA of ic2c. These are schematic runs without mismatch.

The edge mismatch is held near the 20 ps budget by skewing the output
inverter toward its nMOS. It changes sign between slow and fast, so it cannot
be trimmed further by sizing alone.

The largest oxide voltage is the largest excursion of any sg13_lv gate net
from either rail. At fast it exceeds 1.32 V by a few tens of mV. This is
switching overshoot of 50 to 80 mV below vss on the fast internal nodes
(datab, datax) that lasts a few picoseconds. It is not a vcc-domain stress,
but it is over the stated figure and is left open. The wake case with iref
missing was not simulated on this bench.

Crossed corners
===============

The configuration's corners pair slow process with slow passives, low supplies and -20 C, and
fast process with fast passives, high supplies and 85 C, as the specification locks them. Those
pairs cancel process against temperature in some figures (the design review, RR-3), so each
block's shortest bench was also run once at the crossings that the specification's ranges
allow. ``corners/crossings.toml`` holds them and ``make crossings`` runs them. CI never runs
that file, and the locked corners are unchanged.

=============  =========  =============  ======  =====================================
Crossing       Process    Passives, HBT  Temp.   Supplies (vcc, vddl)
=============  =========  =============  ======  =====================================
ss_hot         ss         wcs            85 C    1.43 V, 1.14 V
ff_cold        ff         bcs            -20 C   1.58 V, 1.26 V
ff_hot_low     ff         bcs            85 C    1.43 V, 1.14 V
tt_wcs         tt         wcs            27 C    1.5 V, 1.2 V
tt_bcs         tt         bcs            27 C    1.5 V, 1.2 V
=============  =========  =============  ======  =====================================

Block benches
-------------

``signoff sim corners/crossings.toml bias dac c2c ac --corner ss_hot,ff_cold,ff_hot_low,tt_wcs,tt_bcs
--samples 0`` (the first half of ``make crossings``), on revision d366d33, with the extracted
core in ac and the schematic of every other block. The rows are the configuration's own, at
their own limits.

=========================  ==========  ==========  ==========  ==========  ==========  ==========
Figure (row, limit)        ss_hot      ff_cold     ff_hot_low  tt_wcs      tt_bcs      result
=========================  ==========  ==========  ==========  ==========  ==========  ==========
bias settling, ns (50)     47.8        34.9        37.7        42.2        38.3        met
idet R_L (T0/T)^2, mV      73.7        75.7        75.9        74.2        74.8        met
(70.1 to 77.5)
bias in power-down, nA     17.0        10.8        22.8        13.2        13.2        met
(100)
DAC mean step, mV          0.715       0.762       0.746       0.744       0.754       met
(0.675 to 0.825)
DAC carry error, mV (0.3)  0.128       0.004       0.028       0.014       0.021       met
c2c edge mismatch, ps      8.9         5.7         4.9         3.9         1.0         met
(20)
c2c thin oxide, V (1.32)   1.221       1.319       1.187       1.258       1.259       met
c2c decision delay, ns     4.28        2.81        2.88        3.98        2.97        met
(6)
c2c decision errors (0)    0           0           0           0           0           met
base over EMF (0.8)        0.844       1.011       no value    no value    0.935       see below
detector time constant,    32.1        25.6        no value    no value    26.2        see below
ps (35)
limiter gain               128         187         no value    no value    147         printed
=========================  ==========  ==========  ==========  ==========  ==========  ==========

The larger pg mirror of revision d366d33 (see the bias block, Mismatch) slowed the bias block's
settling at ss_hot from 35.7 ns (revision 9dded0a) to 47.8 ns, the closest figure to its limit
at any crossing. The ac bench, which no longer carries the nodeset described below, found no
operating point at ff_hot_low and tt_wcs.

What failed: the ac bench found no operating point at tt_wcs and ff_hot_low. Gmin stepping, source stepping
and the transient operating point all stalled, with the extracted core's self-heating units
reporting a runaway on the way. At revision 9dded0a the bench seeded its block nets with the
schematic's operating point at slow (a nodeset); the next revision dropped it, because the same
nodeset stopped the noise bench at fast. Without it, runs of the same extracted decks (outside
the project) converged at tt, slow, fast, ss_hot, ff_cold and tt_bcs, and failed at tt_wcs and
ff_hot_low. A nodeset interpolated between the slow and fast points failed at fast. A transient
operating point (ngspice's optran, 300 ns in 100 ps steps, from zero with the supplies at their
values) converged at both, but to another state: a base ratio of 0.558 and a time constant of
8.7 ps at tt_wcs, against 0.948 and 20.0 ps at ff_hot_low, where the nodeset had given 1.001 and
23.4 ps, so the bias core did not start as it does with the supplies ramping. The case stays open
as a failure of the bench (pending ``crossing_ac_operating_point``): tt_wcs lies between tt and
slow, where the base ratio is 0.926 and 0.852 and the time constant 28.9 and 35.5 ps.

A later try on the tt_wcs deck of revision 59a3413 (hand runs, extracted core) seeded the
operating point with the tt solution of the same bench. With every schematic net of the receiver
(389 nets, the extracted core's own nets left out) it converged in gmin stepping and gave a base
ratio of 0.918 (0.967 at most), a detector time constant of 31.5 ps and a limiter gain of 162,
all inside their rows. With only the 36 nets at the receiver's and the front end's ports, or
those and the bias block's nets, it failed as before. A nodeset of 389 named nets would break at
every schematic edit, so the bench does not carry it.

c2c_lv_oxide at ff_cold is 1.319 V against 1.32 V, the closest of any figure to its limit.

Link with a residual offset
---------------------------

``signoff sim corners/crossings.toml linkres --corner ss_hot,ff_cold --at gbps=2.5 --at vin_mv=30
--at residual_mv=1.5,-1.5`` (the second half of ``make crossings``):

(revision d366d33, extracted core):

==========  ========  ==========  ==========  ==========  ==========  ===========================
Crossing    Residual  Bit errors  Jitter, ps  One level   t           Result
==========  ========  ==========  ==========  ==========  ==========  ===========================
ff_cold     +1.5 mV   0           27.3        8.09 mV     0.371       t under 0.38
ff_cold     -1.5 mV   0           99.2        8.09 mV     0.371       t under 0.38
ss_hot      +1.5 mV   33          1221        4.97 mV     0.604       bit errors, jitter
ss_hot      -1.5 mV   0           140.1       4.97 mV     0.604       jitter over 100 ps
==========  ========  ==========  ==========  ==========  ==========  ===========================

What failed:

- At ss_hot the '1' level is 4.97 mV, so the 3 mV step already sits at 0.60 of it, and +1.5 mV of
  residual puts the threshold at 0.91: 33 of 127 bits are lost and the edges that remain move by
  1.2 ns. With -1.5 mV jitter is 140 ps. These are the locked corners' residual misses
  (jitter_residual and bit_errors_residual at slow), made worse by the lower level when hot
  (pending ``crossing_link_ss_hot``). At revision 9dded0a both runs had stopped at 24.7 ns in the
  wake with 'timestep too small' in the bias block's V_BE cell. With the larger pg mirror of
  revision d366d33 the wake runs through, with ready at 143.4 ns.
- At ff_cold the PTAT-squared detector current is lowest, but fast transistors and passives give
  the highest base ratio (1.030) and R_L at its lowest, and the '1' level comes out at 8.09 mV,
  so t = 0.371, under the one_level row's 0.38 (pending ``crossing_one_level_ff_cold``). With
  -1.5 mV jitter is 99.2 ps, just inside the residual row's 100 ps (104.1 ps at revision 9dded0a).
- The ac bench's operating point at tt_wcs and ff_hot_low (above) (pending
  ``crossing_ac_operating_point``).

Every other row held at every crossing.

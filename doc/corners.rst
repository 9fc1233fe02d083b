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

``make crossings`` on revision eae414d (``signoff sim corners/crossings.toml bias dac c2c ac
--corner ss_hot,ff_cold,ff_hot_low,tt_wcs,tt_bcs --samples 0``, then the model at ss_hot and the
link with a residual at ss_hot and ff_cold), with the twelve-unit extracted core in ac and the
link and the schematic of every other block. Revision 3e6f574, on which CI ran, changes only the
offset bench's noise, which no bench here uses. The rows are the configuration's own, at their own
limits.

=========================  ==========  ==========  ==========  ==========  ==========  ==========
Figure (row, limit)        ss_hot      ff_cold     ff_hot_low  tt_wcs      tt_bcs      result
=========================  ==========  ==========  ==========  ==========  ==========  ==========
bias settling, ns (50)     46.5        35.4        36.7        42.2        38.2        met
idet R_L (T0/T)^2, mV      69.8        78.0        71.4        73.4        74.3        two out
(70.1 to 77.5)
bias in power-down, nA     17.5        11.3        23.3        13.7        13.8        met
(100)
DAC mean step, mV          0.700       0.748       0.729       0.733       0.743       met
(0.675 to 0.825)
DAC carry error, mV (0.3)  0.146       0.004       0.036       0.016       0.028       met
c2c edge mismatch, ps      9.8         9.8         5.7         1.1         3.7         met
(20)
c2c thin oxide, V (1.32)   1.221       1.319       1.187       1.258       1.259       met
c2c decision delay, ns     4.27        2.81        2.87        3.98        2.96        met
(6)
c2c decision errors (0)    0           0           0           0           0           met
base over EMF (0.8)        0.831       0.955       0.950       0.904       0.902       met
detector time constant,    31.1        23.9        22.6        29.8        25.0        met
ps (35)
chain gain, detector       391         899         508         706         541         printed
output to comparators
chain bandwidth, GHz       1.83        2.12        2.22        1.70        2.18        printed
detector output 25-75%,    34.3        26.2        24.8        32.8        27.5        printed
ps
o1 25-75%, ps              55.3        40.9        40.5        52.0        43.5        printed
=========================  ==========  ==========  ==========  ==========  ==========  ==========

c2c_lv_oxide at ff_cold is 1.319 V against 1.32 V, still the closest of any figure to its limit.

The ac bench now takes its operating point from a transient wake of the same receiver (see the
design failures), and it converges at every crossing, tt_wcs and ff_hot_low included, where the
earlier bench found none. Its figures there lie between those of their neighbours: tt_wcs between
tt and slow (base ratio 0.904, time constant 29.8 ps), ff_hot_low beside fast.

What failed: idet_scale at ss_hot (69.8 mV) and ff_cold (78.0 mV). The detector reference is now
tilted to about T^1.73, so that the one level over the mismatch seeds fits its row at the locked
corners, and the row, which scales idet by T^2, reads it 3.4% low at 85 C and 3.3% high at -20 C
on top of the process spread. The locked corners hold (71.3 mV at fast, 77.0 mV at slow). This
stands in ``signoff/pending`` as ``crossing_idet_scale``. The tilt lowers the one level at ss_hot,
where it is already least (below).

Model at ss_hot
---------------

The model bench at ss_hot, where the one level is least (``signoff sim corners/crossings.toml
model --corner ss_hot``, revision eae414d): conversion gain within 0.14 dB of the transistors, one
level at 30 mV 4.95 mV, decision noise 0.401 mV rms, Q of the zero and one levels 7.12 and 5.22,
and a bit-error ratio at 30 mV of 10^-7.3 with no residual, 10^-1.5 with the threshold 1.5 mV
high and 10^-3.7 with it 1.5 mV low.

Link with a residual offset
---------------------------

``signoff sim corners/crossings.toml linkres --corner ss_hot,ff_cold --at gbps=2.5 --at vin_mv=30
--at residual_mv=1.5,-1.5`` (the last part of ``make crossings``, revision eae414d, extracted
core):

==========  ========  ==========  ==========  ==========  ==========  ===========================
Crossing    Residual  Bit errors  Jitter, ps  One level   t           Result
==========  ========  ==========  ==========  ==========  ==========  ===========================
ff_cold     +1.5 mV   0           18.6        7.96 mV     0.377       t under 0.38
ff_cold     -1.5 mV   0           79.0        7.96 mV     0.377       t under 0.38
ss_hot      +1.5 mV   16          291.0       4.96 mV     0.605       bit errors, jitter
ss_hot      -1.5 mV   0           68.6        4.96 mV     0.605       met
==========  ========  ==========  ==========  ==========  ==========  ===========================

Revision d366d33 gave 33 bit errors and 1221 ps at ss_hot with +1.5 mV, 140 ps with -1.5 mV, and
99.2 ps at ff_cold with -1.5 mV.

What failed:

- At ss_hot the one level is 4.96 mV, so the 3 mV step sits at 0.60 of it and +1.5 mV of
  residual puts the threshold at 0.91, 0.46 mV under the one level. 16 of 127 bits are lost
  (33 before the c2c's HBT preamplifier) and the edges that remain spread over 291 ps. With
  -1.5 mV no bit is lost and jitter is 68.6 ps, inside the residual row. The model gives a
  bit-error ratio of 10^-1.5 there with +1.5 mV: the overdrive left is about the decision noise.
  No gain after the detector recovers a level that the noise already reaches, so this crossing
  needs a larger one level when hot or a smaller residual, not a faster chain (pending
  ``crossing_link_ss_hot``).
- At ff_cold the one level is 7.96 mV, so t = 0.377, under the one_level row's 0.38 (pending
  ``crossing_one_level_ff_cold``). Jitter holds there with either residual (79.0 ps at worst).

Every other row held at every crossing.

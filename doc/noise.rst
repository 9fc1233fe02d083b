Noise at the detector output
============================

The search decides each bit of the trim code from the chain's own noise as well as from the
offset, so we need to know how much noise the comparator sees and how much of it survives the
averaged decision. ngspice has no periodic noise analysis and its devices are silent in a
transient, so every figure on this page is an estimate from ``.noise`` at the operating point of
the search, not a noise analysis of the clocked circuit.

The bench
---------

``benches/noise.sp`` holds the whole analog front end (``naktu_afe``) awake and searching at code
32, with no carrier and 50 ohm to ground at each input. The noise bench runs it through
``model/bench.py noise``, which joins it to the corner's header and cells, prints its figures and
the contributors below, and at tt also runs the chain model for the sensitivity estimate
(doc/model.rst). The logic's lines are held at their
levels by sources. The sparse solver is used, because KLU breaks ``.noise`` in this ngspice.

Three analyses share one operating point:

* an ``.ac`` run with a test current drawn from detp, which gives the detector node's impedance,
  the limiter's response from the detector output to the stage-3 outputs, and the response of a
  copy of the c2c's decision average (``naktu_c2c_average``) at the corner,
* ``.noise`` at the detector output ``V(detn) - V(detp)``,
* ``.noise`` at the limiter output ``V(o3p) - V(o3n)``, referred back by the limiter's gain at
  low frequency.

The detector output is integrated from 1 MHz to 100 GHz, once unweighted, once weighted by the
limiter's normalised response and once by the decision average's. Noise slower than about a
microsecond stands still over a search and the data that follows it, so the search takes it out
with the offset, and 1 MHz is the lower bound. The limiter-output figures hold every source the
comparator sees, the stages' own included. ``benches/noisemeas.py`` reads ngspice's totals for
every device at the limiter output, groups them by block and instance, and prints the largest
groups.

The rppd loads must make noise in ``.noise``, and the kit's poly resistors are a known trap there.
The bench computes what the two loads' thermal noise should give at the detector output, 4kT/R_L
through the node's own impedance over the band, and the row ``noise_load_thermal`` holds the
ratio of the simulated to the expected value between 0.9 and 1.1. It is 0.995 to 0.996 at the three corners (runs below);
the rest under 1 is the part of R_L that the node's impedance does not see.

Results
-------

Runs of the noise bench at the three corners on the extracted twelve-unit core, no mismatch, in
the ``make test`` run of revision 2b9ee02 (the operating point seeded from a transient wake, see
the design failures), against the ten-unit core with 439 ohm loads of the full run of revision
9dded0a:

=============================================  ======  ======  ======  =====================
Figure (noise bench, extracted core)           tt      slow    fast    ten-unit tt/slow/fast
=============================================  ======  ======  ======  =====================
Detector output, 1 MHz to 100 GHz (mV rms)     0.925   0.822   1.058   0.887 0.773 1.042
Detector output, limiter band (mV rms)         0.444   0.381   0.522   0.437 0.372 0.522
Limiter output over its gain (mV rms)          0.470   0.408   0.548   0.462 0.399 0.546
Detector output, decision band (mV rms)        0.058   0.049   0.070   0.059 0.049 0.073
Limiter output over its gain, decision band    0.065   0.055   0.078   0.066 0.055 0.081
Density at 100 MHz (nV/rtHz)                   6.46    5.94    7.10    6.59  5.95  7.42
Limiter noise bandwidth (GHz)                  4.93    4.18    5.77    4.66  4.04  5.36
Decision average noise bandwidth (MHz)         80.2    66.8    97.6    80.2  66.8  97.6
Limiter gain at low frequency                  145.2   120.4   171.7   142.9 116.1 171.9
Detector node impedance (ohm)                  396     430     361     435   473   397
Offset bench noise, 100 ps samples (nA rms)    1251    1106    1472    1166  1030  1397
Loads' noise over 4kT/R_L                      0.999   0.998   1.000   0.996 0.995 0.996
=============================================  ======  ======  ======  =====================

The twelve units lower the density at the detector output by 2 to 4%, as a 9% lower R_L at the
same R_L I_0 should (sigma^2 goes as R_L), while the shorter detector time constant and the
lighter stage-3 load widen the limiter's band by 6 to 8%, which takes most of it back in the
limiter band. The decision is taken behind the c2c's preamplifier, whose band the 14 fF across
its outputs sets, and there the model (doc/model.rst) finds 0.362, 0.315 and 0.419 mV rms at tt,
slow and fast (two-core clean-clone run of revision 3e6f574, with stage 3 and the preamplifier
without self-heating; 0.378, 0.330 and 0.438 mV in the run of revision 2b9ee02 before that),
against 0.390, 0.334 and 0.463 mV with the ten-unit core and the hv preamplifier (clean-clone run
of revision d3e3527). Fourteen units a side, which would have taken 16% off,
do not fit the input match (see the design failures).

The comparator sees 0.41 to 0.55 mV rms at the limiter output, around the 0.4 mV that the plan
assumed. The decision average takes this to 0.055 to 0.078 mV
rms, against the plan's 0.07 mV at fast. That is a
linear estimate. The comparator passes only the sign of its input, and the average of a sign
differs from the average of the noise itself. For Gaussian noise with an exponential correlation
much shorter than the average, the sign spreads about 4% more once referred back to the input.
The offset bench measures the effect on the residual directly.

Main contributors at the limiter output, referred to the detector output, from a schematic run at
tt while the c2c decision was designed (an earlier revision, with the DAC on detp and 375 ohm
loads; slow and fast ranked the same within 2 points). The extracted core's devices are numbered,
so in its runs they fall into one group, and this split was not repeated:

=========================================  =========  =============
Group (noise bench, tt, schematic)         mV rms     share of power
=========================================  =========  =============
Dummy units (core, qd)                     0.144      23.9%
Detector load on detp (core, rlp)          0.113      14.7%
Detector load on detn (core, rln)          0.113      14.7%
Main units on bp (core, qma)               0.102      12.0%
Main units on bn (core, qmb)               0.102      12.0%
Stage-1 units on detn (core, qs1b)         0.074      6.4%
Stage-1 units on detp (core, qs1a)         0.074      6.3%
Trim DAC units (dac, u)                    0.039      1.8%
=========================================  =========  =============

The detector's own shot noise and its loads make up nearly 80% of the power. The dummy's units
form one group, twice the count of each side of the main pair, so it is the largest single group.
The 50 ohm sources and the tank do not show up at baseband: the 74 fF coupling capacitors block
the sources there, and the tank's centre tap ties the main bases to the dummy's, so noise on the
bias line moves both branches together.

Noise for the offset bench
--------------------------

The offset bench injects the noise as a current drawn from detp, in 100 ps samples with linear
interpolation between them, from run to the last decision. Independent samples of rms sigma a
time T apart have a one-sided density of 2 sigma^2 T at low frequency, so the bench takes sigma
from the current density that the decision average sees (the limiter-output noise referred to a
current at detp, averaged over the decision band): sigma = sqrt(S / (2 T)). The bench holds the
figure that the noise bench prints as ``offset_noise_na`` at each corner, from the run named in
the bench, picks one by the corner's supply, and fails on any other supply.
The interpolation rolls the injected density off near 3 GHz, close to the limiter's own band, so
the comparator sees slightly less wideband noise in the offset bench than in the chip, while the
part that the decision average passes is matched.

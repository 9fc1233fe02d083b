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
32, with no carrier and 50 ohm to ground at each input. The logic's lines are held at their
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
ratio of the simulated to the expected value between 0.9 and 1.1. It is 0.990 at every corner;
the 1% under 1 is the part of R_L that the node's impedance does not see.

Results
-------

Schematic runs of the noise bench at the three corners, no mismatch:

=============================================  ======  ======  ======
Figure (noise bench, schematic)                tt      slow    fast
=============================================  ======  ======  ======
Detector output, 1 MHz to 100 GHz (mV rms)     0.614   0.548   0.694
Detector output, limiter band (mV rms)         0.271   0.239   0.307
Limiter output over its gain (mV rms)          0.297   0.266   0.334
Detector output, decision band (mV rms)        0.052   0.044   0.060
Limiter output over its gain, decision band    0.058   0.050   0.067
Density at 100 MHz (nV/rtHz)                   5.80    5.47    6.15
Limiter noise bandwidth (GHz)                  2.89    2.53    3.32
Decision average noise bandwidth (MHz)         80.2    66.8    97.6
Limiter gain at low frequency                  103.7   85.1    122.1
Detector node impedance (ohm)                  374     406     341
Offset bench noise, 100 ps samples (nA rms)    1244    1136    1403
Loads' noise over 4kT/R_L                      0.990   0.990   0.990
=============================================  ======  ======  ======

The comparator sees 0.27 to 0.33 mV rms, a little under the 0.4 mV that the plan assumed. The
decision average takes this to 0.050 to 0.067 mV rms, inside the 0.07 mV of the plan. That is a
linear estimate. The comparator passes only the sign of its input, and the average of a sign
differs from the average of the noise itself. For Gaussian noise with an exponential correlation
much shorter than the average, the sign spreads about 4% more once referred back to the input.
The offset bench measures the effect on the residual directly.

Main contributors at the limiter output, referred to the detector output, from the tt run (slow
and fast rank the same within 2 points):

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

The detector's own shot noise and its loads make up nearly 80% of the power. The dummy's 20 units
form one group against ten for each side of the main pair, so it is the largest single group.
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
three values of the table and picks one by the corner's supply, and it fails on any other supply.
The interpolation rolls the injected density off near 3 GHz, close to the limiter's own band, so
the comparator sees slightly less wideband noise in the offset bench than in the chip, while the
part that the decision average passes is matched.

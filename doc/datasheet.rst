naktu-ook datasheet
===================

naktu-ook is the back end of a duty-cycled 50 GHz on-off-keying receiver in IHP SG13G2. It takes
the LNA's differential output and gives unretimed CMOS data at 2.5 Gb/s, calibrated within
200 ns of enable, and draws under 1 uA when disabled. A square-law push-push detector of npn13G2
units with a matched dummy branch feeds a dc-coupled three-stage limiter and a CML-to-CMOS stage
on the 1.2 V supply. At every enable a successive-approximation search nulls the chain's offset
through a 6-bit trim DAC while the transmitter is still silent, then moves the threshold by a
pin-set step and raises ready.

Block diagram
-------------

::

                vcc 1.5 V                                                       vddl 1.2 V
    inp -||-+----+- main pair 12+12 -+colp  cascodes  detp +------+  +---------+  +------+
            |tank|                   +------>-+-R_L-+---->| lim1 +->| lim2, 3 +->| c2c  +-> data
    inn -||-+----+- dummy 24 --------+coln  ^   +-R_L-+detn +------+  +---------+  +--+---+
       naktu_input    idet (centre tap)     | trim DAC <-- trim[5:0] <-- naktu_cal <--+ decision
                      +---- naktu_core (drawn) ----+           (averaged, while searching)
    iref --> bias: PTAT core, PTAT^2 detector current, flat DAC current, bias_ok --> naktu_cal
    en ----> bias, headers, clamp                      clk, en, thr[2:0] --> naktu_cal --> ready

The detector, its dummy, the cascodes, the loads R_L and the first limiter stage form
``naktu_core``, which is drawn in common-centroid form and simulated extracted in every bench.
The other blocks are schematics with estimated wire loads.

Ports
-----

=========  =========  ==========  ==========================================================
Port       Direction  Domain      Function
=========  =========  ==========  ==========================================================
inp, inn   in         RF          50 GHz OOK carrier from a 100 ohm differential source. The
                                  input level is the source's open-circuit differential peak
                                  (EMF).
iref       in         vcc         50 uA reference current, sunk by the IP.
en         in         vddl        High is active, low is power-down. Asynchronous to clk.
clk        in         vddl        100 MHz clock. It may run in power-down.
thr[2:0]   in         vddl        Threshold step in DAC steps of about 0.75 mV (4 gives 3 mV).
data       out        vddl        Unretimed CMOS data, high for carrier. Valid once ready is
                                  high.
ready      out        vddl        High once calibration and the step are done. Low in
                                  power-down.
trim[5:0]  out        vddl        Stored trim code as applied to the DAC. 32 while en is low.
vcc        supply                 Analog supply.
vddl       supply                 Logic and output supply.
vss        supply                 Common ground.
=========  =========  ==========  ==========================================================

Operating conditions
--------------------

=====================================  =========================================
Condition                              Range
=====================================  =========================================
Analog supply vcc                      1.43 to 1.58 V
Logic supply vddl                      1.14 to 1.26 V
Temperature                            -20 to 85 C
Carrier                                50 GHz, 10 ps envelope edges, OOK
Data rate                              2.5 Gb/s (3.2 Gb/s as a stretch)
Input level                            30 mV differential peak EMF
Reference current                      50 uA
Clock                                  100 MHz
Transmitter                            silent for the first 200 ns after enable
=====================================  =========================================

The corners are tt (tt, typical resistors, capacitors and HBT, 1.5 V, 27 C), slow (ss, wcs,
1.43 V, -20 C) and fast (ff, bcs, 1.58 V, 85 C), with vddl at 1.2, 1.14 and 1.26 V.

Electrical characteristics
--------------------------

Every row of the specification and of the project's own design reviews is listed with its limit
and its minimum, typical (tt) and maximum over the corners it names, and over the 20 mismatch
seeds where it has them. The view says where the figure comes from: the extracted core (the
drawn core with its extracted capacitance and every other block from its schematic), the
schematic, or the model. The table is generated from the run named in its first line.

.. include:: datasheet_table.rst

Offsets before and after trim
-----------------------------

The offset is referred to the detector output and measured by the offset bench on the extracted
core over 20 fixed mismatch seeds at slow and at fast, with the decision noise of the corner
added during the search (clean-clone run of revision d3e3527).

==========================  ==============  ==============
Offset, magnitude (mV)      slow, 20 seeds  fast, 20 seeds
==========================  ==============  ==============
Before trim, largest        8.34            15.21
Before trim, mean           2.82            4.73
After trim, largest         0.66            0.88
After trim, mean            0.26            0.24
Limit after trim            1.5             1.5
==========================  ==============  ==============

The trim DAC spans about +-24 mV at the detector output in steps of 0.72 to 0.76 mV, so every
seed's offset lies well inside its range, and the residual is set by the half-step rounding and
the decision noise.

Model estimates
---------------

The model (doc/model.rst) is fitted at each corner to its own block runs on the extracted core.
Its figures from the same run:

=================================================  ========  ========  ========
Model figure                                       tt        slow      fast
=================================================  ========  ========  ========
Conversion gain, model less transistors, 20 mV     0.43 dB   0.11 dB   0.46 dB
Detector zeta (fitted)                             1.067     1.063     1.067
Decision noise, at the detector output (mV rms)    0.390     0.334     0.463
Threshold step (mV)                                2.98      2.88      3.02
Q of the zero level at 30 mV                       7.63      8.62      6.52
Q of the one level at 30 mV                        8.87      7.96      9.65
Bit-error ratio at 30 mV, default threshold        10^-14.2  10^-15.4  10^-10.7
Limiter-output jitter at 30 mV, no residual (ps)   8.0       4.3       17.7
=================================================  ========  ========  ========

The decision noise is taken at the c2c preamplifier's output, where the comparators see it. The
input for a bit-error ratio of 1e-12 at tt is 28.2 mV at the default threshold code. Both are
estimates from ``.noise``, since ngspice has no periodic noise analysis and its devices are
silent in a transient. Over the 20 offset seeds at slow and fast, each with its own residual and
one level, the model gives 38.1 ps of limiter-output jitter and a bit-error ratio of 10^-7.8 at
worst (``make link-residual``). The model's jitter with a residual falls short of the
transistors' (doc/model.rst), so the linkres bench, not the model, judges the jitter rows.

Unmet and stretch rows
----------------------

These rows are not met. Each stands in ``signoff/pending`` with its reason, and
doc/failures.rst holds the attempts behind it.

* Sensitivity (stretch): 28.2 mV at tt against 15 mV. At 15 mV the one level is about 1.6 mV,
  under the threshold step that the zero level's noise needs, so it is out of reach without gain
  ahead of the detector.
* Jitter with the threshold 1.5 mV off the calibrated one (jitter_residual): 284.4 ps at slow
  with +1.5 mV against 100 ps, three of four cases over. The residual left by calibration is
  0.88 mV at most over the seeds, and the link after its own calibration shows 46.3 ps at worst.
* Detector time constant (detector_pole): 35.19 ps at slow against 35 ps.
* One level over the mismatch seeds (offset_one_level): 6.71 to 9.27 mV at fast, five of 40
  seeds over 7.9 mV.
* DAC step over the mismatch seeds (dac_step_mismatch): 0.832 mV at one fast seed against
  0.825 mV.
* The square-law check at tt: 10.06% under the formula at 2 mV against 10%.

Figures
-------

.. figure:: detector_transfer.png

   Detector output against the input EMF at tt: the transistors under a 50 GHz carrier, the
   model with its fitted zeta, and the specification's square-law formula with zeta = 1.

.. figure:: ber_curve.png

   The model's bit-error ratio against input at the default threshold at tt, slow and fast, an
   estimate from ``.noise``, with the transistors' detector levels taken through the same noise.

.. figure:: link_edges.png

   The data output over two bit periods at the corner with the most jitter, one PRBS7 period at
   2.5 Gb/s and 30 mV, extracted core.

.. figure:: wake.png

   Wake at tt: en, bias_ok, the trim code during the search and the step, and ready, with the
   200 ns limit from en.

.. figure:: naktu_core_layout.png

   The drawn core: the common-centroid npn13G2 array with its dummy, the cascodes, the loads and
   the first limiter stage.

Views and runs
--------------

Every figure here comes from one clean-clone run of ``.ci/run`` on revision d3e3527, which
builds the project and runs ``signoff run`` on ``signoff/naktu.toml`` and
``signoff/naktu_core.toml``. The core is drawn by ``layout/naktu_core.py``, checked for DRC in
KLayout and LVS in Netgen, and extracted with Magic (capacitance only); the extracted core stands
in every receiver bench. The bias, input network, limiter stages 2 and 3, DAC and c2c are
schematics with estimated wire loads. The calibration logic runs against the transistors through
d_cosim (Verilator); its slack and routing figures come from OpenROAD-flow-scripts on the kit's
slow and fast Liberty with a 5% derate. The crossed corners of process and temperature are in
doc/corners.rst. The plots are made by ``make plots`` from that run's output.

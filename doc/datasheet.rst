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
added during the search (two-core clean-clone run of revision 3e6f574).

==========================  ==============  ==============
Offset, magnitude (mV)      slow, 20 seeds  fast, 20 seeds
==========================  ==============  ==============
Before trim, largest        8.58            13.47
Before trim, mean           3.03            4.65
After trim, largest         0.52            0.45
After trim, mean            0.26            0.23
Limit after trim            1.5             1.5
==========================  ==============  ==============

The trim DAC spans about +-24 mV at the detector output in steps of 0.71 to 0.74 mV, so every
seed's offset lies well inside its range, and the residual is set by the half-step rounding and
the decision noise.

Model estimates
---------------

The model (doc/model.rst) is fitted at each corner to its own block runs on the extracted core.
Its figures from the same run, and at the crossing ss_hot (ss, wcs, 1.43 V, 85 C), where the one
level is least, from ``make crossings`` on revision eae414d:

=================================================  ========  ========  ========  ========
Model figure                                       tt        slow      fast      ss_hot
=================================================  ========  ========  ========  ========
Conversion gain, model less transistors, 20 mV     0.44 dB   0.48 dB   0.40 dB   0.14 dB
Detector zeta (fitted)                             1.056     1.056     1.059     1.083
Decision noise, at the detector output (mV rms)    0.362     0.315     0.419     0.401
Threshold step (mV)                                2.94      2.85      2.96      2.85
One level at 30 mV (mV)                            6.46      5.97      6.73      4.95
Q of the zero level at 30 mV                       8.13      9.05      7.07      7.12
Q of the one level at 30 mV                        9.67      9.84      8.94      5.22
Bit-error ratio at 30 mV, no residual              10^-16.0  10^-19.4  10^-12.4  10^-7.3
Bit-error ratio at 30 mV, threshold 1.5 mV high    10^-8.2   10^-7.1   10^-7.7   10^-1.5
Bit-error ratio at 30 mV, threshold 1.5 mV low     10^-4.8   10^-5.3   10^-3.9   10^-3.7
Limiter-output jitter at 30 mV, no residual (ps)   8.7       5.0       10.1      17.9
=================================================  ========  ========  ========  ========

The decision noise is taken at the c2c preamplifier's output, where the comparators see it. Every
figure here is an estimate from ``.noise``, since ngspice has no periodic noise analysis and its
devices are silent in a transient.

These figures hold at 30 mV and the default threshold code (4) with the stated residual. The
calibration leaves at most 0.52 mV of residual over the 40 seeds, and with each seed's own
residual and one level the model gives a bit-error ratio of 10^-9.3 and 31.5 ps of
limiter-output jitter at worst (``make link-residual``). At the residual bound of 1.5 mV the
threshold low costs most, because it sits only 1.35 to 1.46 mV over the zero level: 10^-3.9 at
fast. At ss_hot the threshold high leaves 0.46 mV under the one level, about the decision noise.
A bit-error ratio of 1e-12 for every part, over the whole residual range, would need a decision
noise of about 0.21 mV, half of today's, and only gain ahead of the detector gives that (the
planned LNA stage). The input for a bit-error ratio of 1e-12 at tt is 27.6 mV at the default
threshold code, which is also the best code.

The model's jitter with a residual falls short of the transistors' (doc/model.rst), so the linkres
bench, not the model, judges the jitter rows.

Unmet and stretch rows
----------------------

These rows are not met. Each stands in ``signoff/pending`` with its reason, and
doc/failures.rst holds the attempts behind it.

* Sensitivity (stretch): 27.6 mV at tt against 15 mV. At 15 mV the one level is about 1.6 mV,
  under the threshold step that the zero level's noise needs, so it is out of reach without gain
  ahead of the detector.
* Jitter with the threshold 1.5 mV off the calibrated one (jitter_residual): 105.9 ps at slow
  with +1.5 mV against 100 ps, one of four cases over. The residual left by calibration is
  0.52 mV at most over the seeds, and the link after its own calibration shows 23.1 ps at worst.
* The square-law check at tt: 10.003% under the formula at 2 mV against 10%.
* At the crossed corners (doc/corners.rst): 16 bit errors at ss_hot with +1.5 mV of residual, t
  of 0.377 at ff_cold, and idet_scale outside its row at ss_hot and ff_cold.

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

Every figure here comes from one clean-clone run of ``.ci/run`` on revision 3e6f574 on two
cores, which builds the project and runs ``signoff run`` on ``signoff/naktu.toml`` and
``signoff/naktu_core.toml``. The core is drawn by ``layout/naktu_core.py``, checked for DRC in
KLayout and LVS in Netgen, and extracted with Magic (capacitance only); the extracted core stands
in every receiver bench. The bias, input network, limiter stages 2 and 3, DAC and c2c are
schematics with estimated wire loads. The calibration logic runs against the transistors through
d_cosim (Verilator); its slack and routing figures come from OpenROAD-flow-scripts on the kit's
slow and fast Liberty with a 5% derate. The crossed corners of process and temperature are in
doc/corners.rst. The plots are made by ``make plots`` from that run's output.

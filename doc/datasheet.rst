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
    inp -||-+----+- main pair 10+10 -+colp  cascodes  detp +------+  +---------+  +------+
            |tank|                   +------>-+-R_L-+---->| lim1 +->| lim2, 3 +->| c2c  +-> data
    inn -||-+----+- dummy 20 --------+coln  ^   +-R_L-+detn +------+  +---------+  +--+---+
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

RUN_OFFSETS

Model estimates
---------------

RUN_MODEL

Unmet and stretch rows
----------------------

RUN_UNMET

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

RUN_VIEWS

Design review
=============

The plan was reviewed before any circuit was drawn, by calculation from the kit's device data
and without simulation. A second reading of the plan added four more cases (R-1 to R-4). Every
case below has the test or run that shows it, or stands on the pending list in
``signoff/pending`` until it does. No limit of the specification was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - DR-1
     - Sixteen Nx = 3 units a side load a 50 ohm source so heavily at 50 GHz that the bases see a
       quarter to a third of the EMF, and the one level falls below the 3 mV step.
     - serious
     - Centre-tapped tank (a lumped model of the kit's inductor3) across Nx = 1 units, bases biased
       through the centre tap, one level near twice the step. The base resistance of the units
       limits the loaded Q, so the bases see 0.75 (slow) to 0.82 (fast) of the EMF in the link runs, not 0.9.
     - ``link`` prints ``base_ratio`` and ``threshold_fraction`` at every corner (rows
       ``base_amplitude`` and ``one_level``). The .ac sweep over 45 to 55 GHz at three corners is
       pending (``input_ac_sweep``).
   * - DR-2
     - At 16.7 uA a unit the detector sits 10 to 10.5% under the square-law formula.
     - serious
     - Nx = 1 units at 10.5 uA, no resistor in the base path.
     - ``tests/test_square_law.py`` prints each input's error at tt (limit 10%) and at slow and
       fast for information.
   * - DR-3
     - The detector node pole with every load is 3.6 to 4.9 GHz, not 6 GHz, and an off-centre one
       level at slow turns it into 70 to 100 ps of edge skew.
     - serious
     - PTAT detector current, so the one level and t follow temperature together. The pole is
       counted with the units, the stage-1 Miller load, the DAC and the wires.
     - ``link`` prints ``latency_rise_ps`` and ``latency_fall_ps`` apart and ``jitter_pp_ps`` at
       every corner. The pole at slow and the jitter at one step of residual are pending
       (``detector_pole``, ``jitter_with_residual``).
   * - DR-4
     - The c2c clamp pulls the stage-3 collectors to vss in power-down, and their loads draw 0.4 to
       2.6 mA from vcc.
     - serious
     - sg13_hv pMOS headers on the load supply of each limiter stage, off in power-down.
     - ``sleep`` at fast prints ``supply_ua``, ``vcc_ua`` and ``vddl_ua``.
   * - DR-5
     - Stage 3 shifted down to 0.95 V runs at V_CE near 0.1 V, outside the model's range.
     - moderate
     - Every limiter device keeps V_CE of at least 0.4 V, and the c2c takes stage 3's own common
       mode on an sg13_hv input pair.
     - ``link`` prints ``vce_min_v`` and ``vbc_max_v`` over the data period at every corner (row
       ``limiter_vce``).
   * - DR-6
     - In a binary DAC the code-32 carry error and the four-step threshold push 19 to 28% of parts
       past 1.5 mV of residual.
     - serious
     - Unary top bits, a permanent half unit so that code 32 is balanced, and an extra half step
       while searching so that the search rounds.
     - ``dac`` prints the largest step error and the 31-to-32 carry error at every corner and over
       20 seeds at slow and fast; ``offset`` runs 20 seeds at slow and fast.
   * - DR-7
     - The trim register is unknown from power-up until the first search, so the reset test sees
       six unknown outputs.
     - serious
     - trim is reset to 32 while en is low.
     - The Icarus reset test (``logic.unknown_outputs``); the logic bench checks trim after every
       en fall; ``tests/test_logic_bench.py`` shows the reset test catching a copy without the
       reset.
   * - DR-8
     - At wake the c2c's thin-oxide gates sit near vcc until the stage-3 tail is up, and forever
       without iref, when the logic would also calibrate on a dead chain.
     - moderate
     - The c2c input pair is sg13_hv, so no thin oxide sees the vcc domain. bias_ok gates the
       search, and run releases the c2c clamp. The headers follow en, because with the tails up
       and the headers off stage 1 draws its tail current through the detector loads.
     - ``startup`` at every corner with en toggling and iref 100 ns late prints
       ``lv_oxide_max_v``; the logic bench has a case in which bias_ok never rises.
   * - DR-9
     - At 15 mV the one level is 1.5 mV, so the 1e-12 sensitivity stretch row is out of reach.
     - moderate
     - None to the design. The model will estimate it with every noise source.
     - Pending (``noise_model``): the noise command is not built yet.
   * - R-1
     - Each search bit is one sample of data. With 0.4 mV rms at the detector, a part whose null
       sits 0.8 mV from a code boundary loses its MSB in one wake of about 44, and ends 1.55 mV off.
       Transient noise is silent in ngspice, so ``offset`` cannot see it.
     - serious
     - Not built yet. Sampling data through a slow low-pass and a Schmitt gate while searching, or
       a longer decision per bit, is the candidate. Both cost wake time.
     - Pending (``calibration_decision_noise``).
   * - R-2
     - Bit errors and jitter are held on the schematic, and once the core is drawn only one row of
       the extracted configuration would see its wiring.
     - serious
     - The extracted configuration must run ``link`` with the extracted core and hold both
       ``bit_errors`` and ``jitter`` at three corners. Schematic runs keep estimated wire loads.
     - Pending (``extracted_link_rows``) until the core is drawn.
   * - R-3
     - The level, jitter and noise budgets leave out the residual offset. At fast a +1.5 mV residual
       leaves 0.6 mV against 0.4 mV rms; at slow a -1.5 mV residual gives t = 0.21.
     - serious
     - The detector current was raised so that R_L I_0 is 60 mV (R_L = 360 ohm) and the one level
       at 30 mV is near 6 mV at tt. The budget of t and Q with the residual at every corner is
       still open.
     - ``offset`` prints ``one_level_mv`` for every mismatch sample. ``link`` on the offset seeds at
       slow and fast is pending (``link_with_residual``).
   * - R-4
     - One reference unit feeds all detector bases, so its 10% area draw moves I_0 and the one
       level by 10% where no bench looks.
     - moderate
     - The reference diode is 16 separate unit instances, and so is every leg of the PTAT core.
     - ``offset`` prints ``one_level_mv`` for each of the 20 samples at slow and fast (row
       ``offset_one_level``).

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
     - ``link`` prints ``base_ratio`` and ``threshold_fraction`` at every corner (row
       ``one_level``); ``ac`` sweeps input and extracted core over 47.5 to 52.5 GHz at three
       corners (row ``base_amplitude``).
   * - DR-2
     - At 16.7 uA a unit the detector sits 10 to 10.5% under the square-law formula.
     - serious
     - Nx = 1 units at 10.5 uA, no resistor in the base path.
     - ``tests/test_square_law.py`` prints each input's error at tt (limit 10%) and at slow and
       fast for information. With the cascodes and stage 1 on the load node the error at 2 mV is
       10.06%, a listed miss (pending ``square_law_typical``).
   * - DR-3
     - The detector node pole with every load is 3.6 to 4.9 GHz, not 6 GHz, and an off-centre one
       level at slow turns it into 70 to 100 ps of edge skew.
     - serious
     - PTAT detector current, so the one level and t follow temperature together. The pole is
       counted with the units, the stage-1 Miller load, the DAC and the wires.
     - ``link`` prints ``latency_rise_ps`` and ``latency_fall_ps`` apart and ``jitter_pp_ps`` at
       every corner; ``ac`` prints the detector's time constant (row ``detector_pole``); see RR-1
       for the residual.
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
     - ``dac`` prints the largest step error and the 31-to-32 carry error at every corner, and
       ``dacmm`` the mean step and the carry over 20 seeds at slow and fast (rows
       ``dac_carry_error_mismatch`` and ``dac_step_mismatch``, the latter missed); ``offset`` runs
       20 seeds at slow and fast.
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
       search, and en releases the c2c input clamp. The headers follow en, because with the tails up
       and the headers off stage 1 draws its tail current through the detector loads.
     - ``startup`` at every corner with en toggling and iref 100 ns late prints
       ``lv_oxide_max_v``; the logic bench has a case in which bias_ok never rises.
   * - DR-9
     - At 15 mV the one level is 1.5 mV, so the 1e-12 sensitivity stretch row is out of reach.
     - moderate
     - None to the design. The model estimates it with every noise source.
     - The noise bench (``model/bench.py noise``) prints sensitivity_mv and the Q of both levels
       at 30 mV at tt: 28.2 mV, Q 7.63 and 8.87 (clean-clone run of revision d3e3527). The
       stretch row stays unmet and printed, and ``sensitivity_stretch`` in ``signoff/pending``
       gives the reason.
   * - R-1
     - Each search bit is one sample of data. With 0.4 mV rms at the detector, a part whose null
       sits 0.8 mV from a code boundary loses its MSB in one wake of about 44, and ends 1.55 mV off.
       Transient noise is silent in ngspice, so ``offset`` cannot see it.
     - serious
     - The search reads an averaged decision: data through an rppd-and-MIM low-pass of about 3 ns
       and a Schmitt gate on vddl, while search is high (see RR-2).
     - ``offset`` adds a seeded noise current sized by ``noise`` at each corner (rows
       ``offset_residual`` and ``offset_noise_window``); ``c2c`` checks the average (rows
       ``c2c_decision_errors`` and ``c2c_decision_delay``).
   * - R-2
     - Bit errors and jitter are held on the schematic, and once the core is drawn only one row of
       the extracted configuration would see its wiring.
     - serious
     - The extracted configuration must run ``link`` with the extracted core and hold both
       ``bit_errors`` and ``jitter`` at three corners. Schematic runs keep estimated wire loads.
     - Every bench of ``signoff/naktu.toml``, ``link`` included, simulates the extracted core
       (the core's layout key), so ``bit_errors`` and ``jitter`` hold on it at three corners.
   * - R-3
     - The level, jitter and noise budgets leave out the residual offset. At fast a +1.5 mV residual
       leaves 0.6 mV against 0.4 mV rms; at slow a -1.5 mV residual gives t = 0.21.
     - serious
     - The detector current was raised so that R_L I_0 is 60 mV (R_L = 360 ohm) and the one level
       at 30 mV is near 6 mV at tt. The budget of t and Q with the residual at every corner is
       still open.
     - ``offset`` prints ``one_level_mv`` for every mismatch sample, and ``linkres`` runs the link
       with the threshold 1.5 mV either side of the calibrated one at slow and fast (see RR-1).
   * - R-4
     - One reference unit feeds all detector bases, so its 10% area draw moves I_0 and the one
       level by 10% where no bench looks.
     - moderate
     - The reference diode is 16 separate unit instances, and so is every leg of the PTAT core.
     - ``offset`` prints ``one_level_mv`` for each of the 20 samples at slow and fast (row
       ``offset_one_level``). With the PTAT-squared detector current the row misses at fast
       (9.69 mV against 7.9 mV) and stands in ``signoff/pending``.

Second review
-------------

After the first cut was simulated, the plan was revised and reviewed again, by calculation from
the kit's model cards against the first cut's link and offset runs. Its findings are RR-1 to
RR-5. Figures below are from the runs that the README's results table names.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - RR-1
     - At slow the detector node's time constant was 76 ps, so a residual of +1.5 or -1.5 mV moves
       the rise-fall skew by about 85 ps either way, on top of 54 ps of systematic skew.
     - critical
     - Common-base cascode units between the detector collectors and R_L, the DAC steered into
       the cascodes' emitters, the limiter's C_bc neutralised and its current doubled. The
       systematic skew was cut (see the design failures, Residual offset and skew). The residual
       rows still miss after three recorded attempts and stand in ``signoff/pending``.
     - ``linkres`` at slow and fast with ``residual_mv`` = +1.5 and -1.5 (rows
       ``bit_errors_residual`` and ``jitter_residual``); ``ac`` prints the detector's time
       constant (row ``detector_pole``, 35 ps at slow).
   * - RR-2
     - A binary search ends on one side of the null, and each search bit was one sample of data,
       so decision noise moved the result.
     - high
     - The permanent half unit steered only while searching makes the search round (first cut),
       and the search reads the averaged decision, an RC of about 3 ns and a Schmitt gate.
     - ``offset`` cases with the untrimmed offset planted 0.02 mV under and over the boundary at
       2.5 steps (rows ``offset_round_under``, ``offset_round_over`` and their ``_place`` rows);
       ``offset_residual`` over 20 seeds at slow and fast with the noise in.
   * - RR-3
     - With PTAT detector current the '1' level goes as 1/T against a flat 3 mV step; the locked
       corners pair ss with cold and hide it, and at ss, 85 C the threshold passes 0.67 of it.
     - high
     - Detector current PTAT squared over rppd from a translinear cell, limiter tails PTAT, the
       DAC current V_BE/R plus dV_BE/R over rppd.
     - ``bias`` (row ``idet_scale``), ``dac`` and ``dacmm`` (rows ``dac_step`` and
       ``dac_step_mismatch``); ``make crossings`` runs every block's shortest bench at the
       crossed corners and the link at (ss, 85 C, 1.43 V) and (ff, -20 C) with +1.5 and -1.5 mV,
       recorded in doc/corners.rst.
   * - RR-4
     - (a) A bench of the core alone has no dc path to the main bases. (b) The drawn base wiring
       has inductance that no netlist holds.
     - medium
     - ``core.sp`` wraps the extracted core with ``naktu_input`` and the 50 ohm source;
       ``naktu_input`` holds a lumped feed inductance of 6 pH a side, estimated from the drawn
       Metal5 spines (doc/layout.rst).
     - Row ``core_one_level`` of ``signoff/naktu_core.toml``; ``make feed-sweep`` runs ac at
       three corners and the link at tt with 3 and 9 pH, recorded in doc/layout.rst.
   * - RR-5
     - The 150 CPU-minute total holds only if each bench meets its cap, and a looser step both
       saves time and moves the '1' level.
     - medium
     - Noise samples of 100 ps from run to the last decision only; the link's step policy set in
       ``benches/link.inc`` and checked against half the step; selft=0 only on units whose
       dissipation makes no difference, with the reason beside them.
     - ``make link-halfstep``; the README's table of each bench's CPU minutes.

Review of the decision margin
-----------------------------

After the first release missed its residual-offset rows, the plan gained two paragraphs (the
decision margin and the limits of use) and was reviewed once more, by calculation from the kit's
model cards and dc runs on copies. Its findings are PR-1 to PR-5.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - PR-1
     - Gain cannot remove the linear part of the residual skew. Up to stage 1 the chain is linear
       at 30 mV (at most 9 mV at stage 1's input against 2V_T of 44 to 62 mV), so with the
       threshold at t = 0.75 of the one level the rise-fall skew is the 25 to 75% time of that
       path's step response: 38.5 ps for a 35 ps detector pole alone, about 50 ps with stage 1,
       and 79 to 152 ps at ss, 85 C (t = 0.905).
     - critical
     - The skew is split in two: the linear path's 25 to 75% time up to stage 1, which only a
       shorter detector time constant shortens, and what the limiter and the c2c add, which
       gain removes. A residual row that still misses may be shown out of reach with this
       calculation.
     - ``ac`` prints ``det_2575_ps`` and ``o1_2575_ps`` (the step response of the collectors'
       current at the detector output and at o1) at every corner; ``linkres`` at slow and fast
       with +1.5 and -1.5 mV (rows ``jitter_residual`` and ``bit_errors_residual``);
       ``make crossings`` runs ``linkres`` at ss_hot and ff_cold.
   * - PR-2
     - The gain is hardest at 85 C. A switched stage driven by a switched stage keeps
       V_CE = V_BE - I_T R, so V_CE of at least 0.4 V caps I_T R near 0.38 V and the stage gain
       near 4.9 at 85 C against 8.6 at -20 C. Tails that do not fall when cold would lose a third
       of a three-stage chain's gain at 85 C, and the c2c preamplifier gives about 1 at ss, 85 C.
     - critical
     - PTAT tails kept, swings tapered along the chain, and gain inside the c2c that fits a
       1.14 V vddl. The chain's gain and bandwidth are printed at slow, fast and ss, 85 C.
     - ``ac`` prints ``chain_gain`` and ``chain_bw_ghz`` (detector output to the c2c
       comparators' inputs) at every corner, and at the crossed corners in ``make crossings``;
       ``link`` prints the least limiter V_CE (row ``limiter_vce``).
   * - PR-3
     - A noise floor taken with no residual on the zero level alone hides the worst case. At
       r = -1.5 mV the zero level's Q is 1.5/0.427 = 3.5, about 2e-4, and at ss, 85 C the one
       level's Q is 4.6 with no residual. A bit-error ratio of 1e-12 over the residual range needs
       a decision noise of 0.213 mV or less.
     - serious
     - No 1e-12 row at 30 mV. The datasheet states the model's bit-error ratio with no residual,
       with each seed's residual and at the residual bound, and says that 1e-12 for every part
       needs gain ahead of the detector.
     - ``make link-residual`` (the model on each offset seed's residual and one level); the
       model at the residual bound, in the datasheet.
   * - PR-4
     - More detector current makes the zero level worse. At fast, shot and load noise are 7.07 of
       the 7.42 nV/sqrt(Hz) at the detector output, and doubling I_0 at the same R_L takes the
       density to 9.5 nV/sqrt(Hz) and the zero level's Q from 6.5 to 5.1.
     - moderate
     - A lower R_L with more units at the same R_L I_0, adding units rather than current per unit
       because of the square-law bar.
     - ``noise`` at every corner (row ``noise_load_thermal`` and the printed noise at the
       detector output); ``tests/test_square_law.py``.
   * - PR-5
     - The CPU rows would hold back a release on figures that depend on the machine's load, while
       the heavier link runs of the release add to them.
     - serious
     - The real gate is CI within 100 minutes of wall time on two cores (``taskset -c 0,1``).
       New sweeps go into make targets outside CI, and the CPU rows may be shown out of reach
       under the same terms as the others.
     - ``.ci/run`` under ``taskset -c 0,1`` and GNU time, with its wall time and CPU minutes in
       the README.

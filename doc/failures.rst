Design failures
===============

Each failure met while the first cut was built, with its cause and the fix. Those still open also
stand in ``signoff/pending``.

Limiter headers dropped 0.2 V
-----------------------------
The first headers (sg13_hv pMOS, 20 um wide) dropped 200 mV at 300 uA, which pulled stage 1's
load supply to 1.30 V at tt. The hv pMOS has only 30 uA at 20 mV of V_DS per 20 um at slow.
Fix: 150 um in 30 fingers a header, 90 ohm at slow, about 20 mV at tt.

One level off centre with 310 ohm loads
---------------------------------------
With R_L = 310 ohm the 30 mV one level was 5.05 mV at tt (t = 0.59) in a transient of core and
limiter with ideal bias currents, not committed, and it falls as 1/T, so t
would leave the 0.38 to 0.62 window at 85 C. The bases see 0.75 to 0.82 of the EMF (link runs at three corners), not the 0.9
first assumed, because the units' base resistance loads the tank. Fix: R_L = 360 ohm (R_L I_0 =
60 mV), which puts the one level near 5.9 mV at tt. The DAC reference was scaled by 310/360 to keep
the 0.75 mV step. The detector node pole at slow drops to about 2.1 GHz without the DAC, under the
2.5 GHz budget, and stays open.

Operating point of the whole receiver in power-down
---------------------------------------------------
The transient operating point failed with a singular matrix at detn whenever the deck held
``.meas`` lines with ``par()`` expressions, which ngspice turns into extra sources. The same
netlist without them converged. Fix: the link bench computes its levels in the control section.

Gear stalled when the headers switched on
-----------------------------------------
With ``method=gear`` the run stopped with 'timestep too small' in a stage-1 unit when run rose
and the headers charged the load supplies. A shunt of 1e12 ohm on every node (``rshunt``) let it
through, as did the trapezoidal method. The shunt adds about 1.5 nA for each thousand nodes at
1.5 V, which the power-down current can carry. Fix: ``rshunt=1e12`` in every receiver bench.

Headers released by run starved the detector
--------------------------------------------
The first cut turned the limiter headers on with the logic's run, as planned against thin-oxide
stress in the c2c. Between the bias coming up and run (about 40 ns), the stage-1 tail was on and
its load supply was off, so the stage-1 units saturated and took their 300 uA tail current from
the detector loads through their bases. ngspice crawled through this in steps of 2 ps. Fix: the
headers follow en. The c2c input pair is sg13_hv, so the stress the plan guarded against cannot
occur, and run still releases the c2c clamp.

Bias and trim DAC
-----------------

PTAT copies off by 5% over process and supply
  The po line, two mirrors away from the core, gave PTAT currents about 5.5% low at slow and 5%
  high at fast (I R_L / T against tt), while the core's own ΔV_BE moved 0.4%, because the pMOS
  copies sit at other drain voltages than their diodes. The first translinear cell, fed from po,
  gave idet R_L (T0/T)^2 5% low at slow and 7.7% high at fast. Fix: xq_sense takes its current
  from pg, beside M1, and xq1 is the core's own diode, so the translinear inputs skip the relay.
  The flat cell still feeds from po, where its error partly cancels. idet R_L (T0/T)^2 now stays
  within −1.6% and +3.8% of tt at slow and fast.

A follower for V_BE/R does not fit under 1.43 V when cold
  2 V_BE or V_BE plus an hv V_GS is 1.48 to 1.6 V at slow, so neither a stacked translinear loop
  nor a V_BE/R cell with a follower fits. Fix: the resistor current is taken by difference (see
  the bias block's notes) and the translinear loop alternates, with a triode nMOS at its shared
  emitter held by the sense transistor's collector.

The vbe diode starved when cold
  With 1.2 V_BE/R of PTAT feed at 27 C, the diode of the flat cell nearly starved at −20 C (tt).
  Its V_BE fell instead of rising and idac came out 8% low when cold. Fix: 1.4 V_BE/R of feed,
  which leaves 0.8 µA in the diode at slow and −20 C. The price is a larger subtracted current
  when hot, which brings more of the npn area mismatch into idac.

DAC step 10% lower at slow than at fast
  The DAC reference diode sat at its own V_GS (0.95 V at slow) while the sinks sat at 0.3 V under
  their cascode switches. Fix: a replica switch under the reference, which took the spread from 10%
  to 6.5%, the rest being the flat current's.

DAC carry error near its row over mismatch
  With 0.6 µm by 3 µm units (3.45% a unit) the 31-to-32 step error reached 0.27 mV in 40 mismatch
  samples at slow and fast, against the 0.3 mV row. Fix: 0.8 µm by 4 µm units at the same W/L and
  headroom (2.5% a unit). The larger gate line slowed idac's settling at slow from 31 to 37 ns.

DAC sinks leaked 0.4 µA after en fell
  The idac line decays through the reference diode in subthreshold, and the 65 sinks followed it,
  still 0.4 µA 130 to 180 ns after en fell (DAC bench at tt). Fix: an nMOS pull-down on idac in
  the bias block, off while en is high.

Operating points of bias and DAC together
  In the DAC bench the operating point needed gmin stepping (4 s at tt), many dc sweep points at
  segment changes fell back to it, and the operating point in power-down failed. A bias run with
  mismatch (seed 1 at tt) also failed its power-down operating point. Fix: both benches start
  from zero with the supplies ramping and en low (uic), and the DAC bench walks its codes in a
  transient.

.meas lines ran the transient twice
  In batch mode ngspice runs the netlist's analyses again after a control section when the deck
  has .meas lines. Fix: the DAC bench measures in the control section.

The DAC on the detector loads
  The DAC sat on detp and detn and added about 37 fF to each load node, against 15 fF planned.
  Fix: it steers into colp and coln, the cascodes' emitters, where the cascode's 1/g_m of about
  130 ohm sees it in place of R_L.

CML-to-CMOS stage, decision and offset bench
--------------------------------------------

Thin-oxide overshoot at fast
~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The c2c bench at fast (schematic) put 1.340 V across an sg13_lv oxide against 1.32 V. The fast edges
of cmpd and cmpxd kicked datab and the then unloaded datax 57 and 80 mV below vss through the NAND's
gate-drain overlap before the outputs moved. Loading datax like datab took it to 62 mV, and
shrinking the NANDs or slowing cmpd moved the nodes by only 2 to 5 mV while the slow corner's edge
mismatch grew to 25 to 30 ps (c2c bench variants at fast and slow, not committed). Fix: cmpd on the
NAND's lower nMOS (34 mV), a 14 fF MIM on datax, runb on the upper pMOS of its NOR with a wider
driver, and a minimum inverter for the clamp gates. The largest oxide voltage at fast is now
1.308 V.

Clamp on a powered stage 3
~~~~~~~~~~~~~~~~~~~~~~~~~~
The clamp followed run, so for the 50 ns between en and run it pulled the powered stage-3 outputs
toward vss through the 200 ohm stoppers. Fix: the clamp follows en, as the headers do. It still
carries only leakage in power-down.

Decision average spread and hysteresis
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A first low-pass of 60 kohm rhigh and 50 fF gave 3.4 ns at tt but 5.2 ns at slow and 2.0 ns at fast
(a transient of the RC and the gate alone, not committed), because rhigh spreads by a quarter with
the corner and rises when cold. Fix: rppd, 30 kohm and 100 fF (3.1, 3.7 and 2.6 ns). The first
Schmitt gate (1 and 0.5 um stacks, 0.15/0.5 um feedback) switched at 0.42 and 0.67 of vddl at slow,
which left a mean of data from 0.33 to 0.58 undecided by its own value. A longer feedback pair alone
did not help, because at slow the main stacks are near threshold at mid-rail. Fix: 4 and 2.4 um main
stacks with 0.15/4 um feedback.

A decision that must settle in one cycle
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Offset bench runs at tt with the untrimmed offset planted near 2.5 steps (schematic, some with other
plants than the committed rows) showed that after a cycle with data low the averaged decision turns
high only for an overdrive above about 0.1 mV. With no noise, data did not turn within the cycle at
0.068 mV over the chain's static trip. The lag of the trip ramps, which grows as the square root of
the ramp rate, shows why: the chain needs about 0.35 mV ns of overdrive before data moves, and the
average needs data to move by about 7.6 ns into the cycle. The search's rounding point therefore
moves about 0.13 step toward the side of the previous decision, and the two planted cases of the
offset bench, 0.02 mV either side of the static boundary, both end on the upper code. This is inside
the residual budget's 0.1 mV for settling and stays open.

Offset bench too slow for mismatch runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
One offset sample took 437 CPU-s at slow. An operating point of the whole receiver in power-down
took about 29 s, the 6 ns burst at 50 GHz about 10000 time points, each clock edge about 12 points,
and the code-32 muxes added 100 stdcell transistors at about 27 ms a time point. Fix: start from
zero with the supplies ramping (uic), a 0.5 ns burst, a clock that stops after ready, the code-32
override in the logic's digital domain, trap with trtol 7 and KLU. A seeded sample now takes 87.7
CPU-s at slow, and the 1 CPU-min aim stays open: the 603 noise samples alone cost about 2400 time
points, because ngspice restarts the step at each breakpoint of a PWL source. Holding each switched
group of DAC units as one device would cut about a quarter.

Trip ramps that stopped a seed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With trtol 10, one fast seed and, after a change of gmin, one slow seed stopped with 'timestep too
small' at stage 3 on a trip ramp. On the quiet ramp the step had grown to 380 ps, and the step that
crossed the comparator's switching point sent a Newton iterate to a NaN in the HBT temperature
limiter. Fix: trtol 7, with which both seeds run and the 40 seeds of the final run all finish.

Trip read on a single ramp
~~~~~~~~~~~~~~~~~~~~~~~~~~
The first offset bench read the trip where data rose on one slow ramp. The chain's response lags
such a ramp, by 0.66 mV at 0.375 mV/ns at slow, and at tt by 0.51, 0.25 and 0.16 mV at 0.375, 0.094
and 0.0375 mV/ns, so the single-ramp trip sat high. Fix: each trip is the mean of the crossing on a
rising and a falling ramp, which at tt agrees within 0.002 mV over those three rates.
Rise-fall skew at slow
~~~~~~~~~~~~~~~~~~~~~~
In the first cut, jitter at slow was 77.7 ps (link at slow, schematic): rising edges came 661 to
681 ps after the envelope and falling edges 603 to 622 ps, a systematic skew of about 55 ps and
20 ps of spread with run length. The skew came from the square-law envelope, which rises slowly
near its top and falls slowly near its bottom, filtered by the detector pole (76 ps at slow) and
the limiter's poles. Fix: see Residual offset and skew below.

Drawn core
----------

Base lines in every column loaded the input
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first drawn array spread the main units over all 64 places and ran bp and bn as Metal3
tracks the full height of every column, 0.5 µm from the colp and coln tracks. The extraction
gave about 100 fF on each base (55 fF of it to colp or coln), against the 60 fF of the units
that the input match was sized for, which would have moved the tank's resonance far below
50 GHz. Fix: each phase keeps to two columns of its own half, beside a Metal5 spine of its own,
and the main pair's centroid stays at the centre because B mirrors A. The bases now carry
12.3 fF a side (extracted, this revision).

Input match detuned by the drawn base wiring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the feed inductance that the drawn spines give (about 6 pH a side, in place of the 20 pH
first assumed), the core bench gave 4.55 mV at slow against the row's 4.8 mV (hand runs on the
extracted core), and the 12 fF of base wiring a side detuned the match that was sized for the
units alone. The coupling capacitor alone reached 4.79 mV at best. Fix: with the 439 ohm loads,
a 7 um square coupling capacitor (74 fF, an L-match with the tank) and 6 pH of feed, the core
bench gives the '1' levels in doc/layout.rst.

Corners, residual offset and the extracted core
-----------------------------------------------

Residual offset and skew (jitter_residual open; bit_errors_residual met)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the threshold 1.5 mV off the calibrated one, the '1' level at slow (about 5.9 mV) is crossed
at 0.25 or 0.76 of its height, and the edge that meets the envelope near its flat end comes late by
the detector's time constant times the log of the ratio. The limiter then passes an '1' or a '0'
of only about 1.4 mV, which its gain of about 125 at slow does not saturate, and the c2c's delay
grows for the smaller swing. Three attempts, each measured at slow with 30 mV:

1. Cascode units between the detector collectors and R_L, the DAC moved to the cascode emitters,
   the stage-1 to stage-3 C_bc neutralised by cross-coupled units, and 600 uA a limiter stage.
   Without residual the o3 skew fell to about -8 ps at slow and -2 ps at fast and jitter to 37 and
   43 ps (link runs on the schematic, dev runs). With -1.5 mV at slow the c2c turned the
   detector's and stage 1's 40 to 60 ps of skew into -222 to -290 ps at data, with 15 bit errors.
2. Stages 1 and 2 on 667 ohm, for a limiter gain above 100 at every corner (CI run of the
   revision before the trim DAC moved to colp, extracted core): 34 bit errors and 1237 ps of
   jitter at slow with +1.5 mV; 0 bits and 62 ps at fast.
3. Stage 3 on 667 ohm as well (schematic, slow, dev runs, not committed): jitter 130.2 ps with
   +1.5 mV and 97.9 ps with -1.5 mV, against 144.6 ps with +1.5 mV on 500 ohm, no bit errors in
   either. Split by stage at +1.5 mV, the detector and stage 1 already give 49 ps of skew, the
   limiter adds 22 ps and the c2c 46 ps. It was not taken: the row still misses, and the larger
   swing moves the c2c's input common mode by 50 mV, away from where its thin-oxide and edge
   rows were closed.

In the clean-clone run of revision 07eca84 (extracted core, with the larger pg mirror and the
c2c's pass-gate clamp) no bit is lost at slow or fast with either residual, so
bit_errors_residual holds, and jitter is 284.4 and 118.5 ps at slow with +1.5 and -1.5 mV and
33.6 and 116.4 ps at fast. What was left is the c2c's dependence of delay on swing and the
detector's own skew, which only a shorter detector time constant reduces.

The design review of the decision margin (PR-1) splits the skew in two. Up to stage 1 the chain is
linear at 30 mV, so with the threshold at a fraction t of the one level the rise-fall skew is
T(t) - T(1 - t), where T(x) is the time at which that path's step response reaches x, and no
gain after it changes that part. What stages 2 and 3 and the c2c add comes from stages that do
not switch fully on the overdrive left, and gain removes it. The ac bench now prints both the
chain's gain and bandwidth and the linear step's 25 to 75% times. Three more attempts, each at
slow with +1.5 mV, where the overdrive is least:

4. An HBT preamplifier in the c2c (kept). The hv nMOS pair gave a gain of 1.12 at slow and 0.84
   at ss, 85 C, so the comparators saw a small and slow swing, and of the 141 ps that the chain
   added after o1 the c2c made about 115 ps. An npn13G2 pair on vddl behind a 0.2 V rppd level
   shift (bypassed by 216 fF MIMs, 20 uA sinks) with 1 kohm loads gives 4.16 at slow, 3.36 at
   fast and 2.99 at ss, 85 C, and the gain from the detector output to the comparators' inputs
   rose from 146 to 542 at slow. Jitter went from 284.4 to 155 ps, and to 160.2 ps once 14 fF
   across the preamplifier's outputs gave back the decision noise that the wider pair had let
   in (0.439 mV at tt, against 0.384 mV with it). Split by node, rising edges lagged falling ones
   by 84 ps at o1, 107 ps at o3 and 142 ps at data (worktree runs of the c2c branch, ten-unit
   core). Weaker latches in the c2c took 8 to 17 ps off, but its edge mismatch at fast rose to 36
   to 80 ps against 20 ps, and stages 2 and 3 at twice the current on half the load lost gain to
   r_E (5.57 to 4.65 in stage 2) and added 7 ps at data, so neither was kept.
5. A zero on the detector pole in stage 2 (not kept). Stage 2's emitters were split, each on its
   own 300 uA tail, with 190 ohm of rppd and about 185 fF of MIM between them (a zero near 30 ps,
   stage 2's gain at dc halved). The chain's time constant up to o3 fell from 62.9 to 52.3 ps at
   slow (ac), but jitter rose to 166.4 ps against 160.2 ps (linkres at slow, hand worktree run),
   because the later stages then switch on half the swing.
6. Twelve detector units a side with 399 ohm loads (kept, see below), with the detector
   reference tilted so that the cold one level rises. The one level at slow went from 5.50 to
   5.92 mV, t with +1.5 mV from 0.82 to 0.76, and the detector time constant from 35.2 to 33.1 ps.
   The ``make test`` run of revision 2b9ee02 gives 115.8 ps with +1.5 mV and 84.8 ps with
   -1.5 mV at slow, no bit errors, and ``signoff sim`` of the same decks at trtol 10 (see
   Receiver wake at fast below) 109.6 and 80.9 ps at slow, 35.6 and 82.0 ps at fast.
7. The output driver's pMOS from 3.3 to 4.2 um (not kept). Without residual the rising data
   edges lag the falling ones by 14 ps at slow and lead them by 20 ps at fast, so an earlier
   rise at slow would balance the +1.5 and -1.5 mV cases there (97 and -74 ps of rise-fall lag).
   The c2c bench then gave 23.0 ps of edge mismatch at fast against its 20 ps (hand worktree
   run), and the link runs were stopped.

The row still misses at slow with +1.5 mV and stays in ``signoff/pending``. It is not shown out
of reach.

Read at hand-off: the waveform of that case (``link.dat`` of linkres at slow with +1.5 mV, the
``--release`` run on the clean clone of revision 3e6f574, 105.9 ps as in its CI run). The one
level is 5.97 mV over a zero level of -4.37 mV, and the threshold (2.85 mV of step and 1.5 mV of
residual) stands at t = 0.73 of it, 1.62 mV under the one level. Taking each node's crossing at
the level that t gives between its own zero and one levels and measuring from the envelope's
edges, rising edges lag falling ones by 40.9 ps at the detector output, 57.2 ps at o1 and 95.3 ps
at data, and the pattern spreads each edge by 4 to 12 ps. All 64 data edges are there. Stage 3
reaches only 160 mV of its 300 mV on a lone one, so the chain after stage 1 still does not switch
fully on this overdrive, and stages 2 and 3 with the c2c add 38 ps of lag. The same deck at trtol
20 gave 115.8 ps and at trtol 10 before stage 3 lost its self-heating 109.6 ps, so the step and
the thermal model move this figure by about 6 ps, and ``make link-halfstep`` was not run on this
revision.

At slow the ac bench of revision 2b9ee02 gives 36.3 ps for the detector output's 25 to
75% time and 56.0 ps for o1's. Two poles, the measured 33.1 ps of the detector and about 32 ps
for stage 1 (fitted to o1's 56.0 ps), give T(0.76) - T(0.24) = 58 ps, which leaves about 42 ps
for stages 2 and 3 and the c2c and the pattern. In the two-core clean-clone run of revision
3e6f574 (105.9 ps with +1.5 mV and 79.6 ps with -1.5 mV at slow, 33.6 and 81.0 ps at fast, no
bit errors) the waveform above shows 57 ps at o1 at t = 0.73, which the two-pole figure matches,
and 38 ps more after it, with about 11 ps of pattern spread. A chain that switches more
fully on 1.4 mV, a faster stage 1, or a one level at slow nearer the top of its row would close
it, so the row is a design task.

Detector time constant at slow on the extracted core (detector_pole; met)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The plan asks for at most 35 ps at slow. The cascodes took the 71 fF of unit collectors off the
load node, which leaves two poles: R_L with the load node's own capacitance, and the cascodes'
1/g_m (about 150 ohm at slow) with colp. Attempts, ac at slow on the extracted core:

1. The DAC on detp and detn, as in the first cut: 47.1 ps (CI run of that revision).
2. The DAC on colp and coln, where the cascode's 1/g_m sees its switches: 36.25 ps. The
   extracted colp carries 41 fF of wiring (22 fF to vss, 12 fF to idet), which with the units'
   71 fF and the DAC's switch drains sets the second pole.
3. The DAC's steering switches at 2 um in place of 4 um in two fingers: 35.42 ps, with the DAC
   step at slow 0.703 mV and the carry error 0.045 mV (dac bench, schematic). 1 um switches gave
   34.37 ps, but the sinks left saturation at slow: a mean step of 0.675 mV and a carry error of
   0.187 mV, so 2 um was kept.

The clean-clone run of revision 07eca84 gave 35.19 ps at slow (28.8 and 23.3 ps at tt and fast).

4. Twelve detector units a side with 399 ohm loads in place of ten with 439 ohm, at the same
   current a unit (see Twelve detector units below). R_L falls by 9% and the load node's time
   constant with it: 33.06 ps at slow in the ``make test`` run of revision 2b9ee02 (27.3 and
   21.9 ps at tt and fast in ``signoff sim`` runs of the core's worktree). The row is met.

Square law at its bar at 2 mV (square_law_typical; open)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The square-law pytest finds the detector 10.06% under the formula at 2 mV and 9.48% at 20 mV
(tt). Splitting the 20 mV case, the pair's own collector current is 9.0% under it (nf = 1.018,
r_E, high injection), the cascodes lose 0.13%, and stage 1's base current, which moves with its
input, takes about 0.5% off the load node. Attempts (tt, runs of the test's deck):

1. Nx = 1 units at 10.5 uA in place of 16.7 uA a unit (design review DR-2), which took the error
   from 10 to 10.5% to about 9% before the cascodes and stage 1 were on the load node.
2. Four cascode units a side in place of two, for a lower density: -10.06% at 2 mV, unchanged.
3. 9.5 uA a unit (the reference at 152 uA): -9.69% at 2 mV and -9.09% at 20 mV, inside the bar.
   Not taken: it lowers the '1' level by 10%, or with R_L raised to keep it, lengthens the
   detector time constant by 10%, and both rows above already miss.

4. Twelve units a side with 399 ohm loads, at the same 10.5 uA a unit: -10.003% at 2 mV and
   -9.44% at 20 mV (the test's deck, core worktree). R_L at 396 ohm gave -9.998%, because stage 1's
   base current takes a larger share of a larger load, but that load misses the one level that
   the rows above need.

The pytest case stays in as a listed miss (an expected assertion failure, strict, so that a pass
fails it too). The miss is 0.003% and is a design task, not out of reach: the lever left is a
lower density (one or two more reference units in the eight free places of the array) with the
one level held by the main units, which moves the input match and the layout.

Active operating point at slow with the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The ac bench's operating point of the whole active receiver failed at slow once the core was
extracted: gmin stepping, source stepping and the transient operating point each stalled in
the bias block's PTAT core, after 6 minutes. The extracted netlist carries the core's units with
self-heating on (the layout holds no selft) and the 38 tied-off edge units. The schematic found
the same point in 7 s. Nodesets on the PTAT core alone did not help. First fix: the ac and noise
benches seeded the afe's block nets with the schematic's operating point at slow (.nodeset), and
the extracted run converged in 9 s. That nodeset later stopped the noise bench at fast and was
dropped, and the ac bench then found no operating point at the crossings tt_wcs and ff_hot_low
(doc/corners.rst).

With twelve detector units a side the same trouble came back at tt: the ac, model and noise decks
each stopped in the operating point of the extracted core at one R_L or another (l = 2.78 to
2.82 um), once after 'temperature limiting function received NaN', and setting selft=0 on the
extracted units made the same deck converge in 12 s, so the self-heating that the extraction puts
on every unit is the cause (hand runs of the core's worktree). Fix: the ac, model and noise benches
now take their operating point from a transient wake of the same receiver. ``benches/acrun.py``
runs ``benches/ac_wake.sp`` (supplies and en ramping from zero, 150 ns), reads every plain node's
voltage at its end and gives them to the bench's own decks as nodesets. The ac bench converges at
every corner and crossing with 663 nodes seeded, and the model and noise benches at tt and fast
(``signoff sim`` runs of revision cf4d864).

One level over mismatch at fast (offset_one_level)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Over the 20 seeds the offset bench's '1' level spans 4.80 to 6.95 mV at slow and 6.74 to 9.69 mV at
fast (full run of revision 9dded0a, extracted core), against 4.8 to 7.9 mV. Without mismatch the
link gives 5.40 mV at slow and 7.56 mV at fast. Two things add up: the PTAT-squared current and the
fast corner's higher base ratio (1.02 against 0.88 at slow) put the fast level 40% above the slow
one, and the detector current spreads by 9.1% (slow) and 8.8% (fast) of sigma over mismatch (bias
bench, 20 seeds, worktree run of revision 59a3413; see the bias block, Mismatch). The figures below
are σ/mean of idet over the bias bench's 20 seeds (schematic). Attempts:

1. The pg mirror at four times the area. M1, M2, xp_sense and the relay went from 0.5 to 1 µm long
   and twice as wide, which halves their threshold term at about the same overdrive. idet: 7.2% at
   slow and 7.5% at fast (worktree run of revision 7b3d951). bias_settle went from 37.3 to 45.3 ns
   at slow (46.6 ns on the slowest seed), because the larger pg node lets the kick run on and the
   core relaxes from a deeper overshoot. A 2 µm kick gave 42.9 ns, with idet peaking at 344 µA
   against 279 µA, and a 0.5 µm kick 50.5 ns (hand runs at slow, not committed). The kick was left
   as it is. Kept.
2. Eight units in the V_BE diode and in each of its copies, xq_sub and xq_dac, with xp_flat and
   xp_idac at 35 µm to make up the V_T ln 2 that the diode loses at half the density (worktree run
   of revision f971688). idet: 7.0% at slow and 5.8% at fast, for 12 more units, with bias_settle at
   47.6 ns at slow (49.2 ns on the slowest seed) and the startup bench at 47.2 ns. Reverted in
   924a92c, because the gain at fast is about one standard error of a 20-seed σ and the DAC's
   spread, which this was mainly for, did not move (see DAC step over mismatch).
3. Twice the translinear units where they cost least: xq_flat at 16 units and xq_sense at 32, which
   leaves I_det unchanged and takes the cell's draw from 5.6% to 4.7% (on attempt 2, not committed,
   fast only). idet: 6.1% at fast, no gain over attempt 2 for 24 more units.

With attempt 1 the offset bench gives 5.03 to 6.72 mV at slow and 6.73 to 9.28 mV at fast over the
20 seeds (worktree run of revision 924a92c, extracted core), a spread of 7.7% and 8.2% (σ/mean) with
five seeds outside, all at fast. The residual offset stayed within 0.87 mV. The DAC change of
revision f82c0f2 leaves the one level alone, and the offset bench was not run again on it. The row
cannot be closed in the bias block. Without mismatch the offset bench's level at fast is already
7.52 mV, 4.9% under the top of the row (its planted cases at slow and fast, worktree run of revision
7b3d951, 5.59 mV at slow), and the core's own units (16 a side against the 16-unit reference diode)
spread the level by about 3% (σ) with no idet spread at all, so 20 seeds reach about 6% above the
nominal. The level at fast must therefore come down, against the slow one or as a whole, and the
idet spread must still roughly halve. The detector reference can move the level only within
idet_scale (70.1 to 77.5 mV, and it stands at 76.21 mV at fast), while R_L and the base ratio are in
the core and the input.

4. The detector reference tilted and the input match flattened (kept). The flat node of the
   translinear cell now carries a larger PTAT share than idac, so idet grows about as T^1.73 in
   place of T^2, and idet R_L (T0/T)^2 reads 77.0 mV at slow and 71.3 mV at fast, inside
   idet_scale. The twelve-unit core's match holds the base ratio at 0.84 (slow) to 0.95 (fast)
   where the ten-unit one gave 0.85 to 1.00. Over the bias bench's seeds idet still spreads 7.2%
   at slow and 6.6% at fast. Narrowing it further was tried and dropped, each for bias settling:
   Q1 at 32 units with Q2 at 64 (57.4 ns at slow), a 2 µm nd relay (47.3 ns, with itl at 44.6),
   a longer pdet mirror (the startup bench's second en rise at 57.35 ns) and xq_flat at 32 units
   (53 ns). With the tilt alone the offset bench gave 5.08 to 6.51 mV at slow and 6.31 to
   7.69 mV at fast over the 20 seeds (bias worktree, ten-unit core), and the ``make test`` run of
   revision 2b9ee02 (twelve-unit core) 5.14 to 6.68 mV at slow.

Offset seeds that stopped at fast
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the extracted core, three of the 20 fast seeds (2, 3 and 14) stopped with 'timestep too
small' in a stage-3 unit, at 225 ns where the bench switches the DAC to code 32 and at 276.5 ns
where the last trip ramp ends (full run of revision 9dded0a). First fix: trtol 5 in place of 7.
Seeds 2 and 14 then ran, with residuals of 0.017 and 0.023 mV, within 0.001 mV of gear's, at
about 15% more time. With the noise figures of the extracted noise bench the seeds drew other
noise, and the clean-clone run of revision 8f65122 stopped fast seeds 4 and 7 at 276.5 ns, where
the last ramp returned from -80 uA to zero in 1 ns, ten times its own rate. Fix: that return takes
3 ns; both seeds then run (0.091 and 0.267 mV of residual), and trtol stays at 5.

Once the decision noise came from a filesource, with no breakpoint every 100 ps, the clean-clone
run of revision 03ecafd stopped fast seed 3 at 83.7 ns with 'timestep too small' in a stage-3
unit, as the chain followed the first DAC step of the search after a long quiet step. Fix: trtol
3. Seed 3 then ran at trtol 4, at 3 and with gear to the same residual within 0.001 mV (hand
runs), all 40 seeds ran at 3 (``signoff sim`` at slow and fast), and so did the clean-clone run
of revision 07eca84.

Power-down current with a 0.7% margin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The sleep bench at fast gave 1.99 uA against 2 uA, 1.10 uA of it from vcc, where the first cut
drew 0.03 uA (full run of revision 9dded0a; the schematic gives the same in an operating point).
The neutralising units have their base and emitter on one stage's input and their collector on
its opposite output. In power-down the c2c clamp held the stage-3 outputs at vss, so from vcc
through R_L, the stage-1, stage-2 and stage-3 neutralising units (each a forward C-B junction
between a higher input and a lower output) and the clamp there was a path of three junctions in
series, about 0.27 uA in each unit at 85 C and 1.58 V.

Fix: the clamp is now a pass gate between inp and inn, an hv nMOS on enb and an hv pMOS on en
(see Input clamp in the CML-to-CMOS stage document). It keeps the input pair's gates together in
power-down and has no path to vss, so the chain carries only leakage.

==================================  =======  =======
Sleep bench at fast (uA)            59a3413  231245a
==================================  =======  =======
Both supplies                       1.985    0.915
vcc                                 1.096    0.024
vddl                                0.889    0.891
==================================  =======  =======

Both columns are worktree runs of ``signoff sim signoff/naktu.toml sleep --corner fast`` with the
extracted core. The row now has a margin of 54%. vddl rose by 1.4 nA, most likely in the input
pair's tail device, whose drain now sits at 0.29 V with the pair's gates at 0.51 V (a copy of the
sleep deck with the c2c's nodes printed, not committed).

The other rows that the clamp can reach, on revision 231245a (worktree runs):

* c2c at tt, slow and fast (schematic): edge mismatch 16.6 ps worst (slow), no failed decision
  check, decision delay 4.45 ns worst (slow), largest lv oxide 1.308 V (fast). The delays are 0.2
  to 0.3 ps longer than with the clamp to vss (Bench and results in the CML-to-CMOS stage document).
* startup at tt, slow and fast (extracted core): largest lv oxide 1.204, 1.144 and 1.263 V, bias
  settling 31.65, 39.05 and 26.05 ns, and at every corner no bias_ok or ready without iref and
  bias_ok once iref returns. Revision 59a3413 gave the same within 1 mV, and 38.95 ns at slow.
* link at fast, 2.5 Gb/s and 30 mV (extracted core): no bit errors, ready at 133.4 ns, jitter
  32.0 ps (31.9 ps in the full run of revision 9dded0a), threshold at 0.397 of the one level,
  least limiter V_CE 0.561 V and 7.31 mW.

Not run on this revision: link at tt and slow, linkres, offset, ac, noise, dac, bias, core and the
crossed corners.

CPU time (offset_cpu open; link_cpu and ci_cpu met on two cores)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The budgets are measured in the two-core run, as the design review (PR-5) asks, because eight simulations
side by side share one cache and each runs about three times slower. The two-core clean-clone run
of revision 3e6f574 (``taskset -c 0,1``) took 102.6 CPU-minutes and 55.9 minutes of wall time; a
link run took 3.0 to 3.8 minutes and a linkres run 3.8 to 4.0, against 6, with the link benches
at trtol 10, and an offset sample 0.63 to 1.21 (0.77 on average) against 1, at reltol 5e-5 (see
Receiver wake at fast). link_cpu and ci_cpu are met there, and offset_cpu stays open for the
slowest samples. The eight-core figures below are the history of the attempts.
The full run of revision 9dded0a took 256 CPU-minutes against 150 on a shared machine, and the
clean-clone run of revision 08191e2 204.6 on an idle one, with a link run at 7.2 to 9.8 CPU-minutes
against 6 and an offset sample at about 1.8 against 1. The clean-clone run of revision 07eca84, with the changes below, took 174.7 CPU-minutes (README, CPU time), a link run 6.7 to 8.8 and an offset sample 1.1 to 2.1 (1.47 on average).
The clean-clone run of revision 7387ceb, with the model, noise and flow benches and the model
fault added (about 12 CPU-minutes between them) and the analog decks unchanged, took 153.3: the
link runs 6.0 CPU-minutes on average, the residual runs 6.9 and an offset sample 1.11, so the
same decks ran some 22% faster than in the run of 07eca84. The clean-clone run of revision
d3e3527 an hour later, with one more noise analysis in the model deck, took 183.2, and its link,
linkres and offset runs 137.2 against 110.5. The total moves that much with the machine's state,
and the aim is not met in any of these runs.

The link's cost is per time point. In a hand run of the tt deck of revision 59a3413 (extracted
core) the wake and calibration to 210 ns took 25 of 496 CPU-s, and the 51 ns of carrier took
18,374 of the 19,538 accepted points and most of the 6,919 rejected ones, about seven accepted
points a carrier period. Each Newton iteration costs about 6.4 ms, for about 210 PSP MOS (about
12 us each), 220 VBIC npn (about 6.6 us) and the extracted capacitors, at about three iterations a
point. What was tried on the link, in three rounds:

1. First round (revision 9dded0a): trapezoidal steps in place of gear (about half the points for
   the same '1' level), trtol 20 with abstol 100 pA (7% fewer iterations, the '1' level within
   0.05%, checked by ``make link-halfstep``), selft=0 where dissipation makes no difference, and
   KLU with a start from zero (557.8 against 557.3 CPU-s, no gain).
2. Second round, the Newton tolerance: reltol 1e-3 with trtol 2 keeps the truncation error of
   reltol 1e-4 with trtol 20 and loosens only the Newton test. It took 76,016 iterations against
   77,662 and the same time, because the solver already converges in about three iterations a
   point.
3. Third round, the step: trtol 30 and 40 took 23% and 25% off the run but moved the '1' level by
   -2.9% and -3.4% and the jitter at tt from 7.1 to 9.1 and 12.0 ps, against +1.1% and -0.06 ps
   at half the step. Gear of order 3 and 5 had not finished after 12 minutes where trapezoidal
   steps took 9.5 (wall time, same load). chgtol 1e-13 cut the carrier's points by about 37%, which
   shows that the small charges hold the step, but moved the detector output's envelope by up to
   0.29 mV of its 6.4 mV '1' level; chgtol 1e-12 lost the carrier altogether. None was taken.

The link runs (six) and the residual runs (four) therefore cost about 84 CPU-minutes, and the
offset bench's 42 samples at least 40 more, before any other bench.

The offset sample was dominated by its 603 noise samples: a PWL source put a breakpoint at each
of them, and ngspice restarts its step at every breakpoint, so the noise held two thirds of the
run's time points. An XSPICE filesource with the same samples sets no breakpoints. In a first try
it seemed to step over the samples, judged by the mean of the detector output over a search
window, which was the wrong measure, since noise has no mean. Played against the PWL source with
one set of samples at fast (hand runs of the seed-1 deck, extracted core), it gives the same
detector output noise through a 3 ns low-pass to 5% (gain 0.99) over the first search cycle, and
the sample takes 70 CPU-s against 110. Taken. Without a breakpoint every 100 ps the steps grow
longer in the search, and at trtol 5 one fast seed of the clean-clone run of revision 03ecafd
stopped in stage 3 as it followed a DAC step. The bench now runs at trtol 3, which costs about
25% of that gain (88 CPU-s a sample on average over the 40 seeds). A two-pole filter on the noise took another 20% off
but changed the filtered noise by 25%, and was not taken. Ending the run with trtol 20 over the
0.5 ns burst (stop and resume) halved the burst's points but saved only 1 CPU-s. trtol 20 or 10
from the start to the end of the search, and 5 after it, took the sample to 57 or 62 CPU-s, but
the noise through the 3 ns low-pass came out with a gain of 0.60 or 0.91 against the PWL run, so
the search needs the short steps; trtol 20 over the wake alone saved 4%. Neither was taken.

Other benches: dacmm reads its five codes at points and lets the step grow to 1 ns (9.2 to 5.6
CPU-s a seed, the step within 0.00001 mV and the carry error within 0.001 mV); bias lets the step
grow to 0.5 ns and interpolates its settling crossings (57 to 10 CPU-s at fast, settling 25.95
against 26.03 ns read from 50 ps samples); the logic-cells test lets the step grow to 1 ns (116
to 79 CPU-s). Not taken: a 10 ps step limit in the c2c bench (96 to 26 CPU-s at fast) read the
thin-oxide peak 5.7 mV low and 5 ps still 2.3 mV low, with the row at 1.32 V and the figure at
1.308 V; reading the dac bench's 64 codes at points moved its printed node capacitance from 20.0
to 24.7 fF; trapezoidal steps in the startup bench took 15% off at fast with the figures within
0.1 ns, and were not carried to the other corners, where the bench's gear steps were chosen for
the wake. The 38 tied-off edge units of the drawn core cost every run their evaluations and stay,
because they are the array's matching ring.

Link at half the step
~~~~~~~~~~~~~~~~~~~~~
``make link-halfstep`` (revision 9dded0a, extracted core, tt): one level 6.386 mV with the step
policy and 6.458 mV with half the step (+1.11%), jitter 7.15 and 7.09 ps (-0.06 ps), rise and
fall latencies within 2.6 ps, no bit errors in either. The policy stays.

DAC step over mismatch (dac_step_mismatch; met)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The row takes the mean step over the 20 seeds at slow and fast (``signoff sim signoff/naktu.toml
dacmm --corner slow,fast --samples 20``, schematic). The revision that added the row gave 0.647 to
0.771 mV at slow (sigma 0.027) and 0.685 to 0.840 mV at fast (sigma 0.040), four seeds outside 0.675
to 0.825 mV. The carry error holds (0.208 mV worst). The spread is idac's (3.9% at slow and 5.1% at
fast over the bias bench's seeds, worktree run of revision 59a3413), on a slow corner that sits 6%
under the nominal 0.75 mV. Attempts:

1. Eight units a side in the V_BE diode and its copies xq_sub and xq_dac, with xp_flat and xp_idac
   at 35 µm to keep the flat current (worktree run of revision f971688, on the 1 µm pg mirror):
   0.659 to 0.762 mV at slow (sigma 0.024) and 0.690 to 0.836 mV at fast (sigma 0.041), two seeds
   outside, carry error 0.242 mV worst. idac over the bias bench's seeds: 3.5% at slow and 5.4% at
   fast. No gain at fast. A split by device group (see the bias block, Mismatch) shows why: the PTAT
   copies on po give as much of idac's spread as the diode units. Reverted in 924a92c.
2. The PTAT copies xp_vbe, xp_flat and xp_idac at 1 µm long and twice as wide (bias bench by hand at
   tt, slow and fast without mismatch, not committed). At the same W/L a 1 µm copy of the 0.5 µm po
   diode carries much less, by an amount that depends on the corner: idac fell to 15.1 µA at slow,
   idet R_L (T0/T)^2 rose to 87 to 97 mV, and idac settled in 65 ns at slow. Dropped before any seed
   run. A 1 µm diode of their own on a second PTAT relay would avoid this, for a few more devices
   and another node to settle.
3. The slow step centred (worktree run of revision f82c0f2, kept). xp_idac at 33.7 µm in place of
   34.5 µm takes 0.65 µA of PTAT current out of idac, which lowers the hot step more than the cold
   one, and one unit fewer in the DAC's reference (25) lifts every step by 4%. The dac bench gives
   0.749, 0.719 and 0.758 mV at tt, slow and fast, and dacmm 0.676 to 0.775 mV at slow (sigma 0.024)
   and 0.685 to 0.832 mV at fast (sigma 0.040), one seed of 40 outside (fast sample 11 at
   0.8315 mV), with a carry error of 0.219 mV at most. On the same seeds every slow step rose by 1.4% and
   every fast one by 0.4% against revision 924a92c.

The 1 µm pg mirror of the one-level attempts narrowed idac too, because the relay feeds po. With
it alone (worktree run of revision 924a92c) dacmm gave 0.667 to 0.765 mV at slow (sigma 0.023)
and 0.686 to 0.828 mV at fast (sigma 0.039), two seeds outside, and a carry error of 0.214 mV
at most.

A further tilt could bring the last seed in on these 20 seeds by a fraction of a percent, but it
would fit the fixed seeds rather than narrow the spread, so it was not made. With the slow and
fast means 5% apart, the spread at each corner must come down to about 3.5% (σ) before the row
holds with some margin. That needs both halves of idac's spread narrowed: the diode units (16 a
side, 36 more units) and the copies on po (a 1 µm diode and copies of its own).

4. The flat copies on a gate line of their own (kept). ``pf`` is a 1 µm pMOS diode at about
   0.37 V of overdrive, fed from the PTAT relay, and xp_vbe, xp_flat and xp_idac moved onto it at
   1 µm. The V_BE diode and its copies went from four to six units a side. The copies' share of
   idac's spread fell from 2.0 and 2.7% to 1.0 and 1.2% (slow and fast), and idac spreads 2.51%
   at slow and 3.48% at fast over the bias bench's seeds (3.24 and 5.01% before). dacmm gave
   0.695 to 0.748 mV at slow and 0.711 to 0.810 mV at fast, every seed inside (worktree run of
   the bias branch, ten-unit core). With the twelve-unit core (399 ohm, DAC reference at 23
   units) the ``make test`` run of revision 2b9ee02 gives 0.684 to 0.735 mV at slow and 0.702 to
   0.799 mV at fast, and a carry error of 0.236 mV at most. The row is met.

   Sixteen units in the V_BE diode were tried first and left idac settling in 53 ns at slow,
   because the units' base capacitance loads vbe while the cold diode keeps about 1 µA; more
   current in the diode did not help, and eight units gave 45 ns, so six were kept (41 ns).

Decision margin and noise
-------------------------

Fourteen detector units a side past the tank's resonance
  Fourteen units a side and their wiring come to about 100 fF a base, past the roughly 91 fF that
  the kit's inductor3 at its default (and smallest) geometry resonates a side at 50 GHz, so the
  series-capacitor L-match had no inductive arm left. With the capacitor's bottom plate counted,
  the bases stayed at 0.76 to 0.79 of the EMF at the band edge at slow for every coupling
  capacitor (14 to 24 um) and feed (32 to 44 pH) tried (ac hand runs, extracted core), against
  the 0.8 of base_amplitude. Fix: twelve units a side in an 8 x 10 array, 14 um capacitors and a
  22 pH feed (a 16 pH line and the spine): 0.839 at slow. The twelve units lower R_L by 9% at the
  same R_L I_0, so the decision noise falls by about 3% (0.379 mV at tt against 0.390 mV, noise
  bench with the model at tt, revision cf4d864), not the 16% that fourteen would have given.

Square-law deck stalled at tt
  With R_L at 2.80 and 2.82 um the square-law test's operating point stopped on a singular matrix
  inside the reference units. Fix: a nodeset of 0.8 V on each reference line.

Receiver wake at fast after the merge of the bias, core and c2c changes
  Each change ran alone, but together the link and linkres benches at fast stopped at 21.9 ns,
  12 ns after en, with 'timestep too small' in an extracted core unit or the bias core's diode
  (``make test`` run of revision 2b9ee02), and eight of the 20 fast offset seeds stopped, six
  where a trip ramp turns the c2c's new HBT preamplifier fully off and two in the wake. Hand runs
  of the failing decks: at fast the link deck runs through the wake with trtol 10 or 7, with
  reltol 5e-5 or with gear, not with gmin at 1e-10, and ngspice's option command in the control
  section does not change trtol for a run already set up, so a wake at a short step and a
  carrier at a long one can't be had in one run. Fix: the link benches at trtol 10 (the half-step
  check at 1.25), the preamplifier pair without self-heating, and the offset bench at reltol
  5e-5. The eight fast seeds then ran to residuals of 0.03 to 0.43 mV (hand runs), but another
  fast seed (2) stopped where the last trip ramp ends, in a stage-3 unit, and ran once stage 3
  too went without self-heating. With these, ``signoff sim`` of the offset bench ran every seed
  at slow, fast and tt (60 runs), and link and linkres every run at tt, slow and fast.

Model and its benches
---------------------

Limiter transfer from a dc sweep
  The first model deck swept a current through the detector node with ``.dc``. Its first point
  solved the bias block into its off state (detector at 0.63 V in place of 1.40 V), so the stage
  curves were those of an unbiased limiter. The same deck's ``.op`` and ``.ac`` found the right
  state. Fix: a slow current ramp in the transient deck, 10 ns a leg, down, up and down, which
  starts from the transient's own operating point.

A 2 ps step on a 47 ns transient
  ``tran 2p 47n`` holds ngspice's largest step at 2 ps over the whole ramp, which cost 470 CPU-s
  at tt. Fix: ``tran 500p``, with the carrier holding the step short only where it runs (about
  50 CPU-s for the transient at tt).

KLU and the operating point
  With KLU, the transient deck's operating point converged at tt in a hand run and failed in a
  signoff run, whose cells come in another order. Fix: the default sparse solver, which costs
  no more here.

Stage fit from a swept input held twice
  The ramp passes each input level three times, so a slope taken between neighbouring points of
  the sorted sweep jumped in sign, and the fit started at fast from a gain of -0.05. Fix: the
  starting line comes from a straight fit through the middle fifth of the sweep, and the solver
  takes a least-squares step, so that a nearly linear stage (swing far above its output) can't
  make the normal equations singular.

A jitter figure with the threshold outside the eye
  Under the DAC reference fault the step at slow is 1.44 mV, so a -1.5 mV residual puts the
  threshold under the zero level and the limiter output never crosses zero. The model raised an
  error, which voided the whole bench and its fault check. Fix: a closed eye counts as one bit
  period.

Decision noise taken at the limiter output
  The first model took the zero level's noise at the limiter output, 0.461, 0.399 and 0.543 mV
  rms at tt, slow and fast referred to the detector output (clean-clone run of revision 7387ceb).
  With it, one fast offset seed of 40 (seed 14, residual -0.52 mV) came out at a bit-error ratio
  of 10^-5.97 against the 10^-6 of link_with_residual. The decision is taken by the c2c's
  comparators, behind its preamplifier, whose 3.2 GHz bandwidth at fast (against 4.5 GHz at the
  limiter output) takes out more noise than the preamplifier adds. Fix: the noise is taken at the
  preamplifier's output and referred by the gain from the detector output to there: 0.390, 0.334
  and 0.463 mV (clean-clone run of revision d3e3527). The same seeds then give 10^-7.8 at worst.

Faults that did not move the model
  A half-area input coupling capacitor was the first model fault. It moved the tank's peak to
  49 GHz and lifted the bases to 1.08 of the EMF, so the bit-error ratio at 30 mV stayed at its
  floor, which the zero level sets (model bench at tt in a patched copy). Detector loads drawn at
  half length moved the ratio to 10^-5.9 at fast, but the ac deck's operating point failed at tt
  in the patched copy, and a crash catches nothing. The kept fault doubles the DAC reference
  diode, which halves the threshold step: 10^-3.6, 10^-4.3 and 10^-2.9 at tt, slow and fast in a
  patched copy, with the noise still taken at the limiter output.

Logic through the flow
----------------------

Clock gate on the free-running clock
  The kit's latch-based gate placed straight on clk, with en as its enable, read 2.198 uA in the
  sleep bench at fast against 2 uA, because its latch switches at every clock edge in
  power-down. Fix: the synchronisers run on clk OR NOT en, held high in power-down, and the gate
  sits behind them, opened by the synchronised en (0.862 uA at fast in the clean-clone run of
  revision d3e3527). doc/logic.rst has the details.

Final report hung on a clock-tree dummy load
  With the tree builder's dummy loads the flow's final report stopped while it drew the clock
  image, on a dummy load with no output net. Fix: no dummy loads, and the flow script ends any
  tool that runs past 30 minutes as a failure.

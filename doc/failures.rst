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

Open
----
- The DAC still sits on detp and detn in naktu_afe until its instance there moves to colp and
  coln.
- The c2c's largest thin-oxide voltage at fast is 1.34 V, from 50 to 80 mV of undershoot below vss
  on two internal nodes for a few picoseconds.
- With the headers following en, the c2c clamp (run low) pulls its gate nodes toward vss through
  the 200 ohm stoppers while stage 3 is powered, for the 50 ns between en and run. No row fails on
  it, but stage 3 sits clamped and draws extra current in that window. Releasing the clamp with
  bias_ok, or clamping behind the stage-3 loads only in power-down, is the candidate.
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
Open
----
- The DAC adds about 37 fF to each detector node, against 15 fF planned, because every switch
  must stay in triode to hold its sink's drain voltage.
- The DAC step comes from iref and does not track rppd, so the resistor corners alone move it
  about 10%. The step row fails at slow over mismatch. An idac that tracks rppd is the fix.
- Jitter at slow is 77.7 ps against 100 ps (link at slow, schematic). Split by edge, rising edges
  arrive 661 to 681 ps after the envelope and falling edges 603 to 622 ps, so about 55 ps is a
  systematic rise-fall skew (threshold position, c2c edge mismatch of 17.9 ps) and about 20 ps a
  spread with run length. The skew is the part to cut before residual offset is added to it.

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

Open
~~~~
- With the feed inductance that the drawn spines give (about 6 pH a side, in place of the
  20 pH that ``naktu_input`` holds), the core bench gives 4.55 mV at slow against the row's
  4.8 mV (hand runs on the extracted core, see Feed inductance in Drawn core). The coupling capacitor alone
  reaches 4.79 mV at best, so the input match has to be retuned for the 12 fF of base wiring
  before its feed inductance is lowered to the drawn value.

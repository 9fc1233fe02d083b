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

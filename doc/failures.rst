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

Open
----
- The DAC adds about 37 fF to each detector node, against 15 fF planned, because every switch
  must stay in triode to hold its sink's drain voltage.
- The DAC step comes from iref and does not track rppd, so the resistor corners alone move it
  about 10%. The step row fails at slow over mismatch. An idac that tracks rppd is the fix.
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

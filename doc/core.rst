Input, detector, core and limiter
=================================

The carrier reaches the detector through ``naktu_input``, a schematic, and is detected and first
amplified in ``naktu_core``, the drawn block. Stages 2 and 3 of the limiter are in ``naktu_lim``.

Input network
-------------

Each side of the 100 ohm source feeds its phase of the main pair through a 7 µm by 7 µm MIM
capacitor (74 fF), with the centre-tapped tank across the two feed points and a lumped feed
inductance of 6 pH a side between the tank and the bases. The tank is a lumped model of the
kit's inductor3 at its default geometry (221.5 pH, Q near 12, substrate capacitance), not a drawn
device, and stays a model because Magic extracts no inductance. The feed inductance is our
estimate for the drawn Metal5 base spines (see the layout notes).

At 50 GHz the ten units a side look like about 310 ohm in parallel with 60 fF, and the drawn base
wiring adds 12 fF. With a large coupling capacitor the 50 ohm source sits straight across that
load and the bases see about 0.8 of the EMF, the figure of the first cut. A series capacitor
of 74 fF and the tank's shunt inductance form an L-match instead, which transforms the source
up towards the array's parallel resistance, so the bases now see 0.852 to 1.035 of the EMF over
47.5 to 52.5 GHz and the three corners (ac on the extracted core, full run of revision 9dded0a). The price is a little more spread over corners, because
the match moves with the MIM and junction capacitances.

Detector
--------

Each side of the main pair is ten separate npn13G2 units (Nx = 1) with their emitters on vss
and their collectors summed, so the carrier's fundamental cancels and the envelope term adds.
The dummy is twenty units with their bases on the reference line and no input. The reference
diode is sixteen units fed with idet (168 µA at tt and 27 C), so each unit of the pair and the
dummy carries 10.5 µA and one unit's area draw moves I_0 by 2.5% rather than 10%. With I_0 per
branch and V_in the peak differential voltage at the bases, the envelope at the detector output
is

    V_out = R_L I_0 V_in^2 / (8 V_T^2)

``tests/test_square_law.py`` drives the bases at 1 GHz and compares with the formula, taking I_0
and R_L from the same run. At tt the detector sits 10.06% under it at 2 mV and 9.48% at 20 mV
(that run), just outside the 10% bar at the smallest inputs: the pair's own nf, r_E and high
injection take about 9%, the cascodes 0.13% and stage 1's base current about 0.5% (see the design
failures).

The detector current is PTAT squared over rppd (the bias block's translinear cell), so R_L I_0
grows as T^2 and the one level R_L I_0 V_b^2 / (8 V_T^2) stays flat over temperature and over
the resistor corners. R_L I_0 is 46 mV at 27 C and about 65 mV at 85 C.

Cascodes and the load node
--------------------------

The 20 unit collectors of each side and the DAC sit on colp and coln, the emitters of two
common-base npn13G2 cascodes a side whose bases are on vcc. The cascodes hand the current to
the 439 ohm rppd loads on detp and detn, which carry only the cascodes' own collectors, the
stage-1 inputs and their wiring. With the collectors on the load node, as in the first cut, its
time constant at slow was 76 ps (design review). The cascode's emitter pole (1/g_m against the
collectors, the DAC and 41 fF of drawn wiring) is now the larger of the two poles, and ac gives an
effective time constant of 28.9, 35.5 and 23.2 ps at tt, slow and fast (full run of revision
9dded0a, extracted core), against the plan's 35 ps.

Keeping the cascode bases on vcc needs no bias. It leaves the detector units 0.59 V of V_CE at
slow (colp at vcc less one cascode V_BE) and the cascodes themselves at under 0.2 V of forward
V_BC at fast.

Limiter
-------

Every stage is an emitter-coupled pair with rppd loads and an sg13_hv tail of 600 µA (PTAT,
twelve 4 µm by 1 µm units from a 50 µA reference), coupled collector to base with no followers.

=======  ===========  ======  =====================================  ==========================
Stage    Units        Load    Gain (ideal I R / 2 V_T)               Reason
=======  ===========  ======  =====================================  ==========================
1        2 a side     667 Ω   7.7                                    offset 2.5 mV sigma
2        2 a side     667 Ω   7.7                                    half the r_E loss of one
3        2 a side     500 Ω   5.8                                    300 mV swing for the c2c
=======  ===========  ======  =====================================  ==========================

Each stage's C_bc would appear multiplied by its gain on the node before it, which at the load
node alone added 14 ps to the detector's time constant at slow (ac runs of the schematic while
the stage was designed). Two more units from each input to the opposite output, with their
emitters strapped to their bases, cancel it with the same junction at the same bias, so the
stages keep their gain and lose the Miller load. Twice the first cut's current on loads of two
thirds the value gave the chain a time constant up to o3 of 54 ps at tt and a limiter gain of 153,
124 and 184 at tt, slow and fast (ac, full run of revision 9dded0a), against 97 ps in the first
cut.

Each stage's load supply comes through its own sg13_hv pMOS header (300 µm, about 27 mV drop)
with 0.6 pF of MIM decoupling. The headers are off in power-down, so the loads draw no current
from vcc while the c2c's input clamp ties the stage-3 outputs together.

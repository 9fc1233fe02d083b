Input, detector, core and limiter
=================================

The carrier reaches the detector through ``naktu_input``, a schematic, and is detected and first
amplified in ``naktu_core``, the drawn block. Stages 2 and 3 of the limiter are in ``naktu_lim``.

Input network
-------------

Each side of the 100 ohm source feeds its phase of the main pair through a 14 µm by 14 µm MIM
capacitor (296 fF), with the centre-tapped tank across the two feed points and a lumped feed
inductance of 22 pH a side between the tank and the bases. The tank is a lumped model of the
kit's inductor3 at its default geometry (221.5 pH, Q near 12, substrate capacitance), not a drawn
device, and stays a model because Magic extracts no inductance. The default geometry is also the
smallest inductor3 that the kit draws.

At 50 GHz the twelve units a side and their drawn base wiring come to about 85 fF, which is within
a few fF of what the tank resonates at 50 GHz (about 91 fF a side). The tank then leaves no
inductive arm for the series-capacitor L-match of the ten-unit array. With the old 6 pH of feed,
coupling capacitors of 7 to 14 µm left the bases at 0.75 to 0.80 of the EMF at the band edge at
slow (ac hand runs on the extracted twelve-unit core, not committed). We match the other way
round instead. The feed inductance and the bases' capacitance form a second L section that lifts the
bases above the tank's own swing, and the coupling capacitor is made large enough to stay out of
the way. Of the 22 pH, 6 pH is our estimate for the drawn Metal5 base spines (see the layout
notes) and 16 pH is a Metal5 line 1 µm wide and 21 µm long from each tank terminal to the middle
of its spine. That line is part of the match and must be drawn at that length at the level above.
The tank node carries 7 fF a side for the capacitor's bottom plate, its wire and the feed line.

The bases see 0.903 to 0.929 of the EMF over 47.5 to 52.5 GHz at tt, 0.839 to 0.889 at slow and
0.950 to 0.959 at fast (ac on the extracted core, worktree run of this branch). The match holds
the corners closer together than the ten-unit one did (0.852 at slow to 1.035 at fast in the full
run of revision 9dded0a), so the '1' level moves less from slow to fast.

Detector
--------

Each side of the main pair is twelve separate npn13G2 units (Nx = 1) with their emitters on vss
and their collectors summed, so the carrier's fundamental cancels and the envelope term adds.
The dummy is 24 units with their bases on the reference line and no input. The reference diode
is sixteen units fed with idet (168 µA at tt and 27 C), so each unit of the pair and the dummy
carries 10.5 µA and one unit's area draw moves I_0 by 2.5% rather than 10%. With I_0 per branch
(126 µA) and V_in the peak differential voltage at the bases, the envelope at the detector output
is

    V_out = R_L I_0 V_in^2 / (8 V_T^2)

The loads are 399 ohm (rppd, 2 µm by 2.82 µm), so R_L I_0 is 50 mV at 27 C. The noise at the
detector output is mostly the loads' thermal noise and the pair's shot noise, whose power goes as
R_L for a given R_L I_0, so more units at a lower R_L give the same '1' level with less noise. The
number of units is set by the input match. Ten units a side left the tank a margin. With
fourteen, the bases stayed under 0.8 of the EMF at the band edge at slow for every coupling
capacitor (14 to 24 µm) and feed (32 to 44 pH) tried with the capacitor's bottom plate counted,
at 0.76 to 0.79 (ac of the extracted fourteen-unit core with the input network, hand runs, not
committed). Twelve are what the tank and a 22 pH feed lift to 0.84 at slow.

``tests/test_square_law.py`` drives the bases at 1 GHz and compares with the formula, taking I_0
and R_L from the same run. At tt the detector sits 10.00% under it at 2 mV (10.003% before
rounding) and 9.44% at 20 mV (the pytest on this branch), on the 10% bar. The pair's own nf, r_E
and high injection take about 9%, the cascodes 0.13% and stage 1's base current about 0.5%, which
grows with R_L. With 2.79 µm loads (396 ohm) the same test gives 9.998%. A lower density would
give margin, but two more reference units would cost the current that lowers the noise.

The noise bench gives less than this argument suggests. At fast the detector output carries
7.28 nV/√Hz at 100 MHz, 0.517 mV rms in the limiter band and 0.072 mV in the decision band,
against 7.40 nV/√Hz, 0.520 mV and 0.073 mV for the ten-unit core (noise, extracted core, worktree
runs of this branch and of revision ca15c8f). R_L I_0 went up from 46 to 50 mV to lift the slow
'1' level, which takes back part of the lower R_L, and the shorter detector time constant lets
more of the load noise into the limiter band. At tt the schematic core gives 6.53 nV/√Hz and
0.480 mV in the limiter band, where the extracted ten-unit core gave 6.61 nV/√Hz and 0.438 mV.
The extracted run at tt stopped in the model's operating point (see the design failures), and
the schematic carries no wiring to narrow the band, so the two tt figures do not compare well.

The detector current comes from the bias block's translinear cell over rppd, so R_L I_0 follows
the resistor corners and grows with temperature. A pure T^2 law would hold the one level
R_L I_0 V_b^2 / (8 V_T^2) flat over temperature, but the fast corner's higher base ratio then
puts its one level about 40% over the slow one's. The cell is therefore tilted to about T^1.73
(idet R_L (T0/T)^2 reads 77.0 mV at slow and 71.3 mV at fast, bias block document), which
lifts the cold one level and lowers the hot one. R_L I_0 is 50 mV at 27 C.

Cascodes and the load node
--------------------------

The 24 unit collectors of each side and the DAC sit on colp and coln, the emitters of two
common-base npn13G2 cascodes a side whose bases are on vcc. The cascodes hand the current to
the 399 ohm rppd loads on detp and detn, which carry only the cascodes' own collectors, the
stage-1 inputs and their wiring. With the collectors on the load node, as in the first cut, its
time constant at slow was 76 ps (design review). Two poles are left: R_L with the load node's own
capacitance, and the cascode's 1/g_m against the collectors, the DAC and the drawn colp wiring.
ac gives an effective time constant of 27.3, 33.6 and 21.9 ps at tt, slow and fast (worktree run
of this branch, extracted core), against the 35 ps of detector_pole. The ten-unit core with 439 ohm loads
gave 28.8, 35.2 and 23.3 ps (clean-clone run of revision 07eca84).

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

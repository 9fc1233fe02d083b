Bias block (naktu_bias)
=======================

The bias block makes every current the receiver needs. A ΔV_BE core built from npn13G2 units
gives a PTAT current, which the block turns into three kinds of output. The limiter tail
references (itl1, itl) stay PTAT, so the limiter gain I_T R / (2 V_T) holds over temperature.
The DAC reference (idac) is a flat current over rppd, V_BE/R plus ΔV_BE/R, so the DAC step
R_L I_unit follows the load resistor and does not move with temperature. The detector reference
(idet) is made by a translinear cell from the PTAT current and a second current of the flat kind,
and goes nearly as T^2/R. The one level R_L I_0 V_b^2 / (8 V_T^2) then follows the resistor
corners and moves by only a few percent with temperature (see Translinear cell). The 50 µA bench reference (iref) feeds the c2c reference (ic2c) and the bias_ok check. The block
also shifts en up to the vcc domain and drives the limiter header gates (hdrb).

Ports
-----

============  =====  =========  ==============================================================
Port          Dir    Level      Meaning
============  =====  =========  ==============================================================
vcc           in     supply     1.43 to 1.58 V
vddl          in     supply     1.14 to 1.26 V, logic and bias_ok
vss           in     supply     ground
iref          in     vcc        50 µA from the bench, sunk by a diode to vss, also in power-down
en            in     vddl       high is active
idet          out    current    168 µA at 27 C (tt), near T^2/R, into the core's 16-unit reference diode
itl1, itl     out    current    50 µA PTAT at 27 C into the stage-1 and stage-2/3 tail diodes
idac          out    current    21.4 µA, flat over temperature and as 1/R over the rppd corners
ic2c          out    current    20 µA from iref
hdrb          out    vcc        vss while en is high, vcc otherwise
bias_ok       out    vddl       high once the iref copy and the PTAT copy are both up
============  =====  =========  ==============================================================

Every output current is zero while en is low. The outputs go through 0 V sources inside the
block (videt, vitl1, vitl, vidac, vic2c), so that benches can read them as
``i(v.<path>.videt)``.

PTAT core
---------

The core has no amplifier. Q1 is 16 diode-connected Nx = 1 units, Q2 is 32 units whose common
emitter goes to vss through an rppd resistor (2 µm by 19.6 µm). A pMOS mirror feeds Q1 four
times the current of Q2, so the density ratio is 8 and I_Q2 = V_T ln 8 / R = 21 µA at 27 C. The
loop gain at the operating point is 1/(1 + ln 8) = 0.32. Each leg holds separate unit instances,
because the kit draws a 10% area error for each instance, and with 16 against 32 units the
ΔV_BE error is 1.5% (1σ).

M1, M2, the relay and xp_sense are 1 µm long and twice as wide as in the first cut. A threshold
error of M1 reaches idet through both copies that feed the translinear cell, so these devices set
much of idet's spread over mismatch (see Mismatch), and four times the area halves their share. The
price is a slower pg node. The kick ends later, pg undershoots its final value, and the currents
then relax with a time constant of about 5.6 ns at slow, against 3 ns with the 0.5 µm mirror
(bias.sp at slow, waveforms of hand runs). A 2 µm kick gained 2.4 ns for a larger overshoot, and a
0.5 µm one lost 5 ns (see the design failures, One level over mismatch at fast).

The zero-current state is the loop's second equilibrium. One more unit on vb (xup_q) feeds a
pMOS mirror whose output is compared with a weak nMOS sink of about 1 µA. While the copy is
below the sink, a NOR of that node and the inverted enable pulls pg down, and the kick ends near
20% of the final unit current. The unit works into a pMOS diode rather than a pull-up because a
saturated unit stalled the transient of the whole receiver. The detector node is reset while en
is low, so a short en low pulse re-arms the kick.

A relay pMOS copies the core into the nMOS diode nd, whose two copies feed 42 µA each into the
pMOS diodes po and pf. The po line (0.5 µm devices) carries the itl1 and itl outputs, and the pf
line (1 µm) the PTAT feeds of the flat cell (see Flat current). The first cut had a second
kick on po for its 1.5 pF line. Once idet left po the line was light enough to settle within the
bias budget without it, so the kick and its nine devices were removed.

Flat current
------------

The usual V_BE/R cell puts V_BE across a resistor through a follower. Under 1.43 V when cold a
follower does not fit, because 2 V_BE or V_BE plus an hv V_GS is more than the supply. So we take
the resistor current by difference. Node vbe gets 21 µA of PTAT current from xp_vbe. The rppd
resistor xr_vbe takes V_BE/R from it, and the six-unit diode xq_vbe keeps the rest. Two copies
of that diode (xq_sub, xq_dac, six units each) subtract what the diode keeps from larger PTAT
currents (xp_flat, xp_idac). What is left at the flat and idac nodes is V_BE/R plus the PTAT
excess of xp_flat or xp_idac over xp_vbe. For idac the excess just makes up the fall of V_BE/R
with temperature, so idac is flat (21.4 µA at tt). The flat node gets a larger excess and rises
with temperature, 31 µA at tt against 26 µA at slow and 37 µA at fast, which tilts idet (see
Translinear cell).

xp_vbe gives 1.4 times V_BE/R at 27 C. The diode must keep some current when cold, where V_BE/R
is highest and the PTAT feed lowest, and it keeps 0.8 µA at slow (ss, wcs, −20 C). The price is
the hot end, where the diode keeps 12.9 µA at fast, more than half of idac, so the area mismatch
between xq_vbe and xq_dac reaches idac there (see Mismatch).

The subtraction magnifies the errors of the PTAT copies. A 1% error in xp_idac moves idac by
about 1.3%, and one in xp_vbe by about 1%. So the three copies hang on a gate line of their own,
pf, whose diode is 1 µm long and runs at about 0.37 V of overdrive (V_SG 0.97 V at tt, against
0.75 V on po). At the same area the higher overdrive halves the current error of a threshold
mismatch, and the longer channel halves that of the kit's length draw. po cannot take this
overdrive, because its itl copies need the headroom. The idac copy sees the least V_DS, 0.46 V
at slow, about 0.1 V above its saturation voltage.

Six units a side is a compromise with settling. The units' bases load vbe, and when cold the
diode keeps so little current that vbe follows the start-up overshoot of the PTAT current slowly.
In hand variants of bias.sp at slow, idac settled in 26, 41, 45 and 53 ns with four, six, eight
and sixteen units a side.

Translinear cell
----------------

The loop xq_flat, xq_sense, xq_det, xq1 gives J_flat J_det = J_sense J_q1. xq1 is the core's own
Q1 at 4 I_ptat, xq_flat (16 units) carries the flat current and xq_sense (32 units) carries a
PTAT copy of M1, so I_det is proportional to I_ptat^2 / I_flat. A stacked loop would need two
V_BE under 1.43 V, so the loop alternates instead, and xq_sense and xq_det share the emitter node
emit. That node sits at V_T ln 6, because xq_sense runs at a sixth of the flat density, so its
sink xn_emit works in triode. Its gate is xq_sense's collector, which holds xq_sense at its PTAT
collector current. xq_det works at a quarter of Q1's density and its 20 µA goes through the pdet
diode into the idet output (11.5 times pdet).

With a flat I_flat, idet would go exactly as T^2/R. The fast corner's higher base ratio then put
the one level at fast 35% above slow, and the offset bench's seeds left the one-level row at
fast (see the design failures, One level over mismatch at fast). So the flat node carries a
larger PTAT share than idac and rises with temperature, and idet grows a little slower than T^2.
idet R_L (T0/T)^2 is 77.05 mV at slow and 71.32 mV at fast, against 74.29 and 76.21 mV with the
flat I_flat, and both stay within the idet_scale row (70.1 to 77.5 mV). The tilt over
temperature alone is in the tracking table under Results.

The xn_emit loop is one stage with its dominant pole on sense. With the loop opened at xn_emit's
gate (1 kH in series, ac injected through 1 F, in a copy of the block run by hand with its bias
bench loads), it has 34 to 41 dB of gain, crosses unity at 93 to 133 MHz and has 84 to 88
degrees of phase margin at tt, slow and fast. The cell is driven by the PTAT core and has no
state of its own to start, so its start-up is the core's.

Reference mirror, enable, headers and bias_ok
---------------------------------------------

iref is sunk by a 10 µm/1 µm nMOS diode, which stays connected in power-down so that the pin sits
at one V_GS. A 1/5 copy, switched by en, feeds the pMOS diode pr (10 µA), which is copied twice
into ic2c.

en is inverted by an sg13_lv inverter on vddl and shifted to vcc by a cross-coupled sg13_hv
latch, then buffered into enh and enb. hdrb is the inverse of enh, so the headers are on as soon
as en is high. An earlier cut had a second latch for hdrb, left from the time when run released
the headers. In power-down enh pulls pg, po, pf, pr and pdet to vcc and enb pulls vb, the relay
diode, sense and idac to vss. The pull-down on idac matters because the DAC's 65 sinks would
otherwise leak while their gate line decays.

bias_ok is the AND of two current comparisons. Node oka compares the 10 µA iref copy with a
5.3 µA PTAT sink, so it is high only with iref present. Node okb compares a 10.5 µA copy of po with
a 5 µA sink from iref, so it is high only with the PTAT current up. A NAND in sg13_hv devices on
vddl and an sg13_lv inverter give bias_ok.

Sizes
-----

=================  =====================  ===========  ============================================
Device             Size                   Current      Reason
=================  =====================  ===========  ============================================
Q1                 16 x npn13G2 Nx=1      84 µA        density 8 times Q2, separate draws
Q2                 32 x npn13G2 Nx=1      21 µA        ΔV_BE error 1.5% (1σ)
R                  rppd 2 µm x 19.6 µm    21 µA        53.8 mV across it at 27 C
M1, M2             16, 64 µm / 1 µm       21, 84 µA    four times the first cut's area, for matching
po diode           52 µm / 0.5 µm         42 µA        0.15 V overdrive for itl headroom
itl1, itl pMOS     64 µm / 0.5 µm         50 µA        1.23 x po diode
xnf                16 µm / 1 µm           42 µA        xnm's size, feeds pf
pf diode           24 µm / 1 µm           41 µA        0.37 V overdrive, matching of the flat copies
xp_vbe             12 µm / 1 µm           21 µA        1.4 V_BE/R at 27 C
xr_vbe             rppd 0.5 µm x 86 µm    15 µA        V_BE/R share of the flat currents
xq_vbe             6 x npn13G2 Nx=1       5.5 µA       kept by the diode at 27 C
xp_flat            21.5 µm / 1 µm         37 µA        PTAT share that tilts idet
xp_idac            15.8 µm / 1 µm         27 µA        PTAT share that keeps idac flat
xq_sub, xq_dac     6 x npn13G2 Nx=1       5.5 µA       copies of xq_vbe, as many units
xq_flat            16 x npn13G2 Nx=1      31 µA        2 µA a unit at 27 C
xp_sense           8 µm / 1 µm            10.6 µA      half of M1
xq_sense           32 x npn13G2 Nx=1      10.6 µA      a sixth of the flat density
xn_emit            16 µm / 0.45 µm        31 µA        triode at V_T ln 6, xp_sense keeps 0.5 V at slow
xq_det             16 x npn13G2 Nx=1      20 µA        a quarter of Q1's density
pdet, idet pMOS    12.5, 144 µm / 0.5 µm  20, 168 µA   ratio 11.5
iref diode         10 µm / 1 µm           50 µA
pr                 7 µm / 0.5 µm          10 µA        0.25 V overdrive
ic2c pMOS          14 µm / 0.5 µm         20 µA
=================  =====================  ===========  ============================================

The block holds 64 MOS devices and 131 npn13G2 units. In a transient of 200 identical devices
run by hand at tt, one PSP device cost about 10 µs of each Newton iteration and one npn13G2
about 9 µs, so the units are not free either.

Results
-------

All figures come from the schematic with the kit's models. benches/bias.sp loads each output as
its block does: idet with the 16-unit reference diode, the bases of the 40 detector units and
the centre-tap MIM capacitor, itl1 and itl with their tail diodes and the gates of the tails
they feed, idac with the DAC's reference behind its replica switch and the gates of its 65
sinks, ic2c with the c2c's diode and tail gates, and hdrb with 100 fF. The supplies ramp up with
en low, en rises at 100 ns and falls at 300 ns. The tracking figures are idet R_L (T0/T)^2 with
T0 = 300.15 K and idac R_L, where R_L is an rppd of the detector loads' geometry in the same run.

=====================================  ========  ========  ========
Figure (bias.sp)                       tt        slow      fast
=====================================  ========  ========  ========
idet (µA)                              167.9     114.6     253.1
itl1, itl (µA)                         50.7      37.5      69.1
idac (µA)                              21.4      19.1      23.6
ic2c (µA)                              19.7      18.8      20.5
idet R_L (T0/T)^2 (mV)                 73.77     77.05     71.32
idac R_L (mV)                          9.41      9.14      9.46
settling of idet to 1% (ns)            40.2      45.5      35.6
settling of idac to 1% (ns)            34.5      41.0      20.1
settling of itl1, itl to 1% (ns)       33.6      38.2      30.1
bias_ok after en (ns)                  14.9      15.4      15.5
V_DS of the idet pMOS (V)              0.77      0.65      0.92
V_DS of the itl pMOS (V)               0.39      0.34      0.44
power from both supplies (µW)          957       677       1387
power-down current (nA)                13.8      11.4      23.6
=====================================  ========  ========  ========

The figures come from a worktree run of revision 1dbc864 (``signoff sim`` at tt, slow and fast).
The project rows bias_settle (50 ns) and idet_scale (70.1 to 77.5 mV, idet times a 439 ohm rppd
bar, the ten-unit core's load) hold these figures, with bias_sleep (100 nA). Power includes the currents
delivered to the loads. Power-down current is the mean supply current 250 to 300 ns after en
fell. idet settles last at every corner, because the 1 µm pg mirror leaves the core slower (see
PTAT core), and the translinear cell then follows. idac comes next at slow, where the six-unit
V_BE diode and its copies slow vbe (see Flat current). In the full run of revision 9dded0a, with
the 0.5 µm mirror, the slowest current at slow was idac at 37.3 ns, and idet settled in 32.6 ns.

The table below gives the tracking figures relative to tt at 27 C. The tt row at −20 and 85 C
comes from bias.sp with ``signoff sim --corner tt --at temp=-20,85``, and the slow and fast rows
from the run above, all on revision 1dbc864.

===============================  =========  =========  =========
idet R_L (T0/T)^2 against tt     −20 C      27 C       85 C
===============================  =========  =========  =========
tt                               +5.0%      0          −4.3%
slow corner (ss, wcs, 1.43 V)    +4.4%
fast corner (ff, bcs, 1.58 V)                          −3.3%
===============================  =========  =========  =========

Over temperature alone idet goes about as T^1.73, the tilt of the flat node (see Translinear
cell). idac R_L moves by −1.0% and −0.9% at −20 and 85 C at tt, and by −2.8% and +0.5% at slow
and fast. The rppd corners were not run on this revision. With the flat I_flat of earlier
revisions, hand runs with the kit's res_wcs and res_bcs sections moved idet R_L (T0/T)^2 by less
than 1.2% against tt.

The whole-receiver start-up (benches/startup.sp, signoff sim at slow, worktree run of revision
1dbc864) settled every bias current to 1% in 45.45 ns (row bias_startup, 50 ns) after the first
en rise and in 39.35 ns after the second, against 45.25 and 44.25 ns on revision ca15c8f.
bias_ok stayed low while iref was missing and rose once iref returned, and the largest sg13_lv
oxide voltage was 1.144 V.

Mismatch
~~~~~~~~

The 20 fixed seeds of bias.sp at slow and at fast (``signoff sim signoff/naktu.toml bias --corner
slow,fast --samples 20``, schematic, every kit mismatch section) give the spreads below. The
first and third columns are a worktree run of revision ca15c8f, with the flat copies on po and
four-unit V_BE diodes, and the others one of revision 1dbc864.

==========  ===============  ===============  ===============  ===============
σ/mean      slow, ca15c8f    slow, 1dbc864    fast, ca15c8f    fast, 1dbc864
==========  ===============  ===============  ===============  ===============
idet        7.1%             7.2%             7.4%             6.6%
idac        3.2%             2.5%             5.0%             3.5%
==========  ===============  ===============  ===============  ===============

Over the seeds of revision 1dbc864 idet ran from 96 to 127 µA at slow and 216 to 276 µA at fast,
and idac from 18.2 to 19.9 µA and 21.9 to 25.1 µA. A σ from 20 seeds is good to about ±16% of
itself, and every added device reshuffles the draws of the others, so the table resolves a change
of a fifth and not much less. Operating points of the block with its bench loads and en held
high, run by hand over 100 seeds at each corner, give the same picture: idac went from 2.8% to
2.5% at slow and from 4.9% to 3.6% at fast, and idet from 6.8% to 7.5% at slow and from 7.9% to
7.1% at fast. So idac is narrower, and idet is not.

The same operating points with mismatch kept on one group of devices at a time (``mm_ok=0`` on
the others, 40 seeds a group, revision 1dbc864) split the spread as below. Each figure is good
to about ±11% of itself, and the groups add roughly in quadrature.

================================================  ======  ======  ======  ======
σ/mean from one group                             idet    idet    idac    idac
                                                  slow    fast    slow    fast
================================================  ======  ======  ======  ======
Q1 (16 units)                                     3.4%    3.4%    0.5%    0.4%
Q2 (32 units)                                     1.1%    1.1%    0.4%    0.3%
M1, M2, xp_sense, relay                           2.9%    2.1%    0.9%    0.5%
nd, xnm, xnf                                      2.0%    1.3%    1.6%    0.9%
pf diode                                          0.5%    0.3%    0.4%    0.2%
xp_vbe, xp_flat, xp_idac                          0.9%    1.0%    1.0%    1.2%
xq_vbe, xq_sub, xq_dac (6 units each)             0.2%    2.0%    0.2%    3.3%
xq_flat (16 units)                                2.1%    2.1%    0       0
xq_sense (32 units)                               1.7%    1.7%    0       0
xq_det (16 units)                                 2.1%    2.1%    0       0
pdet, idet pMOS                                   2.6%    2.0%    0       0
================================================  ======  ======  ======  ======

On revision ca15c8f the copies on po gave 2.0% and 2.7% of idac at slow and fast and the po
diode another 0.7% and 0.5%. On pf the copies give 1.0% and 1.2%, and the pf diode 0.4% and
0.2%. The V_BE units went from 4.1% to 3.3% of idac at fast with six units a side, and they are
now the largest term at fast. The unit term only halves with four times the units, and every
unit slows vbe (see Flat current). At slow the largest term is the nd relay, through the PTAT
share of idac, and a relay at 2 µm long put 3 ns on idet's settling at slow and 6 ns on itl's.

idet spreads more than the first cut's PTAT idet (3.1%), because the square doubles the errors
of the PTAT copies and the translinear cell adds its own. The largest single term is Q1. Its
area error enters the loop directly and again through ΔV_BE. Then come the pg mirror, the pdet
mirror and the cell's units. Each term that the group runs point at costs settling to narrow.
Q1 and Q2 at twice the units put idet's settling at slow to 57 ns, a 1 µm pdet mirror at 0.36 V
of overdrive halved its term but the startup bench's second en rise then settled in 57 ns, and
32 units in xq_flat gave 53 ns (hand variants at slow, not committed). The flat node's larger
PTAT share also takes more of the relay's error into idet. The units of xq_flat and xq_sense
doubled to 16 and 32 at little cost in settling.

Not done
--------

The layout is not drawn. The mismatch runs of the block alone are bias-bench runs with seeds, not
a sign-off row. The idet spread is not narrower than on revision ca15c8f, and the one-level row
holds on its 20 seeds through the tilt of idet rather than a narrower spread (see the design
failures, One level over mismatch at fast). The rppd corners of the tracking table were not
rerun. The loop-gain figures come from a hand run of a copy with the loop opened, made with the
0.5 µm xp_sense and 16 xq_sense units, which no bench repeats.

Bias block (naktu_bias)
=======================

The bias block makes every current the receiver needs. A ΔV_BE core built from npn13G2 units
gives a PTAT current, which the block turns into three kinds of output. The limiter tail
references (itl1, itl) stay PTAT, so the limiter gain I_T R / (2 V_T) holds over temperature.
The DAC reference (idac) is a flat current over rppd, V_BE/R plus ΔV_BE/R, so the DAC step
R_L I_unit follows the load resistor and does not move with temperature. The detector reference
(idet) goes as T^2/R, made by a translinear cell from the PTAT and flat currents, so the one
level R_L I_0 V_b^2 / (8 V_T^2) stays flat over temperature and over the resistor corners. The
50 µA bench reference (iref) feeds the c2c reference (ic2c) and the bias_ok check. The block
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
idet          out    current    168 µA at 27 C (tt), as T^2/R, into the core's 16-unit reference diode
itl1, itl     out    current    50 µA PTAT at 27 C into the stage-1 and stage-2/3 tail diodes
idac          out    current    22 µA, flat over temperature and as 1/R over the rppd corners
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

The zero-current state is the loop's second equilibrium. One more unit on vb (xup_q) feeds a
pMOS mirror whose output is compared with a weak nMOS sink of about 1 µA. While the copy is
below the sink, a NOR of that node and the inverted enable pulls pg down, and the kick ends near
20% of the final unit current. The unit works into a pMOS diode rather than a pull-up because a
saturated unit stalled the transient of the whole receiver. The detector node is reset while en
is low, so a short en low pulse re-arms the kick.

A relay pMOS copies the core into an nMOS mirror, which feeds 42 µA into the po diode. The po line
carries the itl1 and itl outputs and the PTAT feeds of the flat cell. The first cut had a second
kick on po for its 1.5 pF line. Once idet left po the line was light enough to settle within the
bias budget without it, so the kick and its nine devices were removed.

Flat current
------------

The usual V_BE/R cell puts V_BE across a resistor through a follower. Under 1.43 V when cold a
follower does not fit, because 2 V_BE or V_BE plus an hv V_GS is more than the supply. So we take
the resistor current by difference. Node vbe gets 21 µA of PTAT current from xp_vbe. The rppd
resistor xr_vbe takes V_BE/R from it, and the four-unit diode xq_vbe keeps the rest. Two copies
of that diode (xq_sub, xq_dac, four units each) subtract what the diode keeps from larger PTAT
currents (xp_flat, xp_idac). What is left at the flat and idac nodes is V_BE/R plus the PTAT
excess of xp_flat over xp_vbe, that is V_BE/R plus ΔV_BE/R. At 27 C (tt) the V_BE/R share is
15.4 µA and the PTAT share 6.9 µA.

xp_vbe gives 1.4 times V_BE/R at 27 C. The diode must keep some current when cold, where V_BE/R
is highest and the PTAT feed lowest, and it keeps 0.8 µA at slow (ss, wcs, −20 C). The price is
the hot end, where the diode keeps about half of the flat current, so the xq_vbe to xq_dac area
mismatch reaches idac there (see Mismatch).

Translinear cell
----------------

The loop xq_flat, xq_sense, xq_det, xq1 gives J_flat J_det = J_sense J_q1. xq1 is the core's own
Q1 at 4 I_ptat, xq_flat carries the flat current and xq_sense carries a PTAT copy of M1, so
I_det is proportional to I_ptat^2 / I_flat. A stacked loop would need two V_BE under 1.43 V, so the
loop alternates instead, and xq_sense and xq_det share the emitter node emit. That node sits at
V_T ln 4 (30 to 43 mV), so its sink xn_emit works in triode. Its gate is xq_sense's collector,
which holds xq_sense at its PTAT collector current. xq_det works at a quarter of Q1's density
and its 20 µA goes through the pdet diode into the idet output (8.3 times pdet).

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
the headers. In power-down enh pulls pg, po, pr and pdet to vcc and enb pulls vb, the relay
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
M1, M2             8, 32 µm / 0.5 µm      21, 84 µA    short, because pg sets the settling time
po diode           52 µm / 0.5 µm         42 µA        0.15 V overdrive for itl headroom
itl1, itl pMOS     64 µm / 0.5 µm         50 µA        1.23 x po diode
xp_vbe             26 µm / 0.5 µm         21 µA        1.4 V_BE/R at 27 C
xr_vbe             rppd 0.5 µm x 86 µm    15.4 µA      V_BE/R share of the flat current
xq_vbe             4 x npn13G2 Nx=1       5.6 µA       kept by the diode at 27 C
xp_flat, xp_idac   34.5 µm / 0.5 µm       28 µA        excess over xp_vbe sets the PTAT share
xq_sub, xq_dac     4 x npn13G2 Nx=1       5.6 µA       copies of xq_vbe
xq_flat            8 x npn13G2 Nx=1       22 µA        flat density 2.8 µA a unit
xp_sense           4 µm / 0.5 µm          10.6 µA      one M1 finger
xq_sense           16 x npn13G2 Nx=1      10.6 µA      a quarter of the flat density
xn_emit            16 µm / 0.45 µm        31 µA        triode at 35 mV, xp_sense keeps 0.5 V at slow
xq_det             16 x npn13G2 Nx=1      20 µA        a quarter of Q1's density
pdet, idet pMOS    12.5, 104 µm / 0.5 µm  20, 168 µA   ratio 8.3
iref diode         10 µm / 1 µm           50 µA
pr                 7 µm / 0.5 µm          10 µA        0.25 V overdrive
ic2c pMOS          14 µm / 0.5 µm         20 µA
=================  =====================  ===========  ============================================

The block holds 61 MOS devices and 101 npn13G2 units. In a transient of 200 identical devices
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
Figure (bias.sp, full run of 9dded0a)  tt        slow      fast
=====================================  ========  ========  ========
idet (µA)                              168.3     108.3     272.2
itl1, itl (µA)                         50.3      36.8      69.1
idac (µA)                              22.0      19.3      24.6
ic2c (µA)                              19.7      18.8      20.5
idet R_L (T0/T)^2 (mV)                 73.97     72.83     76.71
idac R_L (mV)                          9.66      9.25      9.85
settling of idet to 1% (ns)            28.1      32.6      26.0
settling of idac to 1% (ns)            28.7      37.3      11.6
settling of itl1, itl to 1% (ns)       18.8      22.2      16.4
bias_ok after en (ns)                  10.6      12.6      10.4
V_DS of the idet pMOS (V)              0.77      0.65      0.91
V_DS of the itl pMOS (V)               0.40      0.34      0.44
power from both supplies (µW)          890       614       1334
power-down current (nA)                13.2      11.3      23.2
=====================================  ========  ========  ========

The project rows bias_settle (50 ns) and idet_scale (70.1 to 77.5 mV, for the 439 ohm loads of
this revision) hold these figures, with
bias_sleep (100 nA). Power includes the currents delivered to the loads. Power-down current is
the mean supply current 250 to 300 ns after en fell. idac settles last at tt and slow, because
it waits for po and then charges the gates of the DAC's 87 units.

The table below gives the tracking figure for idet relative to tt at 27 C, over temperature and
the rppd corners, from runs made while the block was designed (with the 375 ohm loads of that
time, so relative figures only). The tt and rppd rows hold tt MOS and HBT models at 1.5 V. The tt row comes from bias.sp
with signoff sim ``--at temp=-20,85``. The wcs and bcs rows come from bias.sp run by hand with the
kit's res_wcs and res_bcs sections in place of res_typ.

===============================  =========  =========  =========
idet R_L (T0/T)^2 against tt     −20 C      27 C       85 C
===============================  =========  =========  =========
tt                               +0.5%      0          +1.0%
rppd wcs                         0.0%       −0.3%      +0.8%
rppd bcs                         +1.1%      +0.4%      +1.2%
slow corner (ss, wcs, 1.43 V)    −1.6%
fast corner (ff, bcs, 1.58 V)                          +3.8%
===============================  =========  =========  =========

idac R_L moves by −2.1% to +0.9% over the same nine tt and rppd runs and by −4.3% and +2.0% at
slow and fast. The process and supply corners move idet most, through the channel-length
modulation of the pMOS copies, whose drains sit at different voltages from their diodes.

The whole-receiver start-up (benches/startup.sp, signoff sim at slow, schematic) settled every
bias current to 1% in 38.9 ns (row bias_startup, 50 ns) after the first en rise and in 37.6 ns
after the second. bias_ok stayed low while iref was missing and rose once iref returned, and
the largest sg13_lv oxide voltage was 1.145 V. In that run naktu_afe still wires the DAC's
outputs to detp and detn.

Mismatch
~~~~~~~~

Mismatch samples of bias.sp (all kit mismatch sections), run by hand, 20 at tt (seeds 1 to 20)
and 10 at fast (seeds 1 to 10):

==========  =============  ============  ===============  ==============
Output      tt mean (µA)   tt σ/mean     fast mean (µA)   fast σ/mean
==========  =============  ============  ===============  ==============
idet        170.5          8.6%          276.7            10.8%
idac        21.92          3.6%          24.53            4.3%
==========  =============  ============  ===============  ==============

idet spreads more than the first cut's PTAT idet (3.1%), because the square doubles the errors
of the PTAT copies and the translinear cell adds its own. The pg mirror is the largest term. A
threshold error of M1 moves both copies that feed the cell, M2 (into Q1) and xp_sense, and the
4 µm xp_sense adds its own, together about 6%. The cell's four devices carry the kit's 10% area
draw for every unit, 10% √(1/8 + 3/16) = 5.6%. Two ways to narrow it both cost something. Larger
M1, M2 and xp_sense slow the core, whose pg node sets the settling time, and more translinear
units cost simulator time like any other device. Over the 20 samples at tt idet ran from
146 to 207 µA, which moves the detector's one level by −13% to +23%.

The idac spread grows when hot, where xq_dac copies about half of the flat current from xq_vbe
with 7% of area mismatch between four and four units. Eight units a side would bring it near
3.5% for twelve more units. The DAC's steps spread the same way over its own mismatch samples.

Not done
--------

The layout is not drawn. The mismatch runs of the block alone are hand runs, not a sign-off row.
The offset bench's one-level row sees the idet spread, and in the full run of revision 9dded0a it
missed at fast (6.74 to 9.69 mV against 7.9 mV; see the design failures), as did the DAC's mean
step over its seeds, which sees the idac spread. The
loop-gain figures come from a hand run of a copy with the loop opened, which no bench repeats.

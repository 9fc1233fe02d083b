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
most of idet's spread over mismatch (see Mismatch), and four times the area halves their share. The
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

xp_idac is 0.8 µm narrower than xp_flat, so idac carries about 0.65 µA less PTAT current than the
flat node (21.4 µA at tt). The smaller PTAT share lifts the DAC step at slow (cold) against fast
(hot) by about 1%, which centres the step's seeds between the two corners (see the design
failures, DAC step over mismatch). At tt, idac R_L stays within 0.9% from −20 to 85 C, against
1.3% with equal widths (bias.sp by hand at −20, 27 and 85 C).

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
M1, M2             16, 64 µm / 1 µm       21, 84 µA    four times the first cut's area, for matching
po diode           52 µm / 0.5 µm         42 µA        0.15 V overdrive for itl headroom
itl1, itl pMOS     64 µm / 0.5 µm         50 µA        1.23 x po diode
xp_vbe             26 µm / 0.5 µm         21 µA        1.4 V_BE/R at 27 C
xr_vbe             rppd 0.5 µm x 86 µm    15.4 µA      V_BE/R share of the flat current
xq_vbe             4 x npn13G2 Nx=1       5.6 µA       kept by the diode at 27 C
xp_flat            34.5 µm / 0.5 µm       28 µA        excess over xp_vbe sets the PTAT share
xp_idac            33.7 µm / 0.5 µm       27.4 µA      less PTAT, centres the DAC step
xq_sub, xq_dac     4 x npn13G2 Nx=1       5.6 µA       copies of xq_vbe
xq_flat            8 x npn13G2 Nx=1       22 µA        flat density 2.8 µA a unit
xp_sense           8 µm / 1 µm            10.6 µA      half of M1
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
Figure (bias.sp)                       tt        slow      fast
=====================================  ========  ========  ========
idet (µA)                              169.5     110.5     270.5
itl1, itl (µA)                         50.7      37.5      69.1
idac (µA)                              21.4      19.1      23.7
ic2c (µA)                              19.7      18.8      20.5
idet R_L (T0/T)^2 (mV)                 74.49     74.29     76.21
idac R_L (mV)                          9.41      9.12      9.50
settling of idet to 1% (ns)            40.4      45.4      36.9
settling of idac to 1% (ns)            23.8      27.0      23.2
settling of itl1, itl to 1% (ns)       33.5      38.1      30.1
bias_ok after en (ns)                  15.1      16.1      15.4
V_DS of the idet pMOS (V)              0.77      0.65      0.91
V_DS of the itl pMOS (V)               0.39      0.34      0.44
power from both supplies (µW)          895       623       1328
power-down current (nA)                13.2      11.3      23.1
=====================================  ========  ========  ========

The figures come from a worktree run of revision f82c0f2 (``signoff sim`` at tt, slow and fast).
The project rows bias_settle (50 ns) and idet_scale (70.1 to 77.5 mV, for the 439 ohm loads of
this revision) hold these figures, with bias_sleep (100 nA). Power includes the currents
delivered to the loads. Power-down current is the mean supply current 250 to 300 ns after en
fell. idet settles last at every corner, because the 1 µm pg mirror leaves the core slower (see
PTAT core), and the translinear cell then follows. In the full run of revision 9dded0a, with the
0.5 µm mirror, the slowest current at slow was idac at 37.3 ns, and idet settled in 32.6 ns. The
longer mirror also moved idet R_L (T0/T)^2 from 72.83 to 74.29 mV at slow and from 76.71 to
76.21 mV at fast, because its copies lose less to channel-length modulation.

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
slow corner (ss, wcs, 1.43 V)    −0.3%
fast corner (ff, bcs, 1.58 V)                          +2.3%
===============================  =========  =========  =========

The slow and fast rows come from the run of revision f82c0f2 above, and the others were made with
the 0.5 µm pg mirror. idac R_L moves by −2.1% to +0.9% over the same nine tt and rppd runs and by
−3.1% and +1.0% at slow and fast (revision f82c0f2). The process and supply corners move idet
most, through the channel-length modulation of the pMOS copies, whose drains sit at different
voltages from their diodes.

The whole-receiver start-up (benches/startup.sp, signoff sim at slow, schematic) settled every
bias current to 1% in 38.9 ns (row bias_startup, 50 ns) after the first en rise and in 37.6 ns
after the second. bias_ok stayed low while iref was missing and rose once iref returned, and
the largest sg13_lv oxide voltage was 1.145 V. In that run naktu_afe still wires the DAC's
outputs to detp and detn.

Mismatch
~~~~~~~~

The 20 fixed seeds of bias.sp at slow and at fast (``signoff sim signoff/naktu.toml bias --corner
slow,fast --samples 20``, schematic, every kit mismatch section) give the spreads below. The
0.5 µm column is a worktree run of revision 59a3413, the 1 µm column one of revision 7b3d951,
whose pg mirror the later revisions keep. The narrower xp_idac of revision f82c0f2 was not run
over these seeds.

==========  ===============  ===============  ===============  ===============
σ/mean      slow, 0.5 µm pg  slow, 1 µm pg    fast, 0.5 µm pg  fast, 1 µm pg
==========  ===============  ===============  ===============  ===============
idet        9.1%             7.2%             8.8%             7.5%
idac        3.9%             3.2%             5.1%             4.8%
==========  ===============  ===============  ===============  ===============

Over the seeds idet ran from 92 to 134 µA at slow and 238 to 333 µA at fast with the 0.5 µm
mirror, and from 99 to 128 µA and 238 to 317 µA with the 1 µm one. A σ from 20 seeds is good to
about ±16% of itself, and every added device reshuffles the draws of the others, so the table
resolves a change of a fifth and not much less.

idet spreads more than the first cut's PTAT idet (3.1%), because the square doubles the errors
of the PTAT copies and the translinear cell adds its own. With the 0.5 µm mirror the largest term
was the pg mirror. A threshold error of M1 moves both copies that feed the cell, M2 (into Q1) and
xp_sense, and xp_sense adds its own, together about 6%. Four times the area halves that term.
What is left is mostly the cell's four devices, which carry the kit's 10% area draw for every
unit, 10% √(1/8 + 3/16) = 5.6%, then the flat current and the core's ΔV_BE, which the square
doubles to about 3%. More translinear units did not pay (see the design failures, One level over
mismatch at fast).

The idac spread grows when hot, where the V_BE diode keeps about half of the flat current and its
copy is subtracted from a larger PTAT current. A hand run at fast with mismatch kept on one group
of devices at a time (``mm_ok=0`` on the others, six seeds, revision 7b3d951) gave 4.5% for
idac with every device, 2.9% from the PTAT copies on po (the po diode, xp_vbe, xp_flat and
xp_idac), 2.1 to 3.2% from xq_vbe and its copies, and 0.1% from xr_vbe. So eight units a side,
which halve only the unit term, gave no gain that the seeds resolve. The copies on po keep the
0.5 µm length of their diode, because at the same W/L a 1 µm copy carries less current by an
amount that depends on the corner. Larger copies need a 1 µm diode of their own.

Not done
--------

The layout is not drawn. The mismatch runs of the block alone are bias-bench runs with seeds, not
a sign-off row. The offset bench's one-level row sees the idet spread and still misses at fast
(see the design failures), as does the DAC's mean step over its seeds, which sees the idac
spread. The loop-gain figures come from a hand run of a copy with the loop opened, made with the
0.5 µm xp_sense, which no bench repeats.

CML-to-CMOS stage
=================

The c2c (``spice/naktu_c2c.spice``) turns the third limiter stage's output (``o3p``, ``o3n``,
common mode 1.28 to 1.43 V, about +-0.3 V differential, 1 kohm a side) into CMOS ``data`` on
vddl, high when o3p is above o3n. While the logic searches, it also gives the logic a second
output, ``decision``, which is data averaged over most of a clock cycle.

Data path
---------

The signal passes four parts:

1. A preamplifier, an npn13G2 pair (one Nx = 1 unit a side) with 1 kohm rppd loads to vddl and
   a 300 uA tail, and 14 fF of MIM between its outputs. A level shift ahead of it (see
   Preamplifier) puts its bases 0.2 V under stage 3, so its collectors (0.84 to 1.26 V) have room
   on vddl and everything after it sees vddl levels only.
2. Two mirror-load sg13_lv comparators of opposite sense (150 uA each). One alone gives unequal
   rise and fall, because its mirror side is slower.
3. Two inverter paths, cross-coupled by weak inverters at each node, so each data edge is the
   crossing of one rising and one falling path. The first gates of the paths take run (a NAND
   and a NOR), which holds both paths at opposite rails in power-down while the comparators
   float.
4. A NAND with run and an inverter that drives data into 20 fF.

All bias comes from ``ic2c`` (20 uA from iref) through one hv mirror. The pair's bases are
``inp`` and ``inn``, each 10 kohm of rppd below its stage-3 output, with a 216 fF MIM capacitor
across the resistor and an hv sink of 20 uA (a copy of the reference) below it.

In power-down a pass gate shorts inp to inn (see Input clamp). It follows en, as the limiter
headers do, so it never loads a powered stage 3. Data is held low by the gating until run. No
sg13_lv gate ever connects to a vcc-domain net.

Preamplifier
------------

At 30 mV and the default step, a residual of +1.5 mV leaves 1.0 mV between the threshold and the
one level at slow and 0.47 mV at ss, 85 C (design review, PR-1). The limiter turns
1 mV into about 130 mV at o3, less than its full swing, and the comparators behind the
preamplifier need about 390 ps at slow even on a full step, a delay that grows as their input
gets smaller and slower. The first release's preamplifier, an hv nMOS pair, had a gain of 1.1 at
slow and 0.84 at ss, 85 C, and the c2c then made most of the rise-fall skew added after o1. An
npn13G2 pair on the same 300 uA gives 3.0 to 4.2.

The pair's bases can't take stage 3's own common mode. At fast the higher base sits at about
1.55 V and the common emitter 0.78 V below it, so a collector 0.3 V under the 1.26 V vddl would
keep only 0.2 V. Each input therefore goes through a level shift, 20 uA from an hv sink through
10 kohm of rppd, which takes 0.2 V off, with a 216 fF MIM capacitor across the resistor to carry
the edges. The sinks load stage 3 with 20 uA, which takes 10 mV off its V_CE. The shift is a
compromise between the tail and the pair. A larger one starves the tail at slow, where its drain
already sits at 0.23 V and it gives about 240 uA at balance instead of 300 uA, and a smaller one
takes V_CE from the pair at fast and at ss, 85 C. Over a data run at 30 mV the pair keeps at
least 0.41 V of V_CE at fast and 0.47 V at ss, 85 C (exploration deck below, transient).

The comparators decide on the noise at the preamplifier's output (see Noise at the detector
output), so its bandwidth sets the decision noise. Without the 14 fF between its outputs the
HBT pair took the decision noise at tt from 0.391 to 0.439 mV rms and the model's sensitivity
from 28.2 to 30.7 mV (noise bench, schematic runs of this branch and of a copy). With 14 fF the
decision noise is 0.384 mV and the sensitivity 28.1 mV, and the jitter at slow with +1.5 mV went
from 155.0 to 160.2 ps. 28 fF would give 0.341 mV at 170.1 ps. At fast the model bench puts the
decision noise at 0.453 mV, against 0.463 mV with the hv pair (model bench at fast, this branch
and a copy with the first release's c2c). At tt the model still matches the transistors'
conversion gain at 20 mV within 0.49 dB (row model_gain).

Gain and -3 dB bandwidth, from an ac run of the analog blocks (schematic core) at the trip, with
the detector output driven by a current into detp (exploration deck, not committed):

===============================================  =====  =====  ========
Figure (ac at the trip, schematic)               slow   fast   ss, 85 C
===============================================  =====  =====  ========
Preamplifier gain, hv nMOS pair                  1.12   -      0.84
Preamplifier gain, HBT pair                      4.16   3.36   2.99
Preamplifier -3 dB, hv nMOS pair (GHz)           3.08   -      3.69
Preamplifier -3 dB, HBT pair and 14 fF (GHz)     2.36   3.13   2.70
detp-detn to o3p-o3n, gain                       130.3  185.8  128.3
detp-detn to o3p-o3n, -3 dB (GHz)                3.65   5.12   3.48
detp-detn to outp-outn, gain, hv nMOS pair       146    -      108
detp-detn to outp-outn, gain, HBT pair           542    623    383
detp-detn to outp-outn, -3 dB, hv pair (GHz)     2.01   -      2.12
detp-detn to outp-outn, -3 dB, HBT pair (GHz)    1.90   2.55   2.03
===============================================  =====  =====  ========

The deck found no operating point at fast with the hv pair. The limiter's part does not change
with the preamplifier, except for the lighter load on o3.

Through the link, extracted core, with the threshold moved by the residual (linkres, worktree runs
of this branch, against the landed clean-clone figures):

=====================================  =============  ===========
Figure (linkres, 30 mV, 2.5 Gb/s)      first release  this branch
=====================================  =============  ===========
Jitter, slow, +1.5 mV (ps)             284.4          160.2
Jitter, slow, -1.5 mV (ps)             118.5          74.9
Jitter, fast, +1.5 mV (ps)             33.6           24.2
Jitter, fast, -1.5 mV (ps)             116.4          85.3
Bit errors, each of the four                          0
Least limiter V_CE (V)                                0.514
=====================================  =============  ===========

Without the residual the link gives 7.4, 38.0 and 30.5 ps of jitter at tt, slow and fast, no
bit errors, a least limiter V_CE of 0.550 V at fast, ready at 143.4 ns and 5.16 mW of active
power at tt (link, extracted core, worktree run of this branch).

At ss, 85 C with +1.5 mV (crossings configuration, same branch) the link loses 17 bits, against
33 in the first release, with 348.6 ps of jitter. Its 0.47 mV of overdrive is under half of the
slow corner's.

Split by node at slow with +1.5 mV (same run, mean latency of each sense read from the run's
link data), rising edges lag falling ones by 84 ps at o1,
107 ps at o3 and 142 ps at data, against 84, 110 and 225 ps in the first release. The c2c now adds
35 ps and stages 2 and 3 add 23 ps, but the part up to o1, which is linear at 30 mV and which no
gain after it changes, already takes 84 ps of the 100 ps row at this corner. The row at slow with
+1.5 mV needs a faster detector node and stage 1 (the linear path of Decision margin), not more
gain here.

Other changes were tried at slow with +1.5 mV, and none was kept. In linkres runs of copies of this
branch (before the 14 fF), a single unit a side in stage 2 gave 163.7 ps, the same with stage 2
on 500 ohm and the preamplifier on twice the current and half the load 190.2 ps, a 0.15 V shift
with the c2c's mirror at half the current density 160.6 ps, and the same with 1.2 kohm loads
160.3 ps, against 155.0 ps. In the exploration deck, twice the current in stages 2 and 3 on half the load
and 20% larger loads in both moved the skew at data by +7 and +2 ps. Half-size cross-coupling
inverters in the c2c took 8 ps off the skew at data in the deck but gave 36.4 ps of edge mismatch
at fast in the c2c bench, against the 20 ps row.

Averaged decision
-----------------

A search decision taken from one sample of data sees the whole noise of the chain, about 0.3 mV
rms at the detector output (see Noise at the detector output), and a binary search never undoes
a wrong MSB. So the logic reads ``decision`` instead of data. The other polarity's path (cmpxd)
drives a copy of the output gating (XGX, gated by run), whose output datax feeds a NAND with
search (XT). While search is high, decb is the inverse of data and charges a 30 kohm rppd and
100 fF MIM low-pass (``naktu_c2c_average``). A Schmitt inverter on vddl turns the average into
decision. While search is low, decb sits high and decision low.

The noise bench's copy of the low-pass has a noise bandwidth of 80.2 MHz at tt, 66.8 MHz at slow and
97.6 MHz at fast, so its time constant is 3.1, 3.7 and 2.6 ns. rppd was chosen over rhigh because
the same RC in rhigh spread from 2.0 to 5.2 ns over the corners. The decision then weighs the last 3
to 4 ns before the sampling edge and leaves the chain the first few ns of the cycle to settle. The
noise bench puts the decision noise at 0.050 to 0.067 mV rms against 0.27 to 0.33 mV for a single
sample.

The Schmitt gate has wide main stacks (4 um pMOS, 2.4 um nMOS) and a long, narrow feedback
pair (0.15/4 um). On a copy driven by a 60 ns triangle in the c2c bench its thresholds sit at
0.485 and 0.513 of vddl at tt, 0.465 and 0.534 at slow and 0.490 and 0.506 at fast. A wide
hysteresis would make a mean of data near one half decide by the previous decision rather than
by its sign.

XGX loads cmpxd as XG loads cmpd, and XT has the output inverter's input size, so both paths
of the cross-coupled pair carry the same load. datax drives nothing fast, so it carries a
14 fF MIM capacitor that keeps the kick from cmpxd's edges small.

Thin-oxide stress
-----------------

At fast (vddl 1.26 V) a fast edge at a gate's input kicks its output past the rail through the
gate-drain overlap before the output moves, and the first cut's largest sg13_lv oxide voltage was
1.340 V against 1.32 V, from 50 to 80 mV below vss on datab and datax. The fixes:

* cmpd drives the lower nMOS of XG, so its falling edge couples into the stack node rather than
  into datab (57 mV below vss before, 34 mV after),
* datax carries the MIM capacitor above,
* runb takes the upper pMOS of XI1X, and XRUN is twice as wide, so cmpxb's data-rate swing no
  longer kicks runb,
* XEN, which drives only a clamp gate, is a minimum inverter, so en's edge does not lift enb
  past vddl.

The output inverter's pMOS went from 3.1 to 3.3 um to even out the rise and fall delays between
slow and fast after these changes.

Input clamp
-----------

In power-down the limiter's headers and tails are off, so only junction leakage sets the stage-3
outputs. The first cut clamped inp and inn to vss while run was low, which held the input pair off
until the chain was biased. Since the clamp follows en, its job is only to keep the pair's bases
from floating apart in power-down, so that the pair sits balanced with no tail current while run
holds data low.

A clamp to vss, however, closed a path from vcc through R_L and the neutralising units of stages
1, 2 and 3, each a collector-base junction forward-biased from a higher input to a lower output,
and on through the stoppers to vss. At fast it took about 1.07 uA from vcc, more than half of the
receiver's power-down current.

The clamp is therefore a pass gate between inp and inn: an hv nMOS on enb and an hv pMOS on en,
0.5/1 um each, with the pMOS bulk on vcc. It holds the two inputs together and has no path to
either supply, so the junction chain carries only what the stage-3 nodes leak. The nMOS passes the
low levels (the c2c bench holds the inputs at 0 V in power-down) and the pMOS the high ones. With
en high the nMOS is off and the pMOS gate sits about 0.3 V below the higher input. There the pMOS
leaks about 1 nA at fast with the full 0.3 V swing across it (a dc sweep of the device alone),
which puts 10 uV across the 10 kohm of the level shift.

In the sleep bench at fast the inputs now settle together at 0.51 V (within 0.1 nV of each other),
with the stage-3 outputs and their load supply, and the input pair's drains stay at vddl with no
tail current (a copy of the sleep deck at fast with the c2c's nodes printed, revision 231245a, not
committed). The receiver's power-down current at fast fell from 1.99 to 0.92 uA (see Power-down
current with a 0.7% margin in the design failures). With the HBT preamplifier, whose sinks and
tail share ic2c and so carry nothing in power-down, the sleep bench at fast reads 0.862 uA (vcc
0.025 uA, vddl 0.837 uA, worktree run of branch lim).

Ports
-----

========  ==========  ===============================================
Port      Level       Function
========  ==========  ===============================================
vcc       supply      bulk of the clamp pMOS only
vddl      supply      every stage
vss       supply      ground
o3p/o3n   vcc - 0.15  stage 3 outputs
ic2c      diode       20 uA from the bias block, zero in power-down
en        vddl        low: short inp to inn
run       vddl        low: hold data low
search    vddl        high: average data into decision
data      vddl        CMOS data, high for carrier, unretimed
decision  vddl        data averaged over about 3 ns while searching
========  ==========  ===============================================

In ``naktu_rx`` the logic's data input takes decision, and the data pin keeps the unretimed
output.

Bench and results
-----------------

``benches/c2c.sp`` drives o3p and o3n through 1 kohm each from a common-mode node, and the
logic's lines through 1 kohm. Power-down lasts until 20 ns (no ic2c, en, run and search low,
common mode at 0 V because stage 3's headers are off). en and the headers rise at 20 ns with
stage 3 at vcc until its tail comes up at 40 ns, ic2c starts at 30 ns, and run and search rise
at 50 ns. While searching, the input steps up at 55 ns and down at 65 ns, then carries 8 ns of
70% ones and 8 ns of 30% ones in 0.4 ns bits. Search falls at 92 ns, and a 48-bit PRBS7 run at
2.5 Gb/s (+-0.3 V differential, 30 ps edges) starts at 100 ns with data loaded by 20 fF. Delays
run from the input's zero crossing to data at vddl/2, averaged over three edges of each sense.

From the worktree run of branch lim, with the HBT preamplifier and its 14 fF (the c2c bench holds
no core, so the core's extraction does not reach it):

=====================================  =====  =====  =====
Figure (c2c bench, schematic)          tt     slow   fast
=====================================  =====  =====  =====
Rising delay (ps)                      321.7  399.6  265.0
Falling delay (ps)                     322.5  386.6  282.5
Edge mismatch (ps)                     0.9    12.9   17.5
Data while run low (V)                 0.000  0.000  0.000
Largest lv oxide (V)                   1.258  1.243  1.308
Decision delay, input up (ns)          3.45   4.45   2.83
Decision delay, input down (ns)        3.20   3.93   2.71
Decision checks failed                 0      0      0
Schmitt thresholds (of vddl)           0.485  0.465  0.490
                                       0.513  0.534  0.506
Stage-3 load between en and run (uA)   37.8   37.8   37.5
Power-down current (nA)                -169   -269   2298
Active power (mW)                      0.87   0.77   1.00
=====================================  =====  =====  =====

The stage-3 load is now the level shift's two sinks, which run once ic2c is up. The power-down
figure did not move (2297.9 nA at fast with either preamplifier). The hv pair's
worktree run of revision 231245a gave 324.1, 392.1 and 277.6 ps rising, 322.5, 375.5 and
293.9 ps falling, 1.7, 16.6 and 16.4 ps of mismatch and 0.08 to 0.11 uA of stage-3 load.

The full run of revision 9dded0a, with the clamp to vss, gave the same figures except for delays
0.2 to 0.3 ps shorter (323.9, 391.9 and 277.3 ps rising, 322.2, 375.3 and 293.7 ps falling) and
an edge mismatch of 16.3 ps at fast. The pass gate puts one more junction on each input, the
likely cause.

The power-down figure is printed by the bench and judged by no row. In every run it came out
negative at tt and slow and at 2.3 uA at fast, where the c2c's development runs had given 2 to
80 nA; the cause was not looked into. The receiver's power-down current is the sleep bench's
(0.92 uA from both supplies at fast, 0.89 uA of it from vddl, worktree run of revision 231245a,
row sleep_current).

With the clamp on run, as in the first cut, the same bench at tt takes 53 uA from the stage-3
outputs between en and run. The power-down current rises from 49.6 to 80.5 nA at fast with the
decision path's leakage, and the sleep bench at fast, run with its receiver line given the new
decision port, reads 0.948 uA from both supplies (vcc 0.026 uA, vddl 0.923 uA) against the
2 uA row. The thin-oxide row of the startup bench reads 1.265 V at fast.

The decision delay runs from the input's zero crossing to decision at vddl/2, so it holds the
chain from the preamplifier on plus the average. The search leaves the whole chain 10 ns, and
the row c2c_decision_delay keeps 4 ns of it for the DAC and the limiter.

Active power is taken from vddl and vcc over the data run and includes the 20 uA of ic2c. The
stage-3 load is the current that the c2c takes from the stage-3 outputs between en and run, the
level shift's sinks today and the first cut's clamp toward vss before. These are schematic runs without mismatch.

Offset bench
------------

``benches/offset.sp`` calibrates the whole receiver once for one mismatch sample and measures
the trip before and after. The supplies ramp up from zero with en low, because the operating
point of the receiver in power-down would cost more than the rest of the run. en rises at 15 ns,
run at 73.5 ns and ready at 153.4 ns at every corner. The logic is the same d_cosim model and
output drivers as in ``naktu_rx``, with one bench addition in its digital domain: a select line
that later forces code 32 with run high and search low, so both trips see the same mismatch
draw.

While the logic searches, a seeded noise current is drawn from detp: 603 samples 100 ps apart,
linear between samples, from 73.3 ns to 133.6 ns, which is from run to the last decision. The
samples come from ngspice's generator after the circuit is read, so they do not disturb the
mismatch draw, and their rms comes from the noise bench at the corner (see Noise at the detector
output). The control section writes them to a file that an XSPICE filesource plays into detp.
A PWL source would do the same, but ngspice restarts its step at each of the 603 corners, and
the noise then held two thirds of the run's time points. The filesource sets no breakpoints, so
the solver's steps fall between the samples. We checked that this still resolves the noise by
playing one set of samples both ways at fast (hand runs of the seed-1 deck, extracted core): over
the first search cycle, before the two runs can take different decisions, the detector output's
noise seen through a 3 ns low-pass agreed to 5% (gain 0.99), and the sample went from 110 to 70
CPU-s. The row offset_noise_window checks that run and the last decision fell inside the
samples. The noise is off for the trip measurements.

Each trip is read on a current ramp drawn from detp as the change of ``V(detn) - V(detp)`` from
its rest level, and is the mean of the crossing of data on the way up and on the way down. The
calibrated trip uses 1 uA/ns from -5 to 25 uA, and the residual is that trip less the 3 mV step.
The untrimmed trip is taken at code 32 on a ramp of 8 uA/ns from -80 to 80 uA. The one level is
the mean of the detector output 0.35 to 0.5 ns into a 30 mV burst at 50 GHz, and it sits about
1% under the level that the burst settles to after a few ns, which is close enough for the
offset_one_level row and costs a tenth of the time.

Over 20 seeds at slow and 20 at fast (offset bench, extracted core with the schematic's
mismatch in every other block, every seed with the decision noise in, clean-clone run of
revision 07eca84):

==========================================  ===============  ===============
Figure (offset bench, 20 seeds)             slow             fast
==========================================  ===============  ===============
Residual offset, worst magnitude (mV)       0.657 (seed 16)  0.877 (seed 11)
Residual offset, mean and sigma (mV)        -0.135, 0.329    0.007, 0.327
Untrimmed offset, worst magnitude (mV)      8.34 (seed 4)    15.21 (seed 4)
Untrimmed offset, sigma (mV)                3.72             6.41
One level (mV)                              5.04 to 6.73     6.71 to 9.27
Enable to ready (ns)                        153.5            153.4
Noise on from run to the last decision      20 of 20         20 of 20
==========================================  ===============  ===============

The residual row (1.5 mV) holds at both corners with the noise in. The one-level row misses at
fast (five seeds over 7.9 mV), as the design failures describe.

In the clean-clone run of revision 07eca84 a sample took 1.1 to 2.1 CPU-minutes, 1.47 on average,
against the 1 CPU-minute aim (pending ``offset_cpu``). The 0.5 ns burst at 50 GHz takes about a
fifth of the time points, and the search with its noise about two fifths. Device evaluation is
most of the time, and the DAC's 66 separate unit sinks are the largest group of MOS devices in
the receiver. With each switched group of units held as one device with m, a test copy ran the
wake and search 25% faster, but the units' own mismatch would then no longer be drawn apart.

Planted offsets
---------------

With ``boundary_steps`` set, the bench first calibrates without noise to find the untrimmed
offset (from the calibrated trip and the stored code) and the step (from the last search cycle,
3.5 steps above the stored code). It then plants a current at detp that puts the untrimmed
offset ``round_mv`` away from ``boundary_steps`` steps and calibrates again with noise. With
rounding, a boundary sits at half a step, and the two tt rows plant 0.02 mV either side of the
one at 2.5 steps.

Offset bench at tt, schematic, no mismatch:

=================================  ==============  ==============
Figure (offset bench, tt)          0.02 mV under   0.02 mV over
=================================  ==============  ==============
Untrimmed offset less 2.5 steps    -0.025 mV       0.016 mV
Search result                      35              35
Stored code after the 4-step move  31              31
Residual offset                    -0.299 mV       -0.259 mV
=================================  ==============  ==============

Both residuals stay within half a step (0.39 mV) plus the planted 0.02 mV, which a search that
truncated would not do on one side. Both cases end on the upper code, though, not on either
side of the boundary. After a cycle with data low the averaged decision turns high only for about
0.1 mV of overdrive, because the chain needs about 0.35 mV ns before data moves and the average
needs data to move by about 7.6 ns into the cycle. The search's own rounding point therefore
sits about 0.13 step from the static one, toward the previous decision. Earlier runs of the same
bench with other plants put that shift between 0.09 and 0.16 step. The effect stays inside the
0.1 mV that the residual budget holds for settling.

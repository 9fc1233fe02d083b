Bias block (naktu_bias)
=======================

The bias block makes every current the receiver needs from two sources. A ΔV_BE core
built from npn13G2 units gives the PTAT currents for the detector reference (idet) and
the two limiter tail references (itl1, itl). The 50 µA bench reference (iref) is mirrored
into the DAC and c2c references (idac, ic2c), so the threshold step does not move with
temperature. The block also shifts en up to the vcc domain, drives the limiter header
gates (hdrb) and tells the logic when the currents are up (bias_ok).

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
idet          out    current    168 µA PTAT at 27 C into the 16-unit reference diode
itl1, itl     out    current    50 µA PTAT at 27 C into diode-connected sg13_hv nMOS (4 µm/1 µm)
idac          out    current    10 µA from iref
ic2c          out    current    20 µA from iref
hdrb          out    vcc        vss while en is high, vcc otherwise
bias_ok       out    vddl       high once the iref copy and the PTAT copy are both up
============  =====  =========  ==============================================================

Every output current is zero while en is low. The outputs go through 0 V sources inside the
block (videt, vitl1, vitl, vidac, vic2c) so that benches can read them as
``i(v.<path>.videt)``.

PTAT core
---------

The core has no amplifier. Q1 is 16 diode-connected Nx = 1 units, Q2 is 32 units whose
common emitter goes to vss through an rppd resistor (2 µm by 19.6 µm, about 2.5 kΩ). The
bases are tied. A pMOS mirror on top feeds Q1 four times the current of Q2 (M2 is four
copies of the diode M1, both L = 0.5 µm), so the current density of Q1 is 8 times that of
Q2 and

    I_Q2 = V_T ln(8) / R = 53.8 mV / 2.56 kΩ = 21 µA at 27 C.

Q2's collector is the diode M1, so the loop gain at the operating point is
1/(1 + ln 8) = 0.32 and the point is stable. Each leg holds at least 16 separate unit
instances, because the kit draws a 10% area error per instance. With 16 against 32 units
the ΔV_BE error is 1.5% (1σ) of the current.

We run the core at 21 µA rather than 10 µA because pg carries the gates of M1, M2 and the
relay plus 32 collectors. At 10 µA an .ac of pg showed 190 fF against 48 µS (a 4 ns time
constant), and the 1% settling took 33 ns at slow. At 21 µA it takes 24 ns.

Start-up
~~~~~~~~

The zero-current state is the second equilibrium of the loop. One more npn unit on vb
(xup_q) feeds a pMOS mirror, whose output is compared with a weak nMOS sink of about 1 µA.
While the copy is below the sink, the kick node is high (a NOR of the detector and the
inverted enable) and an nMOS pulls pg down, which turns M2 on and charges vb. The kick ends
near 20% of the final unit current, and the loop settles on its own from there. The unit
works into a pMOS diode rather than a pull-up because a saturated unit stalled the transient
of the whole receiver. The detector node is reset while en is low, so a short en low pulse
re-arms the kick. Without that reset the kick did not fire after a 20 ns power-down pulse
and the core took 28 ns to come back at slow.

Output line
~~~~~~~~~~~

A relay pMOS (21 µA) copies the core into an nMOS mirror (8 µm/1 µm to 16 µm/1 µm), which
feeds 42 µA into the po diode (52 µm/0.5 µm). The po line carries the idet pMOS (4 times
the diode, 208 µm) and the itl1 and itl pMOS (64 µm each, sized 3% up for their smaller
V_DS). These devices run at about 0.15 V of overdrive because the documented tail diodes
sit at 1.10 V at tt, which leaves the itl pMOS only 0.34 V of V_DS at slow. The relay
alone would need about 20 ns to pull the 1.5 pF po line down from vcc after enable, so a
second kick pulls po down until a 1/8 copy of the po diode exceeds a weak nMOS sink.

Reference mirrors
-----------------

iref is sunk by a 10 µm/1 µm nMOS diode, which stays connected in power-down so that the
pin sits at one V_GS and not wherever the bench source would drive it. A 1/5 copy (sized
5% up for its lower V_DS) is switched by en into the pMOS diode pr (7 µm/0.5 µm, 10 µA),
which is copied once into idac and twice into ic2c.

Enable, headers and bias_ok
---------------------------

en is inverted by an sg13_lv inverter on vddl and shifted to vcc by a cross-coupled sg13_hv
latch, then buffered into enh and enb. In power-down enh pulls pg, po and pr to vcc and enb
pulls vb and the relay diode to vss, so the core, both kicks, the relay and every mirror
are off. A second latch shifts en again to give hdrb, so the headers are on as soon as en is high. An
earlier cut released them with the logic's run, and in the wait before run stage 1 drew its
tail current through the detector loads while ngspice crawled in picosecond steps.

bias_ok is the AND of two current comparisons. Node oka compares the 10 µA iref copy with
a 5.3 µA PTAT sink mirrored from the relay diode, so it is high only with iref present. Node okb
compares a 10.5 µA copy of the po line with a 5 µA sink from iref, so it is high only with
the PTAT current up. A NAND in sg13_hv devices on vddl (the comparator nodes swing to vcc)
and an sg13_lv inverter give bias_ok. Both nodes are pulled to vss in power-down.

Sizes
-----

==============  ===================  ===========  ===============================================
Device          Size                 Current      Reason
==============  ===================  ===========  ===============================================
Q1              16 x npn13G2 Nx=1    84 µA        density 8 times Q2, separate draws
Q2              32 x npn13G2 Nx=1    21 µA        ΔV_BE error 1.5% (1σ)
R               rppd 2 µm x 19.6 µm  21 µA        53.8 mV across it at 27 C
M1, M2          8 µm, 32 µm / 0.5 µm 21, 84 µA    short, because pg sets the settling time
relay           8 µm / 0.5 µm        21 µA        as wide as M1 for matching
nd, nm          8 µm, 16 µm / 1 µm   21, 42 µA    long, for matching
po diode        52 µm / 0.5 µm       42 µA        0.15 V overdrive for itl headroom
idet pMOS       208 µm / 0.5 µm      168 µA       4 x po diode
itl1, itl pMOS  64 µm / 0.5 µm       50 µA        1.23 x po diode
iref diode      10 µm / 1 µm         50 µA
pr, idac        7 µm / 0.5 µm        10 µA        0.25 V overdrive, settles in 15 ns
ic2c            14 µm / 0.5 µm       20 µA
==============  ===================  ===========  ===============================================

The hv pMOS unit (4 µm/0.5 µm at 0.9 V V_SG) has 2.3% current mismatch (1σ) in the sizing
tables (``make sizing``), against 0.9% for 10 µm/1 µm, and its f_T at that bias is about
1.8 GHz. Those two numbers set the trade between L and settling time above.

Results
-------

All figures are from the schematic with the kit's models. The bias-only figures come from
benches/bias.sp (naktu_bias with its documented loads: 16 npn13G2 diodes on idet,
4 µm/1 µm hv nMOS diodes on itl1 and itl, 2 µm/1 µm on idac, 4 µm/1 µm on ic2c, 100 fF on
hdrb), run with ``signoff sim`` on a development configuration at each corner.

====================================  ========  ========  ========
Figure (bias.sp)                  tt        slow      fast
====================================  ========  ========  ========
idet (µA)                             167.9     122.7     231.6
itl1, itl (µA)                        50.3      36.8      69.1
idac (µA)                             9.96      9.53      10.35
ic2c (µA)                             19.9      19.0      20.7
settling of idet to 1% (ns)           19.9      23.7      17.3
settling of idac to 1% (ns)           14.7      15.4      15.7
bias_ok after en (ns)                 10.7      12.1      10.5
V_DS of the idet pMOS (V)             0.77      0.65      0.92
V_DS of the itl pMOS (V)              0.40      0.34      0.44
power from both supplies (µW)         753       547       1056
power-down current (nA)               15.7      13.3      28.0
====================================  ========  ========  ========

Power-down current is the mean supply current 250 to 300 ns after en fell, in the
transient. Power includes the 298 µA delivered to the loads, so at tt the block leaves
about 0.25 mW of the 1 mW bias-plus-DAC budget to the DAC.

A PTAT current from ΔV_BE across rppd moves with the resistor corner. At tt and 27 C, idet
reads 153.4 µA with wcs resistors (−8.6%) and 185.5 µA with bcs resistors (+10.5%). R_L is
also rppd, so R_L·I_0 and the '1' level do not move with it. Pure PTAT scaling with the
resistor corner would give 129 µA at slow and 221 µA at fast. The core gives about 5% less
at slow and 5% more at fast, because M2's V_DS (vcc − V_BE) follows supply and temperature
while M1's does not. That error pushes V_1 toward the middle of its window at both ends.

benches/startup.sp (the bias_startup row) was run with a development stand-in for naktu_rx
(the bias, its documented loads, a resistive c2c stand-in and run from a bench source). The
supplies ramp up in 10 ns and the run starts from zero (uic), because the operating point of
the whole receiver in power-down does not converge (it fails with the bias block's units
removed too).

====================================  ========  ========  ========
Figure (startup.sp, stand-in rx)      tt        slow      fast
====================================  ========  ========  ========
settle_ns                             19.7      23.5      17.1
settle_first_ns, settle_second_ns     19.7      23.5      17.1
bias_ok_without_iref                  0         0         0
bias_ok_after_iref                    1         1         1
====================================  ========  ========  ========

lv_oxide_max_v and ready_without_iref read 0 in those runs, which means nothing, because
the stand-in has no c2c input pair and no logic.

Mismatch
~~~~~~~~

Ten mismatch samples of bias.sp at tt (seeds 1 to 10, all kit mismatch sections)
gave the spread below. They were run before the start-up detector and the oka sink took
their present form, which carry none of the output currents. The 1% settling stayed within
19.1 to 20.1 ns.

==========  ==========  ==============
Output      Mean (µA)   σ / mean (%)
==========  ==========  ==============
idet        167.9       3.1
itl1        50.5        2.4
idac        9.91        3.8
ic2c        19.7        4.3
==========  ==========  ==============

The idet spread comes from the ΔV_BE draw (1.5%), the relay against M1 (about 2.3%) and
the nMOS relay mirror (about 1.2%). It is twice what the '1' level window can comfortably
take, so the relay and M1 want more area, which costs settling time on pg.

Not done
--------

In the CI run of 2026-12-20 (``signoff run``, schematic, the whole receiver) startup.sp gave
23.8 ns at tt, 34.7 ns at slow and 17.3 ns at fast against the 50 ns row, bias_ok stayed low
without iref and rose once it returned at every corner. The mismatch run of the bias alone has 10 samples, not 20. Its layout is not drawn. The iref mirrors stay at L = 0.5 µm for speed,
and their 3.8% (1σ) current mismatch exceeds the ±10% DAC step-scale budget at 3σ, which
matters only if the DAC takes its unit from idac without a mirror of its own.

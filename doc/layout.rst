Drawn core (naktu_core)
=======================

The core is the one drawn block of the receiver. It holds the reference diode, the main pair,
the dummy, the four cascodes, the two R_L loads and the first limiter stage with its loads and
tail mirror, exactly the devices of ``spice/naktu_core.spice``. The input network
(``naktu_input``: coupling capacitors, tank, centre-tap decoupling and the lumped feed
inductance) stays a schematic, because Magic extracts no inductance.

``layout/naktu_core.py`` draws it with gdstk into ``build/gds/naktu_core.gds`` as part of
``make build`` (target ``layout``). Every npn13G2 is the kit's fixed cell from
``sg13g2_pr.gds``, read from the PDK at build time and never copied into the repository. The
rppd loads and the sg13_hv nMOS come from the kit's KLayout PCells, which
``layout/kit_cells.py`` draws one at a time into ``build/gds/naktu_core_kit.gds``.

.. image:: naktu_core_layout.png

The picture is made by ``make layout-picture`` (``layout/picture.py``, KLayout's LayoutView)
from the GDS of this revision.

Floorplan
---------

The block's area is 9115.8 µm² (signoff's figure). From the bottom up it holds:

- the stage-1 tail: thirteen sg13_hv nMOS (4 µm by 1 µm), the itl1 diode in the middle and six
  mirror units either side, on a tapped vss rail;
- the array: 10 rows of 12 npn13G2 units at a pitch of 7.2 µm by 7.6 µm, whose outer ring of 40
  units carries no signal;
- the collector buses colp, idet and coln (Metal4);
- the cascode row, X cp cp cn cn X, with the outer two tied off like the edge units;
- the loads: the R_L halves interleaved p n n p in the middle, the stage-1 loads (667 Ω, 2 µm
  by 4.9 µm, also as two bars) outside them, lifted 1.2 µm, and the vcc and vh1 rails on their
  far ends.

Each R_L (399 Ω, 2 µm by 2.82 µm) is drawn as two 1 µm bars in parallel, so that the two loads
can be interleaved. LVS merges the parallel bars back into one device of the schematic's size.

Common centroid
---------------

The inner 8 by 10 units are placed as below, top row first. R is the reference diode, A and B are
the main units on bp and bn, D is the dummy, a and b are the stage-1 units on detp and detn, and
p and q the units that neutralise stage 1's collector-base capacitance (base and emitter on
detp or detn, collector on the opposite stage-1 output). X is tied off like the edge ring.

::

    X A A R D D R B B X
    R A A D R R D B B R
    D A A D D D D B B D
    R D X p a b q X D R
    R D X q b a p X D R
    D A A D D D D B B D
    R A A D R R D B B R
    X A A R D D R B B X

The 80 places hold twelve main units a side, 24 dummy, 16 reference and eight stage-1 units,
which leaves eight places. They are tied off, four beside the stage-1 block and four in the
corners, so that every group stays point-symmetric and each phase keeps to its two columns.

Every group is point-symmetric about the centre of the array, so its centroid is the centre.
For the main pair this holds for A and B together, which is the group whose current the dummy
cancels. B mirrors A, and each phase keeps to the two columns beside its own base spine. We
traded a finer interleave of the main units for this, because a spread-out main pair needs a
base line in every column, and the first version drawn that way put about 100 fF on each base
(see the design failures). The stage-1 units form a checkerboard in the two centre rows, with the neutralising units
beside them. The
script checks the symmetry, the group sizes and that every main unit sits beside its spine
before it draws anything.

Wiring
------

============  =============================================================================
Net           Route
============  =============================================================================
bp, bn        A Metal5 spine, 1 µm wide and 53 µm long, between the two columns of each
              phase. Each base steps across on a Metal2 stub and up a via stack. The port
              label is at the middle of the spine, where the input network lands.
colp, coln,   A Metal3 track for each, at the same place in every inner column, with colp and
idet          coln mirrored about the unit centre, up to the three Metal4 buses above the
              array. A track runs only where its column has a unit on that net, because every
              micron of colp adds to the cascodes' emitter pole.
vss           A Metal2 emitter rail along every row, tied at both ends to vertical straps that
              also carry the tail's sources. Each unit's own substrate ring is contacted and
              tied to its row's rail.
detp, detn,   Metal4 lines across the centre block in each of the two centre rows, joined by
o1p, o1n, e1  Metal5 risers. detp and detn rise to their lines above the cascodes, o1p and o1n
              to the stage-1 loads, and e1 falls to the tail. The two rows swap the order of
              the p and n lines, so both sides see the same neighbours, and o1 keeps well away
              from det, because stage 1 multiplies that coupling by its gain.
vcc           The Metal2 rail on the R_L bars, strapped down to a line under the cascode bases.
============  =============================================================================

Every port is labelled in the top cell: vcc, vss and vh1 on Metal2, colp, coln and idet on
Metal4, bp, bn, detp, detn, o1p and o1n on Metal5, and itl1 on the Metal1 gate line of the tail.

Sign-off
--------

``signoff/naktu_core.toml`` is a configuration of kind analog for this block alone. It runs the
kit's KLayout DRC, LVS with netgen after Magic's extraction, the extraction of capacitance
(``parasitics = "c"``) and one row of its own, ``core_one_level``, at the specification's
corners tt, slow and fast. No locked limits file exists for this block, so the row and the
corners are the configuration's own. The corners are copied from the receiver's limits.

LVS compares the drawn core with ``spice/naktu_core.spice``, which holds no estimated wire
loads: the extraction gives them. The 40 edge units, the eight X units and the two tied-off
cascode-row units have all terminals on vss, so LVS drops them, and the extracted netlist keeps
them (50 npn13G2 that carry nothing but still cost each simulation their device evaluation). The extracted units carry
no selft, so every core unit simulates with self-heating on, where the schematic turns it off for
the units whose dissipation makes no difference.

``benches/core.sp`` wraps the extracted core with ``naktu_input`` and a 50 Ω source a side. The
main bases get their dc through the tank's centre tap. Bench sources feed idet (168 µA at 27 C,
scaled as T² over the resistance of an R_L bar against its tt value at 27 C), itl1 (50 µA, PTAT)
and vh1 (vcc). The carrier is off for 1 ns and then on, and the '1' level is V(detn) − V(detp)
averaged over 3 to 4 ns less the same average over 0.4 to 0.9 ns. The level was settled to
0.1% by 2 ns. The row asks for 4.8 to 7.9 mV at every corner. signoff notes that the bench holds
kit devices that are in no layout: the input network's three MIM capacitors and the bench's own
sense resistor.

The planted fault ``tests/faults/layout_load_on_detp.patch`` wires the second R_L half of detn
to detp. LVS catches it as both loads off in width (3 µm on detp, 1 µm on detn).

Results
-------

From ``signoff run signoff/naktu_core.toml`` in a worktree run of this branch (SIGNOFF PASS):

==========================  ==================================================================
Check                       Result
==========================  ==================================================================
DRC (KLayout, main and      no violation; density rules not run (not a finished tile),
extra rules)                antenna rules not run
LVS                         82 devices and 13 ports match
Area                        9115.8 µm²
Wiring capacitance          252.5 fF in all, capacitance only
Planted fault               caught by LVS
==========================  ==================================================================

Wiring capacitance of each net in that run's extracted netlist, to ground and every other net
(summed from its capacitors by a script outside the project):

=======  ========  ===========================================================
Net      fF        Largest parts
=======  ========  ===========================================================
bp       13.2      11.3 to vss, 1.3 to colp, 0.5 to coln
bn       12.9      11.4 to vss, 1.3 to colp, 0.2 to idet
colp     45.8      27.8 to vss, 11.0 to idet, 2.9 to coln
coln     61.9      31.4 to vss, 22.6 to idet, 2.9 to colp
detp     13.2      4.9 to vss, 1.9 to detn, 1.4 to e1
detn     12.7      5.1 to vss, 1.9 to detp, 1.5 to o1n
o1p      11.9      4.6 to vss, 2.4 to o1n, 1.2 to detp
o1n      11.9      4.3 to vss, 2.4 to o1p, 1.5 to detn
e1       17.2      9.2 to vss, 2.2 to itl1, 1.4 to detp
idet     85.2      46.2 to vss, 22.6 to coln, 11.0 to colp
=======  ========  ===========================================================

coln carries more than colp because the dummy's 24 units spread over more columns than the main
pair's. colp is the cascodes' emitter node, and its wiring sets part of the detector's second pole
(see the design failures, Detector time constant). Both grew by 4.5 and 11 fF over the 8 by 8
array, mostly in the longer buses.

The core bench (``core.sp``) on the extracted core, with ``naktu_input`` (14 µm coupling
capacitors, 22 pH of feed a side), in the same run; row ``core_one_level``, 4.8 to 7.9 mV:

======  ==================  ====================
Corner  One level           Base / EMF
======  ==================  ====================
tt      6.35 mV             0.909
slow    5.60 mV             0.851
fast    6.87 mV             0.951
======  ==================  ====================

The 8 by 8 array with ten units a side gave 6.23, 5.36 and 7.11 mV (full run of revision
9dded0a), so the fast level now sits 23% over the slow one instead of 33%.

Feed inductance
---------------

``naktu_input`` holds 22 pH a side between the tank and the bases: 6 pH for the drawn spine and
16 pH for the line that the level above draws from the tank terminal to the middle of the spine.
Each half of a spine is 26.6 µm of Metal5, 1 µm wide and 0.49 µm thick, which by the usual
straight-bar formula L = 0.2 l (ln(2l/(w + t)) + 0.5) nH (l in mm) is 21.7 pH, or 0.82 pH/µm.
The units tap the spine at 11.4, 19.0 and 26.6 µm from the feed point (two at each). The far
tap has one unit more than in the ten-unit array, which adds about half a pH, so we keep 6 pH.
The same formula gives 16 pH for a 21 µm line.

The feed is now part of the match, so the '1' level depends on it more than it did at 6 pH, when
half and one and a half times the estimate moved the level by 2.0% (``make feed-sweep``, revision
9dded0a). ac runs of the extracted core with the input network alone, made by hand on this
branch and not committed, give the least base ratio over the band at tt, slow and fast:

========  ===================================
Feed      Base / EMF, least over band
a side    tt      slow    fast
========  ===================================
11 pH     0.858   0.806   0.891
22 pH     0.903   0.839   0.950
33 pH     0.942   0.864   1.007
========  ===================================

The 22 pH row agrees with the ac bench to the third digit. At 50 GHz the base ratio moves by -5.4%
and +5.2% at tt, so the '1' level moves by about -11% and +11%, and base_amplitude still holds at
slow with half the estimate (0.806). The feed line's length is therefore worth checking once the
level above is drawn.

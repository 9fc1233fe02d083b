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

The block's area is 7630.9 µm² (signoff's figure). From the bottom up it holds:

- the stage-1 tail: thirteen sg13_hv nMOS (4 µm by 1 µm), the itl1 diode in the middle and six
  mirror units either side, on a tapped vss rail;
- the array: 10 by 10 npn13G2 units at a pitch of 7.2 µm by 7.6 µm, whose outer ring of 36
  units carries no signal;
- the collector buses colp, idet and coln (Metal4);
- the cascode row, X cp cp cn cn X, with the outer two tied off like the edge units;
- the loads: the R_L halves interleaved p n n p in the middle, the stage-1 loads (667 Ω, 2 µm
  by 4.9 µm, also as two bars) outside them, lifted 1.2 µm, and the vcc and vh1 rails on their
  far ends.

Each R_L (439 Ω, 2 µm by 3.13 µm) is drawn as two 1 µm bars in parallel, so that the two loads
can be interleaved. LVS merges the parallel bars back into one device of the schematic's size.

Common centroid
---------------

The inner 8 by 8 units are placed as below, top row first. R is the reference diode, A and B are
the main units on bp and bn, D is the dummy, a and b are the stage-1 units on detp and detn, and
p and q the units that neutralise stage 1's collector-base capacitance (base and emitter on
detp or detn, collector on the opposite stage-1 output).

::

    D A R D D R B D
    R A A D D B B R
    D A A R R B B D
    R D p a b q D R
    R D q b a p D R
    D A A R R B B D
    R A A D D B B R
    D A R D D R B D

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
loads: the extraction gives them. The 36 edge units and the two tied-off cascode-row units have
all terminals on vss, so LVS drops them, and the extracted netlist keeps them (38 npn13G2 that
carry nothing but still cost each simulation their device evaluation). The extracted units carry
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

From ``signoff run signoff/naktu_core.toml`` in the full run of revision 9dded0a (SIGNOFF PASS):

==========================  ==================================================================
Check                       Result
==========================  ==================================================================
DRC (KLayout, main and      no violation; density rules not run (not a finished tile),
extra rules)                antenna rules not run
LVS                         every device and port matches
Area                        7630.9 µm²
Wiring capacitance          232.4 fF in all, capacitance only
Planted fault               caught by LVS
==========================  ==================================================================

Wiring capacitance of each net in that run's extracted netlist, to ground and every other net
(summed from its capacitors by a script outside the project):

=======  ========  ===========================================================
Net      fF        Largest parts
=======  ========  ===========================================================
bp       11.8      9.6 to vss, 1.0 to colp, 0.5 to coln
bn       11.6      9.6 to vss, 1.1 to colp, 0.5 to idet
colp     41.3      21.6 to vss, 12.4 to idet, 2.9 to coln
coln     50.8      26.0 to vss, 17.7 to idet, 2.9 to colp
detp     13.2      4.9 to vss, 1.9 to detn, 1.4 to e1
detn     12.9      5.0 to vss, 1.9 to detp, 1.5 to o1n
o1p      11.7      4.2 to vss, 2.4 to o1n, 1.2 to detp
o1n      11.8      3.9 to vss, 2.4 to o1p, 1.5 to detn
e1       17.2      9.2 to vss, 2.2 to itl1, 1.4 to detp
idet     80.7      44.5 to vss, 17.7 to coln, 12.4 to colp
=======  ========  ===========================================================

coln carries more than colp because the dummy's 20 units spread over more columns than the main
pair's. colp is the cascodes' emitter node, and its wiring sets part of the detector's second pole
(see the design failures, Detector time constant).

The core bench (``core.sp``) on the extracted core, with ``naktu_input`` (7 µm coupling
capacitors, 6 pH of feed a side), in the same run; row ``core_one_level``, 4.8 to 7.9 mV:

======  ==================  ====================
Corner  One level           Base / EMF
======  ==================  ====================
tt      6.23 mV             0.939
slow    5.36 mV             0.869
fast    7.11 mV             1.012
======  ==================  ====================

Feed inductance
---------------

``naktu_input`` holds 6 pH a side for the drawn base wiring. Each half of a spine is 26.6 µm of
Metal5, 1 µm wide and 0.49 µm thick, which by the usual straight-bar formula
L = 0.2 l (ln(2l/(w + t)) + 0.5) nH (l in mm) is 21.7 pH, or 0.82 pH/µm. The units tap the
spine at 11.4, 19.0 and 26.6 µm from the feed point (two, two and one a half), so the current
that reaches the far taps is small and the spine acts as 7.2 µm of line, 5.9 pH. The ten stubs
and via stacks (about 2.6 pH each) add 0.3 pH in parallel. The wire from the input network to
the middle of the spine belongs to the level above and is not counted.

``make feed-sweep`` reruns ac at three corners and the link at tt with 3 and 9 pH, each in a
copy of the project (revision 9dded0a, extracted core):

========  ====================  ==========  =============================================
Feed      Base / EMF, least       tau at      link at tt: base / EMF, one level, t, jitter,
a side    over band, tt slow      slow (ps)   bit errors
          fast
========  ====================  ==========  =============================================
3 pH      0.917  0.845  0.993   35.53       0.940, 6.26 mV, 0.480, 9.2 ps, 0
6 pH      0.926  0.852  1.004   35.53       0.949, 6.39 mV, 0.470, 7.1 ps, 0
9 pH      0.934  0.858  1.014   35.53       0.958, 6.51 mV, 0.461, 9.0 ps, 0
========  ====================  ==========  =============================================

The 6 pH row is the full run of revision 9dded0a. Half and one and a half times the estimate
move the '1' level by -2.0% and +2.0% and t by 0.01, and every row that held at 6 pH holds at
both (detector_pole misses at slow at all three, by the same 0.53 ps). The feed inductance is
not a sensitive term at this size.

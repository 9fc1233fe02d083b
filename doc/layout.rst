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

The block is 74.0 µm wide and 100.6 µm high (7447 µm²). From the bottom up it holds:

- the stage-1 tail: seven sg13_hv nMOS (4 µm by 1 µm), the itl1 diode in the middle and three
  mirror units either side, on a tapped vss rail;
- the array: 10 by 10 npn13G2 units at a pitch of 7.2 µm by 7.6 µm, whose outer ring of 36
  units carries no signal;
- the collector buses colp, idet and coln (Metal4);
- the cascode row, X cp cp cn cn X, with the outer two tied off like the edge units;
- the loads: the R_L halves interleaved p n n p in the middle, the stage-1 loads outside them,
  and the vcc and vh1 rails on their far ends.

Each R_L (375 Ω, 2 µm by 2.63 µm) is drawn as two 1 µm bars in parallel, so that the two loads
can be interleaved. LVS merges the parallel bars back into one device of the schematic's size.

Common centroid
---------------

The inner 8 by 8 units are placed as below, top row first. R is the reference diode, A and B are
the main units on bp and bn, D is the dummy, and a and b are the stage-1 units on detp and detn.

::

    D A R D D R B D
    R A A D D B B R
    D A A R R B B D
    R D a b a b D R
    R D b a b a D R
    D A A R R B B D
    R A A D D B B R
    D A R D D R B D

Every group is point-symmetric about the centre of the array, so its centroid is the centre.
For the main pair this holds for A and B together, which is the group whose current the dummy
cancels. B mirrors A, and each phase keeps to the two columns beside its own base spine. We
traded a finer interleave of the main units for this, because a spread-out main pair needs a
base line in every column, and the first version drawn that way put about 100 fF on each base
(see the design failures). The stage-1 units form a checkerboard in the two centre rows. The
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
colp, coln,   A Metal3 track for each in every inner column, with colp and coln mirrored about
idet          the unit centre, up to the three Metal4 buses above the array. Every column has
              the same three tracks, so colp and coln are wired alike.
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

LVS reads ``build/gds/naktu_core.spice``, which is ``spice/naktu_core.spice`` with its estimated
wire loads (the kit's cparasitic) left out by the ``layout`` target, because the extraction
replaces them and LVS refuses them as ideal elements. Every device is still compared. The
36 edge units and the two tied-off cascode-row units have all terminals on vss, so LVS drops
them, and the extracted netlist keeps them.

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

From ``signoff run signoff/naktu_core.toml`` on this revision (SIGNOFF PASS):

==========================  ==================================================================
Check                       Result
==========================  ==================================================================
DRC (KLayout, main and      no violation; density rules not run (not a finished tile),
extra rules)                antenna rules not run
LVS                         74 devices and 13 ports match
Area                        7446.6 µm²
Wiring capacitance          258.6 fF in all, capacitance only
Planted fault               caught by LVS
==========================  ==================================================================

Wiring capacitance of each net in the extracted netlist, to ground and every other net:

=======  ========  ===========================================================
Net      fF        Largest parts
=======  ========  ===========================================================
bp       12.3      9.5 to vss, 1.1 to colp, 0.9 to coln
bn       12.3      9.5 to vss, 1.2 to colp, 0.8 to coln
colp     69.0      32.4 to vss, 22.2 to idet, 7.7 to coln
coln     68.2      32.3 to vss, 21.8 to idet, 7.7 to colp
detp     14.1      4.1 to vss, 2.9 to detn, 2.4 to e1, 1.2 to o1p
detn     14.1      4.3 to vss, 2.9 to detp, 2.5 to e1, 1.3 to o1n
o1p      12.2      3.7 to vss, 2.3 to e1, 2.3 to o1n
o1n      12.1      3.5 to vss, 2.3 to o1p, 2.0 to e1
e1       21.2      7.5 to vss
idet     89.5      39.1 to vss, 22.2 to colp, 21.8 to coln
=======  ========  ===========================================================

The core bench (``core.sp``) at each corner, extracted core in the configuration's runs, and
the schematic from ``signoff sim signoff/naktu_core.toml core --corner C --schematic``:

======  ==================  ====================  ==================  ====================
Corner  One level, extr.    Base / EMF, extr.     One level, schem.   Base / EMF, schem.
======  ==================  ====================  ==================  ====================
tt      5.76 mV             0.977                 6.29 mV             1.017
slow    4.86 mV             0.895                 5.53 mV             0.950
fast    6.71 mV             1.061                 6.82 mV             1.068
======  ==================  ====================  ==================  ====================

The drawn core loses 8 to 12% of the '1' level at tt and slow, and nearly all of it comes from
the base amplitude, since the level goes as its square. The 12 fF of base wiring a side detunes
the input match, which was sized for the units alone. Slow keeps 1.3% of margin.

Feed inductance
---------------

The lumped feed inductance in ``naktu_input`` (20 pH a side) stands for the drawn base wiring.
From the drawn routes we estimate about 6 pH a side. Each half of a spine is 26.6 µm of Metal5,
1 µm wide and 0.49 µm thick, which by the usual straight-bar formula
L = 0.2 l (ln(2l/(w + t)) + 0.5) nH (l in mm) is 21.7 pH, or 0.82 pH/µm. The units tap the
spine at 11.4, 19.0 and 26.6 µm from the feed point (two, two and one a half), so the current
that reaches the far taps is small and the spine acts as 7.2 µm of line, 5.9 pH. The ten stubs
and via stacks (about 2.6 pH each) add 0.3 pH in parallel. The wire from the input network to
the middle of the spine belongs to the level above and is not counted.

With 6 pH in place of 20 pH, runs of ``core.sp`` by hand on the extracted core (outside the
project, with only Lfeedp and Lfeedn edited) gave 5.30 mV at tt, 4.55 mV at slow and 6.06 mV at
fast, so slow falls under the row's 4.8 mV. At slow with 6 pH, coupling capacitors of 4.5 to
8 µm square gave at most 4.79 mV (5 µm), so the coupling capacitor alone does not restore it.
The configuration keeps ``naktu_input`` as it is, with 20 pH.

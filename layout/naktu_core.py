"""Draws naktu_core: the common-centroid npn13G2 array, cascodes, loads and the stage-1 tail."""
import argparse
import os
import sys

import gdstk

KIT_GDS = os.path.join("ihp-sg13g2", "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")

# layers (number, datatype)
ACTIV, GATPOLY, PSD, CONT, TGO = (1, 0), (5, 0), (14, 0), (6, 0), (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
LABEL_TYPE = 25

VIA_SIZE, PAD = 0.19, 0.4
TRACK_WIDTH, BUS_WIDTH, LINE_WIDTH, SPINE_WIDTH = 0.3, 0.6, 0.4, 1.0

# Array of 8 x 10 units inside a ring of edge units, top row first. R is the reference diode,
# A and B the main pair on bp and bn, D the dummy, a and b stage 1 on detp and detn, and p and q
# the units that neutralise stage 1's collector-base capacitance. X is tied off like the edge.
# Each phase of the main pair keeps to two columns of its own half, beside its base spine, so
# that the 50 GHz feed stays short and away from the other nets. B mirrors A, and the main
# pair, the dummy, the reference and stage 1 each have their centroid at the centre.
PATTERN = [
    "XAARDDRBBX",
    "RAADRRDBBR",
    "DAADDDDBBD",
    "RDXpabqXDR",
    "RDXqbapXDR",
    "DAADDDDBBD",
    "RAADRRDBBR",
    "XAARDDRBBX",
]
GROUP_SIZE = {"R": 16, "A": 12, "B": 12, "D": 24, "a": 2, "b": 2, "p": 2, "q": 2, "X": 8}
MIRROR = {"A": "B", "B": "A"}

# collector, base and emitter nets of each kind of unit
NETS = {
    "R": ("idet", "idet", "vss"),
    "A": ("colp", "bp", "vss"),
    "B": ("colp", "bn", "vss"),
    "D": ("coln", "idet", "vss"),
    "a": ("o1p", "detp", "e1"),
    "b": ("o1n", "detn", "e1"),
    "p": ("o1n", "detp", "detp"),
    "q": ("o1p", "detn", "detn"),
}

PITCH_X, PITCH_Y = 7.2, 7.6
ROWS, COLUMNS = len(PATTERN) + 2, len(PATTERN[0]) + 2

# unit-local x of the Metal3 column tracks, mirrored so that colp and coln match
TRACKS = {"colp": -2.0, "idet": 0.0, "coln": 2.0}

# base spines on Metal5, in grid columns (half way between the two columns of each phase)
SPINES = {"bp": 2.5, "bn": COLUMNS - 3.5}

# inside the kit's npn13G2 cell
COLLECTOR_Y, BASE_Y = (1.01, 1.25), (-1.26, -1.02)
STUB_Y = 2.0             # Metal2 stubs above the collector and below the base
RING_X = 2.9             # centre of the substrate ring's sides
UNIT_BOTTOM, UNIT_TOP = -3.33, 3.78

# stage-1 lines in each of the two centre rows (row-local y), upper row first, and their Metal5
# risers (from the array's centre). The rows swap p and n, so that detp and detn (and o1p and
# o1n) each have e1 beside them once. The risers sit in the gaps between column tracks, and o1
# keeps well away from det, because stage 1 multiplies that coupling by its gain.
STAGE_LINES = [
    {"o1p": 2.2, "o1n": 1.2, "e1": 0.0, "detn": -1.2, "detp": -2.2},
    {"o1n": 2.2, "o1p": 1.2, "e1": 0.0, "detp": -1.2, "detn": -2.2},
]
RISERS = {"o1p": -7.2, "detp": -2.6, "e1": 0.0, "detn": 2.6, "o1n": 7.2}


def rect(cell, layer, x1, y1, x2, y2):
    cell.add(gdstk.rectangle((min(x1, x2), min(y1, y2)), (max(x1, x2), max(y1, y2)), layer=layer[0], datatype=layer[1]))


def pad(cell, level, x, y, size=PAD):
    rect(cell, METAL[level], x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(cell, level, x, y):
    """Via from Metal level to level + 1, with a pad on both."""
    half = VIA_SIZE / 2
    rect(cell, VIA[level], x - half, y - half, x + half, y + half)
    pad(cell, level, x, y)
    pad(cell, level + 1, x, y)


def stack(cell, low, high, x, y):
    for level in range(low, high):
        via(cell, level, x, y)


def label(cell, level, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=METAL[level][0], texttype=LABEL_TYPE))


def hline(cell, level, x1, x2, y, width):
    rect(cell, METAL[level], x1, y - width / 2, x2, y + width / 2)


def vline(cell, level, x, y1, y2, width):
    rect(cell, METAL[level], x - width / 2, y1, x + width / 2, y2)


def unit_x(column):
    return column * PITCH_X


def unit_y(row):
    return (ROWS - 1 - row) * PITCH_Y


def check_pattern():
    """Point symmetry puts every group's centroid at the centre; B must mirror A."""
    counts = {}
    rows, columns = len(PATTERN), len(PATTERN[0])
    for row, line in enumerate(PATTERN):
        for column, kind in enumerate(line):
            counts[kind] = counts.get(kind, 0) + 1
            opposite = PATTERN[rows - 1 - row][columns - 1 - column]
            mirrored = line[columns - 1 - column]
            if opposite not in (kind, MIRROR.get(kind)) or mirrored != MIRROR.get(kind, mirrored):
                sys.exit(f"pattern: {kind} at row {row}, column {column} breaks the symmetry")
            if kind in MIRROR and abs(column + 1 - SPINES[NETS[kind][1]]) != 0.5:
                sys.exit(f"pattern: {kind} at row {row}, column {column} is not beside its base spine")
    if counts != GROUP_SIZE:
        sys.exit(f"pattern: groups {counts}, schematic {GROUP_SIZE}")


# unit wiring

def collector_stub(cell, x, y, via_x, to_x):
    """Collector strip up to a Metal2 stub that ends on a via to Metal3 at to_x."""
    rect(cell, METAL[1], x + via_x - 0.2, y + COLLECTOR_Y[0], x + via_x + 0.2, y + STUB_Y + 0.2)
    via(cell, 1, x + via_x, y + STUB_Y)
    hline(cell, 2, x + min(via_x, to_x) - 0.2, x + max(via_x, to_x) + 0.2, y + STUB_Y, PAD)
    via(cell, 2, x + to_x, y + STUB_Y)


def base_stub(cell, x, y, via_x, to_x):
    rect(cell, METAL[1], x + via_x - 0.2, y - STUB_Y - 0.2, x + via_x + 0.2, y + BASE_Y[1])
    via(cell, 1, x + via_x, y - STUB_Y)
    hline(cell, 2, x + min(via_x, to_x) - 0.2, x + max(via_x, to_x) + 0.2, y - STUB_Y, PAD)
    via(cell, 2, x + to_x, y - STUB_Y)


def ring_ties(cell, x, y):
    """Contacts on both sides of the unit's own substrate ring, with a via to the row's emitter rail."""
    for side in (-1, 1):
        centre = x + side * RING_X
        for k in range(12):
            cy = y - 2.4 + 0.44 * k
            rect(cell, CONT, centre - 0.08, cy - 0.08, centre + 0.08, cy + 0.08)
        rect(cell, METAL[1], centre - 0.18, y - 2.55, centre + 0.18, y + 2.6)
        via(cell, 1, centre, y)


def tie_off(cell, x, y):
    """Edge unit: collector, base and emitter on its own substrate ring, so it carries nothing."""
    ring_ties(cell, x, y)
    rect(cell, METAL[1], x + 0.3, y + COLLECTOR_Y[0], x + 0.7, y + STUB_Y + 0.2)
    rect(cell, METAL[1], x + 0.3, y + STUB_Y - 0.2, x + RING_X + 0.18, y + STUB_Y + 0.2)
    rect(cell, METAL[1], x - 0.7, y - STUB_Y - 0.2, x - 0.3, y + BASE_Y[1])
    rect(cell, METAL[1], x - RING_X - 0.18, y - STUB_Y - 0.2, x - 0.3, y - STUB_Y + 0.2)
    hline(cell, 2, x - RING_X - 0.2, x + RING_X + 0.2, y, PAD)


def detector_unit(cell, kind, x, y):
    collector, base, _ = NETS[kind]
    to_collector = TRACKS[collector]
    collector_stub(cell, x, y, 0.5 if to_collector > 0 else -0.5, to_collector)
    if base in SPINES:
        spine = unit_x(SPINES[base]) - x
        base_stub(cell, x, y, 0.5 if spine > 0 else -0.5, spine)
        stack(cell, 3, 5, x + spine, y - STUB_Y)
    else:
        base_stub(cell, x, y, -0.5, TRACKS[base])
    ring_ties(cell, x, y)


def stage_unit(cell, kind, x, y, lines):
    """Stage-1 unit: each terminal goes up to its Metal4 line across the centre block."""
    side = 1 if kind in "ap" else -1
    collector, base, emitter = NETS[kind]
    collector_stub(cell, x, y, side * 0.4, side * 0.9)
    top = y + lines[collector]
    vline(cell, 3, x + side * 0.9, min(top, y + STUB_Y) - 0.2, max(top, y + STUB_Y) + 0.2, PAD)
    via(cell, 3, x + side * 0.9, top)

    base_stub(cell, x, y, side * 0.4, side * 0.9)
    bottom = y + lines[base]
    vline(cell, 3, x + side * 0.9, min(bottom, y - STUB_Y) - 0.2, max(bottom, y - STUB_Y) + 0.2, PAD)
    via(cell, 3, x + side * 0.9, bottom)

    if emitter == base:
        # neutralising unit: the emitter is strapped to the base stub, so only the junctions count
        rect(cell, METAL[2], x + side * 0.25, y - STUB_Y, x + side * 0.65, y - 0.6)
        return {collector: x + side * 0.9, base: x + side * 0.9}
    stack(cell, 2, 4, x + side * 0.6, y + lines[emitter])
    return {collector: x + side * 0.9, base: x + side * 0.9, emitter: x + side * 0.6}


# PCells from kit_cells.py: body length of each load, and the tail unit
LOADS = {"rppd_w1_l2p82": 2.82, "rppd_w1_l4p9": 4.9}
TAIL = "nmosHV_w4_l1"
TAIL_UNITS = 13          # the diode and twelve mirror units, 600 uA
CONTACT = 0.28           # from a load's body to the centre of its contact row


def draw_array(top, npn):
    """The 10 x 12 units with their emitter rails, base spines, column tracks and buses, and the
    stage-1 lines of the centre rows. Returns the collector buses and the centre rows."""
    centre_x = unit_x(COLUMNS - 1) / 2
    array_top = unit_y(0) + UNIT_TOP
    inner_rows, inner_columns = range(1, ROWS - 1), range(1, COLUMNS - 1)
    centre_rows = [row for row in inner_rows if any(kind in "ab" for kind in PATTERN[row - 1])]
    stage_columns = [c for c in inner_columns if PATTERN[centre_rows[0] - 1][c - 1] in "abpq"]
    vss_left, vss_right = unit_x(0) - 4.4, unit_x(COLUMNS - 1) + 4.4

    # units
    stage_ends = {}
    for row in range(ROWS):
        y = unit_y(row)
        for column in range(COLUMNS):
            x = unit_x(column)
            top.add(gdstk.Reference(npn, (x, y)))
            edge = row in (0, ROWS - 1) or column in (0, COLUMNS - 1)
            kind = None if edge else PATTERN[row - 1][column - 1]
            if kind in (None, "X"):
                tie_off(top, x, y)
            elif kind in "abpq":
                lines = STAGE_LINES[centre_rows.index(row)]
                for net, at in stage_unit(top, kind, x, y, lines).items():
                    stage_ends.setdefault((row, net), []).append(at)
            else:
                detector_unit(top, kind, x, y)

        # emitter rail, broken around the stage-1 units
        if row in centre_rows:
            hline(top, 2, vss_left, unit_x(stage_columns[0] - 1) + RING_X + 0.2, y, PAD)
            hline(top, 2, unit_x(stage_columns[-1] + 1) - RING_X - 0.2, vss_right, y, PAD)
        else:
            hline(top, 2, vss_left, vss_right, y, PAD)

    # base spines, labelled at the middle where the input network lands
    spine_bottom, spine_top = unit_y(ROWS - 2) - STUB_Y, unit_y(1) - STUB_Y
    for net, column in SPINES.items():
        x = unit_x(column)
        vline(top, 5, x, spine_bottom - 0.2, spine_top + 0.2, SPINE_WIDTH)
        label(top, 5, net, x, (spine_bottom + spine_top) / 2)

    # column tracks, each from its lowest stub up to a via on its bus above the array
    # A track runs only where its column has a unit on that net, because every micron of colp
    # adds to the cascode's emitter pole.
    buses = {"colp": array_top + 0.8, "idet": array_top + 1.8, "coln": array_top + 2.8}
    track_top = array_top + 3.2
    spans = {net: [] for net in TRACKS}
    for column in inner_columns:
        for net, offset in TRACKS.items():
            stubs = []
            for row in inner_rows:
                kind = PATTERN[row - 1][column - 1]
                if kind not in NETS or kind in "abpq":
                    continue
                collector, base, _ = NETS[kind]
                if collector == net:
                    stubs.append(unit_y(row) + STUB_Y)
                if base == net:
                    stubs.append(unit_y(row) - STUB_Y)
            if not stubs:
                continue
            x = unit_x(column) + offset
            vline(top, 3, x, min(stubs) - 0.3, track_top, TRACK_WIDTH)
            via(top, 3, x, buses[net])
            spans[net].append(x)
    for net, y in buses.items():
        hline(top, 4, min(spans[net]) - 3.0, max(spans[net]) + 3.0, y, BUS_WIDTH)
        label(top, 4, net, centre_x, y)

    # stage-1 lines in the centre rows, with a via to each riser
    for row, lines in zip(centre_rows, STAGE_LINES):
        for net, offset in lines.items():
            xs = [*stage_ends[row, net], centre_x + RISERS[net]]
            hline(top, 4, min(xs) - 0.3, max(xs) + 0.3, unit_y(row) + offset, LINE_WIDTH)
            via(top, 4, centre_x + RISERS[net], unit_y(row) + offset)
    return buses, centre_rows


def draw_cascodes_and_loads(top, npn, pcells, buses, centre_rows):
    """Cascodes X cp cp cn cn X above the buses, the loads above them, and the risers that
    bring detp, detn, o1p and o1n up from the centre rows."""
    centre_x = unit_x(COLUMNS - 1) / 2
    cascode_y = unit_y(0) + UNIT_TOP + 7.2
    first = COLUMNS // 2 - 3
    cascodes = dict(zip(range(first, first + 6), [None, "p", "p", "n", "n", None]))
    strap_left, strap_right = unit_x(first) - 4.4, unit_x(first + 5) + 4.4
    lines = {"detp": cascode_y + 2.2, "detn": cascode_y + 3.2, "o1": cascode_y + 4.2}
    ends = {"detp": [centre_x + RISERS["detp"]], "detn": [centre_x + RISERS["detn"]]}
    hline(top, 2, strap_left, strap_right, cascode_y - STUB_Y, PAD)
    for column, phase in cascodes.items():
        x = unit_x(column)
        top.add(gdstk.Reference(npn, (x, cascode_y)))
        if phase is None:
            tie_off(top, x, cascode_y)
            continue
        side = -1 if phase == "p" else 1

        # base on the vcc line under the row
        rect(top, METAL[1], x + side * 0.5 - 0.2, cascode_y - STUB_Y - 0.2, x + side * 0.5 + 0.2, cascode_y + BASE_Y[1])
        via(top, 1, x + side * 0.5, cascode_y - STUB_Y)

        # emitter down to its collector bus
        bus_y = buses["col" + phase]
        via(top, 2, x + side * 0.7, cascode_y)
        vline(top, 3, x + side * 0.7, bus_y - 0.2, cascode_y + 0.2, PAD)
        via(top, 3, x + side * 0.7, bus_y)

        # collector up to the detector line
        line_y = lines["det" + phase]
        collector_stub(top, x, cascode_y, side * 0.4, side * 0.9)
        vline(top, 3, x + side * 0.9, cascode_y + STUB_Y - 0.2, line_y + 0.2, PAD)
        via(top, 3, x + side * 0.9, line_y)
        ends["det" + phase].append(x + side * 0.9)

    # loads: R_L in two halves a side, interleaved p n n p, stage-1 loads in two halves outside them
    resistor_y = cascode_y + 5.6
    loads = [(-7, "rppd_w1_l4p9", "o1"), (-5, "rppd_w1_l4p9", "o1"),
             (-3, "rppd_w1_l2p82", "detp"), (-1, "rppd_w1_l2p82", "detn"),
             (1, "rppd_w1_l2p82", "detn"), (3, "rppd_w1_l2p82", "detp"),
             (5, "rppd_w1_l4p9", "o1"), (7, "rppd_w1_l4p9", "o1")]
    # The stage-1 loads sit a little higher, so that the vh1 rail on their far ends clears vcc.
    lift = {"rppd_w1_l2p82": 0.0, "rppd_w1_l4p9": 1.2}
    for offset, name, net in loads:
        x = centre_x + offset
        y = resistor_y + lift[name]
        top.add(gdstk.Reference(pcells[name], (x - 0.5, y)))
        bottom = y - CONTACT
        stack(top, 1, 3, x, bottom)
        vline(top, 3, x, lines[net] - 0.2, bottom + 0.2, PAD)
        via(top, 3, x, lines[net])
        if net in ends:
            ends[net].append(x)
        via(top, 1, x, y + LOADS[name] + CONTACT)

    # supply rails on the loads' far ends, vcc strapped down to the cascode bases
    vcc_y = resistor_y + LOADS["rppd_w1_l2p82"] + CONTACT
    vh1_y = resistor_y + lift["rppd_w1_l4p9"] + LOADS["rppd_w1_l4p9"] + CONTACT
    hline(top, 2, strap_left, strap_right, vcc_y, 0.5)
    hline(top, 2, centre_x - 7.5, centre_x + 7.5, vh1_y, 0.5)
    label(top, 2, "vcc", centre_x, vcc_y)
    label(top, 2, "vh1", centre_x, vh1_y)
    for x in (strap_left, strap_right):
        vline(top, 3, x, cascode_y - STUB_Y - 0.2, vcc_y + 0.2, PAD)
        via(top, 2, x, cascode_y - STUB_Y)
        via(top, 2, x, vcc_y)

    # detector and stage-1 lines, and the risers up to them
    for net in ("detp", "detn"):
        hline(top, 4, min(ends[net]) - 0.3, max(ends[net]) + 0.3, lines[net], LINE_WIDTH)
    for net, end in (("detp", lines["detp"]), ("detn", lines["detn"]), ("o1p", lines["o1"]), ("o1n", lines["o1"])):
        x = centre_x + RISERS[net]
        vline(top, 5, x, unit_y(centre_rows[-1]) + STAGE_LINES[-1][net] - 0.2, end + 0.2, LINE_WIDTH)
        via(top, 4, x, end)
        label(top, 5, net, x, end)
        if net.startswith("o1"):
            near, far = (centre_x - 5, centre_x - 7) if net == "o1p" else (centre_x + 5, centre_x + 7)
            hline(top, 4, min(x, near, far) - 0.3, max(x, near, far) + 0.3, end, LINE_WIDTH)


def draw_tail(top, pcells, centre_rows):
    """Mirror units either side of the diode, sources on a tapped vss rail, and the vss straps."""
    centre_x = unit_x(COLUMNS - 1) / 2
    tail_y = unit_y(ROWS - 1) + UNIT_BOTTOM - 6.5
    tail = [centre_x - 0.84 + (i - TAIL_UNITS // 2) * 2.6 for i in range(TAIL_UNITS)]
    for i, x in enumerate(tail):
        top.add(gdstk.Reference(pcells[TAIL], (x, tail_y)))
        rect(top, GATPOLY, x + 0.34, tail_y + 4.18, x + 1.34, tail_y + 4.7)
        rect(top, CONT, x + 0.76, tail_y + 4.42, x + 0.92, tail_y + 4.58)
        rect(top, METAL[1], x + 0.07, tail_y - 0.9, x + 0.23, tail_y)
        if i == TAIL_UNITS // 2:
            rect(top, METAL[1], x + 1.45, tail_y + 4.0, x + 1.61, tail_y + 4.5)
        else:
            stack(top, 1, 3, x + 1.53, tail_y + 2.0)

    # the gate contacts lie outside the PCell, so its thick-oxide marker is widened over them
    rect(top, TGO, tail[0] - 0.6, tail_y - 1.6, tail[-1] + 2.3, tail_y + 5.0)
    rect(top, METAL[1], tail[0], tail_y + 4.36, tail[-1] + 1.68, tail_y + 4.64)
    label(top, 1, "itl1", centre_x, tail_y + 4.5)

    # e1: drains to the riser from the centre rows
    hline(top, 3, tail[0] + 1.3, tail[-1] + 1.8, tail_y + 2.0, PAD)
    stack(top, 3, 5, centre_x, tail_y + 2.0)
    vline(top, 5, centre_x, tail_y + 1.8, unit_y(centre_rows[0]) + 0.2, LINE_WIDTH)

    # substrate tap under the source rail
    rect(top, ACTIV, tail[0] - 0.3, tail_y - 1.08, tail[-1] + 2.0, tail_y - 0.72)
    rect(top, PSD, tail[0] - 0.42, tail_y - 1.2, tail[-1] + 2.12, tail_y - 0.6)
    x = tail[0] - 0.1
    while x + 0.16 < tail[-1] + 1.9:
        rect(top, CONT, x, tail_y - 0.98, x + 0.16, tail_y - 0.82)
        x += 0.4
    vss_left, vss_right = unit_x(0) - 4.4, unit_x(COLUMNS - 1) + 4.4
    hline(top, 1, vss_left, vss_right, tail_y - 0.9, PAD)

    # vss straps on both sides of the array
    for x in (vss_left, vss_right):
        vline(top, 2, x, tail_y - 1.1, unit_y(0) + 0.2, PAD)
        via(top, 1, x, tail_y - 0.9)
    label(top, 2, "vss", vss_left, unit_y(ROWS // 2))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit-cells", required=True, help="GDS of the kit's PCells, from kit_cells.py")
    parser.add_argument("--out", required=True, help="output GDS")
    args = parser.parse_args()
    check_pattern()

    kit = gdstk.read_gds(os.path.join(os.environ["PDK_ROOT"], KIT_GDS))
    npn = next(c for c in kit.cells if c.name == "npn13G2")
    pcells = {c.name: c for c in gdstk.read_gds(args.kit_cells).cells}

    library = gdstk.Library("naktu_core", unit=1e-6, precision=1e-9)
    top = library.new_cell("naktu_core")
    for cell in [npn, *npn.dependencies(True), *(pcells[name] for name in [*LOADS, TAIL])]:
        library.add(cell)

    buses, centre_rows = draw_array(top, npn)
    draw_cascodes_and_loads(top, npn, pcells, buses, centre_rows)
    draw_tail(top, pcells, centre_rows)

    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    library.write_gds(args.out)


if __name__ == "__main__":
    main()

"""Draws the kit's PCells that the core needs into one GDS, for naktu_core.py to place."""
import argparse
import os
import sys

# PCell name in the kit, parameters, name of the drawn cell
CELLS = [
    ("rppd", {"w": "1u", "l": "2.82u"}, "rppd_w1_l2p82"),    # half of R_L
    ("rppd", {"w": "1u", "l": "4.9u"}, "rppd_w1_l4p9"),      # half a stage-1 load
    ("nmosHV", {"w": "4u", "l": "1u"}, "nmosHV_w4_l1"),      # stage-1 tail unit
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="output GDS")
    args = parser.parse_args()

    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
    sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]
    import pya
    import sg13g2_pycell_lib  # noqa: F401  (registers the SG13_dev library)

    layout = pya.Layout()
    layout.dbu = 0.001
    holder = layout.create_cell("kit_cells")

    # one PCell at a time, each made static before the next
    for pcell, parameters, name in CELLS:
        variant = layout.create_cell(pcell, "SG13_dev", parameters)
        if variant is None or variant.bbox().empty():
            sys.exit(f"the kit's {pcell} PCell drew nothing for {parameters}")
        static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
        static.name = name
        holder.insert(pya.CellInstArray(static.cell_index(), pya.Trans()))
        layout.delete_cell(variant.cell_index())

    os.makedirs(os.path.dirname(os.path.abspath(args.gds)), exist_ok=True)
    layout.write(args.gds)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""sg13_hv nMOS and pMOS: gm/ID, V_dsat and f_T against inversion level, and current-source matching."""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ngspice_run import (CORNERS, SimulationError, header, inversion_level, parse_points,  # noqa: E402
                         run_deck, thermal_voltage, write_csv)

WIDTH = 10.0
LENGTHS = [0.45, 0.5, 1.0, 2.0]
VGS = [round(0.2 + 0.05 * k, 3) for k in range(27)]
VDS = 0.6
MATCH_SIZES = [(1.0, 1.0), (2.0, 2.0), (4.0, 0.5), (4.0, 4.0), (10.0, 1.0)]
MATCH_COUNT = 20
MATCH_VGS = 0.9
SWEEP_COLUMNS = ["l_um", "vgs_v", "id_a", "id_square_a", "gm_id", "ic", "vdsat_v", "ft_hz"]
MATCH_COLUMNS = ["w_um", "l_um", "area_um2", "vgs_v", "id_mean_a", "sigma_rel"]


def geometry(w, l):
    return f"w={w}u l={l}u as={w * 0.34:.4g}p ad={w * 0.34:.4g}p ps={2 * (w + 0.34):.4g}u pd={2 * (w + 0.34):.4g}u"


def sweep_deck(kind, corner):
    sign = 1 if kind == "nmos" else -1
    device = f"sg13_hv_{kind}"
    lines = [f"{device} sweep", header(corner), "vs s 0 0", f"vd d 0 {sign * VDS}", "vg g 0 0"]
    for k, l in enumerate(LENGTHS):
        lines.append(f"x{k} d g s s {device} {geometry(WIDTH, l)}")
    lines.append(".control")
    for vgs in VGS:
        lines += [f"alter vg dc = {sign * vgs}", "op"]
        for k, l in enumerate(LENGTHS):
            node = f"@n.x{k}.n{device}"
            lines += [
                f"let id = abs({node}[ids])", f"let gm = abs({node}[gm])",
                f"let vds = abs({node}[vdss])", f"let cgg = abs({node}[cgg])",
                f'echo "point l={l} vgs={vgs} id=$&id gm=$&gm vdss=$&vds cgg=$&cgg"',
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def match_deck(kind, corner):
    sign = 1 if kind == "nmos" else -1
    device = f"sg13_hv_{kind}"
    lines = [f"{device} matching", header(corner, mismatch=True), "vs s 0 0",
             f"vd d 0 {sign * VDS}", f"vg g 0 {sign * MATCH_VGS}"]
    for k, (w, l) in enumerate(MATCH_SIZES):
        for j in range(MATCH_COUNT):
            lines.append(f"x{k}_{j} d g s s {device} {geometry(w, l)}")
    lines += [".control", "op"]
    for k, (w, l) in enumerate(MATCH_SIZES):
        for j in range(MATCH_COUNT):
            lines += [f"let id = abs(@n.x{k}_{j}.n{device}[ids])",
                      f'echo "point size={k} sample={j} id=$&id"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sweep_rows(points, temp):
    vt = thermal_voltage(temp)
    rows = []
    for l in LENGTHS:
        mine = [p for p in points if abs(p["l"] - l) < 1e-9]
        if len(mine) != len(VGS):
            raise SimulationError(f"length {l} has {len(mine)} points")
        gm_id_peak = max(p["gm"] / p["id"] for p in mine if p["id"] > 0)
        slope = 1 / (gm_id_peak * vt)
        for p in mine:
            if p["id"] <= 0 or p["cgg"] <= 0:
                raise SimulationError(f"no current or capacitance at L = {l}, VGS = {p['vgs']}")
            gm_id = p["gm"] / p["id"]
            rows.append({
                "l_um": l, "vgs_v": p["vgs"], "id_a": p["id"], "id_square_a": p["id"] * l / WIDTH,
                "gm_id": gm_id, "ic": inversion_level(gm_id, slope, vt), "vdsat_v": p["vdss"],
                "ft_hz": p["gm"] / (2 * math.pi * p["cgg"]),
            })
    return rows


def match_rows(points):
    rows = []
    for k, (w, l) in enumerate(MATCH_SIZES):
        ids = [p["id"] for p in points if int(p["size"]) == k]
        if len(ids) != MATCH_COUNT:
            raise SimulationError(f"size {w}/{l} has {len(ids)} samples")
        mean = sum(ids) / len(ids)
        sigma = math.sqrt(sum((i - mean) ** 2 for i in ids) / (len(ids) - 1))
        if mean <= 0 or sigma < 1e-6 * mean:
            raise SimulationError(f"size {w}/{l}: no spread or no current, so mismatch is not applied")
        rows.append({"w_um": w, "l_um": l, "area_um2": w * l, "vgs_v": MATCH_VGS,
                     "id_mean_a": mean, "sigma_rel": sigma / mean})
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--out", default="build/sizing")
    args = parser.parse_args()
    out = Path(args.out)
    tables = []
    for corner in args.corner or ["tt"]:
        for kind in ("nmos", "pmos"):
            work = out / "work" / f"hv_{kind}_{corner}"
            log = run_deck(sweep_deck(kind, corner), work, "sweep")
            points = parse_points(log, ["l", "vgs", "id", "gm", "vdss", "cgg"], len(LENGTHS) * len(VGS))
            tables.append((out / f"hv_{kind}_{corner}.csv", SWEEP_COLUMNS,
                           sweep_rows(points, CORNERS[corner]["temp"])))
            log = run_deck(match_deck(kind, corner), work, "match")
            points = parse_points(log, ["size", "sample", "id"], len(MATCH_SIZES) * MATCH_COUNT)
            tables.append((out / f"hv_{kind}_match_{corner}.csv", MATCH_COLUMNS, match_rows(points)))

    # write only once every run has passed, so make never sees a partial set
    for path, columns, rows in tables:
        print(write_csv(path, columns, rows))


if __name__ == "__main__":
    try:
        main()
    except SimulationError as exc:
        sys.exit(f"mos_table: {exc}")

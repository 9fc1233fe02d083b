#!/usr/bin/env python3
"""sg13_lv inverter delay into 10 fF and in a fanout-of-4 chain, at the slow corner by default."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ngspice_run import CORNERS, SimulationError, header, parse_points, run_deck, write_csv  # noqa: E402

WIDTHS = [0.3, 0.6, 1.2, 2.4]
PMOS_RATIO = 2.0
LOAD_F = 10e-15
COLUMNS = ["wn_um", "wp_um", "load_10f_ps", "fo4_ps"]


def inverter(name, out, inp, wn):
    wp = wn * PMOS_RATIO
    return [
        f"x{name}p {out} {inp} vdd vdd sg13_lv_pmos w={wp}u l=0.13u as={wp * 0.34:.4g}p ad={wp * 0.34:.4g}p "
        f"ps={2 * (wp + 0.34):.4g}u pd={2 * (wp + 0.34):.4g}u",
        f"x{name}n {out} {inp} 0 0 sg13_lv_nmos w={wn}u l=0.13u as={wn * 0.34:.4g}p ad={wn * 0.34:.4g}p "
        f"ps={2 * (wn + 0.34):.4g}u pd={2 * (wn + 0.34):.4g}u",
    ]


def deck(corner):
    vdd = CORNERS[corner]["vddl"]
    half = vdd / 2
    lines = ["sg13_lv inverter delay", header(corner), f"vdd vdd 0 {vdd}",
             f"vin in 0 pulse(0 {vdd} 1n 50p 50p 2n 4n)"]
    for k, wn in enumerate(WIDTHS):
        lines += inverter(f"drv{k}", f"a{k}", "in", 1.0)
        lines += inverter(f"dut{k}", f"b{k}", f"a{k}", wn)
        lines.append(f"cload{k} b{k} 0 {LOAD_F}")
        previous = "in"
        for stage in range(5):
            node = f"c{k}_{stage}"
            lines += inverter(f"s{k}_{stage}", node, previous, wn)
            for extra in range(3):
                lines += inverter(f"f{k}_{stage}_{extra}", f"open{k}_{stage}_{extra}", node, wn)
            previous = node
    lines += [".control", "tran 1p 6n"]
    for k in range(len(WIDTHS)):
        lines += [
            f"meas tran fall{k} trig v(a{k}) val={half} rise=1 targ v(b{k}) val={half} fall=1",
            f"meas tran rise{k} trig v(a{k}) val={half} fall=1 targ v(b{k}) val={half} rise=1",
            f"meas tran fofall{k} trig v(c{k}_1) val={half} rise=1 targ v(c{k}_2) val={half} fall=1",
            f"meas tran forise{k} trig v(c{k}_1) val={half} fall=1 targ v(c{k}_2) val={half} rise=1",
            f'echo "point k={k} fall=$&fall{k} rise=$&rise{k} fofall=$&fofall{k} forise=$&forise{k}"',
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def rows_from(points):
    rows = []
    for p in points:
        k = int(p["k"])
        delays = [p["fall"], p["rise"], p["fofall"], p["forise"]]
        if min(delays) <= 0:
            raise SimulationError(f"width {WIDTHS[k]}: a delay is not positive")
        rows.append({"wn_um": WIDTHS[k], "wp_um": WIDTHS[k] * PMOS_RATIO,
                     "load_10f_ps": 1e12 * (p["fall"] + p["rise"]) / 2,
                     "fo4_ps": 1e12 * (p["fofall"] + p["forise"]) / 2})
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--out", default="build/sizing")
    args = parser.parse_args()
    for corner in args.corner or ["slow"]:
        log = run_deck(deck(corner), Path(args.out) / "work" / f"lv_{corner}", "lv_delay")
        points = parse_points(log, ["k", "fall", "rise", "fofall", "forise"], len(WIDTHS))
        print(write_csv(Path(args.out) / f"lv_inverter_{corner}.csv", COLUMNS, rows_from(points)))


if __name__ == "__main__":
    try:
        main()
    except SimulationError as exc:
        sys.exit(f"lv_delay: {exc}")

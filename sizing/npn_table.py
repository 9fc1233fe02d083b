#!/usr/bin/env python3
"""npn13G2 Nx=1 against collector current at V_CE = 0.8 V: f_T, g_m r_E and junction capacitances."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ngspice_run import (CORNERS, SimulationError, crossing_frequency, header, kit_models,  # noqa: E402
                         parse_points, read_wrdata, run_deck, thermal_voltage, write_csv)

CURRENTS = [1e-6, 2e-6, 5e-6, 1e-5, 2e-5, 5e-5, 1e-4, 2e-4, 5e-4, 1e-3, 2e-3, 3e-3]
VCE = 0.8
FCAP = 1e8
COLUMNS = ["ic_a", "vbe_v", "gm_s", "ft_hz", "gm_re", "cbe_f", "cbc_f", "ccs_f"]

DEVICE = """
vb b 0 0.8
vc c 0 {vce}
vs s 0 0
xq c b 0 s npn13G2 Nx=1
"""


def forward_nf():
    text = (kit_models() / "models" / "sg13g2_hbt_mod.lib").read_text(errors="replace")
    found = re.search(r"^\+\s*nf\s*=\s*([0-9.eE+-]+)", text, re.M)
    if not found:
        raise SimulationError("nf not found in the HBT model card")
    return float(found.group(1))


def emitter_resistance():
    text = (kit_models() / "models" / "sg13g2_hbt_mod.lib").read_text(errors="replace")
    found = re.search(r"^\+\s*re\s*=\s*'([0-9.eE+-]+)\*\(4/Nx\)", text, re.M)
    if not found:
        raise SimulationError("re not found in the HBT model card")
    return 4 * float(found.group(1))


def dc_deck(corner):
    return "\n".join([
        "npn13G2 dc sweep", header(corner), DEVICE.format(vce=VCE),
        ".control", "dc vb 0.5 1.05 0.002", "let ic = -i(vc)", "wrdata npn_dc.txt ic", ".endc", ".end", ""])


def ac_deck(corner, vbes):
    lines = ["npn13G2 small-signal points", header(corner), DEVICE.format(vce=VCE), ".control"]
    for k, vbe in enumerate(vbes):
        lines += [
            f"alter vb dc = {vbe:.6f}",
            "alter vb acmag = 1", "alter vc acmag = 0",
            "op", "let ic = -i(vc)", 'set icv = "$&ic"',
            "ac dec 20 1e7 2e12",
            "let h21 = mag(i(vc) / i(vb))",
            f"wrdata npn_h21_{k}.txt h21",
            f"ac lin 1 {FCAP:g} {FCAP:g}",
            "let gm = real(-i(vc))",
            f"let cin = abs(imag(i(vb))) / (2 * pi * {FCAP:g})",
            'set gmv = "$&gm"', 'set cinv = "$&cin"',
            "alter vb acmag = 0", "alter vc acmag = 1",
            f"ac lin 1 {FCAP:g} {FCAP:g}",
            f"let cbc = abs(imag(i(vb))) / (2 * pi * {FCAP:g})",
            f"let ccs = abs(imag(i(vs))) / (2 * pi * {FCAP:g})",
            f'echo "point k={k} ic=$icv vbe={vbe:.6f} gm=$gmv cin=$cinv cbc=$&cbc ccs=$&ccs"',
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def bias_points(dc_table, currents):
    vbe, ic = dc_table[:, 0], dc_table[:, 1]
    good = ic > 0
    if good.sum() < 10 or ic[good].max() < max(currents) or ic[good].min() > min(currents):
        raise SimulationError("the dc sweep does not span the requested currents")
    return [float(np.interp(np.log(i), np.log(ic[good]), vbe[good])) for i in currents]


def table(corner, workdir):
    workdir = Path(workdir)
    run_deck(dc_deck(corner), workdir, "npn_dc")
    vbes = bias_points(read_wrdata(workdir / "npn_dc.txt", 1), CURRENTS)
    log = run_deck(ac_deck(corner, vbes), workdir, "npn_ac")
    points = parse_points(log, ["k", "ic", "vbe", "gm", "cin", "cbc", "ccs"], len(vbes))
    nf = forward_nf()
    re_ohm = emitter_resistance()
    vt = thermal_voltage(CORNERS[corner]["temp"])
    rows = []
    for point in points:
        k = int(point["k"])
        h21 = read_wrdata(workdir / f"npn_h21_{k}.txt", 1)
        ic = point["ic"]
        rows.append({
            "ic_a": ic, "vbe_v": point["vbe"], "gm_s": point["gm"],
            "ft_hz": crossing_frequency(h21[:, 0], h21[:, 1]),
            "gm_re": ic / (nf * vt) * re_ohm,
            "cbe_f": point["cin"] - point["cbc"], "cbc_f": point["cbc"], "ccs_f": point["ccs"],
        })
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--out", default="build/sizing")
    args = parser.parse_args()
    tables = {corner: table(corner, Path(args.out) / "work" / f"npn_{corner}") for corner in args.corner or ["tt"]}
    for corner, rows in tables.items():
        print(write_csv(Path(args.out) / f"npn13g2_{corner}.csv", COLUMNS, rows))


if __name__ == "__main__":
    try:
        main()
    except SimulationError as exc:
        sys.exit(f"npn_table: {exc}")

#!/usr/bin/env python3
"""ac bench: a transient wake of the active receiver seeds the operating point of the ac deck."""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.tables import TableError, read_figures  # noqa: E402

WAKE = ROOT / "benches" / "ac_wake.sp"
AC = ROOT / "benches" / "ac.sp"
FIGURES = ["base_ratio_min", "base_ratio_max", "base_ratio_50g", "rload_ohm", "tau_eff_ps", "limiter_gain",
           "tau_chain_ps", "chain_gain", "chain_bw_ghz", "det_step_mv", "det_2575_ps", "o1_2575_ps"]
FAILED = re.compile(r"(?m)^\s*(Error|ERROR)\b|simulation\(s\) aborted|[Tt]imestep too small|failed!$")
# only plain hierarchical node names are given nodesets; device-internal and extracted odd names
# are left to the solver
PLAIN_NODE = re.compile(r"^[a-z_][a-z0-9_.]*$")


class BenchError(Exception):
    pass


def compose(source, header, netlist, path, extra=()):
    """A run deck: the corner's header, the cells and the bench deck with $ROOT filled in."""
    lines = source.read_text().replace("$ROOT", str(ROOT)).splitlines()
    path.write_text("\n".join([lines[0], f".include {header}", f".include {netlist}", *extra, *lines[1:]]) + "\n")
    return path


def run(path, folder):
    log_path = path.with_suffix(".log")
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    if done.returncode != 0 or FAILED.search(text):
        raise BenchError(f"ngspice failed on {path.name}; see {log_path.name}")
    return text


def last_point(raw_path):
    """Node voltages at the last point of an ASCII raw file, as {name: volts}."""
    try:
        lines = Path(raw_path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {Path(raw_path).name}: {error}")
    try:
        count = int(next(line.split(":")[1] for line in lines if line.startswith("No. Variables:")))
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{Path(raw_path).name} is not an ASCII raw file")
    variables = [lines[start + k].split() for k in range(count)]
    body = [line.split() for line in lines[values_at:] if line.strip()]
    if len(body) < count or len(body) % count:
        raise BenchError(f"{Path(raw_path).name} ends inside a point")
    point = body[-count:]
    found = {}
    for (index, name, kind), row in zip(variables, point):
        if kind != "voltage":
            continue
        name = name.lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        value = float(row[-1])
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite at the end of the wake")
        found[name] = value
    if not found:
        raise BenchError(f"{Path(raw_path).name} holds no node voltage")
    return found


def nodesets(voltages):
    return [f".nodeset v({name})={value:.6g}" for name, value in sorted(voltages.items())
            if PLAIN_NODE.match(name) and name != "0"]


def corner_files():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells")
    return header, netlist


def wake_seeds(folder, header, netlist):
    """Nodesets from a transient wake of the active receiver, for any deck that wires naktu_afe as Xafe."""
    run(compose(WAKE, header, netlist, folder / "ac_wake.sp"), folder)
    voltages = last_point(folder / "wake.raw")
    # A wake that ends without bias would seed the decks with the receiver's off state.
    if voltages.get("bias_ok", 0.0) < 0.5 * voltages.get("vddl", 1.2):
        raise BenchError("the wake ended with bias_ok low, so its node voltages are not the active state")
    seeds = nodesets(voltages)
    if len(seeds) < 20:
        raise BenchError(f"the wake left only {len(seeds)} nodes to seed")
    return ["* operating point seeded from the wake", *seeds]


def ac_bench(folder):
    header, netlist = corner_files()
    seeds = wake_seeds(folder, header, netlist)
    text = run(compose(AC, header, netlist, folder / "ac.sp", seeds), folder)
    try:
        figures = read_figures(text, FIGURES)
    except TableError as error:
        raise BenchError(f"ac run: {error}")
    figures["seeded_nodes"] = len(seeds)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        figures = ac_bench(Path(args.folder))
    except BenchError as error:
        print(f"ac bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

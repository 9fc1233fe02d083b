#!/usr/bin/env python3
"""Icarus logic bench and reset test of naktu_cal, printed as signoff figures."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "logic_bench"
DESIGN = ROOT / "rtl" / "naktu_cal.sv"
TIMEOUT_S = 300

BENCHES = {
    "bench": ROOT / "rtl" / "tb" / "naktu_cal_tb.sv",
    "reset": ROOT / "rtl" / "tb" / "naktu_cal_reset_tb.sv",
}

BENCH_LINE = re.compile(r"^logic bench: checks = (\d+), failures = (\d+)$", re.M)
RESET_LINE = re.compile(r"^reset test: samples = (\d+), unknown_outputs = (\d+)$", re.M)


class BenchError(Exception):
    pass


def summary(pattern, text, what):
    found = pattern.findall(text)
    if len(found) != 1:
        raise BenchError(f"{what}: expected one summary line, found {len(found)}")
    count, result = (int(value) for value in found[0])
    if count == 0:
        raise BenchError(f"{what}: summary reports no checks")
    return result


def parse_bench(text):
    return summary(BENCH_LINE, text, "logic bench")


def parse_reset(text):
    return summary(RESET_LINE, text, "reset test")


def simulate(name, bench):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    for source in (DESIGN, bench):
        if not source.is_file():
            raise BenchError(f"missing {source.relative_to(ROOT)}")

    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / f"{name}.vvp"
    image.unlink(missing_ok=True)
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(image), str(DESIGN), str(bench)],
        capture_output=True, text=True, timeout=TIMEOUT_S)
    (BUILD / f"{name}.compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0 or not image.is_file():
        raise BenchError(f"{name}: iverilog failed\n{compile_run.stderr}")

    try:
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                             timeout=TIMEOUT_S, cwd=BUILD)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{name}: vvp timed out after {TIMEOUT_S} s") from error
    (BUILD / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{name}: vvp exited with {run.returncode}\n{run.stdout[-2000:]}")
    return run.stdout


def main():
    try:
        failures = parse_bench(simulate("bench", BENCHES["bench"]))
        unknown = parse_reset(simulate("reset", BENCHES["reset"]))
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

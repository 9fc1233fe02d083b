"""The Yosys stdcell netlist calibrates as transistors (needs `make logic-netlist`, about 2 min)."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "rtl" / "tb" / "naktu_cal_cells.sp"
NETLIST = ROOT / "build" / "logic" / "naktu_cal.spice"
VDDL = 1.2


def measures(text):
    return {name: float(value) for name, value in
            re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)\s*$", text, re.M)}


def code(values, prefix):
    bits = [values[f"{prefix}{i}"] for i in range(6)]
    for level in bits:
        assert min(abs(level), abs(level - VDDL)) < 0.05 * VDDL, f"{prefix} level {level}"
    return sum(1 << i for i, level in enumerate(bits) if level > VDDL / 2)


def test_netlist_ports():
    assert NETLIST.is_file(), f"{NETLIST.relative_to(ROOT)} missing: run make logic-netlist"
    subckt = [line.split() for line in NETLIST.read_text().splitlines()
              if line.lower().startswith(".subckt")]
    assert subckt == [[".subckt", "naktu_cal_cells", "vdd", "vss", "clk", "en", "bias_ok", "data",
                       "thr0", "thr1", "thr2", "run", "ready", "search", "trim0", "trim1", "trim2",
                       "trim3", "trim4", "trim5"]]


@pytest.fixture(scope="module")
def cells_run(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice not found"
    assert NETLIST.is_file(), f"{NETLIST.relative_to(ROOT)} missing: run make logic-netlist"
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    folder = tmp_path_factory.mktemp("logic_cells")
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder)
    shutil.copy(DECK, folder)
    shutil.copy(NETLIST, folder)
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", DECK.name], capture_output=True, text=True,
                            timeout=1200, cwd=folder, env=env)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return measures(result.stdout)


def test_sequence_timing(cells_run):
    assert cells_run["run_ns"] * 1e9 == pytest.approx(50.0, abs=1.5)
    assert cells_run["search_end_ns"] * 1e9 == pytest.approx(120.0, abs=1.5)
    assert cells_run["ready_ns"] * 1e9 == pytest.approx(130.0, abs=1.5)


def test_trim_mid_scale_in_power_down(cells_run):
    assert code(cells_run, "start_trim") == 32


def test_trim_after_search_and_step(cells_run):
    assert code(cells_run, "trim") == 15

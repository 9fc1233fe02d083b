"""naktu_cal loads in d_cosim and finishes one calibration (needs `make cosim`)."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "rtl" / "tb" / "naktu_cal_cosim.sp"
LIBRARY = ROOT / "build" / "cosim" / "naktu_cal_cosim.so"
VDDL = 1.2


def measures(text):
    return {name: float(value) for name, value in
            re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)\s*$", text, re.M)}


def code(values, prefix):
    bits = [values[f"{prefix}{i}"] for i in range(6)]
    for level in bits:
        assert min(abs(level), abs(level - VDDL)) < 0.05 * VDDL, f"{prefix} level {level}"
    return sum(1 << i for i, level in enumerate(bits) if level > VDDL / 2)


@pytest.fixture(scope="module")
def cosim_run():
    assert shutil.which("ngspice"), "ngspice not found"
    assert LIBRARY.is_file(), f"{LIBRARY.relative_to(ROOT)} missing: run make cosim"
    result = subprocess.run(["ngspice", "-b", str(DECK)], capture_output=True, text=True,
                            timeout=300, cwd=ROOT)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "error" not in result.stdout.lower() + result.stderr.lower()
    return measures(result.stdout)


def test_sequence_timing(cosim_run):
    assert cosim_run["run_ns"] * 1e9 == pytest.approx(80.0, abs=1.0)
    assert cosim_run["search_end_ns"] * 1e9 == pytest.approx(150.0, abs=1.0)
    assert cosim_run["ready_ns"] * 1e9 == pytest.approx(160.0, abs=1.0)


def test_trim_mid_scale_in_power_down(cosim_run):
    assert code(cosim_run, "start_trim") == 32


def test_trim_after_search_and_step(cosim_run):
    assert code(cosim_run, "trim") == 15

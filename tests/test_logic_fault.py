"""Planted logic bugs are caught by the logic bench and the reset test."""

import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def bench_on_patched_copy(tmp_path, patch):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    applied = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(patch)],
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert "fuzz" not in applied.stdout and "offset" not in applied.stdout
    result = subprocess.run([sys.executable, str(tmp_path / "rtl" / "logic_bench.py")],
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return {name: int(value) for name, value in figures.items()}


def test_step_in_wrong_direction_is_caught(tmp_path):
    patch = ROOT / "tests" / "faults" / "logic_step_wrong_direction.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    figures = bench_on_patched_copy(tmp_path, patch)
    assert figures["failures"] > 0
    assert figures["unknown_outputs"] == 0


def test_trim_without_reset_is_caught(tmp_path):
    patch = ROOT / "tests" / "cases" / "logic_trim_no_reset.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    figures = bench_on_patched_copy(tmp_path, patch)
    assert figures["unknown_outputs"] == 6

"""Parser and failure handling of rtl/logic_bench.py, and one real run."""

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "rtl" / "logic_bench.py"

spec = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)


def run_script(script, env=None):
    return subprocess.run([sys.executable, str(script)], capture_output=True, text=True,
                          timeout=600, env=env)


def project_copy(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    return tmp_path / "rtl" / "logic_bench.py"


# Parsers
def test_bench_summary_known_answer():
    text = "worst enable to ready = 159.8 ns\nlogic bench: checks = 412, failures = 3\n"
    assert logic_bench.parse_bench(text) == 3


def test_bench_summary_reads_failures_not_checks():
    assert logic_bench.parse_bench("logic bench: checks = 17, failures = 5") == 5
    assert logic_bench.parse_bench("logic bench: checks = 5, failures = 17") == 17


def test_reset_summary_known_answer():
    assert logic_bench.parse_reset("reset test: samples = 76, unknown_outputs = 6\n") == 6
    assert logic_bench.parse_reset("reset test: samples = 6, unknown_outputs = 0\n") == 0


@pytest.mark.parametrize("text", [
    "",
    "logic bench: checks = 412, failures = x",
    "logic bench: checks = 412, failures = -1",
    "logic bench: checks = 412",
    "logic bench: checks = 0, failures = 0",
    "logic bench: checks = 4, failures = 0\nlogic bench: checks = 4, failures = 0",
    "reset test: samples = 76, unknown_outputs = 0",
    "logic bench: watchdog expired",
])
def test_bench_summary_garbled_fails(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_bench(text)


@pytest.mark.parametrize("text", [
    "",
    "reset test: samples = 76, unknown_outputs = ?",
    "reset test: samples = 0, unknown_outputs = 0",
    "logic bench: checks = 412, failures = 0",
])
def test_reset_summary_garbled_fails(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_reset(text)


# Driver
def test_missing_tool_fails(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path))
    result = run_script(SCRIPT, env=env)
    assert result.returncode != 0
    assert "failures =" not in result.stdout
    assert "unknown_outputs =" not in result.stdout


def test_compile_error_fails(tmp_path):
    script = project_copy(tmp_path)
    with open(tmp_path / "rtl" / "tb" / "naktu_cal_tb.sv", "a") as bench:
        bench.write("\nthis is not verilog\n")
    result = run_script(script)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_summary_fails(tmp_path):
    script = project_copy(tmp_path)
    bench = tmp_path / "rtl" / "tb" / "naktu_cal_reset_tb.sv"
    text = bench.read_text()
    assert "reset test: samples" in text
    bench.write_text(text.replace("reset test: samples", "reset: samples"))
    result = run_script(script)
    assert result.returncode != 0
    assert result.stdout == ""


def test_fatal_fails(tmp_path):
    script = project_copy(tmp_path)
    bench = tmp_path / "rtl" / "tb" / "naktu_cal_tb.sv"
    text = bench.read_text()
    assert "#1ms;" in text
    bench.write_text(text.replace("#1ms;", "#1us;"))
    result = run_script(script)
    assert result.returncode != 0
    assert result.stdout == ""


def test_design_passes():
    result = run_script(SCRIPT)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"]

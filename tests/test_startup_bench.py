"""The startup bench's own figures on known waveforms: settling, oxide voltage and the late-iref flags."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "startup.sp"
STUB = ROOT / "tests" / "cases" / "startup_rx_stub.spice"



@pytest.fixture(autouse=True)
def ngspice_present():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")


def run_bench(tmp_path, params, stub_text=None):
    stub = tmp_path / "rx_stub.spice"
    stub.write_text(stub_text if stub_text is not None else STUB.read_text())
    deck = BENCH.read_text()
    include = ".include $ROOT/spice/naktu_rx.spice"
    assert include in deck
    deck = deck.replace(".include $ROOT/spice/naktu_afe.spice\n", "")
    values = " ".join(f"{k}={v}" for k, v in params.items())
    deck = deck.replace(include, f".param vdd=1.5 vddl=1.2 {values}\n.include {stub}")
    (tmp_path / "startup.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "startup.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=300, env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    figures = {m.group(1): float(m.group(2))
               for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)\s*$", log, re.M)}
    return done.returncode, log, figures


BASE = {"idet": "168u", "tau_det_a": "2n", "tau_det_b": "2n", "tau_dac_a": "2n", "tau_dac_b": "2n",
        "ok_late": 750, "ready_late": 880}


def settle(tau_ns):
    return tau_ns * 4.60517


@pytest.mark.parametrize("taus, first, second", [
    ({"tau_dac_a": "5n", "tau_det_b": "4n"}, settle(5), settle(4)),
    ({"tau_det_a": "4n", "tau_dac_b": "5n"}, settle(4), settle(5)),
])
def test_settling_is_the_worst_output_and_rise(tmp_path, taus, first, second):
    code, log, figures = run_bench(tmp_path, dict(BASE, **taus))
    assert code == 0, log[-2000:]
    assert figures["settle_first_ns"] == pytest.approx(first, abs=0.15)
    assert figures["settle_second_ns"] == pytest.approx(second, abs=0.15)
    assert figures["settle_ns"] == pytest.approx(max(first, second), abs=0.15)
    assert figures["idet_ua"] == pytest.approx(168, rel=1e-3)
    assert figures["idac_ua"] == pytest.approx(10, rel=1e-3)


def test_oxide_and_flags(tmp_path):
    code, log, figures = run_bench(tmp_path, BASE)
    assert code == 0, log[-2000:]
    # outn pulses to 1.45 V against a vss bulk, more than outn - tail2 (1.25 V) or outp - tail2 (0.8 V)
    assert figures["lv_oxide_max_v"] == pytest.approx(1.45, abs=0.01)
    assert figures["bias_ok_without_iref"] == 0
    assert figures["ready_without_iref"] == 0
    assert figures["bias_ok_after_iref"] == 1


def test_flags_raised_before_iref(tmp_path):
    code, log, figures = run_bench(tmp_path, dict(BASE, ok_late=650, ready_late=680))
    assert code == 0, log[-2000:]
    assert figures["bias_ok_without_iref"] == 1
    assert figures["ready_without_iref"] == 1


def test_bias_ok_that_never_returns(tmp_path):
    code, log, figures = run_bench(tmp_path, dict(BASE, ok_late=3000))
    assert code == 0, log[-2000:]
    assert figures["bias_ok_after_iref"] == 0


def test_missing_probe_fails(tmp_path):
    stub = STUB.read_text().replace("videt ndet 0 dc 0", "vother ndet 0 dc 0")
    code, log, figures = run_bench(tmp_path, BASE, stub)
    # ngspice errors out of every line that uses the probe, so no settling figure is printed
    assert "settle_ns" not in figures
    assert re.search(r"^Error", log, re.M)

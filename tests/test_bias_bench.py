"""The bias bench's own figures on a stand-in with known currents, levels and supply draw."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "bias.sp"
STUB = ROOT / "tests" / "cases" / "bias_dev_stub.spice"


@pytest.fixture(autouse=True)
def tools_present():
    if shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"):
        pytest.fail("ngspice or PDK_ROOT is missing")


def run_bench(tmp_path, params, temp=27, stub=None, must_pass=True):
    deck = BENCH.read_text()
    include = ".include $ROOT/spice/naktu_bias.spice"
    assert include in deck
    stub_path = STUB
    if stub is not None:
        stub_path = tmp_path / "stub.spice"
        stub_path.write_text(stub)
    values = " ".join(f"{k}={v}" for k, v in params.items())
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    header = "\n".join([f".lib {models}/cornerMOShv.lib mos_tt", f".lib {models}/cornerHBT.lib hbt_typ",
                        f".lib {models}/cornerCAP.lib cap_typ", f".lib {models}/cornerRES.lib res_typ",
                        f".temp {temp}", f".param vdd=1.5 vddl=1.2 {values}"])
    deck = deck.replace(include, f"{header}\n.include {stub_path}")
    (tmp_path / "bias.sp").write_text(deck)
    shutil.copy(models.parent / ".spiceinit", tmp_path / ".spiceinit")
    done = subprocess.run(["ngspice", "-b", "bias.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=300, env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    if must_pass:
        assert done.returncode == 0, log[-2000:]
    figures = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)\s*$", log, re.M)}
    return figures if must_pass else (done.returncode, figures)


@pytest.mark.parametrize("tau_det, tau_dac", [(4, 2), (2, 4)])
def test_settling_currents_and_supply(tmp_path, tau_det, tau_dac):
    figures = run_bench(tmp_path, {"tau_det": f"{tau_det}n", "tau_dac": f"{tau_dac}n", "ok_ns": 12})
    assert figures["settle_idet_ns"] == pytest.approx(tau_det * 4.60517, abs=0.15)
    assert figures["settle_idac_ns"] == pytest.approx(tau_dac * 4.60517, abs=0.15)
    assert figures["settle_ns"] == pytest.approx(max(tau_det, tau_dac) * 4.60517, abs=0.15)
    assert figures["idet_ua"] == pytest.approx(168, rel=1e-3)
    assert figures["ic2c_ua"] == pytest.approx(20, rel=1e-3)
    assert figures["bias_ok_ns"] == pytest.approx(12, abs=0.1)
    assert figures["sleep_vcc_na"] == pytest.approx(20, rel=0.01)
    assert figures["sleep_vddl_na"] == pytest.approx(3, rel=0.01)
    # 100 uA own plus 298 uA of outputs from 1.5 V, and 3 nA from 1.2 V
    assert figures["active_uw"] == pytest.approx(1.5 * 398, rel=0.01)
    assert figures["hdrb_on_v"] == pytest.approx(0, abs=1e-6)
    assert figures["hdrb_off_v"] == pytest.approx(1.5, abs=1e-6)


# The stand-in's currents do not move with temperature, so idet R_L scaled by (300.15 K / T)^2
# falls to 0.70 of its value at 85 C and rises to 1.41 at -20 C.
@pytest.mark.parametrize("temp", [85, -20])
def test_tracking_scale(tmp_path, temp):
    figures = run_bench(tmp_path, {"tau_det": "2n", "tau_dac": "2n", "ok_ns": 12}, temp=temp)
    assert figures["rl_ohm"] == pytest.approx(439, rel=0.02)
    scale = (300.15 / (temp + 273.15)) ** 2
    assert figures["idet_t2r_mv"] == pytest.approx(168e-3 * figures["rl_ohm"] * scale, rel=1e-3)
    assert figures["idac_rl_mv"] == pytest.approx(10e-3 * figures["rl_ohm"], rel=1e-3)


def test_missing_output_prints_no_figure(tmp_path):
    stub = "\n".join(line for line in STUB.read_text().splitlines() if not line.startswith("videt"))
    code, figures = run_bench(tmp_path, {"tau_det": "2n", "tau_dac": "2n", "ok_ns": 12}, stub=stub,
                              must_pass=False)
    assert code != 0 or ("idet_ua" not in figures and "idet_t2r_mv" not in figures)

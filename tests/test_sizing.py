"""Sizing table helpers: known answers, and failure on missing or garbled ngspice output."""

import math
import os
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))

import mos_table  # noqa: E402
import npn_table  # noqa: E402
from ngspice_run import (SimulationError, check_log, crossing_frequency, inversion_level,  # noqa: E402
                         parse_points, read_wrdata, run_deck, thermal_voltage)

CASES = ROOT / "tests" / "cases"
HAVE_KIT = shutil.which("ngspice") is not None and bool(os.environ.get("PDK_ROOT"))
NPN_KEYS = ["k", "ic", "vbe", "gm", "cin", "cbc", "ccs"]


# crossing of |h21| through 1
def test_single_pole_crossing_is_the_unity_gain_frequency():
    freq = np.logspace(7, 12, 101)
    h21 = 200 / np.sqrt(1 + (freq * 200 / 300e9) ** 2)
    assert crossing_frequency(freq, h21) == pytest.approx(300e9, rel=0.01)


def test_crossing_is_the_first_fall_through_one():
    freq = np.array([1e9, 2e9, 4e9, 8e9])
    mag = np.array([4.0, 0.5, 2.0, 0.25])
    assert crossing_frequency(freq, mag) == pytest.approx(1e9 * 2 ** (2 / 3), rel=1e-6)


def test_crossing_that_never_happens_fails():
    with pytest.raises(SimulationError):
        crossing_frequency([1e9, 1e10], [5.0, 2.0])


# EKV inversion level
def test_inversion_level_known_values():
    vt = thermal_voltage(27)
    n = 1.4
    assert inversion_level(1 / (n * vt), n, vt) == pytest.approx(0.0, abs=1e-9)
    g = 2 / (1 + math.sqrt(5))
    assert inversion_level(g / (n * vt), n, vt) == pytest.approx(1.0, rel=1e-6)
    g = 2 / (1 + math.sqrt(1 + 4 * 10))
    assert inversion_level(g / (n * vt), n, vt) == pytest.approx(10.0, rel=1e-6)


def test_inversion_level_above_weak_inversion_bound_fails():
    vt = thermal_voltage(27)
    with pytest.raises(SimulationError):
        inversion_level(2.2 / (1.4 * vt), 1.4, vt)


def test_thermal_voltage():
    assert thermal_voltage(27) == pytest.approx(0.025865, rel=1e-3)


# slope factor from the largest gm/ID, whichever order the points come in
def _sweep_points(order):
    points = []
    for l in mos_table.LENGTHS:
        for k, vgs in enumerate(mos_table.VGS):
            gm_id = 25.0 if k == 0 else 20.0 - 0.5 * k
            points.append({"l": l, "vgs": vgs, "id": 1e-6, "gm": gm_id * 1e-6, "vdss": 0.1, "cgg": 1e-14})
    return points if order == "forward" else points[::-1]


@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_slope_factor_from_the_largest_gm_id(order):
    rows = mos_table.sweep_rows(_sweep_points(order), 27)
    first = [r for r in rows if r["vgs_v"] == mos_table.VGS[0]]
    assert all(r["ic"] == pytest.approx(0.0, abs=1e-9) for r in first)
    assert all(r["ic"] > 0 for r in rows if r["vgs_v"] != mos_table.VGS[0])


def test_matching_without_spread_fails():
    points = [{"size": k, "sample": j, "id": 1e-6}
              for k in range(len(mos_table.MATCH_SIZES)) for j in range(mos_table.MATCH_COUNT)]
    with pytest.raises(SimulationError):
        mos_table.match_rows(points)


def test_matching_sigma_known_answer():
    points = []
    for k in range(len(mos_table.MATCH_SIZES)):
        for j in range(mos_table.MATCH_COUNT):
            points.append({"size": k, "sample": j, "id": 1e-6 * (1 + (0.02 if j % 2 else -0.02))})
    rows = mos_table.match_rows(points)
    expected = 0.02 * math.sqrt(mos_table.MATCH_COUNT / (mos_table.MATCH_COUNT - 1))
    assert all(r["sigma_rel"] == pytest.approx(expected, rel=1e-6) for r in rows)


# reading ngspice output
def test_points_are_read():
    rows = parse_points((CASES / "sizing_points_good.log").read_text(), NPN_KEYS, 2)
    assert rows[1]["gm"] == pytest.approx(7.53e-05)
    assert rows[0]["vbe"] == pytest.approx(0.665)


def test_point_count_must_match():
    with pytest.raises(SimulationError):
        parse_points((CASES / "sizing_points_good.log").read_text(), NPN_KEYS, 3)


def test_empty_value_fails():
    with pytest.raises(SimulationError):
        parse_points((CASES / "sizing_points_empty_value.log").read_text(), NPN_KEYS, 2)


def test_missing_key_fails():
    with pytest.raises(SimulationError):
        parse_points((CASES / "sizing_points_good.log").read_text(), NPN_KEYS + ["ft"], 2)


def test_not_finite_value_fails():
    with pytest.raises(SimulationError):
        parse_points("point k=0 ic=nan\n", ["k", "ic"], 1)


def test_error_line_in_log_fails():
    with pytest.raises(SimulationError):
        check_log((CASES / "sizing_error.log").read_text())


def test_garbled_table_fails():
    with pytest.raises(SimulationError):
        read_wrdata(CASES / "sizing_wrdata_garbled.txt", 1)


def test_missing_table_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_wrdata(tmp_path / "absent.txt", 1)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    with pytest.raises(SimulationError):
        run_deck("title\n.end\n", tmp_path, "empty")


# against the kit
@pytest.fixture
def kit_present():
    if not HAVE_KIT:
        pytest.fail("ngspice or PDK_ROOT is missing")


kit = pytest.mark.usefixtures("kit_present")


@kit
def test_broken_deck_fails(tmp_path):
    with pytest.raises(SimulationError):
        run_deck("broken\nxq c b 0 0 npn13G2_none Nx=1\n.control\nop\n.endc\n.end\n", tmp_path, "broken")


@kit
def test_npn_peak_ft_and_gm_re(tmp_path):
    rows = npn_table.table("tt", tmp_path)
    peak = max(r["ft_hz"] for r in rows)
    assert 250e9 < peak < 500e9
    unit = min(rows, key=lambda r: abs(r["ic_a"] - 1e-5))
    # 28.5 ohm of emitter resistance at 10 uA
    assert unit["gm_re"] == pytest.approx(1e-5 / (1.018 * thermal_voltage(27)) * 28.5, rel=0.05)
    assert unit["vbe_v"] == pytest.approx(0.727, abs=0.03)
    assert all(r["cbe_f"] > 0 and r["cbc_f"] > 0 and r["ccs_f"] > 0 for r in rows)


@kit
def test_hv_nmos_weak_inversion_gm_id(tmp_path):
    log = run_deck(mos_table.sweep_deck("nmos", "tt"), tmp_path, "sweep")
    points = parse_points(log, ["l", "vgs", "id", "gm", "vdss", "cgg"],
                          len(mos_table.LENGTHS) * len(mos_table.VGS))
    rows = mos_table.sweep_rows(points, 27)
    vt = thermal_voltage(27)
    weak = [r for r in rows if r["vgs_v"] == mos_table.VGS[0]]
    # 1/(n VT) with a slope factor n between 1.15 and 1.6
    assert all(1 / (1.6 * vt) < r["gm_id"] < 1 / (1.15 * vt) for r in weak)
    strong = [r for r in rows if r["vgs_v"] == mos_table.VGS[-1]]
    assert all(r["ic"] > 5 and r["gm_id"] < 10 for r in strong)

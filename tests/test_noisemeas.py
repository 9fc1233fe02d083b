import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import noisemeas  # noqa: E402

LOAD_P = "n.xafe.xcore.xrlp.nr1"
LOAD_N = "n.xafe.xcore.xrln.nr1"


def totals(devices, generators=True):
    """A 'print all' of a noise summary plot: device totals, their generators and the sum."""
    lines = [f"inoise_total = {1e-9:.10e}"]
    total = math.sqrt(sum(value ** 2 for value in devices.values()))
    lines.append(f"onoise_total = {total:.10e}")
    for name, value in devices.items():
        lines.append(f"inoise_total_{name} = {value / 100:.10e}")
        lines.append(f"onoise_total_{name} = {value:.10e}")
        if generators:
            lines.append(f"onoise_total_{name}_body thermal noise = {value * 0.9:.10e}")
            lines.append(f"onoise_total_{name}_rb = {value * 0.3:.10e}")
    return "\n".join(lines) + "\n"


# naktu_core as the schematic holds it, one load a side
SCHEMATIC_CORE = """.subckt naktu_core vcc vss bp bn idet itl1 vh1 colp coln detp detn o1p o1n
XRLp vcc detp vss rppd w=2u l=3.13u
XRLn vcc detn vss rppd w=2u l=3.13u
XR1p vh1 o1p vss rppd w=2u l=4.9u
.ends naktu_core
.subckt naktu_c2c vcc vddl vss o3p o3n ic2c en run search data decision
XRLP vcc detp vss rppd w=1u l=1u
.ends naktu_c2c
"""


def write_run(folder, detector, limiter, gain=100.0, expected_mv=0.3, log_extra="", cells=SCHEMATIC_CORE):
    (folder / "cells.spice").write_text(cells)
    (folder / "noise_detector.txt").write_text(totals(detector))
    (folder / "noise_limiter.txt").write_text(totals(limiter))
    (folder / "run.log").write_text(
        f"Circuit: noise\nlim_gain = {gain}\nload_expected_mv = {expected_mv}\n{log_extra}")
    return folder


def figures(folder):
    return dict(noisemeas.measure(str(folder)))


def test_loads_at_their_thermal_noise_give_one(tmp_path):
    each = 0.3e-3 / math.sqrt(2)
    write_run(tmp_path, {LOAD_P: each, LOAD_N: each, "q.xafe.xcore.xqma1.qnpn13g2": 1e-4},
              {LOAD_P: 1e-2, LOAD_N: 1e-2})
    assert figures(tmp_path)["load_noise_ratio"] == pytest.approx(1.0, rel=1e-6)


def test_c2c_loads_of_the_same_name_are_not_the_detector_loads(tmp_path):
    each = 0.3e-3 / math.sqrt(2)
    detector = {LOAD_P: each, LOAD_N: each, "n.xafe.xc2c.xrlp.nr1": 1e-3, "n.xafe.xc2c.xrln.nr1": 1e-3}
    write_run(tmp_path, detector, {LOAD_P: 1e-2, LOAD_N: 1e-2})
    assert figures(tmp_path)["load_noise_ratio"] == pytest.approx(1.0, rel=1e-6)


def test_silent_loads_give_zero_and_doubled_loads_give_two(tmp_path):
    write_run(tmp_path, {LOAD_P: 0.0, LOAD_N: 0.0, "q.xafe.xcore.xqma1.qnpn13g2": 1e-4},
              {LOAD_P: 1e-2, LOAD_N: 1e-2})
    assert figures(tmp_path)["load_noise_ratio"] == 0.0
    each = 0.6e-3 / math.sqrt(2)
    write_run(tmp_path, {LOAD_P: each, LOAD_N: each}, {LOAD_P: 1e-2, LOAD_N: 1e-2})
    assert figures(tmp_path)["load_noise_ratio"] == pytest.approx(2.0, rel=1e-6)


def test_units_add_in_power_and_refer_by_the_gain(tmp_path):
    units = {f"q.xafe.xcore.xqma{k}.qnpn13g2": 3e-3 for k in range(1, 5)}
    limiter = dict(units)
    limiter[LOAD_P] = 1e-3
    limiter[LOAD_N] = 1e-3
    write_run(tmp_path, {LOAD_P: 1e-4, LOAD_N: 1e-4}, limiter, gain=50.0)
    result = figures(tmp_path)
    # four units of 3 mV at the limiter output are 6 mV, 0.12 mV at the detector output
    assert result["from_core_qma_mv"] == pytest.approx(0.12, rel=1e-6)
    total = math.sqrt(4 * 9e-6 + 2e-6) * 1000 / 50
    assert result["contributors_total_mv"] == pytest.approx(total, rel=1e-6)
    assert result["from_core_qma_pct"] == pytest.approx(100 * 36 / 38, rel=1e-6)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_largest_group_comes_first_in_either_order(tmp_path, order):
    values = {"a": 2e-3, "b": 5e-3}
    limiter = {f"q.xafe.xlim.xqs{name}1.qnpn13g2": values[name] for name in order}
    limiter[LOAD_P] = 1e-3
    limiter[LOAD_N] = 1e-3
    write_run(tmp_path, {LOAD_P: 1e-4, LOAD_N: 1e-4}, limiter)
    names = [name for name, _ in noisemeas.measure(str(tmp_path)) if name.startswith("from_") and name.endswith("_mv")]
    assert names[:2] == ["from_lim_qsb_mv", "from_lim_qsa_mv"]


def test_extracted_loads_are_found_as_bars(tmp_path):
    # the drawn loads are two bars a side, numbered by the extraction
    cells = """.subckt naktu_core vcc vss bp bn idet itl1 vh1 colp coln detp detn o1p o1n
X5 vcc detp vss rppd l=3.13u w=1u b=0
X6 vh1 o1p vss rppd l=4.9u w=1u b=0
X8 vcc detp vss rppd l=3.13u w=1u b=0
X14 vcc detn vss rppd l=3.13u w=1u b=0
X20 vcc detn vss rppd l=3.13u w=1u b=0
.ends naktu_core
"""
    bar = 0.3e-3 / 2
    bars = {f"n.xafe.xcore.x{k}.nr1": bar for k in (5, 8, 14, 20)}
    detector = dict(bars, **{"n.xafe.xcore.x6.nr1": 1e-3})
    write_run(tmp_path, detector, {LOAD_P: 1e-2, LOAD_N: 1e-2}, cells=cells)
    assert figures(tmp_path)["load_noise_ratio"] == pytest.approx(1.0, rel=1e-6)


def test_labels():
    assert noisemeas.label("q.xafe.xcore.x21.qnpn13g2") == "core"
    assert noisemeas.label("q.xafe.xcore.xqma10.qnpn13g2") == "core_qma"
    assert noisemeas.label("n.xafe.xinput.xtank.nr1") == "input_tank"
    assert noisemeas.label("r.rsp") == "bench_rsp"


def test_missing_file_fails(tmp_path):
    write_run(tmp_path, {LOAD_P: 1e-4, LOAD_N: 1e-4}, {LOAD_P: 1e-2, LOAD_N: 1e-2})
    os.remove(tmp_path / "noise_limiter.txt")
    with pytest.raises(noisemeas.MeasureError):
        noisemeas.measure(str(tmp_path))
    assert noisemeas.main([str(tmp_path)]) == 1


def test_garbled_line_fails(tmp_path):
    write_run(tmp_path, {LOAD_P: 1e-4, LOAD_N: 1e-4}, {LOAD_P: 1e-2, LOAD_N: 1e-2})
    with open(tmp_path / "noise_detector.txt", "a") as handle:
        handle.write("onoise_total_q.xafe.xcore.xqd1.qnpn13g2 = 1.2e-0x\n")
    with pytest.raises(noisemeas.MeasureError):
        noisemeas.measure(str(tmp_path))


def test_missing_gain_fails(tmp_path):
    write_run(tmp_path, {LOAD_P: 1e-4, LOAD_N: 1e-4}, {LOAD_P: 1e-2, LOAD_N: 1e-2})
    (tmp_path / "run.log").write_text("load_expected_mv = 0.3\n")
    with pytest.raises(noisemeas.MeasureError):
        noisemeas.measure(str(tmp_path))


def test_missing_load_fails(tmp_path):
    write_run(tmp_path, {LOAD_P: 1e-4}, {LOAD_P: 1e-2})
    with pytest.raises(noisemeas.MeasureError):
        noisemeas.measure(str(tmp_path))


def test_core_without_loads_fails(tmp_path):
    write_run(tmp_path, {LOAD_P: 1e-4, LOAD_N: 1e-4}, {LOAD_P: 1e-2, LOAD_N: 1e-2},
              cells=".subckt naktu_core vcc detp detn\n.ends naktu_core\n")
    with pytest.raises(noisemeas.MeasureError):
        noisemeas.measure(str(tmp_path))


def test_devices_that_miss_the_total_fail(tmp_path):
    write_run(tmp_path, {LOAD_P: 1e-4, LOAD_N: 1e-4}, {LOAD_P: 1e-2, LOAD_N: 1e-2})
    text = (tmp_path / "noise_limiter.txt").read_text()
    lines = [line if not line.startswith("onoise_total =") else "onoise_total = 3.0e-02" for line in text.splitlines()]
    (tmp_path / "noise_limiter.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(noisemeas.MeasureError):
        noisemeas.measure(str(tmp_path))

"""The ac bench's wake reader: node voltages at the end of a transient, and its failures."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import acrun  # noqa: E402

DIVIDER = """divider settling through an RC
V1 top 0 PWL(0 0 1n 1)
R1 top mid 1k
R2 mid 0 3k
C1 mid 0 1p
X1 mid sub 0 buffer
.subckt buffer in out gnd
R3 in half 500
R5 half out 500
R4 out gnd 1k
.ends
.tran 10p 50n 49n
.control
run
set filetype=ascii
write wake.raw
.endc
.end
"""


def test_last_point_of_a_real_run_has_the_divider_voltages(tmp_path):
    (tmp_path / "divider.sp").write_text(DIVIDER)
    subprocess.run(["ngspice", "-b", "divider.sp"], cwd=tmp_path, check=True, capture_output=True)
    voltages = acrun.last_point(tmp_path / "wake.raw")
    # mid sees 1 V through 1k against 3k in parallel with 2k (1.2k), sub half of it and the
    # buffer's inner node three quarters
    assert voltages["mid"] == pytest.approx(1.2 / 2.2, rel=1e-4)
    assert voltages["sub"] == pytest.approx(0.6 / 2.2, rel=1e-4)
    assert voltages["x1.half"] == pytest.approx(0.9 / 2.2, rel=1e-4)
    assert voltages["top"] == pytest.approx(1.0, rel=1e-6)
    lines = acrun.nodesets(voltages)
    assert ".nodeset v(x1.half)=0.409091" in lines
    assert not any("#branch" in line for line in lines)


def raw(points, names=("time", "a", "x1.b")):
    kinds = ["time"] + ["voltage"] * (len(names) - 1)
    head = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
            f"No. Points: {len(points)}", "Variables:"]
    head += [f"\t{k}\t{name}\t{kind}" for k, (name, kind) in enumerate(zip(names, kinds))]
    body = ["Values:"]
    for k, point in enumerate(points):
        body.append(f" {k}\t{point[0]:.6e}")
        body += [f"\t{value:.6e}" for value in point[1:]]
    return "\n".join(head + body) + "\n"


def test_the_last_point_is_taken_not_the_first(tmp_path):
    path = tmp_path / "wake.raw"
    path.write_text(raw([(0.0, 0.1, 0.2), (1e-9, 0.7, 1.3)]))
    assert acrun.last_point(path) == {"a": pytest.approx(0.7), "x1.b": pytest.approx(1.3)}
    path.write_text(raw([(0.0, 0.7, 1.3), (1e-9, 0.1, 0.2)]))
    assert acrun.last_point(path) == {"a": pytest.approx(0.1), "x1.b": pytest.approx(0.2)}


def test_missing_raw_fails(tmp_path):
    with pytest.raises(acrun.BenchError):
        acrun.last_point(tmp_path / "wake.raw")


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "wake.raw"
    path.write_text("this is not a raw file\n")
    with pytest.raises(acrun.BenchError):
        acrun.last_point(path)


def test_raw_cut_inside_a_point_fails(tmp_path):
    path = tmp_path / "wake.raw"
    text = raw([(0.0, 0.1, 0.2), (1e-9, 0.7, 1.3)])
    path.write_text(text.rsplit("\n", 2)[0] + "\n")
    with pytest.raises(acrun.BenchError):
        acrun.last_point(path)


def test_non_finite_voltage_fails(tmp_path):
    path = tmp_path / "wake.raw"
    path.write_text(raw([(0.0, 0.1, 0.2), (1e-9, float("nan"), 1.3)]))
    with pytest.raises(acrun.BenchError):
        acrun.last_point(path)


def test_odd_and_internal_names_get_no_nodeset():
    lines = acrun.nodesets({"detp": 1.4, "x1.q1#collector": 0.9, "a_1_2#": 0.3, "0": 0.0})
    assert lines == [".nodeset v(detp)=1.4"]


def test_a_bench_without_its_corner_files_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(acrun.BenchError):
        acrun.ac_bench(tmp_path)


def test_a_wake_that_ends_without_bias_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(acrun, "run", lambda path, folder: "")
    raw_path = tmp_path / "wake.raw"
    names = ("time", "bias_ok", "vddl", "detp") + tuple(f"xafe.n{k}" for k in range(30))
    raw_path.write_text(raw([(0.0,) + (0.0,) * (len(names) - 1), (1e-9, 0.01, 1.2) + (0.7,) * (len(names) - 3)],
                            names))
    with pytest.raises(acrun.BenchError):
        acrun.wake_seeds(tmp_path, "header.spice", "cells.spice")
    raw_path.write_text(raw([(0.0,) + (0.0,) * (len(names) - 1), (1e-9, 1.2, 1.2) + (0.7,) * (len(names) - 3)],
                            names))
    assert len(acrun.wake_seeds(tmp_path, "header.spice", "cells.spice")) == len(names)

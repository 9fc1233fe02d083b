import os
import re
import struct
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc", "plots"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import datasheet_table  # noqa: E402
import link_edges  # noqa: E402
import linkruns  # noqa: E402
import prbs  # noqa: E402
import wake  # noqa: E402

PERIOD = 0.4e-9
START = 210e-9
VDDL = 1.2


def make_run(output, corner, jitter=None, log="post.log", data=True, trim=True):
    folder = output / "spec" / "link" / f"{corner}_gbps_2.5_vin_mv_30.0"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run at {corner}\n.param vdd=1.5\n.param vddl={VDDL}\n.param gbps=2.5\n")
    (folder / log).write_text("ready_ns = 140\n" + (f"jitter_pp_ps = {jitter}\n" if jitter is not None else ""))
    if data:
        write_link_dat(folder / "link.dat", trim)
    return folder


def write_link_dat(path, trim):
    """The data output is the envelope 300 ps late; the trim bits settle on code 28 at 150 ns."""
    time = np.arange(0, START + 130 * PERIOD, 5e-12)
    bits = np.array(prbs.prbs7() + [0])
    index = np.clip(((time - START) // PERIOD).astype(int), -1, 127)
    env = np.where(index >= 0, bits[index], 0).astype(float)
    late = np.clip(((time - START - 300e-12) // PERIOD).astype(int), -1, 127)
    data = np.where(late >= 0, bits[late], 0) * VDDL
    columns = {
        "time": time,
        "v(env)": env,
        "v(en)": np.where(time > 10e-9, VDDL, 0.0),
        "v(data)": data,
        "v(ready)": np.where(time > 150e-9, VDDL, 0.0),
        "i(vvcc)": np.where(time > 10e-9, -3e-3, -1e-8),
        "i(vvddl)": np.full_like(time, -0.3e-3),
        "v(bias_ok)": np.where(time > 50e-9, VDDL, 0.0),
    }
    if trim:
        for bit in range(6):
            columns[f"v(trim{bit})"] = np.where((time > 150e-9) & bool(28 >> bit & 1), VDDL, 0.0)
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack(list(columns.values())), fmt="%.9e")


def png_width(path):
    with open(path, "rb") as handle:
        return struct.unpack(">I", handle.read(24)[16:20])[0]


# worst corner

@pytest.mark.parametrize("jitters, worst", [((46.3, 7.8), "fast"), ((7.8, 46.3), "tt")])
def test_worst_pick_in_either_folder_order(tmp_path, jitters, worst):
    make_run(tmp_path, "fast", jitters[0], data=False)
    make_run(tmp_path, "tt", jitters[1], log="run.log", data=False)
    run, jitter = linkruns.worst_run(linkruns.link_runs(str(tmp_path)))
    assert run.corner == worst
    assert jitter == 46.3


def test_worst_pick_in_either_list_order(tmp_path):
    runs = [linkruns.LinkRun("slow", str(make_run(tmp_path, "slow", 46.3, data=False))),
            linkruns.LinkRun("tt", str(make_run(tmp_path, "tt", 7.8, data=False)))]
    assert linkruns.worst_run(runs)[0].corner == "slow"
    assert linkruns.worst_run(runs[::-1])[0].corner == "slow"


def test_other_conditions_are_not_link_runs(tmp_path):
    make_run(tmp_path, "tt", 7.8, data=False)
    other = tmp_path / "spec" / "link" / "slow_gbps_3.2_vin_mv_30.0"
    other.mkdir()
    (other / "post.log").write_text("jitter_pp_ps = 300\n")
    assert [run.corner for run in linkruns.link_runs(str(tmp_path))] == ["tt"]


# missing input

def test_run_without_jitter_fails(tmp_path):
    make_run(tmp_path, "tt", None, data=False)
    with pytest.raises(linkruns.PlotError, match="no jitter_pp_ps"):
        linkruns.worst_run(linkruns.link_runs(str(tmp_path)))


def test_missing_folder_fails(tmp_path, capsys):
    png = tmp_path / "eye.png"
    assert link_edges.main([str(tmp_path / "absent"), "--run", "a run", "--png", str(png)]) == 1
    assert "no such signoff output folder" in capsys.readouterr().err
    assert not png.exists()


def test_missing_link_dat_fails(tmp_path, capsys):
    make_run(tmp_path, "tt", 7.8, data=False)
    assert link_edges.main([str(tmp_path), "--run", "a run", "--png", str(tmp_path / "eye.png")]) == 1
    assert "link.dat is missing" in capsys.readouterr().err


def test_wake_without_trim_columns_fails(tmp_path, capsys):
    make_run(tmp_path, "tt", 7.8, trim=False)
    assert wake.main([str(tmp_path), "--run", "a run", "--png", str(tmp_path / "wake.png")]) == 1
    assert "no column v(trim0)" in capsys.readouterr().err


# figures

def test_figures_from_a_made_up_run(tmp_path):
    make_run(tmp_path, "tt", 7.8)
    make_run(tmp_path, "slow", 46.3)
    eye, sequence = tmp_path / "eye.png", tmp_path / "wake.png"
    assert link_edges.main([str(tmp_path), "--run", "a run", "--png", str(eye)]) == 0
    assert wake.main([str(tmp_path), "--run", "a run", "--png", str(sequence)]) == 0
    for path in (eye, sequence):
        assert png_width(path) == 600
        assert os.path.getsize(path) < 100_000


def test_trim_code_from_bits():
    data = {"time": np.zeros(2), **{f"v(trim{bit})": np.array([0.0, VDDL * (28 >> bit & 1)]) for bit in range(6)}}
    assert list(wake.trim_code(data, VDDL)) == [0, 28]


# table

LIMITS = """
[[corner]]
name = "tt"
[[corner]]
name = "slow"
[[corner]]
name = "fast"

[[spec]]
name = "jitter"
figure = "link.jitter_pp_ps"
max = 100
unit = "ps"
at = {gbps = 2.5, vin_mv = 30}
about = "Jitter"

[[spec]]
name = "offset"
figure = "offset.residual_mv"
max = 1.5
unit = "mV"
samples = 3
corners = ["slow", "fast"]
about = "Residual offset"

[[spec]]
name = "gain"
figure = "model.gain_error_db"
max = 1
unit = "dB"
about = "Model gain"

[[spec]]
name = "fast_link"
figure = "link.bit_errors"
max = 0
stretch = true
unit = "bits"
at = {gbps = 3.2, vin_mv = 30}
about = "Bit errors at 3.2 Gb/s"
"""

CONFIG = """
include = "signoff/demo.limits.toml"

[[cell]]
name = "core"
layout = "build/core.gds"

[[bench]]
name = "link"
deck = "benches/link.sp"

[[bench]]
name = "offset"
deck = "benches/offset.sp"

[[bench]]
name = "bias"
deck = "benches/bias.sp"

[[spec]]
name = "settle"
figure = "bias.settle_ns"
max = 50
unit = "ns"
about = "Bias settling"
"""

VALUES = """row,where,value,unit,netlist
jitter,tt gbps=2.5 vin_mv=30.0,7.8,ps,schematic
jitter,slow gbps=2.5 vin_mv=30.0,46.3,ps,schematic
jitter,fast gbps=2.5 vin_mv=30.0,31.0,ps,schematic
offset,slow sample 1,0.4,mV,schematic
offset,slow sample 2,0.2,mV,schematic
offset,slow sample 3,0.7,mV,schematic
offset,fast sample 1,0.9,mV,schematic
offset,fast sample 2,2.1,mV,schematic
offset,fast sample 3,0.3,mV,schematic
fast_link,tt gbps=2.5 vin_mv=30.0,0,bits,schematic
settle,tt,40.1,ns,schematic
settle,slow,45.3,ns,schematic
settle,fast,36.7,ns,schematic
"""

PENDING = """demo:spec:offset    2.1 mV at fast (offset, seed 2) against 1.5 mV: three attempts
demo:spec:gain      the model is not built yet, so there is no model bench
datasheet           the datasheet is not written
"""


def project(tmp_path, values=VALUES):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "demo.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "demo.toml").write_text(CONFIG)
    (tmp_path / "signoff" / "pending").write_text(PENDING)
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "top.spice").write_text(".subckt top a b\nXcore a b core\n.ends\n")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "link.sp").write_text("link\n.include $ROOT/spice/top.spice\nXtop a b top\n.end\n")
    (tmp_path / "benches" / "offset.sp").write_text("offset\nXcore a b core\n.end\n")
    (tmp_path / "benches" / "bias.sp").write_text("bias\nXbias a b bias\n.control\nXnot a b core\n.endc\n.end\n")
    output = tmp_path / "out" / "demo"
    (output / "spec").mkdir(parents=True)
    (output / "spec" / "values.csv").write_text(values)
    return output


def table_rows(text):
    return [[cell.strip() for cell in re.split(r"\n     -(?= |$)", block, flags=re.M)]
            for block in text.split("\n   * - ")[1:]]


def test_table_known_answer(tmp_path):
    output = project(tmp_path)
    text = datasheet_table.build_table(str(tmp_path), [str(output)], "clean-clone run of revision abc1234")
    assert text.startswith(".. Generated by doc/plots/datasheet_table.py from the clean-clone run of revision abc1234")
    rows = {row[0].split("``")[1]: row[1:] for row in table_rows(text)[1:]}
    assert list(rows) == ["jitter", "offset", "gain", "fast_link", "settle"]
    assert rows["jitter"] == ["at most 100", "7.8", "7.8", "46.3", "ps", "tt, slow, fast", "extracted core", "met"]
    assert rows["offset"] == ["at most 1.5", "0.2", "–", "2.1", "mV", "slow, fast (3 seeds each)", "extracted core",
                              "unmet: 2.1 mV at fast (offset, seed 2) against 1.5 mV"]
    assert rows["gain"][1:4] == ["–", "–", "–"]
    assert rows["gain"][-2:] == ["model", "not run: the model is not built yet"]
    assert rows["fast_link"][-1] == "not run at gbps=3.2 vin_mv=30, only at gbps=2.5 vin_mv=30.0 (stretch)"
    assert rows["settle"] == ["at most 50", "36.7", "40.1", "45.3", "ns", "tt, slow, fast", "schematic", "met"]


def test_table_without_values_fails(tmp_path, capsys):
    output = project(tmp_path)
    os.remove(output / "spec" / "values.csv")
    assert datasheet_table.main([str(output), "--run", "a run", "--root", str(tmp_path),
                                 "--rst", str(tmp_path / "table.rst")]) == 1
    assert "values.csv" in capsys.readouterr().err
    assert not (tmp_path / "table.rst").exists()


@pytest.mark.parametrize("values, message", [
    ("row,where,value,unit\njitter,tt,7.8,ps\n", "no column netlist"),
    ("row,where,value,unit,netlist\njitter,tt,,ps,schematic\n", "is not a number"),
    ("row,where,value,unit,netlist\nloop_gain,tt,40,dB,schematic\n", "lacks: loop_gain"),
])
def test_table_garbled_values_fail(tmp_path, values, message):
    output = project(tmp_path, values)
    with pytest.raises(datasheet_table.TableError, match=message):
        datasheet_table.build_table(str(tmp_path), [str(output)], "a run")

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import linkmeas  # noqa: E402
import prbs  # noqa: E402

GBPS = 2.5
PERIOD = 0.4e-9
VDDL = 1.2
ENABLE = 10e-9
START = 210e-9


def waveforms(latency=150e-12, rise_shift=0.0, fall_shift=0.0, invert=False, flip_bit=None,
              ready_at=170e-9, vcc_ma=2.0, vddl_ma=0.5):
    """A link run written the way the deck writes it: data is the envelope delayed."""
    bits = prbs.prbs7()
    time = np.arange(0, START + 130 * PERIOD, 1e-12)
    index = np.clip(((time - START) // PERIOD).astype(int), -1, 126)
    env = np.where(index >= 0, np.array(bits + [0])[index], 0).astype(float)

    data_bits = list(bits)
    if flip_bit is not None:
        data_bits[flip_bit] ^= 1
    shifted = time - latency
    index = ((shifted - START) // PERIOD).astype(int)
    level = np.zeros_like(time)
    inside = (index >= 0) & (index < 127)
    level[inside] = np.array(data_bits)[index[inside]]
    # move rising and falling edges apart
    before = np.concatenate(([0], level[:-1]))
    rising = (level > before)
    falling = (level < before)
    data = level.copy()
    for mask, shift, value in ((rising, rise_shift, 0.0), (falling, fall_shift, 1.0)):
        steps = int(round(shift / 1e-12))
        for position in np.nonzero(mask)[0]:
            if steps > 0:
                data[position:position + steps] = value
    if invert:
        data = 1 - data
    columns = {
        "time": time,
        "v(env)": env,
        "v(en)": np.where(time > ENABLE, VDDL, 0.0),
        "v(data)": data * VDDL,
        "v(ready)": np.where(time > ENABLE + ready_at, VDDL, 0.0),
        "i(vvcc)": np.full_like(time, -vcc_ma * 1e-3),
        "i(vvddl)": np.full_like(time, -vddl_ma * 1e-3),
    }
    return columns


def write(path, columns):
    names = ["time", "v(env)", "v(en)", "v(data)", "v(ready)", "i(vvcc)", "i(vvddl)"]
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.9e")


def test_clean_link_has_no_errors_and_known_latency():
    result = linkmeas.measure(waveforms(latency=150e-12), GBPS, 1.5, VDDL)
    assert result["bit_errors"] == 0
    assert result["latency_ps"] == pytest.approx(150, abs=2)
    assert result["jitter_pp_ps"] < 3
    assert result["ready_ns"] == pytest.approx(170, abs=0.1)
    assert result["expected_edges"] == result["data_edges"]


def test_latency_longer_than_half_a_bit():
    result = linkmeas.measure(waveforms(latency=330e-12), GBPS, 1.5, VDDL)
    assert result["bit_errors"] == 0
    assert result["latency_ps"] == pytest.approx(330, abs=2)


def test_one_flipped_bit_is_one_error():
    assert linkmeas.measure(waveforms(flip_bit=40), GBPS, 1.5, VDDL)["bit_errors"] == 1


def test_inverted_data_fails_half_the_bits_or_more():
    # the latency fit lands on some other edge, so not every bit need differ
    assert linkmeas.measure(waveforms(invert=True), GBPS, 1.5, VDDL)["bit_errors"] >= 60


def test_late_rising_edges_show_as_jitter_and_latency_split():
    result = linkmeas.measure(waveforms(rise_shift=40e-12), GBPS, 1.5, VDDL)
    assert result["jitter_pp_ps"] == pytest.approx(40, abs=3)
    assert result["latency_rise_ps"] - result["latency_fall_ps"] == pytest.approx(40, abs=3)


def test_late_falling_edges_in_the_other_order():
    result = linkmeas.measure(waveforms(fall_shift=80e-12), GBPS, 1.5, VDDL)
    assert result["jitter_pp_ps"] == pytest.approx(80, abs=3)
    assert result["latency_fall_ps"] - result["latency_rise_ps"] == pytest.approx(80, abs=3)


def test_power_from_both_supplies():
    result = linkmeas.measure(waveforms(vcc_ma=2.0, vddl_ma=1.0), GBPS, 1.5, VDDL)
    assert result["active_mw"] == pytest.approx(1.5 * 2.0 + 1.2 * 1.0, rel=1e-3)
    result = linkmeas.measure(waveforms(vcc_ma=1.0, vddl_ma=2.0), GBPS, 1.5, VDDL)
    assert result["active_mw"] == pytest.approx(1.5 * 1.0 + 1.2 * 2.0, rel=1e-3)


def test_ready_that_never_rises_gives_no_figure():
    result = linkmeas.measure(waveforms(ready_at=1.0), GBPS, 1.5, VDDL)
    assert "ready_ns" not in result


def test_dead_data_counts_the_ones_and_gives_no_jitter():
    columns = waveforms()
    columns["v(data)"] = np.zeros_like(columns["time"])
    result = linkmeas.measure(columns, GBPS, 1.5, VDDL)
    assert result["bit_errors"] == sum(prbs.prbs7())
    assert "jitter_pp_ps" not in result


def test_command_reads_the_file(tmp_path, capsys):
    write(tmp_path / "link.dat", waveforms())
    code = linkmeas.main(["--file", str(tmp_path / "link.dat"), "--gbps", "2.5",
                          "--vdd", "1.5", "--vddl", "1.2"])
    out = capsys.readouterr().out
    assert code == 0
    assert "bit_errors = 0" in out


@pytest.mark.parametrize("case", ["link_garbled.dat", "link_truncated.dat", "link_no_data_column.dat"])
def test_bad_files_fail(case, capsys):
    path = os.path.join(ROOT, "tests", "cases", case)
    code = linkmeas.main(["--file", path, "--gbps", "2.5", "--vdd", "1.5", "--vddl", "1.2"])
    assert code != 0
    assert "bit_errors" not in capsys.readouterr().out


def test_missing_file_fails(tmp_path):
    assert linkmeas.main(["--file", str(tmp_path / "none.dat"), "--gbps", "2.5",
                          "--vdd", "1.5", "--vddl", "1.2"]) != 0


def test_prbs7_period():
    bits = prbs.prbs7()
    assert len(bits) == 127 and sum(bits) == 64
    assert prbs.prbs7(254)[127:] == bits


def test_committed_envelope_matches_its_generator():
    committed = open(os.path.join(ROOT, "benches", "prbs7_env.inc")).read()
    assert prbs.envelope_pwl(prbs.prbs7()) in committed

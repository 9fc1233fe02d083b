"""The half-step comparison of the link bench."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import halfstep  # noqa: E402

LINK = ("link tt gbps=2.5 vin_mv=30: one_level_mv=6.4, bit_errors=0, jitter_pp_ps=13, "
        "latency_rise_ps=487.5, latency_fall_ps=487.7, trim_code=28")
HALF = ("linkhalf tt gbps=2.5 vin_mv=30: one_level_mv=6.2, bit_errors=0, jitter_pp_ps=15.5, "
        "latency_rise_ps=490, latency_fall_ps=486")


def run(tmp_path, text):
    log = tmp_path / "halfstep.log"
    log.write_text(text)
    return halfstep.main([str(log)])


def test_change_is_half_step_less_own_step(tmp_path, capsys):
    assert run(tmp_path, LINK + "\nrow jitter, met\n" + HALF + "\n") == 0
    out = capsys.readouterr().out
    assert "one level moves -3.23%" in out
    assert "jitter +2.5 ps" in out


def test_order_of_the_lines_does_not_matter(tmp_path, capsys):
    assert run(tmp_path, HALF + "\n" + LINK + "\n") == 0
    assert "one level moves -3.23%" in capsys.readouterr().out


@pytest.mark.parametrize("text", [LINK, HALF, "", LINK.replace("jitter_pp_ps=13, ", "") + "\n" + HALF,
                                  LINK + "\n" + LINK + "\n" + HALF])
def test_missing_or_doubled_lines_fail(tmp_path, text):
    assert run(tmp_path, text) == 1


def test_missing_file_fails(tmp_path):
    assert halfstep.main([str(tmp_path / "none.log")]) == 1

"""Figures that flow/figures.py reads from a finished OpenROAD-flow-scripts run."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "figures.py"

spec = importlib.util.spec_from_file_location("flow_figures", SCRIPT)
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)

RULE = "=" * 74
DASHES = "-" * 74


def section(title, body):
    return f"\n{RULE}\n{title}\n{DASHES}\n{body}\n"


def hold_path(slack, group="clk", corner="fast"):
    state = "MET" if slack >= 0 else "VIOLATED"
    return (f"Startpoint: a (rising edge-triggered flip-flop clocked by clk)\n"
            f"Endpoint: b (rising edge-triggered flip-flop clocked by clk)\n"
            f"Path Group: {group}\nPath Type: min\nCorner: {corner}\n\n"
            f"                                  0.42   data required time\n"
            f"                                 -0.53   data arrival time\n"
            f"-----------------------------------------------------------------------------\n"
            f"                                  {slack:.2f}   slack ({state})\n\n")


def final_report(setup=0.25, hold_slacks=(0.19, 0.11)):
    text = section("finish report_tns", "tns max 0.00")
    text += section("finish report_worst_slack", f"worst slack max {setup:.2f}")
    text += section("finish report_checks -path_delay min",
                    "".join(hold_path(slack) for slack in hold_slacks))
    text += section("finish report_checks -path_delay max", hold_path(0.05).replace("min", "max"))
    return text


def router_log(counts, complete=True):
    lines = [f"[INFO DRT-0199]   Number of violations = {count}." for count in counts]
    if complete:
        lines.append("[INFO DRT-0198] Complete detail routing.")
    return "\n".join(lines) + "\n"


def drc_report(entries):
    entry = ("violation type: Short\n\tsrcs: net:_085_ net:VDD\n"
             "\tbbox = (66.14, 35.55) - (66.34, 36.10) on Layer Metal2\n")
    return entry * entries


FINAL_SDC = "create_clock -name clk -period 10.0000 [get_ports {clk}]\n" \
            "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
REPORT_LOG = ("read_liberty -corner slow /kit/sg13g2_stdcell_slow_1p08V_125C.lib\n"
              "read_liberty -corner fast /kit/sg13g2_stdcell_fast_1p32V_m40C.lib\n")


def work_folder(tmp_path):
    run = figures.RUN
    files = {
        tmp_path / "reports" / run / "6_finish.rpt": final_report(),
        tmp_path / "reports" / run / "5_route_drc.rpt": "",
        tmp_path / "logs" / run / "5_2_route.log": router_log([60, 32, 0]),
        tmp_path / "logs" / run / "6_report.log": REPORT_LOG,
        tmp_path / "results" / run / "6_final.sdc": FINAL_SDC,
    }
    for path, text in files.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return files


# Slack
def test_setup_known_answer():
    assert figures.setup_slack(final_report(setup=0.25)) == pytest.approx(0.25)
    assert figures.setup_slack(final_report(setup=-1.37)) == pytest.approx(-1.37)


@pytest.mark.parametrize("slacks", [(0.19, 0.11), (0.11, 0.19)])
def test_hold_picks_least_in_either_order(slacks):
    assert figures.hold_slack(final_report(hold_slacks=slacks)) == pytest.approx(0.11)


def test_hold_reads_a_violation():
    assert figures.hold_slack(final_report(hold_slacks=(0.3, -0.07))) == pytest.approx(-0.07)


def test_hold_ignores_the_setup_section():
    assert figures.hold_slack(final_report(hold_slacks=(2.0,))) == pytest.approx(2.0)


@pytest.mark.parametrize("text", [
    "",
    section("finish report_worst_slack", "worst slack max x"),
    section("finish report_worst_slack", "worst slack min 0.25"),
    final_report() + section("finish report_worst_slack", "worst slack max 0.30"),
])
def test_setup_garbled_fails(text):
    with pytest.raises(figures.FigureError):
        figures.setup_slack(text)


@pytest.mark.parametrize("text", [
    section("finish report_checks -path_delay min", ""),
    section("finish report_checks -path_delay min", "Startpoint: a\nEndpoint: b\nNo paths found.\n"),
    final_report().replace("0.11   slack (MET)", "n/a   slack (MET)"),
    final_report().replace("finish report_checks -path_delay min", "finish report_checks"),
])
def test_hold_garbled_fails(text):
    with pytest.raises(figures.FigureError):
        figures.hold_slack(text)


# Routing
def test_route_known_answer():
    assert figures.route_violations(router_log([60, 32, 0]), drc_report(0)) == 0
    assert figures.route_violations(router_log([60, 3]), drc_report(3)) == 3


def test_route_reads_the_last_count_before_completion():
    log = router_log([0, 5]) + router_log([7], complete=False)
    assert figures.route_violations(log, drc_report(5)) == 5


@pytest.mark.parametrize("log, entries", [
    (router_log([60, 32, 0], complete=False), 0),
    (router_log([]), 0),
    (router_log([60, 2]), 0),
    (router_log([60, 0]), 2),
])
def test_route_garbled_fails(log, entries):
    with pytest.raises(figures.FigureError):
        figures.route_violations(log, drc_report(entries))


# Derate and corners
@pytest.mark.parametrize("sdc, log", [
    (FINAL_SDC.replace("-early 0.9500", "-early 1.0000"), REPORT_LOG),
    (FINAL_SDC.replace("set_timing_derate -late 1.0500\n", ""), REPORT_LOG),
    (FINAL_SDC, REPORT_LOG.replace("-corner fast", "-corner typ")),
    (FINAL_SDC, ""),
])
def test_run_without_derate_or_corner_fails(sdc, log):
    with pytest.raises(figures.FigureError):
        figures.check_setup(sdc, log)


# Whole run
def run_script(work):
    return subprocess.run([sys.executable, str(SCRIPT), str(work)], capture_output=True,
                          text=True, timeout=60)


def test_script_prints_three_figures(tmp_path):
    work_folder(tmp_path)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "setup_slack_ns = 0.25", "hold_slack_ns = 0.11", "route_violations = 0"]


@pytest.mark.parametrize("missing", range(5))
def test_script_fails_on_a_missing_file(tmp_path, missing):
    files = list(work_folder(tmp_path))
    files[missing].unlink()
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "missing" in result.stderr


def test_script_fails_without_a_run(tmp_path):
    result = run_script(tmp_path / "absent")
    assert result.returncode != 0
    assert result.stdout == ""

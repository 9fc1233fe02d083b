#!/usr/bin/env python3
"""Slack and routing figures of one finished flow run, read from its own reports."""

import re
import sys
from pathlib import Path

RUN = Path("ihp-sg13g2") / "naktu_cal" / "base"
CORNERS = ("slow", "fast")

NUMBER = r"(-?\d+(?:\.\d+)?)"
SECTION_RULE = re.compile(r"^=+$", re.M)
WORST_SETUP = re.compile(rf"^worst slack max {NUMBER}$", re.M)
PATH_SLACK = re.compile(rf"^\s*{NUMBER}\s+slack \((?:MET|VIOLATED)\)$", re.M)
ROUTER_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", re.M)
ROUTER_DONE = "[INFO DRT-0198] Complete detail routing."
DRC_ENTRY = re.compile(r"^\s*violation type:", re.M)
DERATES = (re.compile(r"^set_timing_derate -early 0\.95(00)?$", re.M),
           re.compile(r"^set_timing_derate -late 1\.05(00)?$", re.M))


class FigureError(Exception):
    pass


def section(report, title):
    """Body of the report section whose title line is exactly title."""
    parts = SECTION_RULE.split(report)
    bodies = []
    for part in parts:
        lines = part.strip("\n").splitlines()
        if len(lines) >= 2 and lines[0].strip() == title and set(lines[1]) == {"-"}:
            bodies.append("\n".join(lines[2:]))
    if len(bodies) != 1:
        raise FigureError(f"expected one section '{title}', found {len(bodies)}")
    return bodies[0]


def setup_slack(report):
    found = WORST_SETUP.findall(section(report, "finish report_worst_slack"))
    if len(found) != 1:
        raise FigureError(f"expected one worst setup slack, found {len(found)}")
    return float(found[0])


def hold_slack(report):
    """Least slack over the worst hold path of every path group."""
    body = section(report, "finish report_checks -path_delay min")
    paths = body.count("Startpoint:")
    slacks = [float(value) for value in PATH_SLACK.findall(body)]
    if paths == 0 or len(slacks) != paths:
        raise FigureError(f"hold paths: {paths} start points and {len(slacks)} slacks")
    return min(slacks)


def route_violations(router_log, drc_report):
    done = router_log.rfind(ROUTER_DONE)
    if done < 0:
        raise FigureError("the detailed router did not complete")
    counts = ROUTER_COUNT.findall(router_log[:done])
    if not counts:
        raise FigureError("the detailed router printed no violation count")
    count = int(counts[-1])
    entries = len(DRC_ENTRY.findall(drc_report))
    if entries != count:
        raise FigureError(f"router log says {count} violations, its DRC report lists {entries}")
    return count


def check_setup(final_sdc, report_log):
    for derate in DERATES:
        if not derate.search(final_sdc):
            raise FigureError(f"final SDC lacks '{derate.pattern.strip('^$')}'")
    for corner in CORNERS:
        if not re.search(rf"^read_liberty -corner {corner} \S+\.lib$", report_log, re.M):
            raise FigureError(f"final report did not read the {corner} Liberty")


def read(path):
    if not path.is_file():
        raise FigureError(f"missing {path}")
    return path.read_text()


def figures(work):
    reports = work / "reports" / RUN
    logs = work / "logs" / RUN
    results = work / "results" / RUN
    report = read(reports / "6_finish.rpt")
    check_setup(read(results / "6_final.sdc"), read(logs / "6_report.log"))
    return {
        "setup_slack_ns": setup_slack(report),
        "hold_slack_ns": hold_slack(report),
        "route_violations": route_violations(read(logs / "5_2_route.log"),
                                             read(reports / "5_route_drc.rpt")),
    }


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py WORK_HOME", file=sys.stderr)
        return 2
    try:
        values = figures(Path(argv[1]))
    except (FigureError, OSError, ValueError) as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
"""Change in the link's one level and jitter between its own step and half of it."""
import argparse
import re
import sys

FIGURES = ("one_level_mv", "jitter_pp_ps", "latency_rise_ps", "latency_fall_ps", "bit_errors")
SUMMARY = re.compile(r"^(\w+) (\w+)( [^:]*)?: (.*)$")


class HalfstepError(Exception):
    pass


def summaries(text):
    """Figures of each bench from the summary lines that signoff sim prints, by bench name."""
    found = {}
    for line in text.splitlines():
        match = SUMMARY.match(line.strip())
        if not match or match.group(1) not in ("link", "linkhalf"):
            continue
        figures = {}
        for item in match.group(4).split(", "):
            name, _, value = item.partition("=")
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                continue
        if match.group(1) in found:
            raise HalfstepError(f"two summary lines for {match.group(1)}")
        found[match.group(1)] = figures
    for bench in ("link", "linkhalf"):
        if bench not in found:
            raise HalfstepError(f"no summary line for {bench}")
        missing = [name for name in FIGURES if name not in found[bench]]
        if missing:
            raise HalfstepError(f"{bench} printed no {', '.join(missing)}")
    return found["link"], found["linkhalf"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="what signoff sim printed for the link and linkhalf benches")
    args = parser.parse_args(argv)
    try:
        with open(args.log) as handle:
            step, half = summaries(handle.read())
    except (OSError, HalfstepError) as error:
        print(f"halfstep: {error}", file=sys.stderr)
        return 1
    print(f"{'figure':18s} {'step':>10s} {'half step':>10s} {'change':>10s}")
    for name in FIGURES:
        print(f"{name:18s} {step[name]:10.4g} {half[name]:10.4g} {half[name] - step[name]:+10.4g}")
    relative = (half["one_level_mv"] - step["one_level_mv"]) / half["one_level_mv"] * 100
    print(f"one level moves {relative:+.2f}% and jitter {half['jitter_pp_ps'] - step['jitter_pp_ps']:+.1f} ps at half the step")
    return 0


if __name__ == "__main__":
    sys.exit(main())

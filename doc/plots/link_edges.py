#!/usr/bin/env python3
"""Eye of the data output at the link run with the most jitter."""
import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import linkruns  # noqa: E402
from linkruns import PlotError  # noqa: E402

NAMES = ["v(env)", "v(en)", "v(data)", "v(ready)", "i(vvcc)", "i(vvddl)"]


def bit_timing(run, data, gbps):
    """Bit period, first bit and mean latency, measured as linkmeas does for the bench."""
    vdd, vddl = linkruns.parameter(run, "vdd"), linkruns.parameter(run, "vddl")
    try:
        result = linkruns.linkmeas.measure(data, gbps, vdd, vddl)
    except linkruns.linkmeas.MeasureError as error:
        raise PlotError(f"{run.folder}: {error}")
    if "latency_ps" not in result:
        raise PlotError(f"{run.folder}: v(data) never crosses {vddl / 2:g} V")

    period = 1e-9 / gbps
    enable = linkruns.linkmeas.first_rise(data["time"], data["v(en)"], vddl / 2)
    start = linkruns.linkmeas.first_rise(data["time"], data["v(env)"], 0.5, after=enable)
    return period, start, result["latency_ps"] * 1e-12, vddl


def draw(run, jitter, data, gbps, bits, label):
    period, start, latency, vddl = bit_timing(run, data, gbps)
    time, level = data["time"], data["v(data)"]

    figure, axes = plt.subplots(figsize=(6, 3.6))
    for bit in range(bits):
        edge = start + latency + bit * period
        window = (time >= edge - period / 2) & (time <= edge + 1.5 * period)
        axes.plot((time[window] - edge) * 1e12, level[window], color="tab:blue", linewidth=0.6, alpha=0.35)

    # threshold and bit edges
    axes.axhline(vddl / 2, color="grey", linewidth=0.8, linestyle="--")
    for edge in (0, period * 1e12):
        axes.axvline(edge, color="grey", linewidth=0.8, linestyle=":")

    axes.set_xlim(-period / 2 * 1e12, 1.5 * period * 1e12)
    axes.set_xlabel("time from the mean data edge (ps)")
    axes.set_ylabel("v(data) (V)")
    axes.set_title(f"Data eye at {run.corner}, {gbps:g} Gb/s, jitter {jitter:.1f} ps p-p\n{label}", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    return figure


def body(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="signoff output folder, such as build/signoff/naktu")
    parser.add_argument("--run", required=True, help="the run that made the folder, for the title")
    parser.add_argument("--png", default="doc/link_edges.png")
    parser.add_argument("--gbps", type=float, default=2.5)
    parser.add_argument("--vin-mv", type=float, default=30.0)
    parser.add_argument("--bits", type=int, default=127)
    args = parser.parse_args(argv)

    runs = linkruns.link_runs(args.output, args.gbps, args.vin_mv)
    run, jitter = linkruns.worst_run(runs)
    data = linkruns.columns(run, NAMES)
    figure = draw(run, jitter, data, args.gbps, args.bits, args.run)
    size = linkruns.save(figure, args.png, "link_edges.py", args.run)
    print(f"{args.png}: {run.name}, jitter {jitter:g} ps, {size} bytes")


def main(argv=None):
    return linkruns.run_main(body, argv, "link_edges")


if __name__ == "__main__":
    sys.exit(main())

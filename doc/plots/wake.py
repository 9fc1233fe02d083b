#!/usr/bin/env python3
"""Wake sequence of a link run: enable, bias_ok, trim code and ready."""
import argparse
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import linkruns  # noqa: E402
from linkruns import PlotError  # noqa: E402

TRIM = [f"v(trim{bit})" for bit in range(6)]
NAMES = ["v(en)", "v(ready)", "v(bias_ok)", *TRIM]
READY_LIMIT = 200e-9


def trim_code(data, vddl):
    code = np.zeros(len(data["time"]), dtype=int)
    for bit, name in enumerate(TRIM):
        code += (data[name] > vddl / 2).astype(int) << bit
    return code


def draw(run, data, span, label):
    vddl = linkruns.parameter(run, "vddl")
    time = data["time"]
    if time[-1] < span:
        raise PlotError(f"{run.folder}: the run ends at {time[-1] * 1e9:.1f} ns, before {span * 1e9:g} ns")

    enable = linkruns.linkmeas.first_rise(time, data["v(en)"], vddl / 2)
    if enable is None:
        raise PlotError(f"{run.folder}: en never rises")
    ready = linkruns.linkmeas.first_rise(time, data["v(ready)"], vddl / 2, after=enable)
    code = trim_code(data, vddl)
    shown = time <= span
    nanoseconds = time[shown] * 1e9

    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(6, 5.2),
                                gridspec_kw={"height_ratios": [1, 1.4, 1.6, 1]})
    axes[0].plot(nanoseconds, data["v(en)"][shown], color="tab:blue")
    axes[0].set_ylabel("en (V)")

    axes[1].plot(nanoseconds, data["v(bias_ok)"][shown], color="tab:orange")
    axes[1].set_ylabel("bias_ok (V)")

    axes[2].step(nanoseconds, code[shown], where="post", color="tab:green")
    axes[2].set_ylabel("trim code")
    axes[2].set_ylim(-2, 66)
    axes[2].set_yticks([0, 16, 32, 48, 63])

    axes[3].plot(nanoseconds, data["v(ready)"][shown], color="tab:red")
    axes[3].set_ylabel("ready (V)")
    axes[3].set_xlabel("time (ns)")
    axes[3].set_xlim(0, span * 1e9)

    # the 200 ns limit from en
    limit = (enable + READY_LIMIT) * 1e9
    for panel in axes:
        panel.axvline(limit, color="black", linestyle="--", linewidth=0.9)
        panel.grid(alpha=0.3)
    axes[0].annotate("en + 200 ns", (limit, 0.5), xytext=(-4, 0), textcoords="offset points",
                     ha="right", fontsize=8, xycoords=("data", "axes fraction"))

    if ready is None:
        heading = f"Wake at {run.corner}: ready never rises"
    else:
        final = code[np.searchsorted(time, ready)]
        heading = f"Wake at {run.corner}: ready {(ready - enable) * 1e9:.1f} ns after en, trim code {final}"
    axes[0].set_title(f"{heading}\n{label}", fontsize=9)
    figure.align_ylabels(axes)
    figure.tight_layout()
    return figure


def body(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="signoff output folder, such as build/signoff/naktu")
    parser.add_argument("--run", required=True, help="the run that made the folder, for the title")
    parser.add_argument("--png", default="doc/wake.png")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--gbps", type=float, default=2.5)
    parser.add_argument("--vin-mv", type=float, default=30.0)
    parser.add_argument("--span-ns", type=float, default=250.0)
    args = parser.parse_args(argv)

    run = linkruns.corner_run(linkruns.link_runs(args.output, args.gbps, args.vin_mv), args.corner)
    data = linkruns.columns(run, NAMES)
    figure = draw(run, data, args.span_ns * 1e-9, args.run)
    size = linkruns.save(figure, args.png, "wake.py", args.run)
    print(f"{args.png}: {run.name}, {size} bytes")


def main(argv=None):
    return linkruns.run_main(body, argv, "wake")


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Detector transfer against the square law, and the model's bit-error-ratio curves, from model bench runs."""
import argparse
import csv
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import linkruns  # noqa: E402
from linkruns import PlotError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

from model import chain  # noqa: E402
from model.tables import TableError, read_figures  # noqa: E402

CORNERS = ["tt", "slow", "fast"]
PARAMETERS = ["base_ratio_50g", "detector_i0_ua", "detector_load_ohm", "detector_zeta", "temp_k"]


def model_run(output, corner):
    folder = os.path.join(output, "spec", "model", corner)
    if not os.path.isdir(folder):
        raise PlotError(f"{output} holds no model bench run at {corner} (no spec/model/{corner})")
    try:
        with open(os.path.join(folder, "command.log")) as handle:
            figures = read_figures(handle.read(), PARAMETERS)
    except (OSError, TableError) as error:
        raise PlotError(f"{folder}: {error}")
    rows = {"model": [], "transistor": []}
    try:
        with open(os.path.join(folder, "model_curve.csv")) as handle:
            for row in csv.DictReader(handle):
                rows[row["source"]].append({key: float(value) for key, value in row.items() if key != "source"})
    except (OSError, KeyError, ValueError) as error:
        raise PlotError(f"{folder}/model_curve.csv: {error}")
    if not rows["model"] or not rows["transistor"]:
        raise PlotError(f"{folder}/model_curve.csv lacks the model's curve or the transistor points")
    return figures, rows


def detector_plot(output, label):
    figures, rows = model_run(output, "tt")
    emf = [row["emf_mv"] for row in rows["model"] if row["emf_mv"] <= 40]
    ratio = figures["base_ratio_50g"]
    formula = [figures["detector_load_ohm"] * figures["detector_i0_ua"] * 1e-6 * (ratio * value * 1e-3) ** 2
               / (8 * chain.thermal_voltage(figures["temp_k"]) ** 2) * 1e3 for value in emf]
    figure, axes = plt.subplots(figsize=(6, 3.8))
    axes.plot(emf, formula, color="black", linestyle="--", label="R_L I_0 V_b^2 / (8 V_T^2), zeta = 1")
    axes.plot(emf, [row["one_level_mv"] for row in rows["model"] if row["emf_mv"] <= 40], color="tab:blue",
              label=f"model, zeta = {figures['detector_zeta']:.3f}")
    axes.plot([row["emf_mv"] for row in rows["transistor"]], [row["one_level_mv"] for row in rows["transistor"]],
              "o", color="tab:red", label="transistors, 50 GHz carrier")
    axes.set_xlabel("input EMF, differential peak (mV)")
    axes.set_ylabel("detector output (mV)")
    axes.set_title(f"Detector transfer at tt, V_b = {ratio:.3f} EMF\n{label}", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    return figure


def ber_plot(output, label):
    figure, axes = plt.subplots(figsize=(6, 3.8))
    colours = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
    for corner in CORNERS:
        _, rows = model_run(output, corner)
        axes.plot([row["emf_mv"] for row in rows["model"]], [row["log10_ber"] for row in rows["model"]],
                  color=colours[corner], label=f"model, {corner}")
        axes.plot([row["emf_mv"] for row in rows["transistor"]], [row["log10_ber"] for row in rows["transistor"]],
                  "o", color=colours[corner], markerfacecolor="none", label=f"transistor levels, {corner}")
    axes.axhline(-12, color="black", linestyle=":", linewidth=0.9)
    axes.axvline(30, color="black", linestyle="--", linewidth=0.9)
    axes.set_ylim(-16, 0)
    axes.set_xlabel("input EMF, differential peak (mV)")
    axes.set_ylabel("log10 bit-error ratio")
    axes.set_title(f"Bit-error ratio at the default threshold, estimate from .noise\n{label}", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    return figure


def body(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="signoff output folder, such as build/signoff/naktu")
    parser.add_argument("--run", required=True, help="the run that made the folder, for the titles")
    parser.add_argument("--detector-png", default="doc/detector_transfer.png")
    parser.add_argument("--ber-png", default="doc/ber_curve.png")
    args = parser.parse_args(argv)
    for path, draw in ((args.detector_png, detector_plot), (args.ber_png, ber_plot)):
        size = linkruns.save(draw(args.output, args.run), path, "model_curves.py", args.run)
        print(f"{path}: {size} bytes")


def main(argv=None):
    return linkruns.run_main(body, argv, "model_curves")


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Bit errors, jitter, wake time and power from a link bench run."""
import argparse
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if not header or not rows:
        raise MeasureError(f"{path} holds no data")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} has a line that is not numbers")
    if table.ndim != 2 or table.shape[1] != len(header):
        raise MeasureError(f"{path} has rows that do not match its header")
    columns = {"time": table[:, 0]}
    lowered = [name.lower() for name in header]
    for name in names:
        if name.lower() not in lowered:
            raise MeasureError(f"{path} has no column {name}")
        columns[name] = table[:, lowered.index(name.lower())]
    if np.any(np.diff(columns["time"]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return columns


def crossings(time, signal, level):
    """Times and directions (+1 rising, -1 falling) where signal crosses level."""
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    at = t0 + (level - s0) * (t1 - t0) / (s1 - s0)
    direction = np.where(above[index + 1], 1, -1)
    return at, direction


def first_rise(time, signal, level, after=None):
    at, direction = crossings(time, signal, level)
    keep = direction > 0
    if after is not None:
        keep &= at > after
    if not np.any(keep):
        return None
    return at[keep][0]


def measure(columns, gbps, vdd, vddl, bits=127):
    time = columns["time"]
    period = 1e-9 / gbps
    half = vddl / 2
    result = {}

    enable = first_rise(time, columns["v(en)"], half)
    if enable is None:
        raise MeasureError("en never rises")
    ready = first_rise(time, columns["v(ready)"], half, after=enable)
    if ready is not None:
        result["ready_ns"] = (ready - enable) * 1e9

    start = first_rise(time, columns["v(env)"], 0.5, after=enable)
    if start is None:
        raise MeasureError("the carrier never starts")
    if start + bits * period > time[-1]:
        raise MeasureError("the run ends before the last bit")
    middles = start + (np.arange(bits) + 0.5) * period
    expected = np.interp(middles, time, columns["v(env)"]) > 0.5

    edges = [k for k in range(bits) if expected[k] != (expected[k - 1] if k else False)]
    edge_times = start + np.array(edges) * period
    edge_direction = np.array([1 if expected[k] else -1 for k in edges])

    window = (time > start - period / 2) & (time < start + (bits + 1) * period)
    cross_at, cross_dir = crossings(time[window], columns["v(data)"][window], half)

    deviations = {1: [], -1: []}
    if len(cross_at):
        first_up = cross_at[cross_dir > 0]
        guess = first_up[0] - edge_times[edge_direction > 0][0] if len(first_up) else 0.0
        for at, direction in zip(cross_at, cross_dir):
            candidates = edge_times[edge_direction == direction]
            if not len(candidates):
                continue
            nearest = candidates[np.argmin(np.abs(candidates + guess - at))]
            deviations[direction].append(at - nearest)
    every = deviations[1] + deviations[-1]
    latency = float(np.mean(every)) if every else 0.0

    sampled = np.interp(middles + latency, time, columns["v(data)"]) > half
    result["bit_errors"] = int(np.count_nonzero(sampled != expected))
    result["data_edges"] = len(cross_at)
    result["expected_edges"] = len(edges)
    if every:
        result["jitter_pp_ps"] = (max(every) - min(every)) * 1e12
        result["latency_ps"] = latency * 1e12
    if deviations[1]:
        result["latency_rise_ps"] = float(np.mean(deviations[1])) * 1e12
    if deviations[-1]:
        result["latency_fall_ps"] = float(np.mean(deviations[-1])) * 1e12

    active = (time >= start) & (time <= start + bits * period)
    power = -(vdd * columns["i(vvcc)"] + vddl * columns["i(vvddl)"])
    span = time[active][-1] - time[active][0]
    result["active_mw"] = float(np.trapezoid(power[active], time[active]) / span) * 1e3
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default=None, help="wrdata file (default: $SIGNOFF_DIR/link.dat)")
    parser.add_argument("--gbps", type=float, default=None)
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--vddl", type=float, default=None)
    parser.add_argument("--bits", type=int, default=127)
    args = parser.parse_args(argv)

    def setting(value, name):
        if value is not None:
            return value
        if name not in os.environ:
            raise MeasureError(f"{name} is not set")
        return float(os.environ[name])

    try:
        path = args.file or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "link.dat")
        gbps = setting(args.gbps, "SIGNOFF_GBPS")
        vdd = setting(args.vdd, "SIGNOFF_VDD")
        vddl = setting(args.vddl, "SIGNOFF_VDDL")
        columns = read_wrdata(path, ["v(env)", "v(en)", "v(data)", "v(ready)", "i(vvcc)", "i(vvddl)"])
        result = measure(columns, gbps, vdd, vddl, args.bits)
    except MeasureError as error:
        print(f"linkmeas: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Main noise contributors of a noise bench run, referred to the detector output."""
import argparse
import math
import os
import re
import sys

LINE = re.compile(r"^onoise_total(?:_(?P<name>.+?))?\s*=\s*(?P<value>\S+)\s*$")
FIGURE = re.compile(r"^(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>\S+)\s*$")


class MeasureError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: {text!r} is not a number")
    if not math.isfinite(value):
        raise MeasureError(f"{where}: {text!r} is not finite")
    return value


def read_totals(path):
    """Total and per-device noise (V rms) from an ngspice 'print all' of a noise summary plot.

    Device names hold dots and spaces. A name that extends another one by an underscore is one of
    that device's generators, and is left out so that nothing counts twice."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    total = None
    entries = {}
    for line in lines:
        if line.startswith("inoise_total"):
            continue
        match = LINE.match(line)
        if not match:
            raise MeasureError(f"{path}: cannot read the line {line[:80]!r}")
        value = number(match["value"], path)
        if match["name"] is None:
            total = value
        else:
            entries[match["name"]] = value
    if total is None or total <= 0:
        raise MeasureError(f"{path} has no positive onoise_total")
    if not entries:
        raise MeasureError(f"{path} names no device")
    devices = {}
    for name, value in entries.items():
        cuts = [index for index, char in enumerate(name) if char == "_"]
        if any(name[:index] in entries for index in cuts):
            continue
        devices[name] = value
    return total, devices


def label(device):
    """Block and instance of a flattened device name: q.xafe.xcore.xqma1.qnpn13g2 -> core_qma."""
    parts = device.split(".")[1:] or [device]
    if parts[0] == "xafe" and len(parts) > 1:
        block = parts[1][1:] if parts[1].startswith("x") else parts[1]
        instance = parts[2] if len(parts) > 2 else parts[1]
    else:
        block, instance = "bench", parts[0]
    instance = re.sub(r"\d+$", "", instance)
    if instance.startswith("x"):
        instance = instance[1:]
    # the extracted core's devices are numbered only, so they count as the block
    return f"{block}_{instance}" if instance and instance != block else block


def groups(devices, scale=1.0):
    """Noise of each group of devices, summed in power, in V rms times scale, largest first."""
    power = {}
    for name, value in devices.items():
        key = label(name)
        power[key] = power.get(key, 0.0) + (value * scale) ** 2
    return sorted(((key, math.sqrt(value)) for key, value in power.items()), key=lambda item: -item[1])


def read_figures(path, names):
    """Figures the deck echoed as 'name = value' in its log."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match["name"] in names:
            found[match["name"]] = number(match["value"], path)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path} has no {', '.join(missing)}")
    return found


def core_loads(folder):
    """Instance names of the R_L loads in naktu_core, the schematic's or the extracted one's: every
    rppd from vcc to detp or detn (the drawn loads are bars in parallel). Returns {side: names}."""
    sides = {"detp": [], "detn": []}
    inside = False
    for name in ("cells.spice", "run.sp"):
        path = os.path.join(folder, name)
        if not os.path.exists(path):
            continue
        with open(path) as handle:
            for line in handle:
                words = line.split()
                if not words:
                    continue
                head = words[0].lower()
                if head == ".subckt":
                    inside = len(words) > 1 and words[1].lower() == "naktu_core"
                elif head.startswith(".ends"):
                    inside = False
                elif inside and head.startswith("x") and "rppd" in [word.lower() for word in words[1:]]:
                    nodes = {word.lower() for word in words[1:3]}
                    for side in sides:
                        if nodes == {"vcc", side}:
                            sides[side].append(head)
    if not all(sides.values()):
        raise MeasureError("no R_L load from vcc to detp and to detn in naktu_core")
    return sides


def load_ratio(devices, expected, loads):
    """The loads' noise at the detector output over their expected thermal noise."""
    values = []
    for side, names in loads.items():
        for instance in names:
            found = [value for name, value in devices.items() if name.split(".")[-3:-1] == ["xcore", instance]]
            if len(found) != 1:
                raise MeasureError(f"the load {instance} on {side} is {len(found)} times among the devices")
            values += found
    if expected <= 0:
        raise MeasureError("the expected load noise is not positive")
    return math.sqrt(sum(value ** 2 for value in values)) / expected


def measure(folder, top=8):
    figures = read_figures(os.path.join(folder, "run.log"), ["lim_gain", "load_expected_mv"])
    if figures["lim_gain"] <= 0:
        raise MeasureError("the limiter gain is not positive")
    detector_total, detector = read_totals(os.path.join(folder, "noise_detector.txt"))
    limiter_total, limiter = read_totals(os.path.join(folder, "noise_limiter.txt"))

    scale = 1000 / figures["lim_gain"]
    ranked = groups(limiter, scale)
    summed = math.sqrt(sum(value ** 2 for _, value in ranked))
    if abs(summed - limiter_total * scale) > 0.02 * limiter_total * scale:
        raise MeasureError(f"the devices add up to {summed:.4g} mV against a total of {limiter_total * scale:.4g} mV")

    loads = core_loads(folder)
    results = [("load_noise_ratio", load_ratio(detector, figures["load_expected_mv"] / 1000, loads))]
    results.append(("contributors_total_mv", limiter_total * scale))
    for key, value in ranked[:top]:
        results.append((f"from_{key}_mv", value))
        results.append((f"from_{key}_pct", 100 * value ** 2 / (limiter_total * scale) ** 2))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--top", type=int, default=8, help="groups to print")
    args = parser.parse_args(argv)
    try:
        results = measure(args.folder, args.top)
    except MeasureError as error:
        print(f"noisemeas: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

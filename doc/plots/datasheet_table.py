#!/usr/bin/env python3
"""Electrical characteristics table for the datasheet, from signoff's spec/values.csv."""
import argparse
import csv
import dataclasses
import fnmatch
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
COLUMNS = ("row", "where", "value", "unit", "netlist")
HEADER = ("Parameter", "Limit", "Min", "Typ (tt)", "Max", "Unit", "Corners", "View", "Status")
NONE = "–"


class TableError(Exception):
    pass


@dataclasses.dataclass
class Config:
    name: str
    specs: list
    benches: dict
    corners: list
    drawn: set


@dataclasses.dataclass
class Value:
    number: float
    corner: str
    conditions: dict
    sample: int
    netlist: str


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}")
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}")


def load_config(root, name):
    """A configuration with its included files, which come first as signoff reads them."""
    path = os.path.join(root, "signoff", f"{name}.toml")
    top = read_toml(path)
    includes = top.get("include", [])
    parts = [read_toml(os.path.join(root, file)) for file in ([includes] if isinstance(includes, str) else includes)]
    parts.append(top)

    specs, benches, corners, drawn = [], {}, [], set()
    for part in parts:
        specs += part.get("spec", [])
        benches |= {bench["name"]: bench for bench in part.get("bench", [])}
        corners += [corner["name"] for corner in part.get("corner", [])]
        library = part.get("library", {})
        if "layout" in library:
            drawn |= set(library.get("cells", []))
        drawn |= {cell["name"] for cell in part.get("cell", []) if "layout" in cell}
    for spec in specs:
        if "statistic" in spec:
            raise TableError(f"row {spec['name']} of {path} judges a statistic, which this table does not compute")
    return Config(name, specs, benches, corners, drawn)


def parse_where(where):
    """'slow gbps=2.5 sample 3' into the corner, the changed conditions and the sample."""
    words = where.split()
    if not words:
        raise TableError("a value has an empty where")
    conditions, sample, rest = {}, None, words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest:
            sample = int(rest.pop(0))
        elif "=" in word:
            key, value = word.split("=", 1)
            conditions[key] = value
        else:
            raise TableError(f"cannot read the where '{where}'")
    return words[0], conditions, sample


def read_values(folder):
    path = os.path.join(folder, "spec", "values.csv")
    if not os.path.isdir(folder):
        raise TableError(f"{folder}: no such signoff output folder")
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
            if missing:
                raise TableError(f"{path} has no column {', '.join(missing)}")
            lines = list(reader)
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}")

    found = {}
    for number, line in enumerate(lines, start=2):
        try:
            figure = float(line["value"])
        except (TypeError, ValueError):
            raise TableError(f"{path} line {number}: the value '{line['value']}' is not a number")
        if not math.isfinite(figure):
            raise TableError(f"{path} line {number}: the value is {line['value']}")
        corner, conditions, sample = parse_where(line["where"] or "")
        found.setdefault(line["row"], []).append(Value(figure, corner, conditions, sample, line["netlist"]))
    return found


def read_pending(root):
    path = os.path.join(root, "signoff", "pending")
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}")
    entries = []
    for line in lines:
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            entries.append((key, reason.strip()))
    return entries


def pending_reason(entries, config, row):
    for key, reason in entries:
        parts = key.split(":")
        if len(parts) < 2 or parts[1] != "spec":
            continue
        name, item = parts[0], parts[2].split("/")[0] if len(parts) > 2 else "*"
        if (fnmatch.fnmatchcase(config, name) or config.startswith(name + "-")) and fnmatch.fnmatchcase(row, item):
            return reason
    return None


def first_clause(reason):
    """The reason up to its first comma, colon or semicolon outside parentheses."""
    depth = 0
    for index, character in enumerate(reason):
        depth += {"(": 1, ")": -1}.get(character, 0)
        if depth == 0 and character in ",;:":
            return reason[:index].strip()
    return reason.strip()


def deck_cells(root, deck):
    """Subcircuits that a deck instantiates, through its includes and its own subcircuits."""
    uses, seen = {"": []}, set()

    def read(path):
        if path in seen:
            return
        seen.add(path)
        try:
            with open(path, errors="replace") as handle:
                text = handle.read().replace("$ROOT", root).replace("${ROOT}", root)
        except OSError as error:
            raise TableError(f"cannot read {path}: {error}")
        inside, control = [""], False
        for line in re.sub(r"\n\+", " ", text).splitlines()[1 if path == top else 0:]:
            words = re.split(r"\s+(?:params:|\S+\s*=)", line.strip())[0].split()
            if not words or words[0].startswith("*"):
                continue
            first = words[0].lower()
            control = first == ".control" or control and first != ".endc"
            if control:
                continue
            if first.startswith(".inc"):
                included = words[1].strip("'\"") if len(words) > 1 else ""
                for place in (os.path.join(os.path.dirname(path), included), os.path.join(root, included)):
                    if os.path.isfile(place):
                        read(place)
                        break
            elif first == ".subckt" and len(words) > 1:
                inside.append(words[1].lower())
            elif first == ".ends" and len(inside) > 1:
                inside.pop()
            elif first[0] == "x" and len(words) > 1:
                uses.setdefault(inside[-1], []).append(words[-1].lower())

    top = os.path.join(root, deck)
    read(top)
    reached, todo = set(), list(uses[""])
    while todo:
        name = todo.pop()
        if name not in reached:
            reached.add(name)
            todo += uses.get(name, [])
    return reached


def view(root, config, source, netlists, figure=""):
    # the model bench, and the sensitivity that the noise bench takes from the model
    if source == "model" or figure == "noise.sensitivity_mv":
        return "model"
    if source == "flow":
        return "routed logic"
    bench = config.benches.get(source)
    if bench is None:
        return "layout" if source in config.drawn else NONE
    if "deck" in bench:
        cells = deck_cells(root, bench["deck"])
    elif "cell" in bench:
        named = bench["cell"]
        cells = {cell.lower() for cell in ([named] if isinstance(named, str) else named)}
    else:
        return "RTL"
    drawn = any(cell.lower() in cells for cell in config.drawn)
    if netlists == {"layout"} or drawn:
        return "extracted core"
    return "schematic"


def number(value):
    return f"{value:.4g}"


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)}"
    elif low is not None:
        text = f"at least {number(low)}"
    elif high is not None:
        text = f"at most {number(high)}"
    else:
        text = "quoted"
    return text


def within(spec, value):
    return (spec.get("min") is None or value >= spec["min"]) and (spec.get("max") is None or value <= spec["max"])


def agrees(spec, value):
    """False for a value taken at other conditions than the row's own, as a sim with --at gives."""
    for key, wanted in spec.get("at", {}).items():
        if key not in value.conditions:
            continue
        choices = wanted if isinstance(wanted, list) else [wanted]
        try:
            if not any(math.isclose(float(value.conditions[key]), float(choice)) for choice in choices):
                return False
        except ValueError:
            if value.conditions[key] not in [str(choice) for choice in choices]:
                return False
    return True


def corner_text(values):
    corners = list(dict.fromkeys(value.corner for value in values))
    seeds = {corner: sum(value.corner == corner and value.sample is not None for value in values) for corner in corners}
    text = ", ".join(corners)
    counts = set(seeds.values())
    if counts != {0}:
        text += f" ({counts.pop()} seeds each)" if len(counts) == 1 else " (" + ", ".join(f"{seeds[c]} seeds at {c}" for c in corners) + ")"
    return text


def table_row(root, config, spec, values, pending):
    name = spec["name"]
    about = f"{spec.get('about', name)} (``{name}``)"
    stretch = bool(spec.get("stretch"))
    source = spec["figure"].split(".")[0]
    reason = pending_reason(pending, config.name, name)
    kept = [value for value in values if agrees(spec, value)]

    if not kept:
        if values:
            wanted = " ".join(f"{key}={value}" for key, value in spec.get("at", {}).items())
            found = ", ".join(dict.fromkeys(" ".join(f"{key}={text}" for key, text in value.conditions.items()) for value in values))
            status = f"not run at {wanted}, only at {found}"
        else:
            status = "not run" + (f": {first_clause(reason)}" if reason else "")
        if stretch:
            status += " (stretch)"
        return [about, limit_text(spec), NONE, NONE, NONE, spec.get("unit", ""), NONE,
                "model" if source == "model" else NONE, status]

    numbers = [value.number for value in kept]
    typical = [value.number for value in kept if value.corner == "tt"]
    if not typical:
        typical_text = NONE
    elif min(typical) == max(typical):
        typical_text = number(typical[0])
    else:
        typical_text = f"{number(min(typical))} to {number(max(typical))}"

    met = all(within(spec, value) for value in numbers)
    if stretch:
        status = "stretch, " + ("quoted" if limit_text(spec) == "quoted" else "met" if met else "unmet")
    elif met:
        status = "met"
    elif reason:
        status = f"unmet: {first_clause(reason)}"
    else:
        status = "unmet, not on the pending list"

    netlists = {value.netlist for value in kept}
    return [about, limit_text(spec), number(min(numbers)), typical_text, number(max(numbers)),
            spec.get("unit", ""), corner_text(kept), view(root, config, source, netlists, spec.get("figure", "")), status]


def build_table(root, folders, run):
    pending = read_pending(root)
    by_config = {}
    for folder in folders:
        name = os.path.basename(os.path.normpath(folder)).split(".")[0]
        found = read_values(folder)
        merged = by_config.setdefault(name, {})
        for row, values in found.items():
            merged.setdefault(row, []).extend(values)

    rows = []
    for name, found in by_config.items():
        config = load_config(root, name)
        known = {spec["name"] for spec in config.specs}
        if unknown := sorted(set(found) - known):
            raise TableError(f"values.csv of {name} has rows that signoff/{name}.toml lacks: {', '.join(unknown)}")
        rows += [table_row(root, config, spec, found.get(spec["name"], []), pending) for spec in config.specs]

    sources = ", ".join(os.path.basename(os.path.normpath(folder)) for folder in folders)
    lines = [f".. Generated by doc/plots/datasheet_table.py from the {run} (spec/values.csv of {sources}); do not edit.",
             "",
             ".. list-table:: Electrical characteristics",
             "   :header-rows: 1",
             ""]
    for cells in [list(HEADER), *rows]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="signoff output folders, such as build/signoff/naktu")
    parser.add_argument("--run", required=True, help="the run that made the folders, for the header")
    parser.add_argument("--rst", default="doc/datasheet_table.rst")
    parser.add_argument("--root", default=ROOT, help="project root holding signoff/")
    args = parser.parse_args(argv)
    try:
        text = build_table(args.root, args.folders, args.run)
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    with open(args.rst, "w") as handle:
        handle.write(text)
    print(f"{args.rst}: {text.count(chr(10) + '   * - ') - 1} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())

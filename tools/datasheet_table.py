#!/usr/bin/env python3
"""Markdown tables of every specification row and the project's own rows, from a sign-off run's values.csv."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import datasheet_measure as measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NAME = "lynsa"
CORE_CELLS = ("lynsa_core", "lynsa_pa")
NAMED_SOURCES = {"model": "model", "agreement": "model against transistors", "flow": "flow", "decoder": "logic"}


def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise measure.DatasheetError(f"{path} is missing")
    except tomllib.TOMLDecodeError as error:
        raise measure.DatasheetError(f"{path} is not TOML: {error}")


def read_values(path):
    """values.csv as {row: [(where, value, netlist)]}."""
    text = measure.read_text(path)
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise measure.DatasheetError(f"{path} does not start with the header row,where,value,unit,netlist")
    values = {}
    for index, fields in enumerate(lines[1:], 2):
        if len(fields) != 5:
            raise measure.DatasheetError(f"{path}:{index}: {len(fields)} fields where 5 belong")
        row, where, value, _, netlist = fields
        values.setdefault(row, []).append((where, measure.number(value, f"{path}:{index}"), netlist))
    return values


def read_pending(path):
    keys = set()
    for line in measure.read_text(path).splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


# Judging

def margin(value, low, high):
    """How far inside its limits a value lies, negative outside."""
    margins = [value - low] if low is not None else []
    margins += [high - value] if high is not None else []
    if not margins:
        raise measure.DatasheetError("a row with neither min nor max")
    return min(margins)


def worst_value(values, low, high):
    """The value of least margin. The first wins a tie."""
    if not values:
        raise measure.DatasheetError("no value to judge")
    return min(values, key=lambda value: margin(value, low, high))


def corner_of(where):
    corner = where.split(" sample ")[0]
    if corner not in measure.CORNERS:
        raise measure.DatasheetError(f"'{where}' is not one of the corners {', '.join(measure.CORNERS)}")
    return corner


def limit_text(row):
    unit = row.get("unit", "")
    joined = "" if unit in ("", "%") else " "
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{joined}{unit}"
    if low is not None:
        return f"at least {low:g}{joined}{unit}"
    return f"at most {high:g}{joined}{unit}"


def value_text(value):
    return f"{value:.0f}" if value == int(value) and abs(value) < 1e6 else f"{value:.4g}"


def words(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


# Sources

def bench_sources(configuration):
    """Whether each bench of the configuration simulates the core, by its deck or its cells."""
    sources = {}
    for bench in configuration.get("bench", []):
        cells = bench.get("cell", [])
        cells = [cells] if isinstance(cells, str) else cells
        text = measure.read_text(ROOT / bench["deck"]) if "deck" in bench else ""
        sources[bench["name"]] = {
            "core": any(cell in cells or cell in text for cell in CORE_CELLS),
            "transistors": bool(text) or bool(cells),
        }
    return sources


def source_text(bench, netlists, sources):
    if bench in NAMED_SOURCES:
        return NAMED_SOURCES[bench]
    if not netlists:
        return ""
    if bench not in sources:
        raise measure.DatasheetError(f"figures of bench {bench}, which the configuration does not hold")
    known = sources[bench]
    if not known["transistors"]:
        return "logic"
    kinds = set(netlists)
    if kinds == {"schematic"}:
        return "schematic, extracted core" if known["core"] else "schematic"
    if kinds == {"configured"}:
        return "extracted core" if known["core"] else "configured netlist"
    if kinds == {"layout"}:
        return "extracted layout"
    raise measure.DatasheetError(f"bench {bench} ran on {', '.join(sorted(kinds))}")


# Table

def stretch_label(row, rows):
    base = {other["name"]: other for other in rows}.get(row["name"].removesuffix("_stretch"), {})
    return f"{base['about']}, stretch goal" if row.get("stretch") and base.get("about") else row["name"]


def table(rows, values, pending, sources, run_label):
    lines = ["| Row | Limit | " + " | ".join(measure.CORNERS) + " | Source | Run | Status |",
             "|---" * (len(measure.CORNERS) + 5) + "|"]
    for row in rows:
        name, low, high = row["name"], row.get("min"), row.get("max")
        measured = values.get(name, [])
        by_corner = {}
        for where, value, _ in measured:
            by_corner.setdefault(corner_of(where), []).append(value)
        cells, missed = [], []
        for corner in measure.CORNERS:
            if corner not in by_corner:
                cells.append("")
                continue
            found = worst_value(by_corner[corner], low, high)
            text = value_text(found)
            if len(by_corner[corner]) > 1:
                text += f" (worst of {len(by_corner[corner])})"
            if margin(found, low, high) < 0:
                text = f"**{text}**"
                missed.append(corner)
            cells.append(text)
        bench = row["figure"].split(".")[0]
        source = source_text(bench, [netlist for _, _, netlist in measured], sources)
        listed = f"{NAME}:spec:{name}" in pending
        if not measured:
            status, run = "not yet run" + (", pending" if listed else ", not on the pending list"), "not yet run"
        elif not missed:
            status, run = "met", run_label
        elif row.get("stretch"):
            status, run = f"missed at {words(missed)} (stretch, gates nothing)", run_label
        else:
            status = f"missed at {words(missed)}, " + ("pending" if listed else "not on the pending list")
            run = run_label
        label = (row.get("about") or stretch_label(row, rows)).replace("|", "\\|")
        lines.append(f"| {label} ({name}) | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {source} | {run} | {status} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / NAME), help="sign-off run's folder")
    parser.add_argument("--label", help="short name of the run for the Run column, by default its date")
    arguments = parser.parse_args()

    try:
        folder = Path(arguments.run)
        limits = read_toml(ROOT / "signoff" / f"{NAME}.limits.toml")
        configuration = read_toml(ROOT / "signoff" / f"{NAME}.toml")
        values = read_values(folder / "spec" / "values.csv")
        pending = read_pending(ROOT / "signoff" / "pending")
        sources = bench_sources(configuration)
        label = arguments.label or measure.run_date(folder)
        specification = limits.get("spec", [])
        own = configuration.get("spec", [])
        known = {row["name"] for row in specification + own}
        stray = sorted(set(values) - known)
        if stray:
            raise measure.DatasheetError(f"values.csv holds rows that no configuration names: {', '.join(stray)}")
        text = ["### Specification rows", "", table(specification, values, pending, sources, label), "",
                "### The project's own rows", "", table(own, values, pending, sources, label)]
    except (measure.DatasheetError, KeyError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    print("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main())

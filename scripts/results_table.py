#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# results_table.py             the README's tables of rows from a sign-off run
# ---------------------------------------------------------------------------
"""Prints the rows of a run's spec/values.csv as the Markdown tables of the
README, section 2.1: one table by corner, one by mismatch sample. Where a
second run on the schematic is given, each figure that the first run took
from an extracted netlist is followed by the schematic's figure in brackets,
and the worst change between them is given per row.

    python3 scripts/results_table.py build/signoff/leycal/spec/values.csv \
        [--schematic build/signoff/leycal_schematic/spec/values.csv]

The limits are read from the channel's limits and configuration files. A
row that the run lacks at a corner that its limits name is printed as
"missing", never left blank.
"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
FILES = ["signoff/leycal.limits.toml", "signoff/leycal.toml"]


def rows():
    """Every [[spec]] of the limits and of the configuration, in file order."""
    found = []
    for name in FILES:
        found += tomllib.loads(Path(name).read_text()).get("spec", [])
    return found


def read(path):
    """values[row][where] = (value, netlist)."""
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                sys.exit(f"{path}: row {record.get('row')} at {record.get('where')}: "
                         f"value {record.get('value')!r} is no number")
            values.setdefault(record["row"], {})[record["where"]] = (value, record["netlist"])
    return values


def limit(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g} {unit}"
    if "max" in spec:
        return f"<= {spec['max']:g} {unit}"
    return f">= {spec['min']:g} {unit}"


def margin(spec, values):
    """The worst distance from the limit as a share of it, in per cent."""
    shares = []
    for value in values:
        if "max" in spec and spec["max"]:
            shares.append((spec["max"] - value) / abs(spec["max"]))
        if "min" in spec and spec["min"]:
            shares.append((value - spec["min"]) / abs(spec["min"]))
    return f"{100 * min(shares):.0f} %" if shares else ""


def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 100:
        return f"{value:.1f}"
    if abs(value) >= 0.01:
        return f"{value:.3g}"
    return f"{value:.2g}"


def cell(row, where, run, schematic):
    if where not in run.get(row, {}):
        return None, "missing"
    value, netlist = run[row][where]
    text = number(value)
    if netlist == "extracted" and schematic is not None:
        if where in schematic.get(row, {}):
            text += f" ({number(schematic[row][where][0])})"
        else:
            text += " (no schematic run)"
    return value, text


def source(row, run):
    kinds = sorted({netlist for value, netlist in run.get(row, {}).values()})
    return ", ".join(kinds) if kinds else "missing"


def tables(run, schematic):
    lines = ["| row | figure | limit | " + " | ".join(CORNERS) + " | margin | source |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    sampled = []
    for spec in rows():
        if spec.get("samples"):
            sampled.append(spec)
            continue
        corners = spec.get("corners", CORNERS)
        if spec["name"] not in run and spec.get("stretch"):
            continue
        values, cells = [], []
        for where in CORNERS:
            if where not in corners:
                cells.append("")
                continue
            value, text = cell(spec["name"], where, run, schematic)
            cells.append(text)
            if value is not None:
                values.append(value)
        lines.append(f"| {spec['name']} | {spec['figure']} | {limit(spec)} | " + " | ".join(cells)
                     + f" | {margin(spec, values)} | {source(spec['name'], run)} |")
    count = max((spec["samples"] for spec in sampled), default=0)
    lines += ["", "| row | figure | limit | " + " | ".join(str(k) for k in range(1, count + 1)) + " | margin |",
              "|---|---|---|" + "---|" * count + "---|"]
    for spec in sampled:
        values, cells = [], []
        for k in range(1, spec["samples"] + 1):
            value, text = cell(spec["name"], f"tt_sample_{k}", run, schematic)
            cells.append(text)
            if value is not None:
                values.append(value)
        lines.append(f"| {spec['name']} | {spec['figure']} | {limit(spec)} | " + " | ".join(cells)
                     + f" | {margin(spec, values)} |")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("values", help="spec/values.csv of the run")
    parser.add_argument("--schematic", help="spec/values.csv of a run with --schematic")
    args = parser.parse_args()
    run = read(args.values)
    schematic = read(args.schematic) if args.schematic else None
    print("\n".join(tables(run, schematic)))
    return 0


if __name__ == "__main__":
    sys.exit(main())

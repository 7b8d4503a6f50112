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
        [--schematic build/signoff/leycal_schematic/spec/values.csv | --schematic-at COMMIT]

--schematic-at reads the schematic's figures from the tables of section 2.1
of the README as it stood at COMMIT (git show), as rounded there.

The limits are read from the channel's limits and configuration files. A
row that the run lacks at a corner that its limits name is printed as
"missing", never left blank.
"""

import argparse
import csv
import subprocess
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
FILES = ["signoff/leycal.limits.toml", "signoff/leycal.toml"]
CONFIG = "signoff/leycal.toml"

# The drawn leaves, and the parents that hold them. signoff labels a figure
# "schematic" when any part of its netlist is, so which figures hold the
# extracted core is read from the benches' decks.
DRAWN = {"csa_ota", "csa_fb", "decc_sw", "csa", "leycal_afe"}


def rows():
    """Every [[spec]] of the limits and of the configuration, in file order."""
    found = []
    for name in FILES:
        found += tomllib.loads(Path(name).read_text()).get("spec", [])
    return found


def instances(deck, seen=None):
    """Subcircuit names instantiated in a deck and the files it includes (X lines, continuations joined)."""
    seen = set() if seen is None else seen
    seen.add(deck)
    text = Path(deck).read_text().replace("\n+", " ")
    names = set()
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".include" and Path(words[1]).is_file() and words[1] not in seen:
            names |= instances(words[1], seen)
        if line[:1] in "Xx":
            words = [word for word in line.split() if "=" not in word]
            if len(words) > 1:
                names.add(words[-1].lower())
    return names


def drawn_benches():
    """Benches whose deck instantiates a drawn leaf or a parent of one."""
    benches = tomllib.loads(Path(CONFIG).read_text()).get("bench", [])
    return {bench["name"] for bench in benches if "deck" in bench and instances(bench["deck"]) & DRAWN}


def pending_rows():
    """Rows that signoff/pending holds as leycal:spec:ROW."""
    rows = set()
    for line in Path("signoff/pending").read_text().splitlines():
        key = line.split()[0] if line.split() else ""
        if key.startswith("leycal:spec:"):
            rows.add(key.split(":")[2])
    return rows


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


def read_readme(commit):
    """values[row][where] = (value, "schematic") from the README's section 2.1 at a commit."""
    text = subprocess.run(["git", "show", f"{commit}:README.md"], capture_output=True, text=True, check=True).stdout
    section = text[text.index("### 2.1 Rows"):text.index("### 2.2")]
    values, header = {}, None
    for line in section.splitlines():
        if line.startswith("|-"):
            continue
        if not line.startswith("| "):
            header = None
            continue
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[0] == "row":
            header = cells
            continue
        if header is None or set(cells[0]) <= set("-"):
            continue
        names = [name.replace("(project row)", "").strip() for name in cells[0].split(",")]
        for column, text in zip(header[3:], cells[3:]):
            where = column if not column.isdigit() else f"tt sample {column}"
            # a drawn-core figure is followed by its schematic figure in brackets
            try:
                value = float(text.split()[0]) if text.split() else None
            except ValueError:
                value = None
            if value is None:
                continue
            for name in names:
                values.setdefault(name, {})[where] = (value, "schematic")
    if not values:
        sys.exit(f"README at {commit}: no table of rows in section 2.1")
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


def cell(row, where, run, schematic, drawn=False):
    if where not in run.get(row, {}):
        return None, "pending" if row in pending_rows() else "missing"
    value, netlist = run[row][where]
    text = number(value)
    if (drawn or netlist == "extracted") and schematic is not None:
        if where in schematic.get(row, {}):
            text += f" ({number(schematic[row][where][0])})"
        else:
            text += " (no schematic run)"
    return value, text


def source(row, run, drawn=False, bench=None):
    kinds = sorted({netlist for value, netlist in run.get(row, {}).values()})
    if not kinds:
        return "pending" if row in pending_rows() else "missing"
    if bench == "model":
        # signoff calls a command bench's figure schematic; this one is the model's
        return "model, against a transient with the drawn core extracted"
    if drawn and kinds == ["schematic"]:
        return "drawn core extracted, rest schematic"
    if kinds == ["configured"]:
        # command benches: the logic bench runs the RTL, the flow the routed logic
        return {"logic": "RTL", "flow": "routed logic"}.get(row.split("_")[0], "configured")
    return ", ".join(kinds)


def tables(run, schematic):
    drawn = drawn_benches()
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
            value, text = cell(spec["name"], where, run, schematic, spec["figure"].split(".")[0] in drawn)
            cells.append(text)
            if value is not None:
                values.append(value)
        lines.append(f"| {spec['name']} | {spec['figure']} | {limit(spec)} | " + " | ".join(cells)
                     + f" | {margin(spec, values)} | "
                     + f"{source(spec['name'], run, spec['figure'].split('.')[0] in drawn, spec['figure'].split('.')[0])} |")
    count = max((spec["samples"] for spec in sampled), default=0)
    lines += ["", "| row | figure | limit | " + " | ".join(str(k) for k in range(1, count + 1)) + " | margin |",
              "|---|---|---|" + "---|" * count + "---|"]
    for spec in sampled:
        values, cells = [], []
        for k in range(1, spec["samples"] + 1):
            value, text = cell(spec["name"], f"tt sample {k}", run, schematic, spec["figure"].split(".")[0] in drawn)
            cells.append(text)
            if value is not None:
                values.append(value)
        lines.append(f"| {spec['name']} | {spec['figure']} | {limit(spec)} | " + " | ".join(cells)
                     + f" | {margin(spec, values)} |")
    return lines


def worst(spec, values):
    """(value, where) nearest the limit, or None when the run has none."""
    def distance(value):
        gaps = []
        if "max" in spec:
            gaps.append(spec["max"] - value)
        if "min" in spec:
            gaps.append(value - spec["min"])
        return min(gaps)
    found = [(value, where) for where, (value, _) in values.items()]
    return min(found, key=lambda pair: distance(pair[0])) if found else None


def short_table(run):
    """One line a row: its worst figure over corners and samples, the margin and the source."""
    drawn = drawn_benches()
    lines = ["| row | limit | worst | where | margin | source |", "|---|---|---|---|---|---|"]
    for spec in rows():
        bench = spec["figure"].split(".")[0]
        found = worst(spec, run.get(spec["name"], {}))
        name = spec["name"] + (" (stretch)" if spec.get("stretch") else "")
        if found is None:
            state = "pending" if spec["name"] in pending_rows() else "missing"
            lines.append(f"| {name} | {limit(spec)} | {state} | | | {state} |")
            continue
        value, where = found
        lines.append(f"| {name} | {limit(spec)} | {number(value)} | {where} | {margin(spec, [value])} | "
                     f"{source(spec['name'], run, bench in drawn, bench)} |")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("values", help="spec/values.csv of the run")
    parser.add_argument("--short", action="store_true", help="one line a row, for the README")
    parser.add_argument("--schematic", help="spec/values.csv of a run with --schematic")
    parser.add_argument("--schematic-at", help="a commit whose README gives the schematic's figures")
    args = parser.parse_args()
    run = read(args.values)
    schematic = read(args.schematic) if args.schematic else None
    if args.schematic_at:
        schematic = read_readme(args.schematic_at)
    print("\n".join(short_table(run) if args.short else tables(run, schematic)))
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# ledger.py                    run ledger of a sign-off run
# ---------------------------------------------------------------------------
"""Prints the start, end, wall minutes and counts of every bench run that a
signoff run or sim left under build/signoff/NAME/spec, as a Markdown table.

    python3 scripts/ledger.py build/signoff/leycal [--benches chain,decc,settle,linearity]

The start is the time signoff wrote the run's command line (run.log.cmd),
and the end is the log's last write, both in minutes from the first start.
"""

import argparse
import re
import sys
from pathlib import Path

CPU = re.compile(r"^Total analysis time \(seconds\) = (\S+)")
ITERATIONS = re.compile(r"^Transient iterations = (\d+)")
POINTS = re.compile(r"^Transient timepoints = (\d+)")

# CDS periods with the DECC in the deck, counted from each deck's tran line
PERIODS = {"chain": 23.5, "decc": 10.4, "settle": 9.5, "linearity": 9.5, "tap": 0, "dnl": 0, "model": 6.4}

# A command bench logs to command.log; the model bench's counts are those of its transient.
COUNTED = {"model": "transfer.log"}


def started(log):
    command = log.with_name(log.name + ".cmd")
    if not command.is_file():
        raise SystemExit(f"{log.parent}: no {command.name}, so no start time")
    return command.stat().st_mtime


def last(pattern, lines):
    found = [pattern.match(line.strip()) for line in lines]
    values = [match[1] for match in found if match]
    return float(values[-1]) if values else None


def runs(folder, benches):
    rows = []
    logs = sorted(Path(folder, "spec").glob("*/*/run.log")) + sorted(Path(folder, "spec").glob("*/*/command.log"))
    for log in logs:
        bench, corner = log.parent.parent.name, log.parent.name
        if benches and bench not in benches:
            continue
        counted = log.with_name(COUNTED[bench]) if bench in COUNTED else log
        lines = counted.read_text(errors="replace").splitlines() if counted.is_file() else []
        rows.append({"bench": bench, "corner": corner, "start": started(log), "end": log.stat().st_mtime,
                     "cpu_s": last(CPU, lines), "iterations": last(ITERATIONS, lines),
                     "points": last(POINTS, lines)})
    if not rows:
        raise SystemExit(f"{folder}: no runs")
    return rows


def number(value, digits=0):
    return "" if value is None else f"{value:,.{digits}f}"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("--benches", default="")
    args = parser.parse_args(argv)
    benches = set(filter(None, args.benches.split(",")))
    rows = runs(args.folder, benches)
    origin = min(row["start"] for row in rows)
    print("| bench | run | periods | start (min) | end (min) | wall (min) | CPU (min) | iterations | points |")
    print("|---|---|---|---|---|---|---|---|---|")
    total_wall = 0.0
    for row in sorted(rows, key=lambda row: row["start"]):
        wall = (row["end"] - row["start"]) / 60
        total_wall += wall
        cpu = row["cpu_s"] / 60 if row["cpu_s"] is not None else None
        print(f"| {row['bench']} | {row['corner']} | {PERIODS.get(row['bench'], '')} | "
              f"{(row['start'] - origin) / 60:.1f} | {(row['end'] - origin) / 60:.1f} | {wall:.1f} | "
              f"{number(cpu, 1)} | {number(row['iterations'])} | {number(row['points'])} |")
    span = (max(row["end"] for row in rows) - origin) / 60
    print(f"\nruns: {len(rows)}, span {span:.1f} min, {total_wall:.0f} core-minutes of wall time")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# search_codes.py              codes and reads of chain runs, side by side
# ---------------------------------------------------------------------------
"""Prints the code and the PGA read at tick 29.9 of every period of one or
more chain runs, for comparing solver settings on the search's codes.

    python3 scripts/search_codes.py NAME=FOLDER [NAME=FOLDER ...]

Each FOLDER holds a chain.txt. Periods past a run's end are left blank.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from leycal import measure                                   # noqa: E402
from leycal.post import code_from_bits, differential, period_time   # noqa: E402

PERIODS = range(21)


def reads(folder):
    table = measure.read_table(Path(folder) / "chain.txt")
    time = table["time"]
    dvdd = measure.column(table, "v(dvdd)")[-1]
    output = differential(table, "v(xafe.pga_outp)", "v(xafe.pga_outn)")
    rows = {}
    for period in PERIODS:
        at = period_time(period, 29.9)
        if at > time[-1]:
            break
        rows[period] = (code_from_bits(table, at, dvdd / 2), measure.sample(time, output, at) * 1e3)
    return rows


def main(argv):
    runs = [argument.split("=", 1) for argument in argv]
    if not runs or any(len(run) != 2 for run in runs):
        print(__doc__, file=sys.stderr)
        return 2
    table = {name: reads(folder) for name, folder in runs}
    print("| period | " + " | ".join(f"{name} code | {name} read (mV)" for name, _ in runs) + " |")
    print("|---" * (1 + 2 * len(runs)) + "|")
    for period in PERIODS:
        cells = []
        for name, _ in runs:
            code, read = table[name].get(period, (None, None))
            cells += ["" if code is None else str(code), "" if read is None else f"{read:.2f}"]
        print(f"| {period} | " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

# ---------------------------------------------------------------------------
# crossings.py                 short benches at the corner crossings
# ---------------------------------------------------------------------------

import argparse
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from leycal.measure import MeasureError

# ---------------------------------------------------------------- benches

FIGURES = {
    "bias":       ["start_us"],
    "csa_loop":   ["pm_deg", "cm_pm_deg"],
    "pga_loop":   ["pm_deg", "cm_pm_deg"],
    "noise":      ["in_af_rthz"],
    "comparator": ["cmp_errors", "cmp_errors_1mv", "cmp_errors_5mv", "cmp_errors_10mv",
                   "cmp_delay_ns", "cmp_i_ua"],
    "ls_up":      ["ls_up_delay_ns", "ls_up_edge_ns", "ls_dn_delay_ns", "exc_delay_ns"],
    "dnl":        ["dnl_lsb", "inl_lsb"],
}

ROWS = {
    "bias":       {"start_us": "bias_startup"},
    "csa_loop":   {"pm_deg": "csa_phase_margin", "cm_pm_deg": "csa_cm_phase_margin"},
    "pga_loop":   {"pm_deg": "pga_phase_margin", "cm_pm_deg": "pga_cm_phase_margin"},
    "noise":      {"in_af_rthz": "noise"},
    "dnl":        {"dnl_lsb": "decc_dnl"},
}

# The level shifters have no row. Every delay from the logic to an analog
# block must stay below one 250 ns clock tick (architecture, section 3).
TICK_NS = 250.0
TICK_BOUND = {"ls_up_delay_ns", "ls_dn_delay_ns", "exc_delay_ns"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# ---------------------------------------------------------------- parsing

def figures(text, names):
    """Each named figure as one number from the 'name = value' lines that signoff reads.

    signoff sim shortens a long figure line on its own output, so the figures
    are read from the deck's and the post script's logs. A missing, garbled or
    disagreeing figure fails.
    """
    result = {}
    for name in names:
        pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$")
        found = {match[1] for match in map(pattern.match, text.splitlines()) if match}
        if not found:
            raise MeasureError(f"no figure {name}")
        if len(found) > 1:
            raise MeasureError(f"{name} printed with {len(found)} values: {', '.join(sorted(found))}")
        value = found.pop()
        if not re.fullmatch(NUMBER, value):
            raise MeasureError(f"{name} is not one number: {value!r}")
        result[name] = float(value)
    return result


def row_status(text, row, corner):
    """signoff's own verdict on a row, from 'row NAME, STATUS: ... at CORNER'."""
    pattern = re.compile(rf"^row {re.escape(row)}, ([^:]+):.* at {re.escape(corner)}\s*$")
    found = [pattern.match(line) for line in text.splitlines()]
    found = [match[1].strip() for match in found if match]
    if len(found) != 1:
        raise MeasureError(f"row {row} at {corner}: {len(found)} verdict lines, expected 1")
    return found[0]


def judge_tick(name, value):
    if name not in TICK_BOUND:
        return ""
    return "below one tick" if value < TICK_NS else "one tick or more"


# ---------------------------------------------------------------- runs

def run_bench(config, bench, corners, out):
    """One bench at each corner in turn, since a run empties the bench's folder."""
    results = {}
    for corner in corners:
        command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0"]
        print(" ".join(command), flush=True)
        done = subprocess.run(command, capture_output=True, text=True)
        text = done.stdout + done.stderr
        (out / f"{bench}.{corner}.txt").write_text(text)
        deck = Path("build/signoff") / f"{Path(config).stem}.sim.{bench}" / "spec" / bench / corner
        logs = ""
        for name in ("run.sp", "run.log", "post.log"):
            if (deck / name).is_file():
                shutil.copy(deck / name, out / f"{bench}.{corner}.{name}")
                if name.endswith(".log"):
                    logs += (deck / name).read_text(errors="replace")
        results[corner] = (done.returncode, text, logs)
    return bench, results


def collect(bench, corner, returncode, text, logs):
    """Table cells of one run, and the problems that make the target fail."""
    cells, problems = {}, []
    if returncode != 0:
        problems.append(f"{bench} at {corner}: signoff sim exited {returncode}")
    try:
        values = figures(logs, FIGURES[bench])
    except MeasureError as error:
        problems.append(f"{bench} at {corner}: {error}")
        return {name: ("missing", "") for name in FIGURES[bench]}, problems
    for name, value in values.items():
        if name in ROWS.get(bench, {}):
            try:
                status = row_status(text, ROWS[bench][name], corner)
            except MeasureError as error:
                problems.append(str(error))
                status = "no verdict"
            if not status.startswith("met"):
                problems.append(f"row {ROWS[bench][name]} at {corner}: {status}")
        else:
            status = judge_tick(name, value)
            if status and status != "below one tick":
                problems.append(f"{bench}.{name} at {corner}: {value:g} ns, {status}")
        cells[name] = (f"{value:g}", status)
    return cells, problems


def table(corners, cells):
    heads = ["figure", "limit"] + list(corners)
    lines = ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    for bench, names in FIGURES.items():
        for name in names:
            if (bench, name) not in cells:
                continue
            row_name = ROWS.get(bench, {}).get(name)
            limit = f"row {row_name}" if row_name else ("< 250 ns" if name in TICK_BOUND else "no row")
            entries = []
            for corner in corners:
                value, status = cells[bench, name].get(corner, ("not run", ""))
                entries.append(f"{value} ({status})" if status else value)
            lines.append(f"| {bench}.{name} | {limit} | " + " | ".join(entries) + " |")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- main

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m leycal.crossings")
    parser.add_argument("config", help="configuration that includes the crossing corners")
    parser.add_argument("--corners", default="tb/crossings.toml", help="file of the crossing corners")
    parser.add_argument("--bench", action="append", choices=list(FIGURES), help="default: every bench")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=2, help="benches run at once, one ngspice each")
    args = parser.parse_args(argv)

    with open(args.corners, "rb") as handle:
        corners = [corner["name"] for corner in tomllib.load(handle).get("corner", [])]
    if not corners:
        print(f"{args.corners}: no corners", file=sys.stderr)
        return 1
    benches = args.bench or list(FIGURES)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        runs = dict(pool.map(lambda bench: run_bench(args.config, bench, corners, out), benches))

    cells, problems = {}, []
    for bench in benches:
        for corner in corners:
            found, missed = collect(bench, corner, *runs[bench][corner])
            problems += missed
            for name, cell in found.items():
                cells.setdefault((bench, name), {})[corner] = cell

    text = table(corners, cells)
    (out / "table.md").write_text(text)
    print(text)
    for problem in problems:
        print(f"crossings: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())

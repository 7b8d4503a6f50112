# ---------------------------------------------------------------------------
# tap.py                       DECC tap settling after a code change
# ---------------------------------------------------------------------------
"""Reads tap.txt from $SIGNOFF_DIR and prints the tap bench's figures as 'name = value'."""

import os
import sys
from pathlib import Path

import numpy as np

from leycal import measure, runcost
from leycal.measure import MeasureError

TARGET = 513
NODE = "v(vref1)"              # the string node of code 513
STARTS = (1023, 0)             # codes the bench steps from
TICK = 250e-9
BUDGET_TICKS = 13              # code change at tick 2, PGA sample at tick 15
BAND_LSB = 1 / 8
MERGE = 20e-9                  # line changes closer than this are one code edge


# ---------------------------------------------------------------- code edges

def code_lines(table):
    return [measure.column(table, f"v(drv_d{bit})") for bit in range(10)]


def codes(lines, threshold):
    """Code at every time point, bit k from line k."""
    code = np.zeros(len(lines[0]), dtype=int)
    for bit, line in enumerate(lines):
        code |= (np.asarray(line) > threshold).astype(int) << bit
    return code


def crossing(time, values, index, threshold):
    """Time where values crosses threshold between points index - 1 and index."""
    before, after = values[index - 1] - threshold, values[index] - threshold
    if before == after:
        return float(time[index])
    share = before / (before - after)
    return float(time[index - 1] + share * (time[index] - time[index - 1]))


def code_edges(time, lines, threshold):
    """(time, old code, new code) of every code change, the time where the first line crosses."""
    time = np.asarray(time, float)
    code = codes(lines, threshold)
    changes = np.nonzero(np.diff(code))[0] + 1
    edges = []
    for index in changes:
        flipped = code[index] ^ code[index - 1]
        at = min(crossing(time, np.asarray(lines[bit], float), index, threshold)
                 for bit in range(len(lines)) if flipped >> bit & 1)
        if edges and at - edges[-1][0] < MERGE:
            edges[-1] = (edges[-1][0], edges[-1][1], int(code[index]))
        else:
            edges.append((at, int(code[index - 1]), int(code[index])))
    return [edge for edge in edges if edge[1] != edge[2]]


# ---------------------------------------------------------------- settling

def settling_time(time, values, final, edge, end, band):
    """Time from edge to the last moment |values - final| exceeds band, up to end.

    Gives None when the waveform is still outside the band at end.
    """
    if not band > 0:
        raise MeasureError(f"band {band:g} is not positive")
    time, values = np.asarray(time, float), np.asarray(values, float)
    if not time[0] <= edge < end <= time[-1]:
        raise MeasureError(f"window {edge:g} to {end:g} outside the waveform")
    inside = (time > edge) & (time < end)
    times = np.concatenate(([edge], time[inside], [end]))
    error = np.abs(np.interp(times, time, values) - final)
    if error[-1] > band:
        return None
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    share = (error[last] - band) / (error[last] - error[last + 1])
    return float(times[last] + share * (times[last + 1] - times[last]) - edge)


# ---------------------------------------------------------------- bench

def tap(folder):
    """Tap settling to 1/8 LSB after each change into code 513, worse case."""
    table = measure.read_table(folder / "tap.txt")
    time = table["time"]
    tap_v = measure.column(table, "v(tap)")
    node = measure.column(table, NODE)
    vexc = measure.column(table, "v(vexc)")
    dvdd = measure.column(table, "v(dvdd)")

    edges = code_edges(time, code_lines(table), dvdd[-1] / 2)
    budget = BUDGET_TICKS * TICK
    figures, times = {}, {}
    for index, (edge, old, new) in enumerate(edges):
        if new != TARGET:
            continue
        if old in times:
            raise MeasureError(f"two changes from {old} to {TARGET}")
        end = edges[index + 1][0] if index + 1 < len(edges) else float(time[-1])
        if end - edge < budget:
            raise MeasureError(f"the change from {old} is held {(end - edge) * 1e6:.2f} us, "
                               f"less than the {budget * 1e6:.2f} us budget")
        lsb = measure.sample(time, vexc, end) / 1024
        final = measure.sample(time, node, end)
        settled = settling_time(time, tap_v, final, edge, end, BAND_LSB * lsb)
        times[old] = settled
        figures[f"err_from{old}_lsb_at_tick15"] = abs(measure.sample(time, tap_v, edge + budget) - final) / lsb
        figures[f"err_from{old}_lsb_at_end"] = abs(measure.sample(time, tap_v, end) - final) / lsb
        if settled is not None:
            figures[f"t_from{old}_us"] = settled * 1e6

    missing = [code for code in STARTS if code not in times]
    if missing:
        raise MeasureError(f"no change into {TARGET} from {', '.join(map(str, missing))} "
                           f"(edges: {', '.join(f'{old}->{new}' for _, old, new in edges) or 'none'})")
    if all(value is not None for value in times.values()):
        figures = {"t_us": max(times.values()) * 1e6, **figures}

    marks = runcost.read_marks(folder / "run.log")
    total = runcost.window(marks, "start", "end")
    figures["iterations"] = total["iterations_per_us"] * total["span_us"]
    figures["points"] = total["points_per_us"] * total["span_us"]
    figures["cpu_s"] = total["cpu_s_per_us"] * total["span_us"]
    return figures, [old for old, value in times.items() if value is None]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m leycal.tap", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures, unsettled = tap(folder)
    except MeasureError as error:
        print(f"error: tap: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for old in unsettled:
        print(f"tap: the change from {old} to {TARGET} never settles to 1/8 LSB, so t_us is not printed",
              file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

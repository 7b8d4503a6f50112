#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_settle.py               CSA settling after the PH2 edge
# ---------------------------------------------------------------------------
"""Plots the CSA's differential output after the PH2 edge in both cases of
the settle bench, from its settle.txt, with the 0.1 % band and the read.

    python3 scripts/plot_settle.py build/signoff/leycal/spec/settle/tt \\
        --run "CI run at 1a2b3c4, tt" [--output doc/csa_settling.png]

Needs matplotlib, which is installed by hand on this machine: `make setup`
does not install it, and CI draws no plots.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt                                     # noqa: E402
import numpy as np                                                  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from leycal import measure, post                                    # noqa: E402
from leycal.measure import MeasureError                             # noqa: E402
import plotting                                                     # noqa: E402

LABELS = {"gain8": "gain 8, 10 fF", "gain1": "gain 1, 60 fF"}
BEFORE = 0.25e-6
ERROR_SPAN_PCT = 1.0


def cases(folder):
    """Time after the edge, fraction of the step, error in % and settling time of each case."""
    table = measure.read_table(Path(folder) / "settle.txt")
    time = table["time"]
    csa = post.differential(table, "v(xafe.csa_outp)", "v(xafe.csa_outn)")
    found = {}
    for name, (period, _) in post.SETTLE_CASES.items():
        _, edge, read, end = post.settle_times(period)
        if not time[0] <= edge - BEFORE or not end <= time[-1]:
            raise MeasureError(f"{name}: settle.txt spans {time[0] * 1e6:.2f} to {time[-1] * 1e6:.2f} us, "
                               f"not the window {(edge - BEFORE) * 1e6:.2f} to {end * 1e6:.2f} us")
        start, final = measure.step_levels(time, csa, edge, end, post.SETTLE_FINAL_WINDOW)
        settled = measure.settling_time(time, csa, edge, end, post.SETTLE_FINAL_WINDOW, post.SETTLE_TOLERANCE)
        if settled is None:
            raise MeasureError(f"{name}: the CSA output does not settle to 0.1 % in the hold")
        inside = (time >= edge - BEFORE) & (time <= end)
        step = final - start
        found[name] = {
            "after_us": (time[inside] - edge) * 1e6,
            "fraction": (csa[inside] - start) / step,
            "error_pct": (csa[inside] - final) / abs(step) * 100,
            "settled_us": settled * 1e6,
            "read_us": (read - edge) * 1e6,
            "step_v": step,
        }
    return found


def plot(found, run, output):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.6), dpi=100, sharex=True)
    for name, case in found.items():
        label = f"{LABELS.get(name, name)}, step {case['step_v']:.3f} V, settled at {case['settled_us']:.2f} us"
        line, = upper.plot(case["after_us"], case["fraction"], linewidth=0.9, label=label)
        lower.plot(case["after_us"], case["error_pct"], linewidth=0.9, color=line.get_color())
        lower.axvline(case["settled_us"], color=line.get_color(), linewidth=0.8, linestyle=":")

    # band and read
    tolerance = post.SETTLE_TOLERANCE * 100
    lower.axhspan(-tolerance, tolerance, color="tab:green", alpha=0.2, label="0.1 % band")
    read = next(iter(found.values()))["read_us"]
    for axis in (upper, lower):
        axis.axvline(read, color="black", linewidth=0.8)
        axis.grid(True, linewidth=0.3)
    upper.text(read, 0.05, " read, tick 29.9", fontsize=8)

    upper.set_ylabel("share of the step")
    upper.legend(fontsize=7, loc="lower right")
    lower.set_ylim(-ERROR_SPAN_PCT, ERROR_SPAN_PCT)
    lower.set_ylabel("error (% of step)")
    lower.set_xlabel("time after the PH2 edge, tick 17 (us)")
    lower.legend(fontsize=7, loc="upper right")
    upper.set_title(f"CSA differential output after PH2\n{run}", fontsize=9)
    plotting.save(figure, output)


def main():
    return plotting.folder_plot("plot_settle", __doc__, "the settle bench's run folder", "doc/csa_settling.png", cases,
                                plot)


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_residuals.py            trim search residual histogram
# ---------------------------------------------------------------------------
"""Plots the distribution of the search's residual in DECC steps, from the
model bench's model_residuals.txt, with the one-step limit marked.

    python3 scripts/plot_residuals.py build/signoff/leycal/spec/model/tt \\
        --run "CI run at 1a2b3c4, tt" [--output doc/search_residuals.png]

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

from leycal import measure                                          # noqa: E402
from leycal.measure import MeasureError                             # noqa: E402
import plotting                                                     # noqa: E402

COLUMNS = ("mismatch_ff", "code", "residual_steps")
SEARCHES = 10_000
LIMIT_STEPS = 1.0


def read(folder):
    path = Path(folder) / "model_residuals.txt"
    table = measure.read_table(path)
    if tuple(table) != COLUMNS:
        raise MeasureError(f"{path}: header {' '.join(table)}, expected {' '.join(COLUMNS)}")
    if table["code"].size != SEARCHES:
        raise MeasureError(f"{path}: {table['code'].size} searches, expected {SEARCHES}")
    return table


def plot(table, run, output):
    residual = table["residual_steps"]
    over = np.mean(np.abs(residual) > LIMIT_STEPS) * 100
    edge = max(1.5, np.ceil(np.max(np.abs(residual)) * 4) / 4)

    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    axis.hist(residual, bins=np.arange(-edge, edge + 1e-9, 0.05), color="tab:blue")
    for side in (-LIMIT_STEPS, LIMIT_STEPS):
        axis.axvline(side, color="tab:red", linewidth=1)
    axis.text(LIMIT_STEPS, axis.get_ylim()[1] * 0.95, "  limit, one step", color="tab:red",
              fontsize=8, va="top")
    axis.set_xlabel("residual after the search (DECC steps)")
    axis.set_ylabel("searches")
    axis.set_title(f"{residual.size:,} model searches, {over:.2f} % beyond one step\n{run}", fontsize=9)
    axis.grid(True, linewidth=0.3)
    plotting.save(figure, output)


def main():
    return plotting.folder_plot("plot_residuals", __doc__, "the model bench's run folder", "doc/search_residuals.png", read,
                                plot)


if __name__ == "__main__":
    sys.exit(main())

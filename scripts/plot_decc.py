#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_decc.py                 DECC transfer, DNL and INL plot
# ---------------------------------------------------------------------------
"""Plots Ceq(k) over the 1024 codes with its DNL and INL, from the model
bench's model_ceq.txt.

    python3 scripts/plot_decc.py build/signoff/leycal/spec/model/tt \\
        --run "CI run at 1a2b3c4, tt" [--output doc/decc_transfer.png]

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

CODES = 1024
COLUMNS = ("code", "ceq_ff", "dnl_lsb", "inl_lsb")


def read(folder):
    path = Path(folder) / "model_ceq.txt"
    table = measure.read_table(path)
    if tuple(table) != COLUMNS:
        raise MeasureError(f"{path}: header {' '.join(table)}, expected {' '.join(COLUMNS)}")
    if table["code"].size != CODES or not np.array_equal(table["code"], np.arange(CODES)):
        raise MeasureError(f"{path}: expected codes 0 to {CODES - 1} in order, one a row")
    if table["dnl_lsb"][0] != 0:
        raise MeasureError(f"{path}: the DNL of code 0 is not 0")
    return table


def plot(table, run, output):
    code = table["code"]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.4), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": [3, 2]})

    # transfer
    upper.plot(code, table["ceq_ff"], linewidth=1)
    upper.axhline(0, color="grey", linewidth=0.5)
    upper.axvline(512, color="grey", linewidth=0.5)
    upper.set_ylabel("Ceq (fF)")
    upper.grid(True, linewidth=0.3)

    # errors
    lower.plot(code, table["dnl_lsb"], linewidth=0.8,
               label=f"DNL, largest {np.max(np.abs(table['dnl_lsb'])):.3g} LSB")
    lower.plot(code, table["inl_lsb"], linewidth=0.8,
               label=f"INL, largest {np.max(np.abs(table['inl_lsb'])):.3g} LSB")
    lower.set_xlabel("code k")
    lower.set_ylabel("error (LSB)")
    lower.set_xlim(0, CODES - 1)
    lower.grid(True, linewidth=0.3)
    lower.legend(fontsize=8)

    upper.set_title(f"DECC transfer Ceq(k), model\n{run}", fontsize=9)
    plotting.save(figure, output)


def main():
    return plotting.folder_plot("plot_decc", __doc__, "the model bench's run folder", "doc/decc_transfer.png", read,
                                plot)


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_noise.py                output noise density plot for the datasheet
# ---------------------------------------------------------------------------
"""Plots the PGA output noise density of a noise bench run, with the CDS weight.

    python3 scripts/plot_noise.py build/signoff/leycal/spec/noise/tt doc/noise_cds.png \\
        --run "CI run at 1a2b3c4, tt"

Needs matplotlib, which is installed by hand on this machine: `make setup`
does not install it, and CI draws no plots.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt                                     # noqa: E402
import numpy as np                                                  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from leycal import measure                                          # noqa: E402
from leycal.measure import MeasureError                             # noqa: E402

T_CDS = 3.75e-6


def plot(folder, output, run):
    table = measure.read_table(Path(folder) / "noise_psd.txt")
    frequency = measure.column(table, "frequency")
    density = measure.column(table, "onoise_spectrum")
    weight = 4 * np.sin(np.pi * frequency * T_CDS) ** 2

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.loglog(frequency, density * 1e6, label="PGA output, transfer phase")
    axis.loglog(frequency, density * np.sqrt(weight) * 1e6, label="after CDS (3.75 us)")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("noise density (uV/rtHz)")
    axis.set_title(f"Output noise at gain code 31\n{run}", fontsize=9)
    axis.set_ylim(1e-3, 1e3)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="the noise bench's run folder")
    parser.add_argument("output", nargs="?", default="doc/noise_cds.png")
    parser.add_argument("--run", required=True, help='the run, for the title ("CI run at COMMIT, tt")')
    args = parser.parse_args()
    try:
        plot(args.folder, args.output, args.run)
    except MeasureError as error:
        sys.exit(f"plot_noise: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

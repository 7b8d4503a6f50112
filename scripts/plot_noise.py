#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_noise.py                output noise density plot for the datasheet
# ---------------------------------------------------------------------------
"""Plots the PGA output noise density of a noise bench run, with the CDS weight.

    python3 scripts/plot_noise.py build/signoff/leycal/spec/noise/tt doc/noise_psd.png
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from leycal import measure

T_CDS = 3.75e-6


def main(folder, output):
    table = measure.read_table(Path(folder) / "noise_psd.txt")
    frequency = table["frequency"]
    density = measure.column(table, "onoise_spectrum")
    weight = 4 * np.sin(np.pi * frequency * T_CDS) ** 2

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.loglog(frequency, density * 1e6, label="PGA output, transfer phase")
    axis.loglog(frequency, density * np.sqrt(weight) * 1e6, label="after CDS (3.75 us)")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("noise density (uV/rtHz)")
    axis.set_title(f"Output noise at gain code 31, {Path(folder).name}, schematic")
    axis.set_ylim(1e-3, 1e3)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))

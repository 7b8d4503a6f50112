#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_loops.py                CSA and PGA loop gain and phase plot
# ---------------------------------------------------------------------------
"""Plots the differential loop gain and phase of the CSA and PGA OTAs in
every case of the csa_loop and pga_loop benches.

    python3 scripts/plot_loops.py build/signoff/leycal/spec/csa_loop/tt \\
        build/signoff/leycal/spec/pga_loop/tt --run "CI run at 1a2b3c4, tt" \\
        [--output doc/loop_gain.png]

Each folder must hold the complex loop gain of every case, as written by
"wrdata csa_loop_{$pname}_{$load}.txt tdm" in tb/csa_loop.sp and
"wrdata pga_loop_ph{$phase}_g{$code}.txt t" in tb/pga_loop.sp, both with
wr_vecnames and wr_singlescale set.

Needs matplotlib, which is installed by hand on this machine: `make setup`
does not install it, and CI draws no plots.
"""

import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt                                     # noqa: E402
import numpy as np                                                  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from leycal.measure import MeasureError                             # noqa: E402

# bench: (file pattern, cases in plotting order)
BENCHES = {
    "CSA": ("csa_loop_*.txt", ["reset_x0s", "reset_x31s", "reset_x0v", "reset_x31v",
                               "transfer_x0s", "transfer_x31s", "transfer_x0v", "transfer_x31v"]),
    "PGA": ("pga_loop_*.txt", ["ph1_g0", "ph1_g31", "ph2_g0", "ph2_g31"]),
}


# The DC paths of the benches ring below 100 Hz, so the plots start above them.
REFERENCE = 10e3
LOWEST = 100


def read_complex(path):
    """Frequency and complex values of a wrdata file of one complex vector."""
    path = Path(path)
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data")
    header = lines[0]
    if len(header) != 3 or header[0] != "frequency" or header[1] != header[2]:
        raise MeasureError(f"{path}: header {' '.join(header)}, expected frequency and one complex vector")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        try:
            if len(words) != 3:
                raise ValueError
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not three numbers: {' '.join(words)}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def margin(frequency, loop):
    """Phase margin and unity-gain frequency at the last fall of |T| through one.

    The phase is counted from the multiple of 180 deg nearest its value at
    10 kHz, where T is large and real, because the benches' 1 GH DC paths
    resonate below 100 Hz and can start the unwrapped phase a turn away.
    """
    magnitude = np.abs(loop)
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if falls.size == 0 or not frequency[0] < REFERENCE < frequency[-1]:
        raise MeasureError("the loop gain never falls through one inside the sweep")
    index = falls[-1]
    log_f = np.log10(frequency[index:index + 2])
    crossing = 10 ** np.interp(0.0, -np.log10(magnitude[index:index + 2]), log_f)
    phase = phase_deg(frequency, loop)
    return 180 + float(np.interp(np.log10(crossing), np.log10(frequency), phase)), float(crossing)


def phase_deg(frequency, loop):
    """Unwrapped phase in degrees, 0 or -180 in the flat band."""
    phase = np.degrees(np.unwrap(np.angle(loop)))
    return phase - 360 * math.floor(np.interp(math.log10(REFERENCE), np.log10(frequency), phase) / 360 + 0.5)


def read(folder, bench):
    pattern, cases = BENCHES[bench]
    folder = Path(folder)
    found = {path.stem.split("_loop_", 1)[1]: path for path in folder.glob(pattern)}
    if not found:
        raise MeasureError(f"{folder}: no {pattern}; the {bench} loop bench writes its loop gain "
                           "only with a wrdata line in its deck")
    missing = [case for case in cases if case not in found]
    if missing:
        raise MeasureError(f"{folder}: no loop gain for {', '.join(missing)}")
    loops = {}
    for case in cases:
        frequency, loop = read_complex(found[case])
        loops[case] = (frequency, loop, *margin(frequency, loop))
    return loops


def plot(benches, run, output):
    figure, axes = plt.subplots(2, 2, figsize=(8, 5), dpi=100, sharex="col")
    for column, (bench, loops) in enumerate(benches.items()):
        gain, phase = axes[0, column], axes[1, column]
        for case, (frequency, loop, degrees, crossing) in loops.items():
            line, = gain.semilogx(frequency, 20 * np.log10(np.abs(loop)), linewidth=0.8,
                                  label=f"{case.replace('_', ' ')}: {degrees:.1f} deg at {crossing / 1e6:.2f} MHz")
            phase.semilogx(frequency, phase_deg(frequency, loop), linewidth=0.8, color=line.get_color())
        gain.axhline(0, color="grey", linewidth=0.5)
        phase.axhline(-180, color="grey", linewidth=0.5)
        gain.set_title(f"{bench} loop, worst margin {min(loop[2] for loop in loops.values()):.1f} deg",
                       fontsize=9)
        gain.set_ylabel("loop gain (dB)")
        phase.set_ylabel("phase (deg)")
        phase.set_xlabel("frequency (Hz)")
        phase.set_ylim(-270, 45)
        phase.set_xlim(LOWEST, None)
        gain.legend(fontsize=6, loc="upper right")
        for axis in (gain, phase):
            axis.grid(True, which="both", linewidth=0.3)
    figure.suptitle(f"Differential loop gain, {run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("csa_folder", help="the csa_loop bench's run folder")
    parser.add_argument("pga_folder", help="the pga_loop bench's run folder")
    parser.add_argument("--run", required=True, help='the run, for the title ("CI run at COMMIT, tt")')
    parser.add_argument("--output", default="doc/loop_gain.png")
    args = parser.parse_args()
    try:
        benches = {"CSA": read(args.csa_folder, "CSA"), "PGA": read(args.pga_folder, "PGA")}
    except (MeasureError, OSError) as error:
        sys.exit(f"plot_loops: {error}")
    plot(benches, args.run, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())

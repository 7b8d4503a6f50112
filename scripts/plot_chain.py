#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_chain.py                PGA output through the power-up search
# ---------------------------------------------------------------------------
"""Plots the PGA's differential output through a whole power-up search, from
the chain bench's chain.txt, with the DECC code of every period above it.

    python3 scripts/plot_chain.py build/signoff/leycal/spec/chain/tt \\
        --run "CI run at 1a2b3c4, tt" [--output doc/chain_search.png]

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

LAST_PERIOD = max(post.CHAIN_READS.values())


def read(folder):
    """Time, PGA output, search flag and the code read at tick 29.9 of every period."""
    table = measure.read_table(Path(folder) / "chain.txt")
    time = table["time"]
    dvdd = measure.column(table, "v(dvdd)")[-1]
    if not dvdd > 0:
        raise MeasureError("chain.txt: DVDD is not up at the end")
    if time[-1] < post.period_time(LAST_PERIOD, post.READ_TICK):
        raise MeasureError(f"chain.txt ends at {time[-1] * 1e6:.1f} us, before the read of period {LAST_PERIOD}")
    output = post.differential(table, "v(xafe.pga_outp)", "v(xafe.pga_outn)")
    searching = measure.column(table, "v(lg_srch)") > dvdd / 2
    periods = range(LAST_PERIOD + 1)
    codes = [post.code_from_bits(table, post.period_time(period, post.READ_TICK), dvdd / 2) for period in periods]
    return time, output, searching, list(periods), codes


def plot(time, output, searching, periods, codes, run, output_path):
    start = post.period_time(0, 0)
    after = (time >= start - post.PERIOD / 4)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 4.6), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": [2, 3]})

    # code per period
    reads = [(post.period_time(period, post.READ_TICK) - start) * 1e6 for period in periods]
    upper.step([(post.period_time(period, 2) - start) * 1e6 for period in periods] + [reads[-1] + 0.5],
               codes + [codes[-1]], where="post", linewidth=1)
    for period, code in zip(periods, codes):
        if period == 0 or code != codes[period - 1]:
            upper.text(reads[period], code, str(code), fontsize=6, ha="right", va="bottom")
    upper.set_ylabel("DECC code")
    upper.set_ylim(0, 1023)
    upper.grid(True, linewidth=0.3)

    # PGA output and the reads
    lower.plot((time[after] - start) * 1e6, output[after], linewidth=0.6)
    lower.plot(reads, np.interp(np.array(reads) * 1e-6 + start, time, output), "o", markersize=3,
               label="read at tick 29.9")
    done = np.nonzero(~searching & (time > start))[0]
    if done.size:
        for axis in (upper, lower):
            axis.axvline((time[done[0]] - start) * 1e6, color="tab:red", linewidth=0.8)
        upper.text((time[done[0]] - start) * 1e6, 80, " done", color="tab:red", fontsize=8)
    lower.set_ylabel("PGA output, differential (V)")
    lower.set_xlabel("time after the first period of the search (us)")
    lower.grid(True, linewidth=0.3)
    lower.legend(fontsize=7, loc="lower right")
    upper.set_title(f"Power-up search at gain code 31, then reads at gain codes 31 and 0\n{run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output_path)
    plt.close(figure)


def main():
    return plotting.folder_plot("plot_chain", __doc__, "the chain bench's run folder", "doc/chain_search.png", read,
                                lambda found, run, output: plot(*found, run, output))


if __name__ == "__main__":
    sys.exit(main())

# ---------------------------------------------------------------------------
# plotting.py                  command line shared by the run-folder plots
# ---------------------------------------------------------------------------
"""The command line of a plot drawn from one bench's run folder:

    python3 scripts/plot_X.py FOLDER --run "CI run at COMMIT, tt" [--output doc/X.png]

read(folder) takes what the plot needs and raises MeasureError where it is
missing or garbled; plot(found, run, output) draws it and writes the PNG.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from leycal.measure import MeasureError                             # noqa: E402


def folder_plot(name, doc, folder_help, default_output, read, plot):
    """Parses the command line, reads the folder and draws the plot; a failed read exits non-zero."""
    parser = argparse.ArgumentParser(description=doc.splitlines()[0])
    parser.add_argument("folder", help=folder_help)
    parser.add_argument("--run", required=True, help='the run, for the title ("CI run at COMMIT, tt")')
    parser.add_argument("--output", default=default_output)
    args = parser.parse_args()
    try:
        found = read(args.folder)
    except MeasureError as error:
        sys.exit(f"{name}: {error}")
    plot(found, args.run, args.output)
    return 0


def save(figure, output):
    """Lays the figure out, writes it and frees it."""
    figure.tight_layout()
    figure.savefig(output)
    import matplotlib.pyplot as plt
    plt.close(figure)

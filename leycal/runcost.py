# ---------------------------------------------------------------------------
# runcost.py                   simulation cost counts from an ngspice log
# ---------------------------------------------------------------------------
"""Time points, Newton iterations and CPU seconds of a transient between marks.

A deck marks a stop with a line 'count NAME at SECONDS' and then prints
ngspice's 'rusage time traniter tranpoints'. The counts are cumulative from
the start of the transient, which is the mark 'start'. Each window between
two marks gives its counts per simulated microsecond.
"""

import re
from pathlib import Path

from leycal.measure import MeasureError

MARK = re.compile(r"^count (\w+) at (\S+)\s*$")
FIELDS = {
    "cpu_s": re.compile(r"^Total analysis time \(seconds\) = (\S+)"),
    "iterations": re.compile(r"^Transient iterations = (\d+)"),
    "points": re.compile(r"^Transient timepoints = (\d+)"),
}


def read_marks(path):
    """Cumulative counts at every mark, in the order of the log."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    marks, current = [{"name": "start", "at": 0.0, "cpu_s": 0.0, "iterations": 0.0, "points": 0.0}], None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        line = line.strip()
        match = MARK.match(line)
        if match:
            try:
                at = float(match[2])
            except ValueError:
                raise MeasureError(f"{path}:{number}: mark time is not a number: {match[2]}") from None
            current = {"name": match[1], "at": at}
            marks.append(current)
            continue
        for field, pattern in FIELDS.items():
            found = pattern.match(line)
            if found and current is not None and field not in current:
                current[field] = float(found[1])
    for mark in marks:
        missing = [field for field in FIELDS if field not in mark]
        if missing:
            raise MeasureError(f"{path}: mark {mark['name']} has no {', '.join(missing)}")
    if len(marks) < 2:
        raise MeasureError(f"{path}: no count marks")
    return marks


OP_FIELDS = {
    "op_cpu_s": re.compile(r"^Total analysis time \(seconds\) = (\S+)"),
    "op_iterations": re.compile(r"^Total iterations = (\d+)"),
}
OP_FALLBACK = re.compile(r"Transient op started|Transient op finished")


def read_op(path):
    """CPU seconds and Newton iterations of an operating point, from 'rusage time totiter'.

    An operating point that ngspice found only by its transient fallback is
    not a DC solution, and fails.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if OP_FALLBACK.search(text):
        raise MeasureError(f"{path}: the operating point came from ngspice's transient fallback")
    counts = {}
    for line in text.splitlines():
        for field, pattern in OP_FIELDS.items():
            found = pattern.match(line.strip())
            if found and field not in counts:
                counts[field] = float(found[1])
    missing = [field for field in OP_FIELDS if field not in counts]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)} (the deck prints 'rusage time totiter')")
    return counts


def window(marks, first, last):
    """Counts between two named marks, per simulated microsecond."""
    names = [mark["name"] for mark in marks]
    for name in (first, last):
        if name not in names:
            raise MeasureError(f"no count mark {name!r} (have {', '.join(names)})")
    start, stop = marks[names.index(first)], marks[names.index(last)]
    span_us = (stop["at"] - start["at"]) * 1e6
    if span_us <= 0:
        raise MeasureError(f"marks {first} and {last} are not in time order")
    counts = {field: stop[field] - start[field] for field in FIELDS}
    if any(value < 0 for value in counts.values()):
        raise MeasureError(f"counts fall between marks {first} and {last}")
    return {
        "span_us": span_us,
        "points_per_us": counts["points"] / span_us,
        "iterations_per_us": counts["iterations"] / span_us,
        "cpu_s_per_us": counts["cpu_s"] / span_us,
    }

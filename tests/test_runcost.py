# ---------------------------------------------------------------------------
# test_runcost.py              cost counts from a marked ngspice log
# ---------------------------------------------------------------------------

import pytest

from leycal import runcost
from leycal.measure import MeasureError


def marked_log(path, marks):
    lines = ["Circuit: * chain", "Override trtol to 7 for xspice 'A' devices"]
    for name, at, cpu, iterations, points in marks:
        lines += [f"count {name} at {at:g}",
                  f"Total analysis time (seconds) = {cpu:g}",
                  f"Transient iterations = {iterations}",
                  f"Transient timepoints = {points}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_windows_from_start_and_between_marks(tmp_path):
    log = marked_log(tmp_path / "run.log", [("ramp", 12e-6, 60, 2400, 1200),
                                            ("hold", 20e-6, 68, 2800, 1400),
                                            ("period", 28e-6, 148, 5000, 2000)])
    marks = runcost.read_marks(log)
    ramp = runcost.window(marks, "start", "ramp")
    assert ramp["points_per_us"] == pytest.approx(100)
    assert ramp["iterations_per_us"] == pytest.approx(200)
    assert ramp["cpu_s_per_us"] == pytest.approx(5)
    period = runcost.window(marks, "hold", "period")
    assert period["span_us"] == pytest.approx(8)
    assert period["iterations_per_us"] == pytest.approx(275)
    assert period["points_per_us"] == pytest.approx(75)


def test_reversed_window_fails(tmp_path):
    marks = runcost.read_marks(marked_log(tmp_path / "run.log", [("ramp", 12e-6, 60, 2400, 1200),
                                                                 ("hold", 20e-6, 68, 2800, 1400)]))
    with pytest.raises(MeasureError):
        runcost.window(marks, "hold", "ramp")


def test_unknown_mark_fails(tmp_path):
    marks = runcost.read_marks(marked_log(tmp_path / "run.log", [("ramp", 12e-6, 60, 2400, 1200)]))
    with pytest.raises(MeasureError):
        runcost.window(marks, "start", "period")


def test_mark_without_counts_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("count ramp at 1.2e-05\nTotal analysis time (seconds) = 60\nTransient iterations = 2400\n")
    with pytest.raises(MeasureError):
        runcost.read_marks(log)


def test_log_without_marks_or_file_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: * chain\n")
    with pytest.raises(MeasureError):
        runcost.read_marks(log)
    with pytest.raises(MeasureError):
        runcost.read_marks(tmp_path / "missing.log")

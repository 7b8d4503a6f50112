# ---------------------------------------------------------------------------
# test_trim.py                 stimulus of the trim check deck
# ---------------------------------------------------------------------------

import re

import pytest

from leycal import trim
from leycal.post import period_time


def pwl_points(text):
    body = re.search(r"pwl\((.*)\)", text)[1].split()
    return [(float(body[index].rstrip("u")) * (1e-6 if body[index].endswith("u") else 1), float(body[index + 1]))
            for index in range(0, len(body), 2)]


def level_at(points, time):
    value = points[0][1]
    for at, level in points:
        if at <= time:
            value = level
    return value


def test_levels_hold_each_period_from_tick_2():
    points = pwl_points(trim.levels(1.2, [0, 1, 1, 0]))
    assert level_at(points, period_time(0, 20)) == 0
    assert level_at(points, period_time(1, 1.5)) == 0
    assert level_at(points, period_time(1, 3)) == pytest.approx(1.2)
    assert level_at(points, period_time(3, 3)) == 0


def test_pulse_matches_the_phase_table():
    words = re.search(r"pulse\((.*)\)", trim.pulse(1.2, 17, 32))[1].split()
    delay, width, period = float(words[2]), float(words[5]), float(words[6])
    assert delay == pytest.approx(period_time(0, 17))
    assert width == pytest.approx(15 * 0.25e-6 - 2e-9)
    assert period == pytest.approx(8e-6)


def test_check_deck_schedules_both_gains(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck, schedule = trim.check_deck(20.0, 592, 1.2, tmp_path)
    assert schedule == [(592, 31), (593, 31), (592, 0), (593, 0)]
    assert ".param cmis = 20f" in deck
    # bit 0 of the code sources: 592 is even, 593 odd
    bit0 = pwl_points(re.search(r"^Vd0 .*$", deck, re.M)[0])
    first = trim.WARMUP_PERIODS
    assert level_at(bit0, period_time(first, 20)) == 0
    assert level_at(bit0, period_time(first + 1, 20)) == pytest.approx(1.2)


def test_mismatch_list_defaults_and_signs():
    assert trim.mismatches_ff("20") == (20.0,)
    assert trim.mismatches_ff("20,-20") == (20.0, -20.0)
    assert trim.mismatches_ff("-20") == (-20.0,)


@pytest.mark.parametrize("text", ["", "20,x", "0", "20,,-20"])
def test_mismatch_list_rejects_garbage(text):
    with pytest.raises(trim.MeasureError):
        trim.mismatches_ff(text)

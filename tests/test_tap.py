# ---------------------------------------------------------------------------
# test_tap.py                  tap bench measurement on known waveforms
# ---------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np
import pytest

from leycal import tap
from leycal.measure import MeasureError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"

VEXC = 2.5
LSB = VEXC / 1024
BAND = LSB / 8
DVDD = 1.2
NODE = 513 * LSB

# code edges as the deck sets them: 1023 -> 513, 513 -> 0, 0 -> 513
EDGES = (0.500e-6, 5.000e-6, 6.000e-6)
END = 10.5e-6


def decay(time, edge, start, final, tau):
    return np.where(time < edge, start, final + (start - final) * np.exp(-np.clip(time - edge, 0, None) / tau))


def settle_us(step, tau):
    return tau * math.log(abs(step) / BAND) * 1e6


# ---------------------------------------------------------------- settling

@pytest.mark.parametrize("start", [0.0, VEXC])
@pytest.mark.parametrize("tau", [0.2e-6, 0.35e-6])
def test_exponential_gives_its_time(start, tau):
    time = np.linspace(0, 5e-6, 5001)
    values = decay(time, 1e-6, start, NODE, tau)
    result = tap.settling_time(time, values, NODE, 1e-6, 5e-6, BAND)
    assert result * 1e6 == pytest.approx(settle_us(NODE - start, tau), rel=1e-3)


def test_band_sets_the_time():
    time = np.linspace(0, 5e-6, 5001)
    values = decay(time, 1e-6, 0.0, NODE, 0.2e-6)
    wide = tap.settling_time(time, values, NODE, 1e-6, 5e-6, 2 * BAND)
    assert wide * 1e6 == pytest.approx(settle_us(NODE, 0.2e-6) - 0.2 * math.log(2), rel=1e-3)


def test_late_excursion_is_the_last_crossing():
    time = np.linspace(0, 5e-6, 5001)
    values = decay(time, 1e-6, 0.0, NODE, 0.1e-6)
    values[(time > 3.5e-6) & (time < 3.7e-6)] += 2 * BAND
    assert tap.settling_time(time, values, NODE, 1e-6, 5e-6, BAND) == pytest.approx(2.7e-6, abs=2e-9)


def test_never_settling_gives_none():
    time = np.linspace(0, 5e-6, 5001)
    slow = decay(time, 1e-6, 0.0, NODE, 2e-6)
    assert tap.settling_time(time, slow, NODE, 1e-6, 5e-6, BAND) is None
    offset = decay(time, 1e-6, 0.0, NODE + 1.5 * BAND, 0.1e-6)
    assert tap.settling_time(time, offset, NODE, 1e-6, 5e-6, BAND) is None


def test_no_step_settles_at_once():
    time = np.linspace(0, 5e-6, 5001)
    assert tap.settling_time(time, np.full(time.size, NODE), NODE, 1e-6, 5e-6, BAND) == 0.0


def test_settling_rejects_bad_input():
    time = np.linspace(0, 5e-6, 5001)
    values = decay(time, 1e-6, 0.0, NODE, 0.2e-6)
    with pytest.raises(MeasureError):
        tap.settling_time(time, values, NODE, 1e-6, 6e-6, BAND)
    with pytest.raises(MeasureError):
        tap.settling_time(time, values, NODE, 1e-6, 5e-6, 0.0)


# ---------------------------------------------------------------- code edges

def line(time, levels, edges):
    """A code line at levels[0] that takes levels[k] from edges[k - 1], with 2 ns edges."""
    points_t, points_v = [0.0], [levels[0]]
    for at, before, after in zip(edges, levels, levels[1:]):
        points_t += [at, at + 2e-9]
        points_v += [before, after]
    return np.interp(time, points_t, points_v)


def code_lines(time, codes, edges):
    return [line(time, [DVDD * (code >> bit & 1) for code in codes], edges) for bit in range(10)]


def test_code_edges_find_codes_and_times():
    time = np.round(np.arange(0, END + 1e-12, 1e-9), 12)
    edges = tap.code_edges(time, code_lines(time, (1023, 513, 0, 513), EDGES), DVDD / 2)
    assert [(old, new) for _, old, new in edges] == [(1023, 513), (513, 0), (0, 513)]
    assert [at for at, _, _ in edges] == pytest.approx([at + 1e-9 for at in EDGES], abs=1e-12)


def test_staggered_lines_make_one_edge():
    time = np.round(np.arange(0, 3e-6, 1e-9), 12)
    lines = code_lines(time, (0, 513), (1e-6,))
    lines[9] = line(time, [0, DVDD], (1.005e-6,))
    edges = tap.code_edges(time, lines, DVDD / 2)
    assert [(old, new) for _, old, new in edges] == [(0, 513)]
    assert edges[0][0] == pytest.approx(1.001e-6, abs=1e-12)


# ---------------------------------------------------------------- bench

def write_tap(path, tau_high, tau_low, node_shift=0.0, codes=(1023, 513, 0, 513), edges=EDGES, end=END):
    """A tap.txt with exponential settling from 1023 (tau_high) and from 0 (tau_low)."""
    time = np.round(np.arange(0, end + 1e-12, 1e-9), 12)
    middles = [at + 1e-9 for at in edges]
    level = np.full(time.size, VEXC - LSB)
    values = {1023: VEXC - LSB, 513: NODE, 0: 0.0}
    taus = {1023: tau_high, 0: tau_low}
    for at, old, new in zip(middles, codes, codes[1:]):
        tau = taus.get(old, 20e-9) if new == 513 else 20e-9
        later = time >= at
        level[later] = decay(time[later], at, level[later][0], values.get(new, new * LSB), tau)
    columns = {
        "time": time,
        "v(tap)": level,
        "v(vref1)": np.full(time.size, NODE + node_shift),
        "v(vexc)": np.full(time.size, VEXC),
        "v(dvdd)": np.full(time.size, DVDD),
    }
    for bit, values_of_bit in reversed(list(enumerate(code_lines(time, codes, edges)))):
        columns[f"v(drv_d{bit})"] = values_of_bit
    lines = [" ".join(columns)] + [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns.values())]
    (path / "tap.txt").write_text("\n".join(lines) + "\n")
    (path / "run.log").write_text("count end at 1.05e-05\nTotal analysis time (seconds) = 95.5\n"
                                  "Transient iterations = 3200\nTransient timepoints = 1400\n")


@pytest.mark.parametrize("slow", [1023, 0])
def test_tap_takes_the_slower_change(tmp_path, slow):
    taus = {1023: 0.2e-6, 0: 0.2e-6}
    taus[slow] = 0.3e-6
    write_tap(tmp_path, taus[1023], taus[0])
    figures, unsettled = tap.tap(tmp_path)
    fast = 0 if slow == 1023 else 1023
    steps = {1023: VEXC - LSB - NODE, 0: NODE}
    assert unsettled == []
    assert figures["t_us"] == pytest.approx(settle_us(steps[slow], 0.3e-6), rel=2e-3)
    assert figures[f"t_from{slow}_us"] == figures["t_us"]
    assert figures[f"t_from{fast}_us"] == pytest.approx(settle_us(steps[fast], 0.2e-6), rel=2e-3)
    assert figures[f"err_from{slow}_lsb_at_tick15"] == pytest.approx(
        abs(steps[slow]) / LSB * math.exp(-3.25 / 0.3), rel=1e-3)
    assert figures["iterations"] == 3200
    assert figures["cpu_s"] == pytest.approx(95.5)


def test_tap_final_value_is_the_string_node(tmp_path):
    write_tap(tmp_path, 0.2e-6, 0.2e-6, node_shift=2 * BAND)
    figures, unsettled = tap.tap(tmp_path)
    assert "t_us" not in figures
    assert sorted(unsettled) == [0, 1023]
    assert figures["err_from0_lsb_at_end"] == pytest.approx(0.25, rel=1e-3)


def test_tap_never_settling_prints_no_time(tmp_path, capsys, monkeypatch):
    write_tap(tmp_path, 0.2e-6, 1.5e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tap.main([]) == 0
    out = capsys.readouterr()
    assert not re.search(r"^t_us = ", out.out, re.M)
    assert re.search(r"^t_from1023_us = ", out.out, re.M)
    assert "never settles" in out.err


def test_tap_prints_its_figures(tmp_path, capsys, monkeypatch):
    write_tap(tmp_path, 0.2e-6, 0.25e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tap.main([]) == 0
    value = re.search(r"^t_us = (\S+)$", capsys.readouterr().out, re.M)
    assert float(value[1]) == pytest.approx(settle_us(NODE, 0.25e-6), rel=2e-3)


def test_tap_missing_change_fails(tmp_path):
    write_tap(tmp_path, 0.2e-6, 0.2e-6, codes=(1023, 513, 0, 511))
    with pytest.raises(MeasureError, match="from 0"):
        tap.tap(tmp_path)


def test_tap_short_hold_fails(tmp_path):
    write_tap(tmp_path, 0.2e-6, 0.2e-6, edges=(0.5e-6, 3.0e-6, 4.0e-6), end=8.5e-6)
    with pytest.raises(MeasureError, match="budget"):
        tap.tap(tmp_path)


def test_tap_missing_or_garbled_input_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasureError):
        tap.tap(tmp_path)
    (tmp_path / "tap.txt").write_text((CASES / "tap_garbled.txt").read_text())
    with pytest.raises(MeasureError):
        tap.tap(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tap.main([]) == 1


def test_tap_missing_column_or_log_fails(tmp_path):
    write_tap(tmp_path, 0.2e-6, 0.2e-6)
    (tmp_path / "run.log").unlink()
    with pytest.raises(MeasureError):
        tap.tap(tmp_path)
    write_tap(tmp_path, 0.2e-6, 0.2e-6)
    path = tmp_path / "tap.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:2] + line.split()[3:]) for line in lines) + "\n")
    with pytest.raises(MeasureError, match="vref1"):
        tap.tap(tmp_path)


# ---------------------------------------------------------------- deck

def pwl_points(deck, name):
    match = re.search(rf"^{name}\s+\S+\s+0\s+pwl\((.*?)\)", deck, re.M | re.I)
    assert match, name
    words = match[1].split()
    times = [float(word[:-1]) * 1e-6 if word.endswith("u") else float(word) for word in words[0::2]]
    levels = [1.0 if word == "{dvdd}" else float(word) for word in words[1::2]]
    return np.array(times), np.array(levels)


def test_deck_steps_into_513_from_both_ends():
    deck = (ROOT / "tb" / "tap.sp").read_text()
    time = np.round(np.arange(0, END + 1e-12, 1e-9), 12)
    lines = [np.interp(time, *pwl_points(deck, f"Vd{bit}")) * DVDD for bit in range(10)]
    edges = tap.code_edges(time, lines, DVDD / 2)
    assert [(old, new) for _, old, new in edges] == [(1023, 513), (513, 0), (0, 513)]
    tran = re.search(r"^tran\s+\S+\s+(\S+)u", deck, re.M)
    stops = [at for at, _, _ in edges[1:]] + [float(tran[1]) * 1e-6]
    for (at, _, new), stop in zip(edges, stops):
        if new == 513:
            assert stop - at >= tap.BUDGET_TICKS * tap.TICK

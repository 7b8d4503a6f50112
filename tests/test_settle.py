# ---------------------------------------------------------------------------
# test_settle.py               settle bench measurement on known waveforms
# ---------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np
import pytest

from leycal import measure, post
from leycal.measure import MeasureError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
LN_1000 = math.log(1000)


def one_pole(time, edge, tau, step):
    return np.where(time < edge, 0.0, step * (1 - np.exp(-np.clip(time - edge, 0, None) / tau)))


# ---------------------------------------------------------------- measure

@pytest.mark.parametrize("direction", [1.0, -1.0])
@pytest.mark.parametrize("tau", [0.4e-6, 0.8e-6])
def test_one_pole_settling_time(direction, tau):
    edge, end = 1e-6, 12e-6
    time = np.linspace(0, end, 12001)
    values = 0.3 + one_pole(time, edge, tau, direction * 0.6)
    result = measure.settling_time(time, values, edge, end, 0.5e-6)
    assert result == pytest.approx(tau * LN_1000, rel=2e-3)


def test_tolerance_sets_the_band():
    time = np.linspace(0, 12e-6, 12001)
    values = one_pole(time, 1e-6, 0.5e-6, 1.0)
    assert measure.settling_time(time, values, 1e-6, 12e-6, 0.5e-6, 1e-2) == pytest.approx(0.5e-6 * math.log(100), rel=2e-3)


def test_late_excursion_is_the_last_crossing():
    edge, end = 1e-6, 12e-6
    time = np.linspace(0, end, 12001)
    values = one_pole(time, edge, 0.3e-6, 1.0)
    bump = (time > 7e-6) & (time < 7.2e-6)
    values[bump] += 0.005
    result = measure.settling_time(time, values, edge, end, 0.5e-6)
    assert result == pytest.approx(6.2e-6, abs=2e-9)


def test_never_settling_gives_none():
    edge, end = 1e-6, 12e-6
    time = np.linspace(0, end, 12001)
    ramp = one_pole(time, edge, 0.3e-6, 1.0) + 0.01 * np.clip(time - edge, 0, None) / 1e-6
    assert measure.settling_time(time, ramp, edge, end, 0.5e-6) is None
    ringing = one_pole(time, edge, 0.3e-6, 1.0) + 0.01 * np.sin(2 * math.pi * 2e6 * time) * (time > edge)
    assert measure.settling_time(time, ringing, edge, end, 0.5e-6) is None


def test_excursion_inside_the_final_window_gives_none():
    edge, end = 1e-6, 12e-6
    time = np.linspace(0, end, 12001)
    values = one_pole(time, edge, 0.3e-6, 1.0)
    values[(time > 11.7e-6) & (time < 11.8e-6)] += 0.01
    assert measure.settling_time(time, values, edge, end, 0.5e-6) is None


def test_final_value_is_the_window_mean():
    time = np.sort(np.concatenate((np.linspace(0, 12e-6, 1201), [11.637e-6, 11.912e-6])))
    values = time * 1e6
    start, final = measure.step_levels(time, values, 1e-6, 12e-6, 0.5e-6)
    assert start == pytest.approx(1.0)
    assert final == pytest.approx(11.75, rel=1e-9)


def test_settling_time_rejects_bad_input():
    time = np.linspace(0, 12e-6, 1201)
    with pytest.raises(MeasureError):
        measure.settling_time(time, np.ones(time.size), 1e-6, 12e-6, 0.5e-6)
    with pytest.raises(MeasureError):
        measure.settling_time(time, one_pole(time, 1e-6, 0.3e-6, 1.0), 1e-6, 13e-6, 0.5e-6)
    with pytest.raises(MeasureError):
        measure.settling_time(time, one_pole(time, 1e-6, 0.3e-6, 1.0), 1e-6, 12e-6, 0.5e-6, 1.0)
    values = one_pole(time, 1e-6, 0.3e-6, 1.0)
    values[600] = math.nan
    with pytest.raises(MeasureError):
        measure.settling_time(time, values, 1e-6, 12e-6, 0.5e-6)


# ---------------------------------------------------------------- post

def write_settle(path, taus, steps=(0.2, 1.2), pga_gains=None, avdd=3.3, hold=post.SETTLE_HOLD, extra=None,
                 open_loop=False):
    """A settle.txt with a one-pole CSA step in each measured period and a PGA that follows it."""
    time = np.round(np.arange(36e-6, 76e-6 + 1e-9, 10e-9), 12)
    csa = np.zeros(time.size)
    pga = np.zeros(time.size)
    ph2 = np.zeros(time.size)
    for index, (name, (period, code)) in enumerate(post.SETTLE_CASES.items()):
        _, edge, _, end = post.settle_times(period)
        end = end - post.SETTLE_HOLD + hold
        span = (time >= edge) & (time <= end)
        level = one_pole(time, edge, taus[name], steps[index])
        if extra is not None and name in extra:
            level = level + extra[name](time)
        csa[span] = level[span]
        gain = (1 + 7 * code / 31) if pga_gains is None else pga_gains[name]
        pga[span] = gain * level[span]
        ph2[(time >= edge + 2e-9) & (time <= end)] = 1.2
    pga_sides = [np.clip(1.65 + sign * pga / 2, 0.05, avdd - 0.05) for sign in (1, -1)]
    if open_loop:
        for period, _ in post.SETTLE_CASES.values():
            _, edge, _, _ = post.settle_times(period)
            gap = (time > edge - 0.2e-6) & (time < edge + 20e-9)
            pga_sides[0][gap], pga_sides[1][gap] = avdd - 0.05, 0.05
    columns = {
        "time": time,
        "v(xafe.csa_outp)": 1.65 + csa / 2,
        "v(xafe.csa_outn)": 1.65 - csa / 2,
        "v(xafe.pga_outp)": pga_sides[0],
        "v(xafe.pga_outn)": pga_sides[1],
        "v(avdd)": np.full(time.size, avdd),
        "v(dvdd)": np.full(time.size, 1.2),
        "v(lg_ph2)": ph2,
    }
    lines = [" ".join(columns)] + [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns.values())]
    (path / "settle.txt").write_text("\n".join(lines) + "\n")
    counts = [("store", 20e-6, 100, 2000, 800), ("end", 76e-6, 1000, 20000, 5000)]
    (path / "run.log").write_text("".join(f"count {name} at {at:g}\nTotal analysis time (seconds) = {cpu}\n"
                                          f"Transient iterations = {iterations}\nTransient timepoints = {points}\n"
                                          for name, at, cpu, iterations, points in counts))


def read_error_pct(tau):
    return math.exp(-(post.period_time(0, 29.9) - post.period_time(0, 17)) / tau) * 100


@pytest.mark.parametrize("slow", ["gain8", "gain1"])
def test_settle_takes_the_slower_case(tmp_path, slow):
    taus = {"gain8": 0.3e-6, "gain1": 0.3e-6}
    taus[slow] = 0.6e-6
    write_settle(tmp_path, taus)
    figures = post.settle(tmp_path)
    fast = "gain1" if slow == "gain8" else "gain8"
    assert figures["t_us"] == pytest.approx(0.6 * LN_1000, rel=2e-3)
    assert figures[f"t_{slow}_us"] == figures["t_us"]
    assert figures[f"t_{fast}_us"] == pytest.approx(0.3 * LN_1000, rel=2e-3)
    assert figures["err_pct_at_read"] == pytest.approx(read_error_pct(0.6e-6), rel=1e-3)
    assert figures[f"err_{fast}_pct_at_read"] == pytest.approx(read_error_pct(0.3e-6), rel=1e-3)


def test_settle_time_is_not_capped_at_the_read(tmp_path):
    write_settle(tmp_path, {"gain8": 0.7e-6, "gain1": 0.3e-6})
    figures = post.settle(tmp_path)
    assert figures["t_us"] == pytest.approx(0.7 * LN_1000, rel=2e-3)
    assert figures["t_us"] > 4.0


def test_settle_catches_a_late_excursion(tmp_path):
    bump = {"gain1": lambda time: 0.006 * ((time > post.period_time(5, 17) + 6e-6)
                                           & (time < post.period_time(5, 17) + 6.3e-6))}
    write_settle(tmp_path, {"gain8": 0.3e-6, "gain1": 0.3e-6}, extra=bump)
    figures = post.settle(tmp_path)
    assert figures["t_gain1_us"] == pytest.approx(6.3, abs=0.02)
    assert figures["t_us"] == figures["t_gain1_us"]


def test_settle_never_settling_fails(tmp_path, capsys, monkeypatch):
    ramp = {"gain8": lambda time: 0.002 * np.clip(time - post.period_time(2, 17), 0, None) / 1e-6}
    write_settle(tmp_path, {"gain8": 0.3e-6, "gain1": 0.3e-6}, extra=ramp)
    with pytest.raises(MeasureError, match="not settled"):
        post.settle(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["settle"]) == 1
    assert "t_us" not in capsys.readouterr().out


def test_settle_clipped_pga_fails(tmp_path):
    write_settle(tmp_path, {"gain8": 0.3e-6, "gain1": 0.3e-6}, steps=(1.2, 1.2))
    with pytest.raises(MeasureError, match="PGA"):
        post.settle(tmp_path)


def test_settle_wrong_pga_gain_fails(tmp_path):
    write_settle(tmp_path, {"gain8": 0.3e-6, "gain1": 0.3e-6}, pga_gains={"gain8": 7.7, "gain1": 1.0})
    with pytest.raises(MeasureError, match="PGA output at the read"):
        post.settle(tmp_path)


def test_settle_pga_near_a_rail_fails(tmp_path):
    # 0.8 V a side at gain 8 comes within 0.35 V of a 2.8 V AVDD
    write_settle(tmp_path, {"gain8": 0.3e-6, "gain1": 0.3e-6}, avdd=2.8)
    with pytest.raises(MeasureError, match="rail"):
        post.settle(tmp_path)


def test_settle_pga_at_a_rail_before_the_read_passes(tmp_path):
    write_settle(tmp_path, {"gain8": 0.3e-6, "gain1": 0.3e-6}, open_loop=True)
    figures = post.settle(tmp_path)
    assert figures["pga_headroom_gain8_v"] == pytest.approx(1.65 - 8 * 0.2 / 2, rel=1e-6)


def test_settle_short_hold_fails(tmp_path):
    write_settle(tmp_path, {"gain8": 0.3e-6, "gain1": 0.3e-6}, hold=4e-6)
    with pytest.raises(MeasureError, match="PH2"):
        post.settle(tmp_path)


def test_settle_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.settle(tmp_path)
    (tmp_path / "settle.txt").write_text((CASES / "settle_garbled.txt").read_text())
    with pytest.raises(MeasureError):
        post.settle(tmp_path)


def test_settle_missing_column_fails(tmp_path):
    write_settle(tmp_path, {"gain8": 0.3e-6, "gain1": 0.3e-6})
    path = tmp_path / "settle.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    with pytest.raises(MeasureError):
        post.settle(tmp_path)


# ---------------------------------------------------------------- deck

def pwl_points(deck, name):
    """Time and level pairs of a PWL source in the deck, levels {dvdd} read as 1."""
    match = re.search(rf"^{name}\s+\S+\s+0\s+pwl\((.*?)\)", deck, re.M | re.S | re.I)
    assert match, name
    words = match[1].replace("\n+", " ").split()
    scale = {"u": 1e-6}
    times = [float(word[:-1]) * scale[word[-1]] if word[-1] in scale else float(word) for word in words[0::2]]
    levels = [1.0 if word == "{dvdd}" else float(word) for word in words[1::2]]
    return np.array(times), np.array(levels)


def test_deck_holds_ph2_where_post_measures():
    deck = (ROOT / "tb" / "settle.sp").read_text()
    times, levels = pwl_points(deck, "Vph2")
    tran = re.search(r"^tran\s+\S+\s+(\S+)u", deck, re.M)
    for period, code in post.SETTLE_CASES.values():
        _, edge, _, end = post.settle_times(period)
        assert np.interp(edge - 1e-9, times, levels) == 0
        assert np.interp(edge + 3e-9, times, levels) == 1
        assert np.interp(end - 1e-9, times, levels) == 1
        assert float(tran[1]) * 1e-6 >= end - 1e-12
        gain_bits = [np.interp(edge, *pwl_points(deck, f"Vg{bit}")) for bit in range(5)]
        assert sum(int(level) << bit for bit, level in enumerate(gain_bits)) == code

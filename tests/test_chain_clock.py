# ---------------------------------------------------------------------------
# test_chain_clock.py          chain clock table against its edge marks
# ---------------------------------------------------------------------------

import importlib.util
import re
from pathlib import Path

import pytest

from leycal import trim

ROOT = Path(__file__).parent.parent
CHAIN = ROOT / "tb" / "chain.sp"
TABLE = ROOT / "tb" / "clock.txt"
CHAIN_END = 172e-6
CHANNEL = ROOT / "tb" / "channel.sp"


def load_generator():
    spec = importlib.util.spec_from_file_location("bench_pwl", ROOT / "scripts" / "bench_pwl.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def edges():
    rows = []
    for line in TABLE.read_text().splitlines():
        if line.startswith("*"):
            continue
        time, level = line.split()
        rows.append((float(time), level))
    return rows


def marks():
    """Start and spacing of the zero source that marks the clock edges."""
    line = next(line for line in CHAIN.read_text().splitlines() if line.startswith("VBRK"))
    match = re.search(r"pwl\(0 0 (\d+)n 0\) td=([\d.]+)u r=0", line)
    assert match, line
    return float(match[2]) * 1e-6, float(match[1]) * 1e-9


def test_table_and_deck_are_as_generated():
    generator = load_generator()
    assert TABLE.read_text() == "\n".join(generator.clock_table()) + "\n"
    assert "\n".join(generator.chain()) in CHAIN.read_text()
    assert "\n".join(generator.ramp_marks()) in CHANNEL.read_text()


def test_clock_is_4mhz_and_alternates():
    rows = edges()
    assert rows[0] == (0.0, "0s")
    times = [time for time, _ in rows[1:]]
    levels = [level for _, level in rows[1:]]
    assert levels[:4] == ["1s", "0s", "1s", "0s"]
    assert all(a != b for a, b in zip(levels, levels[1:]))
    assert all(b - a == pytest.approx(125e-9, abs=1e-12) for a, b in zip(times, times[1:]))


def test_every_rising_edge_has_a_mark():
    start, spacing = marks()
    assert spacing == pytest.approx(250e-9)
    for time, level in edges()[1:]:
        steps = (time - start) / spacing
        if level == "1s":
            assert steps == pytest.approx(round(steps), abs=1e-6)
        else:
            assert steps % 1 == pytest.approx(0.5, abs=1e-6)


def test_logic_acts_on_rising_edges_only():
    text = (ROOT / "rtl" / "leycal_ctrl.sv").read_text()
    events = re.findall(r"always_ff\s*@\(([^)]*)\)", text)
    assert events
    for event in events:
        assert "posedge clk" in event and "negedge clk" not in event


def test_clock_outlasts_the_chain_and_the_trim_search():
    last = edges()[-1][0]
    assert last > CHAIN_END
    assert last > trim.SEARCH_END


def test_ramp_marks_stop_with_the_supply_ramp():
    text = CHANNEL.read_text().replace("\n+", " ")
    line = next(line for line in text.splitlines() if line.startswith("VRMP"))
    times = [float(word[:-1]) * 1e-9 for word in re.search(r"pwl\((.*)\)", line)[1].split()[0::2] if word != "0"]
    assert times[0] == pytest.approx(50e-9)
    assert all(b - a == pytest.approx(50e-9) for a, b in zip(times, times[1:]))
    assert times[-1] == pytest.approx(12e-6)


def test_trim_search_deck_carries_the_digital_clock(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = trim.search_deck(20, tmp_path)
    assert "d_source" in deck and "VBRK" in deck
    assert "tb/channel.sp" in deck
    assert ".options reltol=1e-3" in deck
    assert "$ROOT" not in deck
    assert "VCLK" not in deck

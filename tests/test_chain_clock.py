# ---------------------------------------------------------------------------
# test_chain_clock.py          chain clock table against its edge marks
# ---------------------------------------------------------------------------

import importlib.util
import re
from pathlib import Path

import pytest


ROOT = Path(__file__).parent.parent
CHAIN = ROOT / "tb" / "chain.sp"
TABLE = ROOT / "tb" / "clock.txt"
CHAIN_END = 188e-6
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


def test_clock_outlasts_the_chain():
    assert edges()[-1][0] > CHAIN_END
    assert "tran 10n 188u" in CHAIN.read_text()


def test_ramp_marks_stop_with_the_supply_ramp():
    text = CHANNEL.read_text().replace("\n+", " ")
    line = next(line for line in text.splitlines() if line.startswith("VRMP"))
    times = [float(word[:-1]) * 1e-9 for word in re.search(r"pwl\((.*)\)", line)[1].split()[0::2] if word != "0"]
    assert times[0] == pytest.approx(50e-9)
    assert all(b - a == pytest.approx(50e-9) for a, b in zip(times, times[1:]))
    assert times[-1] == pytest.approx(12e-6)


def pwl_times(name):
    text = CHAIN.read_text().replace("\n+", " ")
    line = next(line for line in text.splitlines() if line.startswith(name))
    return line, [float(word[:-1]) * 1e-6 if word.endswith("u") else float(word[:-1]) * 1e-9
                  for word in re.search(r"pwl\((.*?)\)", line)[1].split()[0::2] if word not in ("0",)]


def test_code_marks_start_at_every_tick_2_edge():
    line, times = pwl_times("VCMK")
    assert "td=20.502u r=0" in line
    assert times[1] == pytest.approx(0.2e-9)
    assert times[-2] == pytest.approx(4e-9)
    assert times[-1] == pytest.approx(8e-6)
    rising = [time for time, level in edges() if level == "1s"]
    assert any(time == pytest.approx(20.502e-6, abs=1e-12) for time in rising)


def test_strobe_marks_cover_both_stb_edges_of_every_period():
    line, times = pwl_times("VSMK")
    assert "td=27.502u r=0" in line
    rising = [time for time, level in edges() if level == "1s"]
    # the td is the clock edge that starts tick 30, where STB rises
    assert any(time == pytest.approx(27.502e-6, abs=1e-12) for time in rising)
    rise = [time for time in times if time < 100e-9]
    fall = [time for time in times if 100e-9 < time < 1e-6]
    assert rise[0] == 0 and rise[1] == pytest.approx(0.25e-9) and rise[-1] == pytest.approx(8e-9)
    assert fall[0] == pytest.approx(250e-9) and fall[-1] == pytest.approx(255e-9)
    assert all(b - a == pytest.approx(0.25e-9) for a, b in zip(rise, rise[1:]))
    assert all(b - a == pytest.approx(0.25e-9) for a, b in zip(fall, fall[1:]))
    assert times[-1] == pytest.approx(8e-6)


def test_chain_ramp_is_marked_every_25ns():
    _, chain_times = pwl_times("VRMP2")
    text = CHANNEL.read_text().replace("\n+", " ")
    line = next(line for line in text.splitlines() if line.startswith("VRMP"))
    channel_times = [float(word[:-1]) * 1e-9 for word in re.search(r"pwl\((.*)\)", line)[1].split()[0::2] if word != "0"]
    every = sorted(chain_times + channel_times)
    assert all(b - a == pytest.approx(25e-9) for a, b in zip(every, every[1:]))
    assert every[-1] == pytest.approx(12e-6)


def test_gain_pin_and_signal_schedule():
    _, gain = pwl_times("VGAIN")
    assert gain[-2] == pytest.approx(172.501e-6) and gain[-1] == pytest.approx(172.503e-6)
    line, _ = pwl_times("VDCS")
    points = re.search(r"pwl\((.*?)\)", line)[1].split()
    levels = dict(zip(points[0::2], points[1::2]))
    assert levels["165.000u"] == "1" and levels["173.000u"] == "0" and levels["181.000u"] == "1"


def test_chain_runs_on_trap():
    assert ".options method=trap reltol=1e-3" in CHAIN.read_text()

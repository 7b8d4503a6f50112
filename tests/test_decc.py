# ---------------------------------------------------------------------------
# test_decc.py                 DECC deck against its generator and post
# ---------------------------------------------------------------------------

import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from leycal import post

ROOT = Path(__file__).parent.parent
DECK = ROOT / "tb" / "decc.sp"
DVDD = 1.2


def load_generator():
    spec = importlib.util.spec_from_file_location("bench_pwl", ROOT / "scripts" / "bench_pwl.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def value(word, mim_factor=1.0):
    """A PWL value or time: a number with an optional u, or a {expression} of dvdd or mim_factor."""
    if word.startswith("{"):
        match = re.fullmatch(r"\{(?:(\d+)\*)?dvdd\}", word)
        if match:
            return int(match[1] or 1) * DVDD
        match = re.fullmatch(r"\{(-?[\d.]+)\*mim_factor\}", word)
        assert match, word
        return float(match[1]) * mim_factor
    if word.endswith("u"):
        return float(word[:-1]) * 1e-6
    return float(word[:-1]) * 1e-9 if word.endswith("n") else float(word)


def pwl(name, text, mim_factor=1.0):
    """(time, level) points of the source called name."""
    for line in logical_lines(text):
        if line.split()[:1] == [name]:
            words = re.search(r"pwl\((.*)\)", line)[1].split()
            return [(value(words[index]), value(words[index + 1], mim_factor)) for index in range(0, len(words), 2)]
    raise AssertionError(f"no source {name}")


def level(points, at):
    times = [time for time, _ in points]
    assert times == sorted(times)
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= at <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (at - t0) / (t1 - t0)
    return points[-1][1]


def code_at(text, at):
    return sum((level(pwl(f"Vd{bit}", text), at) > DVDD / 2) << bit for bit in range(10))


@pytest.fixture(scope="module")
def deck():
    return DECK.read_text()


# ---------------------------------------------------------------- stimulus

def test_generated_blocks_are_current(deck):
    generator = load_generator()
    stimulus = "\n".join([generator.BEGIN, *generator.decc(), generator.END])
    taps = "\n".join([generator.TAPS_BEGIN, *generator.decc_run(), generator.TAPS_END])
    assert stimulus in deck
    assert taps in deck


@pytest.mark.parametrize("code", sorted(post.DECC_PERIODS))
def test_each_measured_code_is_nulled(deck, code):
    period = post.DECC_PERIODS[code]
    for tick in (post.DECC_REFERENCE_TICK, post.DECC_READ_TICK):
        at = post.period_time(period, tick)
        assert code_at(deck, at) == code
        assert level(pwl("VDCS", deck), at) == pytest.approx(-0.25 * (512 - code))


@pytest.mark.parametrize("mim_factor", [0.9, 1.1])
def test_nulling_follows_the_mim_corner_and_the_gain_signal_does_not(deck, mim_factor):
    for code in (0, 1023):
        at = post.period_time(post.DECC_PERIODS[code], post.DECC_READ_TICK)
        assert level(pwl("VDCS", deck, mim_factor), at) == pytest.approx(-0.25 * (512 - code) * mim_factor)
    at = post.period_time(post.DECC_GAIN_PERIOD, post.DECC_READ_TICK)
    reference = post.period_time(post.DECC_PERIODS[512], post.DECC_READ_TICK)
    added = level(pwl("VDCS", deck, mim_factor), at) - level(pwl("VDCS", deck, mim_factor), reference)
    assert added == pytest.approx(4.0)


def test_gain_period_adds_capacitance_at_mid_scale(deck):
    at = post.period_time(post.DECC_GAIN_PERIOD, post.DECC_READ_TICK)
    reference = post.period_time(post.DECC_PERIODS[512], post.DECC_READ_TICK)
    assert code_at(deck, at) == 512
    assert level(pwl("VDCS", deck), at) - level(pwl("VDCS", deck), reference) == pytest.approx(4.0)


def test_reads_fall_in_the_right_phases(deck):
    for period in [*post.DECC_PERIODS.values(), post.DECC_GAIN_PERIOD]:
        reference = post.period_time(period, post.DECC_REFERENCE_TICK)
        read = post.period_time(period, post.DECC_READ_TICK)
        assert level(pwl("Vph1", deck), reference) == pytest.approx(DVDD)
        assert level(pwl("Vph1a", deck), reference) == 0
        assert level(pwl("Vph2", deck), reference) == 0
        assert level(pwl("Vph2", deck), read) == pytest.approx(DVDD)
        assert level(pwl("Vexc", deck), read) == pytest.approx(DVDD)


def test_run_covers_every_read(deck):
    words = next(line for line in logical_lines(deck) if line.startswith("tran ")).split()
    stop, start = value(words[2]), value(words[3])
    first = min(post.DECC_PERIODS.values())
    assert start <= post.period_time(first, post.DECC_REFERENCE_TICK)
    assert stop >= post.period_time(post.DECC_GAIN_PERIOD, post.DECC_READ_TICK)


# ---------------------------------------------------------------- string nodes

def test_deck_loops_over_the_traced_string(deck):
    generator = load_generator()
    for k in range(1, 1025):
        net = post.decc_tap_net(k)
        named = net if k == 1024 else f"xafe.{net}"
        assert generator.string_node(k) == named
        if k in generator.STRING_NETS:
            assert f"let tap{k} = v({named})[last]" in deck
    assert "print tap512 tap513 tap1024 > decc_taps.txt" in deck
    assert "print tap$&k >> decc_taps.txt" in deck
    # no list of the 1,024 names
    assert len(deck.splitlines()) < 300


def stand_in_channel(resistance):
    """A string with the channel's net names (xafe.xdac.sK, xafe.vref, xafe.vref1, vexc), one resistance a unit."""
    def net(k):
        return {0: "VSS", 512: "VREF", 513: "VREF1", 1024: "VEXC"}.get(k, f"s{k}")

    lines = ["* stand-in channel", "V1 vexc 0 2.5", ".subckt dac VEXC VSS VREF VREF1"]
    lines += [f"R{k} {net(k + 1)} {net(k)} {ohms:g}" for k, ohms in enumerate(resistance)]
    lines += [".ends dac", ".subckt afe VEXC", "Xdac VEXC 0 VREF VREF1 dac", ".ends afe", "Xafe vexc afe"]
    return lines


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_loops_write_every_string_node(tmp_path):
    generator = load_generator()
    resistance = 200 + np.arange(1024) % 7
    control = [".control", *generator.decc_saves(), "tran 1n 10n", *generator.decc_taps(), ".endc", ".end"]
    (tmp_path / "taps.sp").write_text("\n".join(stand_in_channel(resistance) + control) + "\n")
    done = subprocess.run(["ngspice", "-b", "taps.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    nodes = post.read_taps(tmp_path / "decc_taps.txt")
    expected = 2.5 * np.concatenate(([0.0], np.cumsum(resistance))) / np.sum(resistance)
    assert np.max(np.abs(nodes - expected)) < 1e-9


# ---------------------------------------------------------------- code marks

def code_edges(text, names):
    """Start times of every level change of the named sources."""
    edges = set()
    for name in names:
        points = pwl(name, text)
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if v0 != v1:
                edges.add(round(t0, 12))
    return sorted(edges)


def assert_marked(text, edges):
    marks = [time for time, _ in pwl("VCMK", text)]
    for edge in edges:
        run = [time for time in marks if edge - 1e-13 <= time <= edge + 10e-9 + 1e-13]
        assert len(run) == 101, f"code edge at {edge * 1e6:.3f} us has {len(run)} marks"
        assert max(b - a for a, b in zip(run, run[1:])) < 0.1e-9 + 1e-13


def test_every_code_change_is_marked(deck):
    edges = code_edges(deck, [f"Vd{bit}" for bit in range(10)])
    assert len(edges) == 5
    assert_marked(deck, edges)


def test_linearity_code_is_set_after_the_ramp_and_marked():
    text = (ROOT / "tb" / "linearity.sp").read_text()
    edges = code_edges(text, ["Vd9"])
    assert edges == [12e-6]
    assert_marked(text, edges)
    generator = load_generator()
    assert "\n".join([generator.BEGIN, *generator.linearity(), generator.END]) in text

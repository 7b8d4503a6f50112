# ---------------------------------------------------------------------------
# test_dnl.py                  DECC DNL from the DC bench's node file
# ---------------------------------------------------------------------------

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from leycal import decoder, post
from leycal.measure import MeasureError

ROOT = Path(__file__).parent.parent
NETLIST = ROOT / "netlist"
AFE = NETLIST / "leycal_afe.sp"
DECK = ROOT / "tb" / "dnl.sp"
AVDD = 3.3
VEXC = 2.5


@pytest.fixture(scope="module")
def tree():
    return decoder.decode_all(AFE)[1]


def string_volts(long_unit=None, error=0.0):
    """Node voltages 0 to 1024 of a string of equal units, one of them (between nodes j and j + 1) longer by error."""
    units = np.ones(1024)
    if long_unit is not None:
        units[long_unit] += error
    return VEXC * np.concatenate(([0.0], np.cumsum(units))) / np.sum(units)


def write_nodes(folder, tree, volts, code=512, tap_offset=0.0, log=True, drop=(), extra=()):
    """A 'print all' file of the bench's operating point: the string, the tap, the code lines and more."""
    values = {net: volts[k] for k, net in enumerate(tree.string)}
    values["tap"] = volts[code] + tap_offset
    values["avdd"] = AVDD
    values["avdd_src"] = AVDD
    values["vexc_src"] = VEXC
    values["vvexc#branch"] = -12.0e-6
    values["n.xdac.xmn1_0.nsg13_hv_nmos#bi"] = 5.77e-21
    for bit in range(10):
        high = (code >> bit) & 1
        values[f"d{bit}"] = AVDD * high
        values[f"d{bit}b"] = AVDD * (1 - high)
    for name in drop:
        del values[name]
    lines = [f"{name} = {value:.10e}" for name, value in values.items()] + list(extra)
    (folder / post.DNL_NODES).write_text("\n".join(lines) + "\n")
    if log:
        (folder / "run.log").write_text("Note: Starting source stepping\nNote: Source stepping completed\n"
                                        "Total analysis time (seconds) = 3.2\nTotal iterations = 73\n")


# ---------------------------------------------------------------- figures

def test_ideal_string(tmp_path, tree):
    write_nodes(tmp_path, tree, string_volts())
    figures = post.dnl(tmp_path)
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures["inl_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures["step_mv"] == pytest.approx(VEXC / 1024 * 1e3)
    assert figures["codes_misrouted"] == 0
    assert figures["code"] == 512
    assert figures["tap_offset_uv"] == pytest.approx(0, abs=1e-3)
    assert figures["i_vexc_ua"] == pytest.approx(12.0)
    assert figures["op_iterations"] == 73
    assert figures["op_cpu_s"] == pytest.approx(3.2)


@pytest.mark.parametrize("unit", [300, 800])
@pytest.mark.parametrize("error", [0.01, -0.01])
def test_one_unit_off_by_one_percent(tmp_path, tree, unit, error):
    # Codes 0 to 1023 read nodes 0 to 1023, so the mean step over the 1023 steps
    # is (1023 + e)/1023 units: the odd step is 1022 e/(1023 + e) off it, and the
    # endpoint line misses node j or j + 1 by e times j or 1022 - j, over (1023 + e).
    write_nodes(tmp_path, tree, string_volts(unit, error))
    figures = post.dnl(tmp_path)
    assert figures["dnl_lsb"] == pytest.approx(1022 * abs(error) / (1023 + error), rel=1e-5)
    assert figures["inl_lsb"] == pytest.approx(abs(error) * max(unit, 1022 - unit) / (1023 + error), rel=1e-5)
    assert figures["dnl_code"] == unit + 1
    assert figures["dnl_lsb"] == pytest.approx(0.01, rel=2e-3)


def test_codes_map_through_the_channel_as_wired(tmp_path, tree):
    write_nodes(tmp_path, tree, string_volts())
    text = AFE.read_text()
    crossed = text.replace("lg_d3    D3 ", "lg_dX    D3 ").replace("lg_d4    D4 ", "lg_d3    D4 ")
    crossed = crossed.replace("lg_dX    D3 ", "lg_d4    D3 ")
    assert crossed != text
    (tmp_path / "leycal_afe.sp").write_text(crossed)
    figures = post.dnl(tmp_path, tmp_path / "leycal_afe.sp", NETLIST)
    assert figures["codes_misrouted"] == 512
    # code 15 reads node 23 and code 16 reads node 8
    assert figures["dnl_lsb"] == pytest.approx(16, rel=1e-3)


def test_tap_offset_at_the_decks_code(tmp_path, tree):
    write_nodes(tmp_path, tree, string_volts(), code=700, tap_offset=5e-6)
    figures = post.dnl(tmp_path)
    assert figures["code"] == 700
    assert figures["tap_offset_uv"] == pytest.approx(5, rel=1e-3)


def test_main_prints_the_figures(tmp_path, tree, monkeypatch, capsys):
    write_nodes(tmp_path, tree, string_volts(600, 0.01))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["dnl"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["dnl_lsb"]) == pytest.approx(0.00999, rel=1e-3)
    assert printed["codes_misrouted"] == "0"


# ---------------------------------------------------------------- input

def test_missing_file_fails(tmp_path, tree, monkeypatch, capsys):
    with pytest.raises(MeasureError, match="no such file"):
        post.dnl(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["dnl"]) == 1
    assert "dnl_lsb" not in capsys.readouterr().out


def test_empty_file_fails(tmp_path):
    (tmp_path / post.DNL_NODES).write_text("")
    with pytest.raises(MeasureError, match="no values"):
        post.dnl(tmp_path)


def test_short_file_fails(tmp_path, tree):
    write_nodes(tmp_path, tree, string_volts(), drop=[f"xdac.s{k}" for k in range(1000, 1024)])
    with pytest.raises(MeasureError, match="24 of the 1025 string nodes missing, first xdac.s1000"):
        post.dnl(tmp_path)


@pytest.mark.parametrize("line", ["xdac.s12 1.25", "xdac.s12 = nonsense", "Error: no such vector", "a = 1 = 2"])
def test_garbled_file_fails(tmp_path, tree, line):
    write_nodes(tmp_path, tree, string_volts(), extra=[line])
    with pytest.raises(MeasureError):
        post.dnl(tmp_path)


@pytest.mark.parametrize("word", ["nan", "-nan", "inf"])
def test_nan_fails(tmp_path, tree, word):
    write_nodes(tmp_path, tree, string_volts(), drop=["xdac.s700"], extra=[f"xdac.s700 = {word}"])
    with pytest.raises(MeasureError, match="xdac.s700"):
        post.dnl(tmp_path)


def test_repeated_node_fails(tmp_path, tree):
    write_nodes(tmp_path, tree, string_volts(), extra=["xdac.s700 = 1.7"])
    with pytest.raises(MeasureError, match="twice"):
        post.dnl(tmp_path)


@pytest.mark.parametrize("name", ["tap", "vvexc#branch", "avdd", "d3b"])
def test_missing_bench_node_fails(tmp_path, tree, name):
    write_nodes(tmp_path, tree, string_volts(), drop=[name])
    with pytest.raises(MeasureError, match=name):
        post.dnl(tmp_path)


def test_code_lines_that_are_not_complements_fail(tmp_path, tree):
    write_nodes(tmp_path, tree, string_volts(), drop=["d3b"], extra=["d3b = 0"])
    with pytest.raises(MeasureError, match="bit 3"):
        post.dnl(tmp_path)


def test_falling_string_fails(tmp_path, tree):
    write_nodes(tmp_path, tree, VEXC - string_volts())
    with pytest.raises(MeasureError, match="rise"):
        post.dnl(tmp_path)


def test_transient_fallback_fails(tmp_path, tree):
    write_nodes(tmp_path, tree, string_volts())
    log = tmp_path / "run.log"
    log.write_text("Note: Transient op started\nNote: Transient op finished successfully\n" + log.read_text())
    with pytest.raises(MeasureError, match="transient fallback"):
        post.dnl(tmp_path)


def test_missing_counts_fail(tmp_path, tree):
    write_nodes(tmp_path, tree, string_volts(), log=False)
    with pytest.raises(MeasureError, match="run.log"):
        post.dnl(tmp_path)
    (tmp_path / "run.log").write_text("Circuit: * dnl\n")
    with pytest.raises(MeasureError, match="totiter"):
        post.dnl(tmp_path)


# ---------------------------------------------------------------- the deck in ngspice

def string_net(k):
    return {0: "VSS", 512: "VREF", 513: "VREF1", 1024: "VEXC"}.get(k, f"s{k}")


def stand_in_dac(long_unit, error):
    """decc_dac's ports and string nets with plain resistors; TAP follows node 512, the deck's code."""
    ports = ("VEXC VSS TAP VREF VREF1 " + " ".join(f"D{bit}" for bit in range(9, -1, -1)) + " "
             + " ".join(f"DB{bit}" for bit in range(9, -1, -1)) + " AVDD")
    lines = [f".subckt decc_dac {ports}"]
    for k in range(1024):
        lines.append(f"R{k} {string_net(k + 1)} {string_net(k)} {203 * (1 + error * (k == long_unit)):.6g}")
    lines += ["RTAP TAP VREF 1k", ".ends decc_dac"]
    return lines


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_deck_writes_what_the_post_reads(tmp_path):
    # tb/dnl.sp as committed, with a resistor string in place of decc_dac
    title, body = DECK.read_text().split("\n", 1)
    deck = tmp_path / "dnl.sp"
    deck.write_text("\n".join([title, ".param vdd=3.3", *stand_in_dac(600, 0.01), body]))
    with open(tmp_path / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, stdout=log, stderr=subprocess.STDOUT,
                              timeout=120)
    assert done.returncode == 0, (tmp_path / "run.log").read_text()[-2000:]
    figures = post.dnl(tmp_path)
    assert figures["dnl_lsb"] == pytest.approx(1022 * 0.01 / 1023.01, rel=1e-4)
    assert figures["dnl_code"] == 601
    assert figures["codes_misrouted"] == 0
    assert figures["code"] == 512
    assert abs(figures["tap_offset_uv"]) < 0.01
    # 2.5 V through 10 ohm into 1024 units of 203 ohm
    assert figures["i_vexc_ua"] == pytest.approx(2.5 / (10 + 203 * 1024.01) * 1e6, rel=1e-6)
    assert math.isfinite(figures["op_cpu_s"])

# ---------------------------------------------------------------------------
# test_decoder.py              switch-level trace of the DECC tree
# ---------------------------------------------------------------------------

import re
import shutil
from pathlib import Path

import pytest

from leycal import decoder
from leycal.measure import MeasureError

NETLIST = Path(__file__).parent.parent / "netlist"
AFE = NETLIST / "leycal_afe.sp"


def edited(tmp_path, name, pattern, replacement, count=1):
    """A copy of a netlist file in tmp_path with one regular-expression edit."""
    text = (NETLIST / name).read_text()
    changed, made = re.subn(pattern, replacement, text, count=count, flags=re.M)
    assert made == count
    path = tmp_path / name
    path.write_text(changed)
    return path


@pytest.fixture(scope="module")
def channel():
    return decoder.decode_all(AFE)


# ---------------------------------------------------------------- channel as wired

def test_every_code_reaches_its_own_node(channel):
    nodes, tree = channel
    assert nodes == list(range(decoder.CODES))
    assert tree.string[0] == "vss"
    assert tree.string[512] == "vref"
    assert tree.string[513] == "vref1"
    assert tree.string[700] == "xdac.s700"
    assert tree.string[1024] == "vexc"


def test_tree_gates_come_through_the_level_shifters(channel):
    _, tree = channel
    assert tree.lines["d3"] == (3, 0)
    assert tree.lines["d3b"] == (3, 1)
    assert len(tree.lines) == 2 * decoder.BITS


def test_undriven_complements_fail(tmp_path, capsys):
    # the DB ports of decc_dac on nets that nothing drives
    path = edited(tmp_path, "leycal_afe.sp", r"^\+(\s+)D9B D8B D7B D6B D5B D4B D3B D2B D1B D0B AVDD decc_dac",
                  r"+\1DB9 DB8 DB7 DB6 DB5 DB4 DB3 DB2 DB1 DB0 AVDD decc_dac")
    with pytest.raises(MeasureError, match="db"):
        decoder.trace(path, NETLIST)
    assert decoder.main([str(path), str(NETLIST)]) == 1
    assert "codes_misrouted" not in capsys.readouterr().out


def test_gate_from_a_phase_line_fails(tmp_path):
    path = edited(tmp_path, "leycal_afe.sp", r"(^Xdac\s+VEXC VSS TAP VREF VREF1 D9 D8 D7 D6 D5 D4 D3 D2 D1) D0",
                  r"\1 PH1")
    with pytest.raises(MeasureError, match="not a code pin"):
        decoder.trace(path, NETLIST)


def test_swapped_code_lines_misroute_codes(tmp_path, capsys):
    path = edited(tmp_path, "leycal_afe.sp", r"lg_d(3|4)(\s+)D(3|4)",
                  lambda match: f"lg_d{7 - int(match[1])}{match[2]}D{match[3]}", count=2)
    nodes, _ = decoder.decode_all(path, NETLIST)
    assert nodes[8] == 16
    assert nodes[16] == 8
    assert nodes[24] == 24
    assert nodes[512 + 8] == 512 + 16
    assert decoder.main([str(path), str(NETLIST)]) == 1
    assert "codes_misrouted = 512" in capsys.readouterr().out


# ---------------------------------------------------------------- tree faults

def test_swapped_gate_lines_in_one_half(channel):
    # bits 3 and 4 exchanged in the NMOS half only
    _, tree = channel
    swap = {"d3": "d4", "d4": "d3", "d3b": "d4b", "d4b": "d3b"}
    crossed = tree._replace(switches=[(drain, swap.get(gate, gate) if is_nmos else gate, source, is_nmos)
                                      for drain, gate, source, is_nmos in tree.switches])
    assert decoder.selected_node(crossed, 8) == 16
    assert decoder.selected_node(crossed, 16) == 8
    assert decoder.selected_node(crossed, 512 + 8) == 512 + 8


def test_missing_switch_leaves_tap_open(channel):
    # both devices of the root gate to the NMOS half
    _, tree = channel
    cut = tree._replace(switches=[switch for switch in tree.switches
                                  if not (switch[0] == "tap" and switch[2] == "xdac.tn9_0")])
    assert len(cut.switches) == len(tree.switches) - 2
    with pytest.raises(MeasureError):
        decoder.selected_node(cut, 3)
    assert decoder.selected_node(cut, 600) == 600


def test_leaf_gate_on_the_wrong_line_fails(tmp_path, capsys):
    edited(tmp_path, "decc_dac.sp", r"^(XMn1_1 \S+ )D0 ", r"\1DB0 ")
    shutil.copy(NETLIST / "ls_up.sp", tmp_path)
    assert decoder.main([str(AFE), str(tmp_path)]) == 1
    assert "codes_misrouted = 0" not in capsys.readouterr().out


def test_broken_string_fails(tmp_path):
    edited(tmp_path, "decc_dac.sp", r"^XR700 .*\n", "")
    shutil.copy(NETLIST / "ls_up.sp", tmp_path)
    with pytest.raises(MeasureError, match="string"):
        decoder.trace(AFE, tmp_path)


# ---------------------------------------------------------------- input

def test_text_without_subcircuit_fails(tmp_path):
    path = tmp_path / "leycal_afe.sp"
    path.write_text("* nothing here\n")
    with pytest.raises(MeasureError):
        decoder.trace(path, NETLIST)
    with pytest.raises(MeasureError):
        decoder.trace(tmp_path / "missing.sp", NETLIST)


def test_missing_leaf_fails(tmp_path):
    shutil.copy(NETLIST / "ls_up.sp", tmp_path)
    with pytest.raises(MeasureError, match="decc_dac"):
        decoder.trace(AFE, tmp_path)

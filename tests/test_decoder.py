# ---------------------------------------------------------------------------
# test_decoder.py              switch-level trace of the DECC tree
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from leycal import decoder
from leycal.measure import MeasureError

NETLIST = Path(__file__).parent.parent / "netlist" / "decc_dac.sp"


@pytest.fixture(scope="module")
def switches():
    return decoder.read_switches(NETLIST)


def test_every_code_reaches_its_own_tap(switches):
    for code in (0, 1, 7, 8, 255, 256, 511, 512, 513, 700, 1022, 1023):
        assert decoder.selected_node(switches, code) == code


def test_swapped_gate_lines_misroute_codes(switches):
    # Bits 3 and 4 exchanged in the NMOS half only
    swap = {"d3": "d4", "d4": "d3", "db3": "db4", "db4": "db3"}
    crossed = [(drain, swap.get(gate, gate) if is_nmos else gate, source, is_nmos)
               for drain, gate, source, is_nmos in switches]
    assert decoder.selected_node(crossed, 8) == 16
    assert decoder.selected_node(crossed, 16) == 8
    assert decoder.selected_node(crossed, 512 + 8) == 512 + 8


def test_missing_switch_leaves_tap_open(switches):
    # both devices of the root gate to the NMOS half
    cut = [switch for switch in switches if not (switch[0] == "tap" and switch[2] == "tn9_0")]
    with pytest.raises(MeasureError):
        decoder.selected_node(cut, 3)


def test_text_without_subcircuit_fails(tmp_path):
    path = tmp_path / "empty.sp"
    path.write_text("* nothing here\n")
    with pytest.raises(MeasureError):
        decoder.read_switches(path)


def test_main_counts_misrouted_codes(tmp_path, capsys):
    text = NETLIST.read_text()
    crossed = re.sub(r"^(XMn1_\d+ \S+ )D0 ", r"\1DB0 ", text, count=1, flags=re.M)
    assert crossed != text
    path = tmp_path / "crossed.sp"
    path.write_text(crossed)
    assert decoder.main([str(path)]) == 1
    assert "codes_misrouted = 0" not in capsys.readouterr().out

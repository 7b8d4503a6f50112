# ---------------------------------------------------------------------------
# test_crossings.py            figures collected from signoff sim output
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from leycal import crossings
from leycal.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------- figures

def test_figures_read_from_the_log():
    values = crossings.figures(case("crossings_csa_loop.log"), ["pm_deg", "cm_pm_deg"])
    assert values == {"pm_deg": pytest.approx(81.5), "cm_pm_deg": pytest.approx(44.2)}


def test_missing_figure_fails():
    with pytest.raises(MeasureError):
        crossings.figures(case("crossings_csa_loop.log"), ["ugf_min_mhz"])


@pytest.mark.parametrize("name", ["ls_up_delay_ns", "ls_up_edge_ns", "ls_dn_delay_ns", "exc_delay_ns"])
def test_garbled_or_disagreeing_figure_fails(name):
    with pytest.raises(MeasureError):
        crossings.figures(case("crossings_garbled.log"), [name])


def test_empty_log_fails():
    with pytest.raises(MeasureError):
        crossings.figures("", ["start_us"])


# ---------------------------------------------------------------- verdicts

def test_row_status_is_signoffs_own():
    text = case("crossings_csa_loop.txt")
    assert crossings.row_status(text, "csa_phase_margin", "ss_cold_bcs").startswith("met")
    assert crossings.row_status(text, "csa_cm_phase_margin", "ss_cold_bcs").startswith("missed")


def test_missing_row_line_fails():
    with pytest.raises(MeasureError):
        crossings.row_status(case("crossings_csa_loop.txt"), "csa_phase_margin", "ff_hot_lowv")


def test_collect_reports_a_missed_row():
    cells, problems = crossings.collect("csa_loop", "ss_cold_bcs", 0, case("crossings_csa_loop.txt"),
                                        case("crossings_csa_loop.log"))
    assert cells["pm_deg"] == ("81.5", "met on the schematic")
    assert problems == ["row csa_cm_phase_margin at ss_cold_bcs: missed on the schematic"]


def test_collect_bounds_delays_by_one_tick():
    cells, problems = crossings.collect("ls_up", "ff_hot_wcs", 0, "", case("crossings_ls_up.log"))
    assert cells["ls_up_delay_ns"] == ("1.25", "below one tick")
    assert cells["ls_up_edge_ns"] == ("0.95", "")
    assert problems == ["ls_up.exc_delay_ns at ff_hot_wcs: 312.5 ns, one tick or more"]


def test_collect_fails_a_crashed_run():
    cells, problems = crossings.collect("bias", "ff_hot_lowv", 1, "", "doAnalyses: TRAN: Timestep too small\n")
    assert cells == {"start_us": ("missing", "")}
    assert len(problems) == 2

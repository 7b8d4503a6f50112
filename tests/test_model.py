# ---------------------------------------------------------------------------
# test_model.py                the channel model on known answers
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from leycal import model, model_bench
from leycal.measure import MeasureError

VEXC = 2.5


# ---------------------------------------------------------------- DECC sweep

def string_taps(long_unit=None, stretch=0.0):
    """Tap voltage of codes 0 to 1023 on a 1024-unit string, one unit made longer."""
    units = np.ones(1024)
    if long_unit is not None:
        units[long_unit] += stretch
    nodes = np.concatenate([[0.0], np.cumsum(units)]) / np.sum(units) * VEXC
    return nodes[:1024], nodes[512]


def test_one_long_unit_gives_its_dnl_and_inl():
    taps, vref = string_taps(700, 0.01)
    levels = model.ceq(taps, vref, 128e-15, VEXC) * 1e15
    step, dnl, inl = model.sweep(levels)
    mean_units = 1023.01 / 1023
    assert dnl[701] == pytest.approx(1.01 / mean_units - 1, rel=1e-6)
    assert np.argmax(np.abs(dnl)) == 701
    assert np.max(np.abs(inl)) == pytest.approx((700 * mean_units - 700) / mean_units, rel=1e-4)
    assert step == pytest.approx(2 * 128 * (VEXC / 1024.01 * mean_units) / VEXC, rel=1e-9)


def test_ideal_string_gives_quarter_femtofarad_steps():
    taps, vref = string_taps()
    levels = model.ceq(taps, vref, 128e-15, VEXC) * 1e15
    step, dnl, inl = model.sweep(levels)
    assert step == pytest.approx(0.25)
    assert levels[0] == pytest.approx(128.0)
    assert levels[1023] == pytest.approx(-127.75)
    assert np.max(np.abs(dnl)) < 1e-9 and np.max(np.abs(inl)) < 1e-9


def test_a_rising_decc_fails():
    taps, vref = string_taps()
    with pytest.raises(MeasureError):
        model.sweep(-model.ceq(taps, vref, 128e-15, VEXC))


# ---------------------------------------------------------------- transfer

def test_slopes_of_known_capacitors():
    gain = model.pga_gain(31, 62e-15, 14e-15, 62e-15)
    assert gain == pytest.approx(8.0)
    assert model.pga_gain(0, 62e-15, 14e-15, 62e-15) == pytest.approx(1.0)
    signal = model.signal_slope(gain, VEXC, 125e-15) * 1e-15 * 1e3
    assert signal == pytest.approx(160.0)
    lsb = VEXC / 1024
    per_code = model.code_slope(gain, 128e-15, 125e-15, 511 * lsb, 513 * lsb) * 1e3
    assert per_code == pytest.approx(40.0)
    assert model.code_slope(gain, 128e-15, 125e-15, 513 * lsb, 511 * lsb) < 0


def test_gain_code_outside_its_range_fails():
    with pytest.raises(MeasureError):
        model.pga_gain(32, 62e-15, 14e-15, 62e-15)


def test_worst_slope_error_in_both_orders():
    pairs = [(101.0, 100.0), (97.0, 100.0)]
    assert model.slope_error_pct(pairs) == pytest.approx(3.0)
    assert model.slope_error_pct(pairs[::-1]) == pytest.approx(3.0)
    assert model.slope_error_pct([(100.0, 50.0)]) == pytest.approx(100.0)
    with pytest.raises(MeasureError):
        model.slope_error_pct([])
    with pytest.raises(MeasureError):
        model.slope_error_pct([(1.0, 0.0)])


def test_mim_capacitance_of_the_storage_half():
    assert model.mim_capacitance(9.16, 9.16) == pytest.approx(1.5e-15 * 83.9056 + 40e-18 * 36.64, rel=1e-6)
    assert model.mim_capacitance(9.16, 9.16, "wcs") > model.mim_capacitance(9.16, 9.16) * 1.09
    with pytest.raises(MeasureError):
        model.mim_capacitance(9.16, 9.16, "nokit")


# ---------------------------------------------------------------- noise

def test_dynamic_range_of_a_known_density():
    expected = 20 * math.log10(60e-15 / math.sqrt(2) / (0.3e-18 * math.sqrt(1e3)))
    assert model.dynamic_range_db(0.3) == pytest.approx(expected)
    assert expected == pytest.approx(73.01, abs=0.01)
    assert model.dynamic_range_db(0.6) == pytest.approx(expected - 20 * math.log10(2))
    with pytest.raises(MeasureError):
        model.dynamic_range_db(0.0)


def test_storage_ktc_of_128_ff_at_27_c():
    kt = 1.380649e-23 * 300.15
    assert model.storage_ktc(27, 128e-15, VEXC) == pytest.approx(math.sqrt(4 * kt * 128e-15) / VEXC)
    assert model.af_per_rthz(1e-18, 2.0) == pytest.approx(1.0)


# ---------------------------------------------------------------- search

def test_noise_free_search_rounds_to_half_a_step():
    taps, vref = string_taps()
    levels = model.ceq(taps, vref, 128e-15, VEXC) * 1e15
    _, codes, residuals = model.search_population(levels, 0.125, 0.0, 0.0, count=300, seed=3)
    assert np.max(np.abs(residuals)) <= 0.125 + 1e-9
    figures = model.residual_figures(residuals, 0.25)
    assert figures["share_over_one_step_pct"] == 0
    assert figures["residual_p99_steps"] <= 0.5


def test_a_large_offset_moves_every_search():
    taps, vref = string_taps()
    levels = model.ceq(taps, vref, 128e-15, VEXC) * 1e15
    _, _, residuals = model.search_population(levels, 0.125, 0.0, 1e-9, count=50, seed=3)
    shifted = model.search_population(levels, 0.125 + 0.5, 0.0, 1e-9, count=50, seed=3)[2]
    assert np.all(shifted < residuals)
    assert model.residual_figures(shifted, 0.25)["share_over_one_step_pct"] > 0


# ---------------------------------------------------------------- bench inputs

EXTRACTED = """* cells
.subckt csa_fb INP INN OUTP OUTN PMB PH1A PH1AB AVDD VSS
X4 INN OUTP cap_cmim l=9u w=9u
X7 INP OUTN cap_cmim l=9u w=9u
Cw15 INP OUTN 2f
Cw16 INP OUTP 0.5f
Cw10 INN OUTP 2f
Cw9 INN OUTN 0.5f
.ends csa_fb
.subckt csa_ota AVDD VSS INP INN OUTP OUTN VOCM IBN PH1 PH1B PH2 PH2B
Cw1 INP OUTN 1e-16
Cw2 INN OUTP 1e-16
.ends csa_ota
.subckt decc_sw INP INN TAP VREF VREF1 SRCH SRCHB PH1D PH1DB PH2 PH2B AVDD VSS
X23 INP farp cap_cmim l=9.16u w=9.16u
X15 INN farn cap_cmim l=9.16u w=9.16u
Cw3 INP farn 1f
.ends decc_sw
"""


def test_capacitors_of_an_extracted_cell(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(EXTRACTED)
    fb = model_bench.capacitors(cells, "csa_fb", "typ", 27)
    ota = model_bench.capacitors(cells, "csa_ota", "typ", 27)
    feedback, imbalance = model_bench.feedback_capacitor(fb, ota)
    mim = model.mim_capacitance(9, 9)
    assert feedback == pytest.approx(mim + 2e-15 - 0.5e-15 + 1e-16)
    assert imbalance == pytest.approx(0.0)
    storage = model_bench.storage_capacitor(model_bench.capacitors(cells, "decc_sw", "typ", 27))
    assert storage == pytest.approx(model.mim_capacitance(9.16, 9.16) - 0.5e-15)


def test_a_missing_cell_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(EXTRACTED)
    with pytest.raises(MeasureError):
        model_bench.capacitors(cells, "pga_sw", "typ", 27)
    with pytest.raises(MeasureError):
        model_bench.capacitors(tmp_path / "none.spice", "csa_fb", "typ", 27)


def test_spice_numbers():
    assert model_bench.spice_number("9.16u") == pytest.approx(9.16e-6)
    assert model_bench.spice_number("1.8439e-16") == pytest.approx(1.8439e-16)
    assert model_bench.spice_number("2meg") == pytest.approx(2e6)
    assert model_bench.spice_number("3f") == pytest.approx(3e-15)
    with pytest.raises(MeasureError):
        model_bench.spice_number("w=3u")


def reads_of(csa_slope, pga_gain31, pga_gain0, per_code, offset=0.003):
    """CSA step and PGA output of each read of the transfer deck, from a linear channel."""
    def read(signal_ff, code, gain):
        step = csa_slope * signal_ff + per_code * (512 - code) + offset
        return step, gain * step + 0.0004
    return {
        "signal": read(2.0, 512, pga_gain31),
        "above": read(0.0, 513, pga_gain31),
        "below": read(0.0, 511, pga_gain31),
        "gain0": read(20.0, 511, pga_gain0),
    }


def test_transistor_slopes_of_a_linear_channel():
    slopes = model_bench.transistor_slopes(reads_of(0.020, 8.0, 1.0, 0.005))
    assert slopes["g31_mv_per_ff"] == pytest.approx(160.0)
    assert slopes["code_mv"] == pytest.approx(40.0)
    assert slopes["csa_mv_per_ff"] == pytest.approx(20.0)
    assert slopes["g0_mv_per_ff"] == pytest.approx(20.0, rel=2e-3)


def test_transistor_slopes_see_a_halved_gain():
    slopes = model_bench.transistor_slopes(reads_of(0.020, 4.0, 0.5, 0.005))
    assert slopes["g31_mv_per_ff"] == pytest.approx(80.0)
    assert slopes["g0_mv_per_ff"] == pytest.approx(10.0, rel=2e-3)


def write_transfer(path, rows):
    path.write_text("time v(xafe.csa_outp) v(xafe.csa_outn) v(xafe.pga_outp) v(xafe.pga_outn) v(dcs) v(vexc)\n"
                    + "\n".join(rows) + "\n")


def test_missing_or_garbled_transfer_fails(tmp_path):
    with pytest.raises(MeasureError):
        model_bench.transfer_reads(tmp_path / "model_tran.txt")
    garbled = tmp_path / "garbled.txt"
    write_transfer(garbled, ["0 1 1 1 1 0 2.5", "1e-6 1 1 1 nan 0 2.5"])
    with pytest.raises(MeasureError):
        model_bench.transfer_reads(garbled)
    short = tmp_path / "short.txt"
    write_transfer(short, ["0 1 1 1 1 0 2.5", "30e-6 1 1 1 1 0 2.5"])
    with pytest.raises(MeasureError):
        model_bench.transfer_reads(short)


def test_a_read_without_its_signal_fails(tmp_path):
    path = tmp_path / "model_tran.txt"
    write_transfer(path, ["0 1 1 1 1 0 2.5", "60e-6 1 1 1 1 0 2.5"])
    with pytest.raises(MeasureError, match="signal"):
        model_bench.transfer_reads(path)


def test_the_bench_fails_without_its_corner(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() == 1
    assert "error: model" in capsys.readouterr().err

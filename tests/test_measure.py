# ---------------------------------------------------------------------------
# test_measure.py              measurement code on signals with known answers
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from leycal import measure
from leycal.measure import MeasureError

CASES = Path(__file__).parent / "cases"


# ---------------------------------------------------------------- input

def test_read_table_reads_columns():
    table = measure.read_table(CASES / "wrdata_ok.txt")
    assert list(table) == ["time", "v(out)"]
    assert measure.column(table, "V(OUT)")[2] == pytest.approx(0.5)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt", "wrdata_nan.txt", "missing.txt"])
def test_read_table_rejects_bad_input(name):
    with pytest.raises(MeasureError):
        measure.read_table(CASES / name)


def test_column_missing_fails():
    with pytest.raises(MeasureError):
        measure.column({"time": np.zeros(2)}, "v(out)")


# ---------------------------------------------------------------- trim

def test_residual_ff_known_values():
    assert measure.residual_ff(0.010, 0.030) == pytest.approx(0.5)
    assert measure.residual_ff(-0.010, 0.010) == pytest.approx(0.5)
    assert measure.residual_ff(0.010, 0.050) == pytest.approx(0.25)


def test_residual_ff_rejects_no_step_and_nan():
    with pytest.raises(MeasureError):
        measure.residual_ff(0.01, 0.01)
    with pytest.raises(MeasureError):
        measure.residual_ff(float("nan"), 0.01)


def test_search_step_takes_the_pair_nearest_the_final_code():
    reads = {512: 3.0, 591: 0.060, 592: 0.020, 600: -1.5, 601: -1.54}
    assert measure.search_step(reads, 592) == (pytest.approx(0.040), 591)
    reads = {592: 0.020, 593: -0.020, 300: 9.0, 301: 8.9}
    assert measure.search_step(reads, 592) == (pytest.approx(0.040), 592)


def test_search_step_without_a_pair_fails():
    with pytest.raises(MeasureError):
        measure.search_step({590: 0.1, 592: 0.02}, 592)
    with pytest.raises(MeasureError):
        measure.search_step({591: 0.02, 592: 0.02}, 592)


def test_residual_steps_takes_the_worse_gain():
    assert measure.residual_steps([0.05, 0.2], 0.25) == pytest.approx(0.8)
    assert measure.residual_steps([0.2, 0.05], 0.25) == pytest.approx(0.8)
    with pytest.raises(MeasureError):
        measure.residual_steps([0.1], 0.0)
    with pytest.raises(MeasureError):
        measure.residual_steps([float("nan")], 0.25)


def test_mean_current():
    time = np.linspace(0, 10e-6, 1001)
    current = np.where(time < 5e-6, 100e-6, 300e-6)
    assert measure.mean_current_ua(time, current, 0, 10e-6) == pytest.approx(200, rel=2e-3)
    assert measure.mean_current_ua(time, current, 6e-6, 9e-6) == pytest.approx(300)
    with pytest.raises(MeasureError):
        measure.mean_current_ua(time, current, 0, 20e-6)


# ---------------------------------------------------------------- DECC

def ideal_taps(count=1024, vexc=2.5):
    return vexc * np.arange(count) / count


def test_decc_figures_ideal_string():
    taps = ideal_taps()
    vref = 2.5 * 512 / 1024
    factor = 2 * 128 / 2.5            # fF per volt, 2 Coff' / VEXC
    figures = measure.decc_figures(taps, vref, factor)
    assert figures["step_ff"] == pytest.approx(0.25, rel=1e-9)
    assert figures["range_ff"] == pytest.approx(127.75)
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-9)


def test_decc_figures_catch_a_half_factor_and_a_bad_tap():
    taps = ideal_taps()
    vref = 1.25
    figures = measure.decc_figures(taps, vref, 128 / 2.5)
    assert figures["step_ff"] == pytest.approx(0.125)
    taps[300] += 0.3 * 2.5 / 1024      # one tap 0.3 LSB high
    figures = measure.decc_figures(taps, vref, 2 * 128 / 2.5)
    assert figures["dnl_lsb"] == pytest.approx(0.3, rel=1e-3)
    assert figures["inl_lsb"] == pytest.approx(0.3, rel=1e-2)


def test_decc_figures_swapped_tree_bits():
    codes = np.arange(1024)
    swapped = codes.copy()
    bit3, bit4 = (codes >> 3) & 1, (codes >> 4) & 1
    swapped = codes - (bit3 << 3) - (bit4 << 4) + (bit3 << 4) + (bit4 << 3)
    taps = 2.5 * swapped / 1024
    figures = measure.decc_figures(taps, 1.25, 2 * 128 / 2.5)
    # code 15 reads tap 23 and code 16 reads tap 8
    assert figures["dnl_lsb"] == pytest.approx(16, abs=0.01)


def test_decc_figures_rejects_rising_ceq():
    with pytest.raises(MeasureError):
        measure.decc_figures(ideal_taps()[::-1], 1.25, 102.4)


@pytest.mark.parametrize("residual", [[0.1, -0.05, 0.0], [0.0, 0.05, -0.1]])
def test_decc_figures_fit_residual_in_steps(residual):
    taps = ideal_taps()
    figures = measure.decc_figures(taps, 1.25, 2 * 128 / 2.5, residual)
    assert figures["fit_residual_steps"] == pytest.approx(0.4)
    figures = measure.decc_figures(taps, 1.25, 128 / 2.5, residual)
    assert figures["fit_residual_steps"] == pytest.approx(0.8)
    assert "fit_residual_steps" not in measure.decc_figures(taps, 1.25, 102.4)
    with pytest.raises(MeasureError):
        measure.decc_figures(taps, 1.25, 102.4, [])
    with pytest.raises(MeasureError):
        measure.decc_figures(taps, 1.25, 102.4, [0.1, float("nan")])


DECC_CODES = np.array([0, 511, 512, 513, 1023])


def nulled_outputs(gain, scale=1.0, error_ff=0.0, at=None):
    taps = ideal_taps()
    ceq = 102.4 * (1.25 - taps[DECC_CODES])
    nulled = -0.25 * (512 - DECC_CODES)
    outputs = gain * (scale * ceq + nulled + error_ff * (DECC_CODES == at))
    return outputs, taps, nulled


def test_charge_factor_takes_the_slope():
    gain = 0.020                       # V per fF
    outputs, taps, nulled = nulled_outputs(gain, scale=1.01)
    factor, residual = measure.charge_factor(DECC_CODES, outputs, taps, 1.25, gain, nulled)
    assert factor == pytest.approx(102.4 * 1.01, rel=1e-9)
    assert np.max(np.abs(residual)) == pytest.approx(0, abs=1e-9)
    # a gain read at half its value doubles the output's share, not the nulled part
    factor, _ = measure.charge_factor(DECC_CODES, outputs, taps, 1.25, gain / 2, nulled)
    assert factor == pytest.approx(102.4 * (2 * 1.01 - 1), rel=1e-9)


def test_charge_factor_residual_of_one_code():
    # five codes with code 512 at zero swing: the line takes a fifth of its error
    outputs, taps, nulled = nulled_outputs(0.020, error_ff=0.05, at=512)
    factor, residual = measure.charge_factor(DECC_CODES, outputs, taps, 1.25, 0.020, nulled)
    assert factor == pytest.approx(102.4, rel=1e-6)
    assert residual[2] == pytest.approx(0.04, rel=1e-4)
    assert np.argmax(np.abs(residual)) == 2


def test_charge_factor_rejects_bad_input():
    outputs, taps, nulled = nulled_outputs(0.020)
    with pytest.raises(MeasureError):
        measure.charge_factor(DECC_CODES[:2], outputs[:2], taps, 1.25, 0.020)
    with pytest.raises(MeasureError):
        measure.charge_factor(DECC_CODES, outputs, taps, 1.25, 0.0, nulled)
    with pytest.raises(MeasureError):
        measure.charge_factor(DECC_CODES, outputs, taps, 1.25, 0.020, nulled[:4])
    outputs[1] = float("nan")
    with pytest.raises(MeasureError):
        measure.charge_factor(DECC_CODES, outputs, taps, 1.25, 0.020, nulled)


# ---------------------------------------------------------------- linearity

@pytest.mark.parametrize("order", [1, -1])
def test_nonlinearity_of_a_bow(order):
    inputs = np.array([-60, -30, 0, 30, 60], float)
    outputs = 0.01 * inputs + 0.6 * 0.002 * (1 - (inputs / 60) ** 2)
    result = measure.nonlinearity_pct_fs(inputs[::order], outputs[::order])
    assert result == pytest.approx(0.2, rel=1e-6)


def test_nonlinearity_of_a_line_is_zero():
    inputs = np.array([-60, -30, 0, 30, 60], float)
    assert measure.nonlinearity_pct_fs(inputs, 0.01 * inputs + 0.05) == pytest.approx(0, abs=1e-12)


# ---------------------------------------------------------------- loops

def two_pole_loop(a0, pole1, pole2, frequency):
    s = 2j * math.pi * frequency
    return a0 / ((1 + s / (2 * math.pi * pole1)) * (1 + s / (2 * math.pi * pole2)))


@pytest.mark.parametrize("sign", [1, -1])
def test_phase_margin_of_two_poles(sign):
    frequency = np.logspace(0, 9, 2000)
    loop = sign * two_pole_loop(1e4, 100, 1e6, frequency)
    margin, unity, dc = measure.phase_margin(frequency, loop.real, loop.imag)
    # unity near sqrt-free closed form: |T| = 1
    exact = np.abs(two_pole_loop(1e4, 100, 1e6, np.array([unity])))[0]
    assert exact == pytest.approx(1, rel=1e-2)
    expected = 180 - math.degrees(math.atan(unity / 100) + math.atan(unity / 1e6))
    assert margin == pytest.approx(expected, abs=0.2)
    assert dc == pytest.approx(80, abs=0.01)


def test_phase_margin_without_gain_fails():
    frequency = np.logspace(0, 6, 100)
    loop = two_pole_loop(0.5, 100, 1e6, frequency)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, loop.real, loop.imag)


# ---------------------------------------------------------------- start-up

def test_start_time_after_ramp():
    time = np.linspace(0, 40e-6, 4001)
    current = np.where(time < 15e-6, 0.0, 10e-6)
    result = measure.start_time_us(time, [current], [10e-6], 10e-6)
    assert result == pytest.approx(5.0, abs=0.02)


def test_start_time_worst_signal_in_both_orders():
    time = np.linspace(0, 40e-6, 4001)
    early = np.where(time < 12e-6, 0.0, 10e-6)
    late = np.where(time < 18e-6, 0.0, 5e-6)
    first = measure.start_time_us(time, [early, late], [10e-6, 5e-6], 10e-6)
    second = measure.start_time_us(time, [late, early], [5e-6, 10e-6], 10e-6)
    assert first == pytest.approx(8.0, abs=0.02)
    assert second == pytest.approx(first)


def test_start_time_dead_cell_gives_none():
    time = np.linspace(0, 40e-6, 401)
    assert measure.start_time_us(time, [np.full(401, 1e-9)], [10e-6], 10e-6) is None

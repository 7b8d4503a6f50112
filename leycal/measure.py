# ---------------------------------------------------------------------------
# measure.py                   figures of the Leycal benches
# ---------------------------------------------------------------------------
"""Figures computed from what the benches write, as plain functions of arrays."""

import math
from pathlib import Path

import numpy as np
from scipy import interpolate


class MeasureError(ValueError):
    """A figure can't be computed from what was written."""


# ---------------------------------------------------------------- input

def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data")
    names = lines[0]
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {' '.join(words)}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    for key, values in table.items():
        if key.lower() == name.lower():
            return values
    raise MeasureError(f"no column {name!r} (have {', '.join(table)})")


def _finite(*values):
    for value in values:
        if value is None or not np.all(np.isfinite(value)):
            raise MeasureError("a value is missing or not finite")


def sample(time, values, at):
    """Linear interpolation of a waveform at one time inside its span."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    _finite(time, values)
    if time.size < 2 or not time[0] <= at <= time[-1]:
        raise MeasureError(f"time {at:g} outside the waveform")
    return float(np.interp(at, time, values))


# ---------------------------------------------------------------- trim

def residual_ff(v0, v1, added_ff=1.0):
    """Residual input offset after the trim, from outputs without and with an added capacitance."""
    _finite(v0, v1)
    if v1 == v0:
        raise MeasureError("the added capacitance moved nothing")
    return abs(v0 / (v1 - v0)) * added_ff


def search_step(reads, final_code):
    """Output step of one code from two reads of the search one code apart.

    reads maps a code to the output read with it while srch was high. Both
    reads carry the same half-step shift, so their difference is one step.
    Of the pairs, the one nearest the final code is taken.
    """
    pairs = [code for code in reads if code + 1 in reads]
    if not pairs:
        raise MeasureError(f"no two search reads one code apart (codes {sorted(reads)})")
    lower = min(pairs, key=lambda code: (max(abs(code - final_code), abs(code + 1 - final_code)), code))
    _finite(reads[lower], reads[lower + 1])
    step = abs(reads[lower] - reads[lower + 1])
    if step == 0:
        raise MeasureError(f"codes {lower} and {lower + 1} give the same output")
    return step, lower


def residual_steps(residuals_ff, step_ff):
    """The worst residual over the gain codes, in DECC steps."""
    _finite(step_ff, *residuals_ff)
    if not residuals_ff or step_ff <= 0:
        raise MeasureError("no residual or no step")
    return max(residuals_ff) / step_ff


def mean_current_ua(time, current, start, stop):
    """Mean of a supply current over a window, in uA, positive out of the supply."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    _finite(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("current window outside the waveform")
    grid = np.linspace(start, stop, 4001)
    return float(np.mean(np.interp(grid, time, current))) * 1e6


# ---------------------------------------------------------------- DECC

def step_errors(levels):
    """Mean step, DNL and INL of a level a code, in steps; the INL against the endpoint line.

    dnl[k] belongs to the step from code k to code k + 1. A level that falls
    with the code has a negative mean step, and the same DNL and INL.
    """
    levels = np.asarray(levels, float)
    _finite(levels)
    if levels.size < 3:
        raise MeasureError("too few codes")
    step = (levels[-1] - levels[0]) / (levels.size - 1)
    if step == 0:
        raise MeasureError("the first and last codes give the same level")
    dnl = np.diff(levels) / step - 1.0
    inl = (levels - (levels[0] + step * np.arange(levels.size))) / step
    return float(step), dnl, inl


def decc_figures(taps, vref, charge_factor_ff_per_v, fit_residual_ff=None):
    """Step, range and DNL of the DECC from the tap voltage of every code.

    Ceq(k) = charge_factor * (VREF - TAP(k)), the factor measured on the CSA in
    fF of equivalent input capacitance per volt of far-plate swing. The fit
    residuals of the measured codes, in fF, are given back in steps.
    """
    taps = np.asarray(taps, float)
    _finite(taps, vref, charge_factor_ff_per_v)
    if taps.size < 3:
        raise MeasureError("too few taps")
    ceq = charge_factor_ff_per_v * (vref - taps)
    step, dnl, inl = step_errors(-ceq)
    if step <= 0:
        raise MeasureError("the DECC does not fall with the code")
    figures = {
        "step_ff": step,
        "range_ff": float(min(abs(ceq[0]), abs(ceq[-1]))),
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "inl_lsb": float(np.max(np.abs(inl))),
    }
    if fit_residual_ff is not None:
        residual = np.asarray(fit_residual_ff, float)
        _finite(residual)
        if residual.size == 0:
            raise MeasureError("no fit residuals")
        figures["fit_residual_steps"] = float(np.max(np.abs(residual)) / step)
    return figures


def charge_factor(codes, outputs, taps, vref, gain_v_per_ff, nulled_ff=None):
    """Equivalent capacitance per volt of (VREF - TAP), fitted by a line to the measured codes.

    outputs are the CSA's differential output steps at those codes, in volts;
    gain_v_per_ff is the CSA's measured gain; nulled_ff is the MEMS capacitance
    applied at each code (its output share is taken off). Returns the factor in
    fF/V and each code's measured capacitance less the fitted line, in fF.
    """
    codes = np.asarray(codes, int)
    outputs = np.asarray(outputs, float)
    taps = np.asarray(taps, float)
    _finite(outputs, taps, vref, gain_v_per_ff)
    if codes.size < 3 or codes.size != outputs.size:
        raise MeasureError("need three or more measured codes with an output each")
    if gain_v_per_ff == 0:
        raise MeasureError("zero CSA gain")
    ceq = outputs / gain_v_per_ff
    if nulled_ff is not None:
        nulled_ff = np.asarray(nulled_ff, float)
        _finite(nulled_ff)
        if nulled_ff.size != codes.size:
            raise MeasureError("need one nulling capacitance a code")
        ceq = ceq - nulled_ff
    swing = vref - taps[codes]
    slope, offset = np.polyfit(swing, ceq, 1)
    return float(slope), ceq - (slope * swing + offset)


# ---------------------------------------------------------------- settling and linearity

def window_mean(time, values, start, stop):
    """Time-weighted mean of a waveform over [start, stop]."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    _finite(time, values)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    level = np.interp(grid, time, values)
    return float(np.sum(np.diff(grid) * (level[1:] + level[:-1]) / 2) / (stop - start))


def step_levels(time, values, edge, end, window):
    """Value at the edge and final value (the mean over the window that ends at end)."""
    if not edge < end - window:
        raise MeasureError("the final-value window starts before the edge")
    return sample(time, values, edge), window_mean(time, values, end - window, end)


def settling_time(time, values, edge, end, window, tolerance=1e-3):
    """Time from an edge to the last moment the error exceeds tolerance times the step, up to end.

    The step runs from the value at the edge to the final value of step_levels. A
    waveform that leaves the band inside the final-value window never settled
    within [edge, end], and gives None.
    """
    if not 0 < tolerance < 1:
        raise MeasureError(f"tolerance {tolerance:g} is not a fraction of the step")
    time, values = np.asarray(time, float), np.asarray(values, float)
    start, final = step_levels(time, values, edge, end, window)
    step = final - start
    if step == 0:
        raise MeasureError("no step after the edge")
    band = tolerance * abs(step)

    # the edge itself is the first point, 100 % off
    inside = (time > edge) & (time <= end)
    times = np.concatenate(([edge], time[inside]))
    levels = np.concatenate(([start], values[inside]))
    error = np.abs(levels - final)
    last = np.nonzero(error > band)[0][-1]
    if last + 1 >= times.size:
        return None

    # crossing into the band, between the last sample outside and the next one
    share = (error[last] - band) / (error[last] - error[last + 1])
    crossing = times[last] + share * (times[last + 1] - times[last])
    if crossing >= end - window:
        return None
    return float(crossing - edge)


def nonlinearity_pct_fs(inputs, outputs):
    """Largest deviation from the endpoint line, in percent of the output at the largest input."""
    inputs, outputs = np.asarray(inputs, float), np.asarray(outputs, float)
    _finite(inputs, outputs)
    if inputs.size < 3 or inputs.size != outputs.size:
        raise MeasureError("need three or more points")
    order = np.argsort(inputs)
    inputs, outputs = inputs[order], outputs[order]
    slope = (outputs[-1] - outputs[0]) / (inputs[-1] - inputs[0])
    line = outputs[0] + slope * (inputs - inputs[0])
    full_scale = abs(outputs[-1])
    if full_scale == 0:
        raise MeasureError("zero output at full scale")
    return float(np.max(np.abs(outputs - line)) / full_scale * 100)


# ---------------------------------------------------------------- loops

def phase_margin(frequency, gain_real, gain_imag):
    """Phase margin in degrees, unity-gain frequency and DC gain in dB of a loop gain.

    The phase is counted from 0 or 180 deg, whichever lies nearer the phase at the
    lowest frequency, so a return ratio and an inverting A*beta give the same margin.
    """
    frequency = np.asarray(frequency, float)
    loop = np.asarray(gain_real, float) + 1j * np.asarray(gain_imag, float)
    _finite(frequency, loop.real, loop.imag)
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain below one at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls below one")
    index = below[0]
    log_f = np.log10(frequency[index - 1:index + 1])
    log_m = np.log10(magnitude[index - 1:index + 1])
    crossing = 10 ** np.interp(0.0, log_m[::-1], log_f[::-1])
    phase = np.unwrap(np.angle(loop))
    phase_at = np.interp(np.log10(crossing), np.log10(frequency), phase)
    phase_dc = math.pi * round(phase[0] / math.pi)
    margin = 180.0 + math.degrees(phase_at - phase_dc)
    return float(margin), float(crossing), float(20 * np.log10(magnitude[0]))


# ---------------------------------------------------------------- start-up

def start_time_us(time, signals, expected, ramp_end, tolerance=0.02, fraction=0.5):
    """Time after the end of a supply ramp until every signal is within tolerance of its final value.

    A signal that ends below fraction of its expected value never started: None.
    """
    time = np.asarray(time, float)
    _finite(time)
    if not time[0] <= ramp_end < time[-1]:
        raise MeasureError("ramp end outside the waveform")
    worst = 0.0
    for values, want in zip(signals, expected):
        values = np.asarray(values, float)
        _finite(values)
        final = values[-1]
        if abs(final) < fraction * abs(want):
            return None
        outside = np.abs(values - final) > tolerance * abs(final)
        if np.any(outside):
            last = time[np.nonzero(outside)[0][-1]]
            worst = max(worst, last - ramp_end)
    return max(worst, 0.0) * 1e6

# ---------------------------------------------------------------------------
# post.py                      bench post-processing, prints figures
# ---------------------------------------------------------------------------
"""Reads what a bench deck wrote in $SIGNOFF_DIR and prints its figures as 'name = value'."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from leycal import decoder, measure
from leycal.measure import MeasureError

# ---------------------------------------------------------------- channel timing

TICK = 250e-9
PERIOD = 32 * TICK
RESET_RELEASE = 20.0e-6     # tick 0 of period 0 (the deck releases reset 0.1 us later)


def period_time(period, tick):
    return RESET_RELEASE + period * PERIOD + tick * TICK


def code_from_bits(table, at, threshold):
    code = 0
    for bit in range(10):
        level = measure.sample(table["time"], measure.column(table, f"v(lg_d{bit})"), at)
        code |= (level > threshold) << bit
    return code


def differential(table, plus, minus):
    return measure.column(table, plus) - measure.column(table, minus)


# ---------------------------------------------------------------- benches

def chain(folder):
    """Residual after the power-up trim, analog current and final code."""
    table = measure.read_table(folder / "chain.txt")
    time = table["time"]
    dvdd = measure.column(table, "v(dvdd)")[-1]
    output = differential(table, "v(xafe.pga_outp)", "v(xafe.pga_outn)")

    read_v0 = period_time(17, 29.9)
    read_v1 = period_time(18, 29.9)
    if measure.sample(time, measure.column(table, "v(lg_srch)"), read_v0) > dvdd / 2:
        raise MeasureError("the search had not finished by period 17")
    v0 = measure.sample(time, output, read_v0)
    v1 = measure.sample(time, output, read_v1)
    supply = -(measure.column(table, "i(vavdd)") + measure.column(table, "i(vvexc)"))
    return {
        "residual_ff": measure.residual_ff(v0, v1),
        "i_analog_ua": measure.mean_current_ua(time, supply, period_time(17, 0), period_time(19, 0)),
        "code": code_from_bits(table, read_v0, dvdd / 2),
        "v0_mv": v0 * 1e3,
        "gain_mv_per_ff": (v1 - v0) * 1e3,
    }


DECC_PERIODS = {0: 2, 511: 3, 512: 4, 1023: 5}
DECC_GAIN_PERIOD = 6
DECC_GAIN_FF = 4.0


def read_taps(path):
    """String node voltages from 'tapN = volts' lines; node 0 is VSS."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    nodes = {0: 0.0}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*tap(\d+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise MeasureError(f"{path}:{number}: not a tap line: {line.strip()}")
        try:
            nodes[int(match[1])] = float(match[2])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {match[2]}") from None
    missing = [k for k in range(1025) if k not in nodes]
    if missing:
        raise MeasureError(f"{path}: {len(missing)} string nodes missing, first {missing[0]}")
    values = np.array([nodes[k] for k in range(1025)])
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: holds nan or inf")
    return values


def decc(folder, netlist="netlist/decc_dac.sp"):
    """DECC step, range and DNL from the string node that the tree selects for every code."""
    nodes = read_taps(folder / "decc_taps.txt")
    route = decoder.decode_all(netlist)
    taps = nodes[route]
    vref = nodes[512]

    table = measure.read_table(folder / "decc_tran.txt")
    time = table["time"]
    output = differential(table, "v(xafe.csa_outp)", "v(xafe.csa_outn)")
    signal = measure.column(table, "v(dcs)")
    read = {code: period_time(period, 29.9) for code, period in DECC_PERIODS.items()}
    at_gain = period_time(DECC_GAIN_PERIOD, 29.9)
    gain = (measure.sample(time, output, at_gain) - measure.sample(time, output, read[512])) / DECC_GAIN_FF
    codes = list(read)
    outputs = [measure.sample(time, output, read[code]) for code in codes]
    nulled = [measure.sample(time, signal, read[code]) for code in codes]
    factor = measure.charge_factor(codes, outputs, taps, vref, gain, nulled)
    figures = measure.decc_figures(taps, vref, factor)
    figures["codes_misrouted"] = int(np.sum(np.array(route) != np.arange(len(route))))
    figures["gain_mv_per_ff"] = gain * 1e3
    figures["charge_ff_per_v"] = factor
    figures["worst_null_mv"] = max(abs(value) for value in outputs) * 1e3
    return figures


SETTLE_EDGE = period_time(3, 17)


def settle(folder):
    """CSA settling from the PH2 edge, at gain 1 with 60 fF and at gain 8 with 7 fF."""
    figures = {}
    for name in ("gain1", "gain8"):
        table = measure.read_table(folder / f"settle_{name}.txt")
        output = differential(table, "v(xafe.csa_outp)", "v(xafe.csa_outn)")
        figures[f"t_{name}_us"] = measure.settling_time(table["time"], output, SETTLE_EDGE, 1e-3) * 1e6
        figures[f"vod_{name}_v"] = output[-1]
    figures["t_us"] = worst(figures["t_gain1_us"], figures["t_gain8_us"])
    return figures


LINEARITY_PERIODS = (2, 3, 4, 5, 6)


def linearity(folder):
    """Endpoint nonlinearity of the PGA output over the signal levels, gain 1."""
    table = measure.read_table(folder / "linearity.txt")
    output = differential(table, "v(xafe.pga_outp)", "v(xafe.pga_outn)")
    reads = [period_time(period, 29.9) for period in LINEARITY_PERIODS]
    signal = [measure.sample(table["time"], measure.column(table, "v(dcs)"), at) for at in reads]
    values = [measure.sample(table["time"], output, at) for at in reads]
    return {
        "nl_pct_fs": measure.nonlinearity_pct_fs(signal, values),
        "gain_mv_per_ff": (values[-1] - values[0]) / (signal[-1] - signal[0]) * 1e3,
    }


def worst(*values):
    """The largest of figures where larger is worse."""
    if not values:
        raise MeasureError("no figures")
    return max(values)


BENCHES = {"chain": chain, "decc": decc, "settle": settle, "linearity": linearity}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m leycal.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[0]](folder)
    except MeasureError as error:
        print(f"error: {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

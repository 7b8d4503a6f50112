# ---------------------------------------------------------------------------
# post.py                      bench post-processing, prints figures
# ---------------------------------------------------------------------------
"""Reads what a bench deck wrote in $SIGNOFF_DIR and prints its figures as 'name = value'."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from leycal import decoder, measure, runcost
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

CHAIN_READS = {"v0_g31": 17, "v1_g31": 18, "v0_g0": 19, "v1_g0": 20}    # read: period
CHAIN_SEARCH_PERIODS = range(17)
READ_TICK = 29.9


def chain(folder):
    """Residual after the power-up trim at gain codes 31 and 0, analog current and final code.

    The step comes from the search's own reads, so a gain-0 residual is never
    judged against the gain-31 step.
    """
    table = measure.read_table(folder / "chain.txt")
    time = table["time"]
    dvdd = measure.column(table, "v(dvdd)")[-1]
    output = differential(table, "v(xafe.pga_outp)", "v(xafe.pga_outn)")
    srch = measure.column(table, "v(lg_srch)")

    def read(period):
        return measure.sample(time, output, period_time(period, READ_TICK))

    if measure.sample(time, srch, period_time(CHAIN_READS["v0_g31"], READ_TICK)) > dvdd / 2:
        raise MeasureError("the search had not finished by period 17")
    reads = {name: read(period) for name, period in CHAIN_READS.items()}
    code = code_from_bits(table, period_time(CHAIN_READS["v0_g31"], READ_TICK), dvdd / 2)
    if code_from_bits(table, period_time(CHAIN_READS["v1_g0"], READ_TICK), dvdd / 2) != code:
        raise MeasureError("the code moved after the search")

    search = {}
    for period in CHAIN_SEARCH_PERIODS:
        at = period_time(period, READ_TICK)
        if measure.sample(time, srch, at) > dvdd / 2:
            search[code_from_bits(table, at, dvdd / 2)] = read(period)
    step_v, lower = measure.search_step(search, code)

    gain31 = reads["v1_g31"] - reads["v0_g31"]
    step_ff = step_v / abs(gain31)
    residual31 = measure.residual_ff(reads["v0_g31"], reads["v1_g31"])
    residual0 = measure.residual_ff(reads["v0_g0"], reads["v1_g0"])
    supply = -(measure.column(table, "i(vavdd)") + measure.column(table, "i(vvexc)"))
    return {
        "residual_ff": residual31,
        "residual_steps": measure.residual_steps([residual31, residual0], step_ff),
        "residual_g0_ff": residual0,
        "step_ff": step_ff,
        "step_codes": lower,
        "i_analog_ua": measure.mean_current_ua(time, supply, period_time(17, 0), period_time(19, 0)),
        "code": code,
        "v0_mv": reads["v0_g31"] * 1e3,
        "gain_mv_per_ff": gain31 * 1e3,
        "gain_g0_mv_per_ff": (reads["v1_g0"] - reads["v0_g0"]) * 1e3,
        **chain_cost(folder / "run.log"),
    }


def bench_cost(log):
    """Counts of a block bench: from 0 to the first stored point, then to its end.

    The deck marks 'count store' where it starts storing (after the supply
    ramp, the reset hold and the first periods) and 'count end' at its end.
    """
    marks = runcost.read_marks(log)
    start = runcost.window(marks, "start", "store")
    periods = runcost.window(marks, "store", "end")
    return {
        "start_points_per_us": start["points_per_us"],
        "start_iter_per_us": start["iterations_per_us"],
        "points_per_us": periods["points_per_us"],
        "iter_per_us": periods["iterations_per_us"],
        "cpu_s_per_us": periods["cpu_s_per_us"],
    }


def chain_cost(log):
    """Time points, iterations and CPU seconds of the ramp, the reset hold and the search."""
    marks = runcost.read_marks(log)
    ramp = runcost.window(marks, "start", "ramp")
    hold = runcost.window(marks, "ramp", "mark0")
    period = runcost.window(marks, "mark1", "mark2")
    search = runcost.window(marks, "mark0", "mark3")
    figures = {}
    for name, counts in (("ramp", ramp), ("hold", hold)):
        figures[f"{name}_points_per_us"] = counts["points_per_us"]
        figures[f"{name}_iter_per_us"] = counts["iterations_per_us"]
        figures[f"{name}_cpu_s_per_us"] = counts["cpu_s_per_us"]
    period_us = PERIOD * 1e6
    figures["period_points"] = period["points_per_us"] * period_us
    figures["period_iter"] = period["iterations_per_us"] * period_us
    figures["period_cpu_s"] = period["cpu_s_per_us"] * period_us
    figures["search_cpu_s_per_period"] = search["cpu_s_per_us"] * period_us
    figures["search_iter_per_period"] = search["iterations_per_us"] * period_us
    whole = runcost.window(marks, "start", "end")
    figures["total_iter"] = whole["iterations_per_us"] * whole["span_us"]
    figures["total_points"] = whole["points_per_us"] * whole["span_us"]
    figures["total_cpu_s"] = whole["cpu_s_per_us"] * whole["span_us"]
    return figures


DECC_PERIODS = {0: 2, 511: 3, 512: 4, 513: 5, 1023: 6}     # measured code: period
DECC_GAIN_PERIOD = 7                                        # code 512 with 4 fF
DECC_REFERENCE_TICK = 14.9                                  # the PGA's CDS sample falls at tick 15
DECC_READ_TICK = 29.9
DECC_NULL_LIMIT = 0.1                                       # V, the CSA's window at a nulled code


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


def decc_tap_net(k):
    """The channel net that the deck prints as tapK."""
    return {0: "vss", 512: "vref", 513: "vref1", 1024: "vexc"}.get(k, f"xdac.s{k}")


def decc(folder, afe="netlist/leycal_afe.sp", leaves="netlist"):
    """DECC step, range and DNL from the string node that the channel's tree selects for every code."""
    nodes = read_taps(folder / "decc_taps.txt")
    route, tree = decoder.decode_all(afe, leaves)
    if tree.string != [decc_tap_net(k) for k in range(len(tree.string))]:
        raise MeasureError("the string nodes that the deck prints are not the traced string in order")
    taps = nodes[route]
    vref = nodes[512]

    table = measure.read_table(folder / "decc_tran.txt")
    time = table["time"]
    output = differential(table, "v(xafe.csa_outp)", "v(xafe.csa_outn)")
    signal = measure.column(table, "v(dcs)")

    def read(period):
        return measure.sample(time, output, period_time(period, DECC_READ_TICK))

    def charge(period):
        return read(period) - measure.sample(time, output, period_time(period, DECC_REFERENCE_TICK))

    def applied(period):
        return measure.sample(time, signal, period_time(period, DECC_READ_TICK))

    codes = list(DECC_PERIODS)
    held = {code: read(DECC_PERIODS[code]) for code in codes}
    worst_code = max(codes, key=lambda code: abs(held[code]))
    if abs(held[worst_code]) > DECC_NULL_LIMIT:
        raise MeasureError(f"code {worst_code} leaves the CSA at {held[worst_code] * 1e3:.1f} mV, "
                           f"outside the {DECC_NULL_LIMIT * 1e3:.0f} mV of a nulled code")
    added = applied(DECC_GAIN_PERIOD) - applied(DECC_PERIODS[512])
    if added == 0:
        raise MeasureError("the gain period applies no capacitance")
    gain = (charge(DECC_GAIN_PERIOD) - charge(DECC_PERIODS[512])) / added

    outputs = [charge(DECC_PERIODS[code]) for code in codes]
    nulled = [applied(DECC_PERIODS[code]) for code in codes]
    factor, residual = measure.charge_factor(codes, outputs, taps, vref, gain, nulled)
    figures = measure.decc_figures(taps, vref, factor, residual)
    figures["codes_misrouted"] = int(np.sum(np.array(route) != np.arange(len(route))))
    figures["gain_mv_per_ff"] = gain * 1e3
    figures["charge_ff_per_v"] = factor
    figures["worst_null_mv"] = abs(held[worst_code]) * 1e3
    figures.update(bench_cost(folder / "run.log"))
    return figures


# ---------------------------------------------------------------- DNL at DC

DNL_NODES = "dnl_nodes.txt"
NODE_LINE = re.compile(r"\s*(\S+)\s*=\s*(\S+)\s*")
DNL_SUPPLY = "vvexc#branch"


def read_nodes(path):
    """{name in lower case: value} of every vector of one operating point, from ngspice's 'print all'."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        match = NODE_LINE.fullmatch(line)
        if not match:
            raise MeasureError(f"{path}:{number}: not a 'name = value' line: {line.strip()[:80]}")
        try:
            value = float(match[2])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {match[2]}") from None
        if not np.isfinite(value):
            raise MeasureError(f"{path}:{number}: {match[1]} is {match[2]}")
        name = match[1].lower()
        if name in values:
            raise MeasureError(f"{path}:{number}: {name} appears twice")
        values[name] = value
    if not values:
        raise MeasureError(f"{path}: no values")
    return values


def node_code(nodes, tree, supply="avdd"):
    """The code on the tree's gate lines, each line high above half the supply; complements must agree."""
    if supply not in nodes:
        raise MeasureError(f"no node {supply} for the code lines' levels")
    half = nodes[supply] / 2
    bits = {}
    for gate, (bit, inverted) in sorted(tree.lines.items()):
        if gate not in nodes:
            raise MeasureError(f"no node {gate} for code bit {bit}")
        level = (nodes[gate] > half) ^ bool(inverted)
        if bits.setdefault(bit, level) != level:
            raise MeasureError(f"the lines of code bit {bit} are not complementary")
    return sum(int(level) << bit for bit, level in bits.items())


def dnl(folder, afe="netlist/leycal_afe.sp", leaves="netlist"):
    """DNL of the DECC over every code, from the string nodes at the DC operating point through the tree as wired.

    dnl_code is the code whose step from the code below is the worst. The tap
    offset is the tap's voltage less that of the node that the deck's code
    selects: the tree carries no DC current, so it is about zero.
    """
    path = folder / DNL_NODES
    nodes = read_nodes(path)
    route, tree = decoder.decode_all(afe, leaves)
    missing = [net for net in tree.string if net not in nodes]
    if missing:
        raise MeasureError(f"{path}: {len(missing)} of the {len(tree.string)} string nodes missing, "
                           f"first {missing[0]}")
    for net in (tree.tap, DNL_SUPPLY):
        if net not in nodes:
            raise MeasureError(f"{path}: no {net}")
    string = np.array([nodes[net] for net in tree.string])
    step, errors, integral = measure.step_errors(string[route])
    if step <= 0:
        raise MeasureError("the string nodes do not rise with the code")
    code = node_code(nodes, tree)
    return {
        "dnl_lsb": float(np.max(np.abs(errors))),
        "inl_lsb": float(np.max(np.abs(integral))),
        "dnl_code": int(np.argmax(np.abs(errors))) + 1,
        "step_mv": step * 1e3,
        "codes_misrouted": int(np.sum(np.array(route) != np.arange(len(route)))),
        "code": code,
        "tap_offset_uv": (nodes[tree.tap] - string[route[code]]) * 1e6,
        "i_vexc_ua": -nodes[DNL_SUPPLY] * 1e6,
        **runcost.read_op(folder / "run.log"),
    }


SETTLE_CASES = {"gain8": (2, 31), "gain1": (5, 0)}     # measured period, gain code
SETTLE_HOLD = 8e-6
SETTLE_TOLERANCE = 1e-3

# The final value is the mean CSA output over the last 0.5 us before PH2 falls.
SETTLE_FINAL_WINDOW = 0.5e-6

# The PGA counts as linear when its output at the read is within 2 % of G(kg)
# times the CSA step since its reference sample, and neither output comes within
# 0.4 V of VSS or AVDD from the read to the end of the hold. The margin is not
# checked before the read because the PGA runs open loop from PH1 falling to PH2
# rising and reaches a rail there in every period.
SETTLE_GAIN_TOLERANCE = 0.02
SETTLE_RAIL_MARGIN = 0.4


def settle_times(period):
    """PGA reference sample, PH2 edge, read and end of the hold in a measured period."""
    return (period_time(period, 15), period_time(period, 17), period_time(period, 29.9),
            period_time(period, 32) + SETTLE_HOLD)


def check_hold(table, edge, end):
    """PH2 must rise at the edge and stay high to the end of the hold."""
    time = table["time"]
    ph2 = measure.column(table, "v(lg_ph2)")
    high = measure.column(table, "v(dvdd)")[-1] / 2
    span = (time > edge + 20e-9) & (time < end - 20e-9)
    if measure.sample(time, ph2, edge - 0.1e-6) > high or not np.any(span) or np.any(ph2[span] < high):
        raise MeasureError(f"PH2 is not held from {edge * 1e6:.3f} us to {end * 1e6:.3f} us")


def check_pga_linear(table, name, code, reference, read, end):
    """Fails if the PGA output departs from G(kg) times the CSA step or nears a rail."""
    time = table["time"]
    csa = differential(table, "v(xafe.csa_outp)", "v(xafe.csa_outn)")
    pga = differential(table, "v(xafe.pga_outp)", "v(xafe.pga_outn)")
    expected = (1 + 7 * code / 31) * (measure.sample(time, csa, read) - measure.sample(time, csa, reference))
    error = measure.sample(time, pga, read) - expected
    if expected == 0 or abs(error) > SETTLE_GAIN_TOLERANCE * abs(expected):
        raise MeasureError(f"{name}: PGA output at the read is {error * 1e3:+.1f} mV off G(kg) times "
                           f"the CSA step ({expected * 1e3:.1f} mV), so the PGA is not linear")

    span = (time >= read) & (time <= end)
    avdd = measure.column(table, "v(avdd)")[span]
    headroom = min(np.min(np.minimum(side[span], avdd - side[span]))
                   for side in (measure.column(table, "v(xafe.pga_outp)"), measure.column(table, "v(xafe.pga_outn)")))
    if headroom < SETTLE_RAIL_MARGIN:
        raise MeasureError(f"{name}: a PGA output comes within {headroom:.3f} V of a rail "
                           f"(margin {SETTLE_RAIL_MARGIN} V), so the PGA is not linear")
    return error / expected * 100, headroom


def settle(folder):
    """CSA settling to 0.1 % after the PH2 edge, gain 8 with 10 fF and gain 1 with 60 fF, worse case."""
    table = measure.read_table(folder / "settle.txt")
    time = table["time"]
    csa = differential(table, "v(xafe.csa_outp)", "v(xafe.csa_outn)")
    cases = {}
    for name, (period, code) in SETTLE_CASES.items():
        reference, edge, read, end = settle_times(period)
        check_hold(table, edge, end)
        gain_error, headroom = check_pga_linear(table, name, code, reference, read, end)
        start, final = measure.step_levels(time, csa, edge, end, SETTLE_FINAL_WINDOW)
        settled = measure.settling_time(time, csa, edge, end, SETTLE_FINAL_WINDOW, SETTLE_TOLERANCE)
        if settled is None:
            raise MeasureError(f"{name}: the CSA output is not settled to {SETTLE_TOLERANCE:.1%} "
                               f"by the end of the {(end - edge) * 1e6:.2f} us hold")
        cases[name] = {
            "t_us": settled * 1e6,
            "err_pct_at_read": abs(measure.sample(time, csa, read) - final) / abs(final - start) * 100,
            "step_v": final - start,
            "pga_err_pct": gain_error,
            "pga_headroom_v": headroom,
        }

    figures = {
        "t_us": worst(*(case["t_us"] for case in cases.values())),
        "err_pct_at_read": worst(*(case["err_pct_at_read"] for case in cases.values())),
    }
    for name, case in cases.items():
        figures[f"t_{name}_us"] = case["t_us"]
        figures[f"err_{name}_pct_at_read"] = case["err_pct_at_read"]
        figures[f"step_{name}_v"] = case["step_v"]
        figures[f"pga_err_{name}_pct"] = case["pga_err_pct"]
        figures[f"pga_headroom_{name}_v"] = case["pga_headroom_v"]
    figures.update(bench_cost(folder / "run.log"))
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
        **bench_cost(folder / "run.log"),
    }


def worst(*values):
    """The largest of figures where larger is worse."""
    if not values:
        raise MeasureError("no figures")
    return max(values)


BENCHES = {"chain": chain, "decc": decc, "dnl": dnl, "settle": settle, "linearity": linearity}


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

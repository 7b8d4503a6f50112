# ---------------------------------------------------------------------------
# test_post.py                 bench post-processing on synthetic tables
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from leycal import post
from leycal.measure import MeasureError


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_counts(path, marks):
    """A run.log with ngspice's counts after each 'count NAME at SECONDS' mark."""
    lines = []
    for name, at, cpu, iterations, points in marks:
        lines += [f"count {name} at {at:g}", f"Total analysis time (seconds) = {cpu:g}",
                  f"Transient iterations = {iterations}", f"Transient timepoints = {points}"]
    (path / "run.log").write_text("\n".join(lines) + "\n")


def bench_counts(path, end):
    """Counts of a block bench: 2,000 iterations to 20 us, then 300 a microsecond."""
    span = (end - 20e-6) * 1e6
    write_counts(path, [("store", 20e-6, 100, 2000, 800), ("end", end, 100 + 20 * span, 2000 + 300 * span,
                                                           800 + 90 * span)])


# ---------------------------------------------------------------- chain

# Codes of a search toward 592: three settle periods at 512, bits 9 to 1, then
# bit 0 by three votes at 591 and the final check by three at 592.
SEARCH_UP = [512] * 4 + [768, 640, 576, 608, 592, 584, 588, 590] + [591] * 3 + [592] * 2
SEARCH_DOWN = [512] * 4 + [768, 640, 576, 608, 592, 600, 596, 594] + [593] * 3 + [592] * 2


def chain_table(path, final=592, search=SEARCH_UP, residual_ff=(0.01, 0.01), step_ff=0.25,
                gain_v_per_ff=(0.16, 0.02), srch_low_at=None):
    """A channel whose output is G (residual - step (k - k*) + half a step while srch + signal).

    residual_ff and gain_v_per_ff are given at gain codes 31 and 0.
    """
    time = np.linspace(0, 188e-6, 18801)
    codes = np.full(time.size, final)
    for period, code in enumerate(search):
        codes[time >= post.period_time(period, 2)] = code
    codes[time >= post.period_time(len(search), 2)] = final
    done_at = post.period_time(len(search), 2) if srch_low_at is None else srch_low_at
    srch = time < done_at
    gain_zero = time >= post.period_time(19, 2)
    signal = np.where((time >= post.period_time(18, 4)) & (time < post.period_time(19, 4)), 1.0, 0.0)
    signal[time >= post.period_time(20, 4)] = 1.0
    gain = np.where(gain_zero, gain_v_per_ff[1], gain_v_per_ff[0])
    residual = np.where(gain_zero, residual_ff[1], residual_ff[0])
    output = gain * (residual - step_ff * (codes - final) + np.where(srch, step_ff / 2, 0) + signal)
    columns = {
        "time": time,
        "v(xafe.pga_outp)": 1.65 + output / 2,
        "v(xafe.pga_outn)": 1.65 - output / 2,
        "i(vavdd)": np.full(time.size, -200e-6),
        "i(vvexc)": np.full(time.size, -12e-6),
        "v(lg_srch)": np.where(srch, 1.2, 0.0),
        "v(dvdd)": np.full(time.size, 1.2),
    }
    for bit in range(10):
        columns[f"v(lg_d{bit})"] = 1.2 * ((codes >> bit) & 1)
    write_table(path / "chain.txt", columns)
    write_counts(path, [("ramp", 12e-6, 60, 2400, 1200), ("mark0", 20e-6, 68, 2800, 1400),
                        ("mark1", 68e-6, 548, 20800, 7400), ("mark2", 76e-6, 628, 23800, 8400),
                        ("mark3", 156e-6, 1428, 53800, 18400), ("end", 188e-6, 1748, 65800, 22400)])


def test_chain_figures(tmp_path):
    chain_table(tmp_path, residual_ff=(0.025, 0.025))
    figures = post.chain(tmp_path)
    assert figures["residual_ff"] == pytest.approx(0.025, rel=1e-6)
    assert figures["residual_g0_ff"] == pytest.approx(0.025, rel=1e-6)
    assert figures["step_ff"] == pytest.approx(0.25, rel=1e-6)
    assert figures["residual_steps"] == pytest.approx(0.1, rel=1e-6)
    assert figures["i_analog_ua"] == pytest.approx(212, rel=1e-6)
    assert figures["code"] == 592
    assert figures["gain_mv_per_ff"] == pytest.approx(160)
    assert figures["gain_g0_mv_per_ff"] == pytest.approx(20)


@pytest.mark.parametrize("search, lower", [(SEARCH_UP, 591), (SEARCH_DOWN, 592)])
def test_chain_step_from_search_reads_in_both_orders(tmp_path, search, lower):
    chain_table(tmp_path, search=search, residual_ff=(0.1, 0.1), step_ff=0.3)
    figures = post.chain(tmp_path)
    assert figures["step_codes"] == lower
    assert figures["step_ff"] == pytest.approx(0.3, rel=1e-6)
    assert figures["residual_steps"] == pytest.approx(0.1 / 0.3, rel=1e-6)


def test_chain_gain_zero_residual_has_its_own_step(tmp_path):
    # Four steps off at gain 0 read against the gain-31 step would give 0.5.
    chain_table(tmp_path, residual_ff=(0.02, 1.0), step_ff=0.25, gain_v_per_ff=(0.16, 0.02))
    figures = post.chain(tmp_path)
    assert figures["residual_g0_ff"] == pytest.approx(1.0, rel=1e-6)
    assert figures["residual_steps"] == pytest.approx(4.0, rel=1e-6)


def test_chain_worst_gain_in_either_order(tmp_path):
    chain_table(tmp_path, residual_ff=(0.2, 0.05))
    assert post.chain(tmp_path)["residual_steps"] == pytest.approx(0.8, rel=1e-6)
    chain_table(tmp_path, residual_ff=(0.05, 0.2))
    assert post.chain(tmp_path)["residual_steps"] == pytest.approx(0.8, rel=1e-6)


def test_chain_without_a_code_pair_fails(tmp_path):
    chain_table(tmp_path, search=[512] * 4 + [768, 640, 576, 608, 592, 584, 588, 590] + [594] * 5)
    with pytest.raises(MeasureError, match="one code apart"):
        post.chain(tmp_path)


def test_chain_cost_counts(tmp_path):
    chain_table(tmp_path)
    figures = post.chain(tmp_path)
    assert figures["ramp_points_per_us"] == pytest.approx(100)
    assert figures["hold_iter_per_us"] == pytest.approx(50)
    assert figures["period_iter"] == pytest.approx(3000)
    assert figures["period_points"] == pytest.approx(1000)
    assert figures["period_cpu_s"] == pytest.approx(80)
    assert figures["search_cpu_s_per_period"] == pytest.approx(80)
    assert figures["total_iter"] == pytest.approx(65800)


def test_chain_without_cost_marks_fails(tmp_path):
    chain_table(tmp_path)
    (tmp_path / "run.log").write_text("Circuit: * chain\n")
    with pytest.raises(MeasureError):
        post.chain(tmp_path)


def test_chain_negative_residual(tmp_path):
    chain_table(tmp_path, residual_ff=(-0.25, -0.25))
    assert post.chain(tmp_path)["residual_ff"] == pytest.approx(0.25)


def test_chain_unfinished_search_fails(tmp_path):
    chain_table(tmp_path, srch_low_at=post.period_time(18, 2))
    with pytest.raises(MeasureError):
        post.chain(tmp_path)


def test_chain_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.chain(tmp_path)


# ---------------------------------------------------------------- linearity

def test_linearity_of_a_bowed_transfer(tmp_path):
    time = np.linspace(30e-6, 75.8e-6, 4581)
    levels = [-60, -30, 0, 30, 60]
    signal = np.full(time.size, -60.0)
    for period, level in zip(post.LINEARITY_PERIODS, levels):
        signal[time >= post.period_time(period, 4)] = level
    output = 0.02 * signal + 1.2 * 0.001 * (1 - (signal / 60) ** 2)
    write_table(tmp_path / "linearity.txt", {
        "time": time,
        "v(xafe.pga_outp)": 1.65 + output / 2,
        "v(xafe.pga_outn)": 1.65 - output / 2,
        "v(dcs)": signal,
    })
    bench_counts(tmp_path, 75.8e-6)
    figures = post.linearity(tmp_path)
    assert figures["nl_pct_fs"] == pytest.approx(0.1, rel=1e-3)
    assert figures["gain_mv_per_ff"] == pytest.approx(20, rel=1e-6)
    assert figures["start_iter_per_us"] == pytest.approx(100)
    assert figures["start_points_per_us"] == pytest.approx(40)
    assert figures["iter_per_us"] == pytest.approx(300)
    assert figures["points_per_us"] == pytest.approx(90)
    assert figures["cpu_s_per_us"] == pytest.approx(20)


def test_linearity_without_cost_marks_fails(tmp_path):
    test_linearity_of_a_bowed_transfer(tmp_path)
    (tmp_path / "run.log").write_text("Circuit: * linearity\n")
    with pytest.raises(MeasureError):
        post.linearity(tmp_path)


def test_worst_in_both_orders():
    assert post.worst(1.0, 3.0) == 3.0
    assert post.worst(3.0, 1.0) == 3.0
    with pytest.raises(MeasureError):
        post.worst()


def test_main_rejects_unknown_bench(capsys):
    assert post.main(["nothing"]) == 2


# ---------------------------------------------------------------- DECC

NETLIST = Path(__file__).parent.parent / "netlist"


def decc_tables(path, factor=102.4, gain=0.02, bad_node=None, nodes=1025, nulled=1.0, error_ff=None):
    """Taps of an ideal string and a CSA output in the bench's periods.

    Each period's reset level differs, the charge steps in at tick 17, and
    error_ff adds charge at chosen codes.
    """
    volts = 2.5 * np.arange(1025) / 1024
    if bad_node is not None:
        volts[bad_node] += 0.4 * 2.5 / 1024
    lines = [f"tap{k} = {volts[k]:.10e}" for k in range(1, nodes)]
    (path / "decc_taps.txt").write_text("\n".join(lines) + "\n")
    vref = volts[512]
    time = np.arange(20e-6, post.period_time(post.DECC_GAIN_PERIOD, 30), 10e-9)
    output = np.zeros(time.size)
    signal = np.zeros(time.size)
    schedule = [(period, code, -factor * (vref - volts[code]) * nulled) for code, period in post.DECC_PERIODS.items()]
    schedule.append((post.DECC_GAIN_PERIOD, 512, 4.0))
    for period, code, level in schedule:
        reset = 0.004 * (period - 4)
        charge = factor * (vref - volts[code]) + level + (error_ff or {}).get(code, 0.0)
        start = time >= post.period_time(period, 1)
        signal[start] = level
        output[start] = reset
        output[time >= post.period_time(period, 17)] = reset + gain * charge
    write_table(path / "decc_tran.txt", {"time": time, "v(xafe.csa_outp)": 1.65 + output / 2,
                                         "v(xafe.csa_outn)": 1.65 - output / 2, "v(dcs)": signal})
    bench_counts(path, 83.5e-6)


def test_decc_figures_from_tables(tmp_path):
    decc_tables(tmp_path)
    figures = post.decc(tmp_path)
    assert figures["step_ff"] == pytest.approx(0.25, rel=1e-4)
    assert figures["range_ff"] == pytest.approx(127.75, rel=1e-4)
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-3)
    assert figures["fit_residual_steps"] == pytest.approx(0, abs=1e-3)
    assert figures["gain_mv_per_ff"] == pytest.approx(20, rel=1e-4)
    assert figures["charge_ff_per_v"] == pytest.approx(102.4, rel=1e-4)
    assert figures["codes_misrouted"] == 0
    # the reset level of period 6 (code 1023) is the largest held output
    assert figures["worst_null_mv"] == pytest.approx(8, rel=1e-3)


def test_decc_half_charge_halves_the_step(tmp_path):
    decc_tables(tmp_path, factor=51.2)
    figures = post.decc(tmp_path)
    assert figures["step_ff"] == pytest.approx(0.125, rel=1e-4)
    assert figures["gain_mv_per_ff"] == pytest.approx(20, rel=1e-4)


def test_decc_half_step_at_mid_scale_shows_in_the_fit_residual(tmp_path):
    # five codes, so the line absorbs a fifth of an error at code 512
    decc_tables(tmp_path, error_ff={512: 0.125})
    figures = post.decc(tmp_path)
    assert figures["fit_residual_steps"] == pytest.approx(0.4, rel=1e-3)
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("first, second", [(0, 1023), (1023, 0)])
def test_decc_worst_null_in_both_orders(tmp_path, first, second):
    decc_tables(tmp_path, error_ff={first: 2.0, second: -3.0})
    # code 0 (period 2) holds a reset level of -8 mV and code 1023 (period 6) one of +8 mV
    reset = {0: -8, 1023: 8}
    expected = max(abs(reset[first] + 40), abs(reset[second] - 60))
    assert expected == (68 if second == 0 else 52)
    assert post.decc(tmp_path)["worst_null_mv"] == pytest.approx(expected, rel=1e-3)


def test_decc_code_outside_the_null_window_fails(tmp_path):
    decc_tables(tmp_path, nulled=0.9)
    with pytest.raises(MeasureError, match="outside"):
        post.decc(tmp_path)


def test_decc_bad_tap_shows_in_dnl(tmp_path):
    decc_tables(tmp_path, bad_node=700)
    assert post.decc(tmp_path)["dnl_lsb"] == pytest.approx(0.4, rel=1e-2)


def test_decc_maps_codes_through_the_channel_as_wired(tmp_path):
    decc_tables(tmp_path)
    text = (NETLIST / "leycal_afe.sp").read_text()
    crossed = text.replace("lg_d3    D3 ", "lg_dX    D3 ").replace("lg_d4    D4 ", "lg_d3    D4 ")
    crossed = crossed.replace("lg_dX    D3 ", "lg_d4    D3 ")
    assert crossed != text
    (tmp_path / "leycal_afe.sp").write_text(crossed)
    figures = post.decc(tmp_path, tmp_path / "leycal_afe.sp", NETLIST)
    assert figures["codes_misrouted"] == 512
    # code 15 reads node 23 and code 16 reads node 8
    assert figures["dnl_lsb"] == pytest.approx(16, rel=1e-3)


def test_decc_undriven_tree_gates_fail(tmp_path):
    decc_tables(tmp_path)
    text = (NETLIST / "leycal_afe.sp").read_text()
    wrong = text.replace("D9B D8B D7B D6B D5B D4B D3B D2B D1B D0B AVDD decc_dac",
                         "DB9 DB8 DB7 DB6 DB5 DB4 DB3 DB2 DB1 DB0 AVDD decc_dac")
    assert wrong != text
    (tmp_path / "leycal_afe.sp").write_text(wrong)
    with pytest.raises(MeasureError, match="not driven|driven by 0"):
        post.decc(tmp_path, tmp_path / "leycal_afe.sp", NETLIST)


def test_decc_missing_node_fails(tmp_path):
    decc_tables(tmp_path, nodes=1000)
    with pytest.raises(MeasureError):
        post.decc(tmp_path)


def test_decc_garbled_tap_file_fails(tmp_path):
    decc_tables(tmp_path)
    with open(tmp_path / "decc_taps.txt", "a") as handle:
        handle.write("tap12 = nonsense\n")
    with pytest.raises(MeasureError):
        post.decc(tmp_path)


def test_decc_missing_transient_fails(tmp_path):
    decc_tables(tmp_path)
    (tmp_path / "decc_tran.txt").unlink()
    with pytest.raises(MeasureError):
        post.decc(tmp_path)

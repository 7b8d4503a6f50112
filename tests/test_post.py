# ---------------------------------------------------------------------------
# test_post.py                 bench post-processing on synthetic tables
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from leycal import post
from leycal.measure import MeasureError


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------- chain

def chain_table(path, v0, v1, code, srch_low_at=150e-6):
    time = np.linspace(0, 172e-6, 17201)
    output = np.where(time < post.period_time(18, 0), v0, v1)
    columns = {
        "time": time,
        "v(xafe.pga_outp)": 1.65 + output / 2,
        "v(xafe.pga_outn)": 1.65 - output / 2,
        "i(vavdd)": np.full(time.size, -200e-6),
        "i(vvexc)": np.full(time.size, -12e-6),
        "v(lg_srch)": np.where(time < srch_low_at, 1.2, 0.0),
        "v(dvdd)": np.full(time.size, 1.2),
    }
    for bit in range(10):
        columns[f"v(lg_d{bit})"] = np.full(time.size, 1.2 * ((code >> bit) & 1))
    write_table(path / "chain.txt", columns)


def test_chain_figures(tmp_path):
    chain_table(tmp_path, 0.004, 0.164, 592)
    figures = post.chain(tmp_path)
    assert figures["residual_ff"] == pytest.approx(0.025, rel=1e-6)
    assert figures["i_analog_ua"] == pytest.approx(212, rel=1e-6)
    assert figures["code"] == 592
    assert figures["gain_mv_per_ff"] == pytest.approx(160)


def test_chain_negative_residual(tmp_path):
    chain_table(tmp_path, -0.040, 0.120, 591)
    assert post.chain(tmp_path)["residual_ff"] == pytest.approx(0.25)


def test_chain_unfinished_search_fails(tmp_path):
    chain_table(tmp_path, 0.004, 0.164, 592, srch_low_at=170e-6)
    with pytest.raises(MeasureError):
        post.chain(tmp_path)


def test_chain_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.chain(tmp_path)


# ---------------------------------------------------------------- settle

def settle_table(path, name, tau, step):
    time = np.linspace(40e-6, 60.2e-6, 20201)
    edge = post.SETTLE_EDGE
    output = np.where(time < edge, 0.0, step * (1 - np.exp(-(time - edge) / tau)))
    write_table(path / f"settle_{name}.txt", {
        "time": time,
        "v(xafe.csa_outp)": 1.65 + output / 2,
        "v(xafe.csa_outn)": 1.65 - output / 2,
        "v(xafe.pga_outp)": np.full(time.size, 1.65),
        "v(xafe.pga_outn)": np.full(time.size, 1.65),
    })


@pytest.mark.parametrize("slow", ["gain1", "gain8"])
def test_settle_reports_the_slower_case(tmp_path, slow):
    for name in ("gain1", "gain8"):
        settle_table(tmp_path, name, 0.6e-6 if name == slow else 0.3e-6, 1.2 if name == "gain1" else 0.14)
    figures = post.settle(tmp_path)
    # the last sample sits 1.1e-8 of the step short of the final value
    assert figures["t_us"] == pytest.approx(0.6 * math.log(1000), rel=2e-2)
    assert figures[f"t_{slow}_us"] == figures["t_us"]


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
    figures = post.linearity(tmp_path)
    assert figures["nl_pct_fs"] == pytest.approx(0.1, rel=1e-3)
    assert figures["gain_mv_per_ff"] == pytest.approx(20, rel=1e-6)


def test_worst_in_both_orders():
    assert post.worst(1.0, 3.0) == 3.0
    assert post.worst(3.0, 1.0) == 3.0
    with pytest.raises(MeasureError):
        post.worst()


def test_main_rejects_unknown_bench(capsys):
    assert post.main(["nothing"]) == 2


# ---------------------------------------------------------------- DECC

def decc_tables(path, factor=102.4, gain=0.02, bad_node=None, nodes=1025):
    volts = 2.5 * np.arange(1025) / 1024
    if bad_node is not None:
        volts[bad_node] += 0.4 * 2.5 / 1024
    lines = [f"tap{k} = {volts[k]:.9e}" for k in range(1, nodes)]
    (path / "decc_taps.txt").write_text("\n".join(lines) + "\n")
    vref = volts[512]
    time = np.linspace(30e-6, 75.8e-6, 4581)
    output = np.zeros(time.size)
    signal = np.zeros(time.size)
    schedule = [(post.DECC_PERIODS[code], code, -0.25 * (512 - code)) for code in post.DECC_PERIODS]
    schedule.append((post.DECC_GAIN_PERIOD, 512, post.DECC_GAIN_FF))
    for period, code, null in schedule:
        mask = time >= post.period_time(period, 4)
        signal[mask] = null
        output[mask] = gain * (factor * (vref - volts[code]) + null)
    write_table(path / "decc_tran.txt", {"time": time, "v(xafe.csa_outp)": 1.65 + output / 2,
                                         "v(xafe.csa_outn)": 1.65 - output / 2, "v(dcs)": signal})


def test_decc_figures_from_tables(tmp_path):
    decc_tables(tmp_path)
    figures = post.decc(tmp_path)
    assert figures["step_ff"] == pytest.approx(0.25, rel=1e-4)
    assert figures["range_ff"] == pytest.approx(127.75, rel=1e-4)
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-3)
    assert figures["gain_mv_per_ff"] == pytest.approx(20, rel=1e-6)
    assert figures["codes_misrouted"] == 0


def test_decc_half_charge_halves_the_step(tmp_path):
    decc_tables(tmp_path, factor=51.2)
    assert post.decc(tmp_path)["step_ff"] == pytest.approx(0.125, rel=1e-4)


def test_decc_bad_tap_shows_in_dnl(tmp_path):
    decc_tables(tmp_path, bad_node=700)
    assert post.decc(tmp_path)["dnl_lsb"] == pytest.approx(0.4, rel=1e-2)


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

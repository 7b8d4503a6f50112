# ---------------------------------------------------------------------------
# test_noise.py                noise estimate on spectra with known answers
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from leycal import noise
from leycal.measure import MeasureError

CASES = Path(__file__).parent / "cases"

BOLTZMANN = 1.380649e-23
KT_27C = BOLTZMANN * 300.15
KT_85C = BOLTZMANN * 358.15


def single_pole(frequency, density, corner):
    return density / (1 + (frequency / corner) ** 2)


def folded_single_pole(density, corner, interval):
    """int S0/(1 + (f/fc)^2) * 4 sin^2(pi f T) df from 0 to infinity."""
    return 2 * density * math.pi * corner / 2 * (1 - math.exp(-2 * math.pi * corner * interval))


# ---------------------------------------------------------------- CDS fold

@pytest.mark.parametrize("corner", [20e3, 1e6])
def test_cds_fold_of_a_single_pole(corner):
    frequency = np.geomspace(1, 1e10, 201)
    psd = single_pole(frequency, 4e-12, corner)
    expected = folded_single_pole(4e-12, corner, 3.75e-6)
    assert noise.cds_variance(frequency, psd) == pytest.approx(expected, rel=2e-3)


def test_cds_fold_follows_the_interval():
    frequency = np.geomspace(1, 1e10, 201)
    psd = single_pole(frequency, 1e-12, 50e3)
    short = noise.cds_variance(frequency, psd, interval=1e-6)
    long = noise.cds_variance(frequency, psd, interval=8e-6)
    assert short == pytest.approx(folded_single_pole(1e-12, 50e3, 1e-6), rel=2e-3)
    assert long == pytest.approx(folded_single_pole(1e-12, 50e3, 8e-6), rel=2e-3)
    assert long > 2 * short


def test_cds_fold_of_white_noise_in_a_band():
    # int 4 sin^2(pi f T) df = 2 (f2 - f1) - (sin(2 pi f2 T) - sin(2 pi f1 T)) / (pi T)
    start, stop, interval = 1e3, 1e5, 3.75e-6
    frequency = np.array([start, 1e4, stop])
    weight = 2 * (stop - start) - (math.sin(2 * math.pi * stop * interval)
                                   - math.sin(2 * math.pi * start * interval)) / (math.pi * interval)
    assert noise.cds_variance(frequency, np.full(3, 2e-15)) == pytest.approx(2e-15 * weight, rel=1e-4)


def test_cds_cancels_slow_noise():
    frequency = np.geomspace(1, 1e6, 121)
    psd = single_pole(frequency, 1e-9, 10)
    assert noise.cds_variance(frequency, psd) < 1e-3 * 1e-9 * math.pi * 10 / 2


@pytest.mark.parametrize("psd", [[1e-12, np.nan, 1e-12], [1e-12, -1e-14, 1e-12]])
def test_cds_fold_rejects_bad_spectra(psd):
    with pytest.raises(MeasureError):
        noise.cds_variance([1e3, 1e4, 1e5], psd)


def test_cds_fold_rejects_falling_frequencies():
    with pytest.raises(MeasureError):
        noise.cds_variance([1e5, 1e4, 1e3], [1e-12] * 3)


# ---------------------------------------------------------------- kT/C terms

def test_decc_ktc_hand_number():
    # sqrt(4 kT 128 fF) / 2.5 V at 27 C
    assert noise.decc_ktc_sigma(27) == pytest.approx(math.sqrt(4 * KT_27C * 128e-15) / 2.5, rel=1e-9)
    assert noise.decc_ktc_sigma(27) == pytest.approx(18.425e-18, rel=1e-4)


def test_pga_ktc_hand_number():
    # both summing nodes, 650 fF each, on 62 fF feedback, at 160 mV/fF
    sigma = noise.pga_ktc_sigma(27, 0.16e15)
    assert sigma == pytest.approx(math.sqrt(2 * KT_27C * 650e-15) / 62e-15 / 0.16e15, rel=1e-9)
    assert sigma == pytest.approx(7.3989e-18, rel=1e-4)
    assert noise.pga_ktc_sigma(27, 0.08e15) == pytest.approx(2 * sigma)


def test_reset_leak_hand_number():
    # both 5.55 pF inputs at 85 C, 1.5 us after reset with tau = 0.55 us
    sigma = noise.reset_leak_sigma(85, 0.55e-6)
    assert sigma == pytest.approx(math.sqrt(2 * KT_85C * 5.55e-12) * math.exp(-1.5 / 0.55) / 2.5, rel=1e-9)
    assert noise.af_per_rthz(sigma) == pytest.approx(0.024514, rel=1e-4)


def test_reset_leak_grows_with_tau():
    assert noise.reset_leak_sigma(27, 0.8e-6) > noise.reset_leak_sigma(27, 0.4e-6)
    with pytest.raises(MeasureError):
        noise.reset_leak_sigma(27, 0.0)


def test_ktc_rises_with_temperature():
    assert noise.decc_ktc_sigma(85) / noise.decc_ktc_sigma(-40) == pytest.approx(math.sqrt(358.15 / 233.15))


# ---------------------------------------------------------------- conversion

def test_af_per_rthz_at_the_sample_rate():
    assert noise.af_per_rthz(125e-18) == pytest.approx(0.5)
    assert noise.af_per_rthz(125e-18, sample_rate=500e3) == pytest.approx(0.25)


def test_root_sum_square():
    assert noise.root_sum_square(0.3, 0.4) == pytest.approx(0.5)


# ---------------------------------------------------------------- small-signal results

def test_time_constant_of_a_single_pole():
    frequency = np.geomspace(1e3, 1e8, 201)
    magnitude = 0.6 / np.sqrt(1 + (frequency / 400e3) ** 2)
    assert noise.time_constant(frequency, magnitude) == pytest.approx(1 / (2 * math.pi * 400e3), rel=1e-2)


def test_time_constant_needs_a_corner():
    frequency = np.geomspace(1e3, 1e8, 201)
    with pytest.raises(MeasureError):
        noise.time_constant(frequency, np.full(frequency.size, 0.6))


def test_value_at_inside_the_sweep_only():
    frequency = np.geomspace(1e2, 1e6, 41)
    assert noise.value_at(frequency, np.full(41, 0.16), 3e3) == pytest.approx(0.16)
    with pytest.raises(MeasureError):
        noise.value_at(frequency, np.full(41, 0.16), 10)


# ---------------------------------------------------------------- noise sources

def test_raw_divider_sources():
    # 10 k over 30 k: each resistor gives 4kT R (share)^2 at the output
    names, data = noise.read_raw(CASES / "noise_divider_ascii.txt")
    assert names[0] == "frequency" and data.shape == (3, 9)
    r1 = data[:, names.index("onoise_r1")]
    assert r1 == pytest.approx(math.sqrt(4 * KT_27C * 10e3 * 0.75 ** 2), rel=1e-4)
    ranking = noise.contributions(names, data)
    assert [name for _, name in ranking] == ["r1", "r2"]
    assert ranking[0][0] / ranking[1][0] == pytest.approx(10e3 * 0.75 ** 2 / (30e3 * 0.25 ** 2))


def write_raw(path, names, data):
    lines = ["Title: synthetic", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(data)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(data):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")


SOURCE_NAMES = ["frequency", "inoise_spectrum", "onoise_n.xa.xm1.nsg13_hv_nmos",
                "onoise_n.xa.xm1.nsg13_hv_nmos_idid", "onoise_r.xb.xc1.r1", "onoise_r.xb.xc1.r1_thermal",
                "onoise_spectrum"]


def source_data(frequency, first, second):
    total = np.sqrt(first ** 2 + second ** 2)
    return np.column_stack([frequency, total, first, first, second, second, total])


@pytest.mark.parametrize("first_share", [0.8, 0.2])
def test_contributions_ranked_in_both_orders(tmp_path, first_share):
    frequency = np.geomspace(1e3, 1e8, 51)
    psd = single_pole(frequency, 1e-12, 1e6)
    data = source_data(frequency, np.sqrt(first_share * psd), np.sqrt((1 - first_share) * psd))
    write_raw(tmp_path / "noise_devices.raw", SOURCE_NAMES, data)
    ranking = noise.contributions(*noise.read_raw(tmp_path / "noise_devices.raw"))
    assert len(ranking) == 2
    top = "xa.xm1" if first_share > 0.5 else "xb.xc1"
    assert ranking[0][1] == top
    assert ranking[0][0] / (ranking[0][0] + ranking[1][0]) == pytest.approx(max(first_share, 1 - first_share))


def test_contributions_reject_nan():
    frequency = np.geomspace(1e3, 1e8, 11)
    data = source_data(frequency, np.full(11, 1e-8), np.full(11, 1e-8))
    data[4, 4] = np.nan
    with pytest.raises(MeasureError):
        noise.contributions(SOURCE_NAMES, data)


def test_contributions_reject_a_hidden_negative_source():
    # the total is lower than its sources' squares allow, as with a negative density
    frequency = np.geomspace(1e3, 1e8, 11)
    data = source_data(frequency, np.full(11, 1e-8), np.full(11, 1e-8))
    data[:, -1] = 1e-8
    with pytest.raises(MeasureError):
        noise.contributions(SOURCE_NAMES, data)


@pytest.mark.parametrize("damage", ["missing", "no_values", "short", "text"])
def test_read_raw_rejects_bad_files(tmp_path, damage):
    path = tmp_path / "noise_devices.raw"
    if damage != "missing":
        text = (CASES / "noise_divider_ascii.txt").read_text()
        if damage == "no_values":
            text = text.split("Values:")[0]
        elif damage == "short":
            text = text[:-60]
        else:
            text = text.replace("1.114991013342260e-08", "1.11499x", 1)
        path.write_text(text)
    with pytest.raises(MeasureError):
        noise.read_raw(path)


# ---------------------------------------------------------------- whole estimate

def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


DENSITY = 3.7e-11           # V^2/Hz at the PGA output, white below 1 MHz
GAIN = 0.16                 # V/fF
TAU_CORNER = 400e3


def bench_files(folder):
    frequency = np.geomspace(100, 1e9, 141)
    psd = single_pole(frequency, DENSITY, 1e6)
    write_table(folder / "noise_psd.txt", {"frequency": frequency, "onoise_spectrum": np.sqrt(psd)})
    write_table(folder / "noise_gain.txt", {"frequency": frequency,
                                            "pga_v_per_ff": GAIN / np.sqrt(1 + (frequency / 1e6) ** 2),
                                            "csa_v_per_ff": GAIN / 8 / np.sqrt(1 + (frequency / 1e6) ** 2)})
    tau_frequency = np.geomspace(1e3, 1e8, 201)
    write_table(folder / "noise_tau.txt", {"frequency": tau_frequency,
                                           "csa_v": 0.6 / np.sqrt(1 + (tau_frequency / TAU_CORNER) ** 2)})
    write_raw(folder / "noise_devices.raw", SOURCE_NAMES,
              source_data(frequency, np.sqrt(0.7 * psd), np.sqrt(0.3 * psd)))


def test_estimate_against_hand_numbers(tmp_path):
    bench_files(tmp_path)
    figures, ranking = noise.estimate(tmp_path, 27)

    nyquist = math.sqrt(125e3 / 2)
    ota = math.sqrt(folded_single_pole(DENSITY, 1e6, 3.75e-6)) / (GAIN * 1e15) * 1e18 / nyquist
    decc = math.sqrt(4 * KT_27C * 128e-15) / 2.5 * 1e18 / nyquist
    pga = math.sqrt(2 * KT_27C * 650e-15) / 62e-15 / (GAIN * 1e15) * 1e18 / nyquist
    tau = 1 / (2 * math.pi * TAU_CORNER)
    leak = math.sqrt(2 * KT_27C * 5.55e-12) * math.exp(-1.5e-6 / tau) / 2.5 * 1e18 / nyquist

    assert figures["ota_af_rthz"] == pytest.approx(ota, rel=2e-3)
    assert figures["decc_ktc_af_rthz"] == pytest.approx(decc, rel=1e-6)
    assert figures["pga_ktc_af_rthz"] == pytest.approx(pga, rel=1e-4)
    assert figures["reset_leak_af_rthz"] == pytest.approx(leak, rel=5e-2)
    assert figures["in_af_rthz"] == pytest.approx(math.sqrt(ota ** 2 + decc ** 2 + pga ** 2 + leak ** 2), rel=2e-3)
    assert figures["gain_mv_per_ff"] == pytest.approx(160, rel=1e-4)
    assert figures["tau_us"] == pytest.approx(tau * 1e6, rel=1e-2)
    assert [name for _, name in ranking] == ["xa.xm1", "xb.xc1"]


@pytest.mark.parametrize("name", ["noise_psd.txt", "noise_gain.txt", "noise_tau.txt", "noise_devices.raw"])
def test_estimate_fails_without_a_file(tmp_path, name):
    bench_files(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError):
        noise.estimate(tmp_path, 27)


def test_estimate_fails_on_nan_spectrum(tmp_path):
    bench_files(tmp_path)
    path = tmp_path / "noise_psd.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].split()[0] + " nan"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        noise.estimate(tmp_path, 27)


def test_main_prints_figures_and_the_caveat(tmp_path, monkeypatch, capsys):
    bench_files(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert noise.main() == 0
    output = capsys.readouterr().out
    assert "in_af_rthz = " in output
    assert "estimate from .noise plus kT/C" in output


@pytest.mark.parametrize("missing", ["file", "temperature"])
def test_main_prints_no_figure_on_failure(tmp_path, monkeypatch, capsys, missing):
    bench_files(tmp_path)
    if missing == "file":
        (tmp_path / "noise_gain.txt").unlink()
        monkeypatch.setenv("SIGNOFF_TEMP", "27")
    else:
        monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main() != 0
    assert " = " not in capsys.readouterr().out

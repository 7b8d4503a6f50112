# ---------------------------------------------------------------------------
# noise.py                     input-referred noise of the channel
# ---------------------------------------------------------------------------
"""Input-referred noise at gain 8, an estimate from .noise plus kT/C.

ngspice has no periodic noise analysis, so the transfer-phase spectrum at the
PGA output is folded with the CDS difference and the sampled charges are added.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy import constants

from leycal import measure
from leycal.measure import MeasureError

# ---------------------------------------------------------------- channel values

VEXC = 2.5                  # proof-mass step, V
SAMPLE_RATE = 125e3         # one CDS result a period, Hz
CDS_INTERVAL = 3.75e-6      # PGA reference sample (tick 15) to STB (tick 30)
RESET_GAP = 1.5e-6          # PH1A falls (tick 9) to the PGA reference sample (tick 15)

DECC_HALF = 128e-15         # Coff', each storage half
CSA_INPUT = 5.55e-12        # each CSA input: sensor, pad, Ccc, DECC half, Cf, wire and gate
PGA_FEEDBACK = 62e-15       # Cfb
PGA_SAMPLED = 650e-15       # summing node (Cin 496 fF, Cfb, wire, gate) plus Cfb's reset plate

GAIN_FREQUENCY = 3e3        # flat band: above the bench's 1 GH paths, below the loop poles
TOP_CONTRIBUTORS = 10

NOTE = ("note: in_af_rthz is an estimate from .noise plus kT/C, because ngspice has "
        "no periodic noise analysis")


# ---------------------------------------------------------------- equations

def thermal_energy(temperature_c):
    """kT in joules at a temperature in degrees Celsius."""
    return constants.k * (temperature_c + constants.zero_Celsius)


def cds_variance(frequency, psd, interval=CDS_INTERVAL, ripples=200, points_per_ripple=40):
    """Variance of the CDS difference, sigma^2 = int S(f) * 4 sin^2(pi f T) df.

    The one-sided PSD is interpolated in log-log onto a grid that resolves the
    weight's ripple (period 1/T). Above the given number of ripples the weight
    is replaced by its mean of 2, because the PSD barely moves over one ripple.
    """
    frequency, psd = np.asarray(frequency, float), np.asarray(psd, float)
    if frequency.size < 2 or frequency.size != psd.size:
        raise MeasureError("a PSD needs two or more points, one per frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(psd))):
        raise MeasureError("the PSD holds nan or inf")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must be positive and rising")
    if np.any(psd < 0):
        raise MeasureError("the PSD is negative")

    def density(grid):
        floor = max(np.max(psd) * 1e-30, 1e-300)
        return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(psd, floor))))

    start, stop = frequency[0], frequency[-1]
    split = min(stop, ripples / interval)
    step = 1 / (interval * points_per_ripple)
    count = max(1001, int(math.ceil(split * math.log(split / start) / step)) + 1)
    fine = np.geomspace(start, split, count)
    variance = np.trapezoid(density(fine) * 4 * np.sin(np.pi * fine * interval) ** 2, fine)
    if split < stop:
        coarse = np.geomspace(split, stop, 2001)
        variance += np.trapezoid(density(coarse) * 2, coarse)
    return float(variance)


def decc_ktc_sigma(temperature_c, half=DECC_HALF, vexc=VEXC):
    """Input capacitance sigma of both storage halves, each sampled in PH1 and PH2."""
    return math.sqrt(4 * thermal_energy(temperature_c) * half) / vexc


def pga_ktc_sigma(temperature_c, gain_v_per_f, sampled=PGA_SAMPLED, feedback=PGA_FEEDBACK):
    """Input capacitance sigma of the charge left on both PGA summing nodes by PH1."""
    output_variance = 2 * thermal_energy(temperature_c) * sampled / feedback ** 2
    return math.sqrt(output_variance) / gain_v_per_f


def reset_leak_sigma(temperature_c, tau, gap=RESET_GAP, node=CSA_INPUT, vexc=VEXC):
    """Input capacitance sigma of the reset kT/C not yet settled at the reference sample."""
    if not tau > 0:
        raise MeasureError("the CSA time constant must be positive")
    return math.sqrt(2 * thermal_energy(temperature_c) * node) * math.exp(-gap / tau) / vexc


def af_per_rthz(sigma_f, sample_rate=SAMPLE_RATE):
    """A capacitance sigma per sample, spread over the Nyquist band, in aF/rtHz."""
    return sigma_f * 1e18 / math.sqrt(sample_rate / 2)


def root_sum_square(*values):
    return math.sqrt(sum(value ** 2 for value in values))


# ---------------------------------------------------------------- small-signal results

def value_at(frequency, magnitude, at):
    """Magnitude at one frequency, interpolated in log frequency."""
    frequency, magnitude = np.asarray(frequency, float), np.asarray(magnitude, float)
    if frequency.size < 2 or not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep")
    return float(np.interp(math.log(at), np.log(frequency), magnitude))


def time_constant(frequency, magnitude, reference=GAIN_FREQUENCY):
    """tau = 1/(2 pi f3dB) of a low-pass response, f3dB taken against the reference frequency."""
    frequency, magnitude = np.asarray(frequency, float), np.asarray(magnitude, float)
    flat = value_at(frequency, magnitude, reference)
    if not flat > 0:
        raise MeasureError("no response in the flat band")
    above = frequency > reference
    ratio = magnitude[above] / flat
    below = np.nonzero(ratio < 1 / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError("the response never falls by 3 dB above the reference")
    first = below[0]
    log_f = np.log(frequency[above][first - 1:first + 1])
    level = ratio[first - 1:first + 1]
    corner = math.exp(np.interp(1 / math.sqrt(2), level[::-1], log_f[::-1]))
    return 1 / (2 * math.pi * corner)


# ---------------------------------------------------------------- noise contributions

def read_raw(path):
    """Names and data of a real-valued ngspice ASCII raw file, one row per point."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    header, marker, values = path.read_text().partition("\nValues:\n")
    if not marker:
        raise MeasureError(f"{path}: not an ASCII raw file")
    fields = {}
    lines = header.splitlines()
    for line in lines:
        key, colon, value = line.partition(":")
        if colon and not line.startswith("\t"):
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split("\t")[2] for index in range(count)]
        table = np.array(values.split(), dtype=float).reshape(points, count + 1)
    except (KeyError, ValueError, IndexError) as error:
        raise MeasureError(f"{path}: garbled ({error})") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise MeasureError(f"{path}: points out of order")
    return names, table[:, 1:]


def display_name(name):
    """xcsa.xota.xm1a from onoise_n.xcsa.xota.xm1a.nsg13_hv_nmos."""
    parts = name.removeprefix("onoise_").split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    if len(parts) > 2:
        parts = parts[:-1]
    return ".".join(parts)


def contributions(names, data, interval=CDS_INTERVAL):
    """CDS-folded output variance of every noise source, largest first.

    ngspice gives each source's output density in V/rtHz. A negative density
    shows up as nan or as squares that no longer add up to onoise_spectrum,
    and either one fails the estimate.
    """
    data = np.asarray(data, float)
    if not np.all(np.isfinite(data)) or np.any(data < 0):
        bad = [names[index] for index in range(len(names)) if not np.all(np.isfinite(data[:, index]))
               or np.any(data[:, index] < 0)]
        raise MeasureError(f"negative or nan noise from {', '.join(bad[:5])}")
    if "frequency" not in names or "onoise_spectrum" not in names:
        raise MeasureError("the noise data has no frequency or onoise_spectrum")
    frequency = data[:, names.index("frequency")]
    total = data[:, names.index("onoise_spectrum")]

    known = set(names)
    sources = []
    for index, name in enumerate(names):
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        pieces = name.split("_")
        if any("_".join(pieces[:cut]) in known for cut in range(2, len(pieces))):
            continue                                    # a component of a device's total
        sources.append(index)
    if not sources:
        raise MeasureError("the noise data lists no sources")

    summed = np.sum(data[:, sources] ** 2, axis=1)
    mismatch = np.max(np.abs(summed / np.maximum(total ** 2, 1e-300) - 1))
    if mismatch > 0.01:
        raise MeasureError(f"the sources add up to the total only within {mismatch:.1%}")

    shares = [(cds_variance(frequency, data[:, index] ** 2, interval), display_name(names[index]))
              for index in sources]
    return sorted(shares, reverse=True)


# ---------------------------------------------------------------- bench

def estimate(folder, temperature_c):
    """Every figure of the noise bench, and the CDS-folded contributions."""
    folder = Path(folder)
    spectrum = measure.read_table(folder / "noise_psd.txt")
    frequency = measure.column(spectrum, "frequency")
    psd = measure.column(spectrum, "onoise_spectrum") ** 2

    gain_table = measure.read_table(folder / "noise_gain.txt")
    gain = value_at(measure.column(gain_table, "frequency"),
                    measure.column(gain_table, "pga_v_per_ff"), GAIN_FREQUENCY) * 1e15
    if not gain > 0:
        raise MeasureError("zero channel gain")

    tau_table = measure.read_table(folder / "noise_tau.txt")
    tau = time_constant(measure.column(tau_table, "frequency"), measure.column(tau_table, "csa_v"))

    names, data = read_raw(folder / "noise_devices.raw")
    ranking = contributions(names, data)

    terms = {
        "ota_af_rthz": af_per_rthz(math.sqrt(cds_variance(frequency, psd)) / gain),
        "decc_ktc_af_rthz": af_per_rthz(decc_ktc_sigma(temperature_c)),
        "pga_ktc_af_rthz": af_per_rthz(pga_ktc_sigma(temperature_c, gain)),
        "reset_leak_af_rthz": af_per_rthz(reset_leak_sigma(temperature_c, tau)),
    }
    figures = {"in_af_rthz": root_sum_square(*terms.values())}
    figures.update(terms)
    figures["gain_mv_per_ff"] = gain * 1e-15 * 1e3
    figures["tau_us"] = tau * 1e6
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    return figures, ranking


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        temperature_c = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        print("error: noise: SIGNOFF_TEMP is not a temperature", file=sys.stderr)
        return 1
    try:
        figures, ranking = estimate(folder, temperature_c)
    except MeasureError as error:
        print(f"error: noise: {error}", file=sys.stderr)
        return 1

    total = sum(variance for variance, _ in ranking)
    print(f"CDS-folded output noise by source, {len(ranking)} sources, none negative or nan:")
    for variance, name in ranking[:TOP_CONTRIBUTORS]:
        print(f"  {name:32s} {variance / total * 100:6.2f} %")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(NOTE)
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ---------------------------------------------------------------------------
# model.py                     channel model of errors and noise
# ---------------------------------------------------------------------------
"""Transfer, DECC sweep, noise and power-up search of the channel, as equations.

    Vod = G(kg) * ((VEXC - dVcm) * dC + VEXC * Ceq(k)) / Cf
    Ceq(k) = 2 * Coff * (VREF - TAP(k)) / VEXC
    dVcm = VEXC * (Cs - Ccc) / Cin
    G(kg) = Cin(kg) / Cfb

dVcm is the step of the inputs' common mode in the transfer, left where the
cancel capacitor Ccc differs from the sensor's Cs. It scales the sensor's
charge and leaves the DECC's, which is differential.
"""

import math

import numpy as np
from scipy import constants

from leycal import measure
from leycal.measure import MeasureError

# ---------------------------------------------------------------- kit

# cap_cmim of the kit: area and perimeter terms, in F per um^2 and F per um,
# and its temperature coefficients about 27 C. The area term moves with the
# MIM corner, the perimeter term does not.
MIM_AREA = 1.5e-15
MIM_PERIMETER = 40e-18
MIM_TC1 = 3.6e-6
MIM_TC2 = 2e-9
MIM_TNOM = 27.0
MIM_CORNERS = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}


def mim_capacitance(width_um, length_um, corner="typ", temperature_c=MIM_TNOM):
    """C = (carea * w * l + cperi * 2 (w + l)) * (1 + TC1 dT + TC2 dT^2)."""
    if corner not in MIM_CORNERS:
        raise MeasureError(f"no MIM corner {corner!r}")
    if not (width_um > 0 and length_um > 0):
        raise MeasureError("a MIM capacitor needs a positive width and length")
    delta = temperature_c - MIM_TNOM
    plates = MIM_AREA * MIM_CORNERS[corner] * width_um * length_um
    edges = MIM_PERIMETER * 2 * (width_um + length_um)
    return (plates + edges) * (1 + MIM_TC1 * delta + MIM_TC2 * delta ** 2)


# ---------------------------------------------------------------- transfer

CODES = 1024
CODE_MID = 512
GAIN_CODES = 32


def ceq(taps, vref, storage, vexc):
    """Equivalent input capacitance of every code, from the tap voltages, in F."""
    taps = np.asarray(taps, float)
    measure._finite(taps, vref, storage, vexc)
    if vexc <= 0 or storage <= 0:
        raise MeasureError("VEXC and the storage capacitor must be positive")
    return 2 * storage * (vref - taps) / vexc


def pga_gain(code, fixed, unit, feedback):
    """G(kg) = (Cin0 + kg * Cunit) / Cfb."""
    if not 0 <= code < GAIN_CODES:
        raise MeasureError(f"gain code {code} outside 0 to {GAIN_CODES - 1}")
    if feedback <= 0:
        raise MeasureError("the PGA's feedback capacitor must be positive")
    return (fixed + code * unit) / feedback


def common_step(vexc, sensor, cancel, node):
    """dVcm = VEXC * (Cs - Ccc) / Cin, Cin being all that each input sees."""
    if node <= 0:
        raise MeasureError("the input node capacitance must be positive")
    return vexc * (sensor - cancel) / node


def signal_slope(gain, vexc, feedback, common=0.0):
    """Output volts per farad of sensor mismatch, G * (VEXC - dVcm) / Cf."""
    if feedback <= 0:
        raise MeasureError("Cf must be positive")
    return gain * (vexc - common) / feedback


def code_slope(gain, storage, feedback, tap_below, tap_above):
    """Output volts per code across a code, from the taps one code either side.

    The output falls as the code rises, and the slope is given as a positive
    number: G * 2 Coff (TAP(k+1) - TAP(k-1)) / 2 / Cf.
    """
    if feedback <= 0:
        raise MeasureError("Cf must be positive")
    return gain * storage * (tap_above - tap_below) / feedback


def slope_error_pct(pairs):
    """Worst |model / transistors - 1| of (model, transistors) pairs, in percent."""
    if not pairs:
        raise MeasureError("no slopes to compare")
    errors = []
    for model, transistors in pairs:
        measure._finite(model, transistors)
        if transistors == 0:
            raise MeasureError("a transistor slope is zero")
        errors.append(abs(model / transistors - 1) * 100)
    return max(errors)


def sweep(levels):
    """Step, DNL and INL in steps of a DECC that falls with the code.

    dnl[k] is the step from code k - 1 to k (0 at code 0), and the INL is
    taken against the endpoint line.
    """
    step, dnl, inl = measure.step_errors(-np.asarray(levels, float))
    if step <= 0:
        raise MeasureError("the DECC does not fall with the code")
    return step, np.concatenate([[0.0], dnl]), inl


# ---------------------------------------------------------------- noise

SAMPLE_RATE = 125e3


def thermal_energy(temperature_c):
    return constants.k * (temperature_c + constants.zero_Celsius)


def af_per_rthz(sigma_f, sample_rate=SAMPLE_RATE):
    """A capacitance sigma per sample, spread over the Nyquist band."""
    return sigma_f * 1e18 / math.sqrt(sample_rate / 2)


def storage_ktc(temperature_c, storage, vexc):
    """Both storage halves, each sampled at the tap and at the reference: 4 kT C / VEXC^2."""
    return math.sqrt(4 * thermal_energy(temperature_c) * storage) / vexc


def reset_leak(temperature_c, node, tau, gap, vexc):
    """Cf's reset kT/C on both inputs, left by CDS as exp(-gap / tau)."""
    if not tau > 0:
        raise MeasureError("the CSA time constant must be positive")
    return math.sqrt(2 * thermal_energy(temperature_c) * node) * math.exp(-gap / tau) / vexc


def pga_ktc(temperature_c, sampled, feedback, gain_v_per_f):
    """Charge that PH1 leaves on both PGA summing nodes, at the output and back to the input."""
    output = math.sqrt(2 * thermal_energy(temperature_c) * sampled) / feedback
    return output / gain_v_per_f


def cmfb_ktc(temperature_c, sense, feedback, vexc, imbalance):
    """The CSA CMFB's sampled kT/C is common mode, and reaches the difference through Cf's imbalance."""
    common = math.sqrt(thermal_energy(temperature_c) / (2 * sense))
    return common * imbalance * feedback / vexc


def comparator_noise(sigma_v, gain_v_per_f):
    """The comparator's input noise of one decision, back to the channel's input."""
    if gain_v_per_f <= 0:
        raise MeasureError("the channel gain must be positive")
    return sigma_v / gain_v_per_f


def root_sum_square(values):
    return math.sqrt(sum(value ** 2 for value in values))


def dynamic_range_db(noise_af_rthz, full_scale_ff=60.0, band_hz=1e3):
    """A full-scale sine against the noise in the band: 20 log10((FS / sqrt 2) / (n sqrt B))."""
    if not noise_af_rthz > 0:
        raise MeasureError("the noise density must be positive")
    if not (full_scale_ff > 0 and band_hz > 0):
        raise MeasureError("full scale and band must be positive")
    signal = full_scale_ff * 1e-15 / math.sqrt(2)
    noise = noise_af_rthz * 1e-18 * math.sqrt(band_hz)
    return 20 * math.log10(signal / noise)


# ---------------------------------------------------------------- search

SETTLE_COMPARES = 2         # strobes of periods 0 and 1, before the first decision
VOTES = 3


def run_search(compare):
    """Final code of the power-up search, as leycal_ctrl decides it.

    compare(code) is the comparator's decision at one strobe with the search's
    half step applied, True for a positive residual. It is called once per
    strobe in time order, from period 0 until the search is done, so a caller
    can draw one noise value a call.
    """
    for _ in range(SETTLE_COMPARES):
        compare(CODE_MID)

    code = CODE_MID
    for bit in range(9, 0, -1):
        if not compare(code):
            code &= ~(1 << bit)
        code |= 1 << (bit - 1)

    # bit 0 by a majority of three
    if sum(compare(code) for _ in range(VOTES)) >= 2:
        if code == CODES - 1:
            return code
        code += 1
        if sum(compare(code) for _ in range(VOTES)) < 2:
            code -= 1
        return code

    code &= ~1
    if sum(compare(code) for _ in range(VOTES)) < 2 and code != 0:
        code -= 1
    return code


def search_population(levels, half_step, read_sigma, offset_sigma, count=10000, seed=20261, margin_steps=1.0):
    """Residuals of seeded searches over mismatches spread evenly across the DECC's range.

    levels is Ceq(k) in fF. Each part draws one offset and each compare one
    noise value, both in fF at the comparator. A search compares
    dC + Ceq(k) + half step + offset + noise with zero; the residual is
    dC + Ceq(k) at the end, in fF. Returns (mismatches, codes, residuals).
    """
    levels = np.asarray(levels, float)
    measure._finite(levels, half_step, read_sigma, offset_sigma)
    if levels.size != CODES:
        raise MeasureError(f"{levels.size} levels, expected {CODES}")
    if read_sigma < 0 or offset_sigma < 0 or count < 1:
        raise MeasureError("noise, offset and count must not be negative")
    step = (levels[0] - levels[-1]) / (CODES - 1)
    low, high = -levels[0] + margin_steps * step, -levels[-1] - margin_steps * step
    generator = np.random.default_rng(seed)
    mismatches = generator.uniform(low, high, count)
    offsets = generator.normal(0.0, offset_sigma, count)
    noise = generator.normal(0.0, read_sigma, (count, 40))

    codes = np.empty(count, int)
    for part in range(count):
        draws = iter(noise[part])
        base = mismatches[part] + half_step + offsets[part]
        codes[part] = run_search(lambda code: base + levels[code] + next(draws) > 0)
    return mismatches, codes, mismatches + levels[codes]


def residual_figures(residuals, step):
    """Share of searches more than one step off, in percent, and the 99th percentile in steps."""
    residuals = np.abs(np.asarray(residuals, float)) / step
    measure._finite(residuals)
    if residuals.size == 0:
        raise MeasureError("no searches")
    return {
        "share_over_one_step_pct": float(np.mean(residuals > 1.0) * 100),
        "residual_p99_steps": float(np.percentile(residuals, 99)),
        "residual_max_steps": float(np.max(residuals)),
    }

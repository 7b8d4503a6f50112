# ---------------------------------------------------------------------------
# model_bench.py               model bench: simulations, model, figures
# ---------------------------------------------------------------------------
"""The model at one corner, from its own runs of the DECC, the noise and the transfer.

Run by signoff as a command bench from the project's root. It writes three
decks in $SIGNOFF_DIR with the corner's header and cells, runs each in
ngspice, and prints the model's figures and its slopes against the
transistors'.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from leycal import decoder, measure, model, noise, post
from leycal.measure import MeasureError

# ---------------------------------------------------------------- decks

DECKS = {"taps": "tb/dnl.sp", "noise": "tb/noise.sp", "transfer": "tb/model.sp"}
INCLUDE = re.compile(r"^(\s*\.include\s+)(\S+)(.*)$", re.I)
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|singular matrix|simulation\(s\) aborted", re.I)


def compose(deck, header, cells, root):
    """The deck's title, the corner's header and cells, then the deck with its includes made absolute."""
    lines = Path(deck).read_text().splitlines()
    if not lines:
        raise MeasureError(f"{deck}: empty deck")
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match and not Path(match[2]).is_absolute():
            line = f"{match[1]}{Path(root) / match[2]}{match[3]}"
        body.append(line)
    return "\n".join([lines[0], f".include {header}", f".include {cells}", *body]) + "\n"


def simulate(name, folder, header, cells, root):
    """Runs one deck in ngspice; a non-zero exit or an error line fails the bench."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(compose(root / DECKS[name], header, cells, root))
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit {result.returncode}"
        raise MeasureError(f"{name} deck failed: {detail} (see {log})")
    return log


# ---------------------------------------------------------------- extracted capacitors

NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:e[-+]?\d+)?)([a-z]*)$", re.I)
SCALE = {"": 1, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise MeasureError(f"not a SPICE number: {text!r}")
    suffix = match[2].lower()
    for unit in ("meg", *sorted(set(SCALE) - {"meg", ""}, key=len, reverse=True)):
        if suffix.startswith(unit):
            return float(match[1]) * SCALE[unit]
    return float(match[1])


def capacitors(netlist, cell, corner, temperature_c):
    """{(net, net): farads} of one subcircuit, MIM devices and wiring added up, net names in lower case."""
    path = Path(netlist)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    inside, found, seen = False, {}, False
    for line in decoder.logical_lines(path.read_text()):
        words = line.split()
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            seen |= inside
            continue
        if words[0] == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if words[0].startswith("x") and "cap_cmim" in words:
            nets = tuple(sorted(words[1:3]))
            size = dict(word.split("=", 1) for word in words if "=" in word)
            try:
                value = model.mim_capacitance(spice_number(size["w"]) * 1e6, spice_number(size["l"]) * 1e6,
                                              corner, temperature_c)
            except KeyError:
                raise MeasureError(f"{path}: {cell}: cap_cmim without w or l: {line}") from None
        elif words[0].startswith("c") and len(words) >= 4:
            nets = tuple(sorted(words[1:3]))
            value = spice_number(words[3])
        else:
            continue
        found[nets] = found.get(nets, 0.0) + value
    if not seen:
        raise MeasureError(f"{path}: no subcircuit {cell}")
    return found


def between(caps, first, second):
    return caps.get(tuple(sorted((first.lower(), second.lower()))), 0.0)


def feedback_capacitor(csa_fb, csa_ota):
    """Cf for the difference: INP to OUTN less INP to OUTP, over both cells, on each side, averaged."""
    sides = []
    for plus, minus in (("inp", "inn"), ("inn", "inp")):
        far, near = ("outn", "outp") if plus == "inp" else ("outp", "outn")
        sides.append(sum(between(caps, plus, far) - between(caps, plus, near) for caps in (csa_fb, csa_ota)))
    if min(sides) <= 0:
        raise MeasureError("no feedback capacitor between the CSA's inputs and outputs")
    return sum(sides) / 2, abs(sides[0] - sides[1]) / (sum(sides) / 2)


def cancel_capacitor(csa_fb):
    """Ccc, each input to PMB, averaged over both inputs."""
    sides = [between(csa_fb, side, "pmb") for side in ("inp", "inn")]
    if min(sides) <= 0:
        raise MeasureError("no cancel capacitor between the CSA's inputs and PMB")
    return sum(sides) / 2


def storage_capacitor(decc_sw):
    """Coff for the difference: each input to its own far plate less to the other's, averaged."""
    plus = between(decc_sw, "inp", "farp") - between(decc_sw, "inn", "farp")
    minus = between(decc_sw, "inn", "farn") - between(decc_sw, "inp", "farn")
    if min(plus, minus) <= 0:
        raise MeasureError("no storage capacitor between the inputs and the far plates")
    return (plus + minus) / 2


def pga_capacitors(pga_sw):
    """Fixed input part, one gain unit and the feedback capacitor of the PGA, SUMP side."""
    fixed = between(pga_sw, "sump", "vip")
    feedback = between(pga_sw, "sump", "fbn")
    unit = between(pga_sw, "sump", "ap0")
    array = [between(pga_sw, "sump", f"ap{bit}") for bit in range(5)]
    if min(fixed, feedback, unit) <= 0:
        raise MeasureError("the PGA's input, unit or feedback capacitor is missing")
    for bit, value in enumerate(array):
        if abs(value / (unit * 2 ** bit) - 1) > 0.02:
            raise MeasureError(f"PGA gain bit {bit} holds {value * 1e15:.2f} fF, not {2 ** bit} units")
    return fixed, unit, feedback


# ---------------------------------------------------------------- transistor slopes

RELEASE = 12e-6
TICK = 250e-9
PERIOD = 32 * TICK
REFERENCE_TICK = 14.9
READ_TICK = 29.9
READS = {"signal": 1, "above": 2, "below": 3, "gain0": 4}     # read: period
SIGNAL_FF = {"signal": 2.0, "gain0": 20.0}
CODES = {"signal": 512, "above": 513, "below": 511, "gain0": 511}


def transfer_reads(path):
    """CSA step and PGA output of every read, in volts, and VEXC."""
    table = measure.read_table(path)
    time = table["time"]
    csa = post.differential(table, "v(xafe.csa_outp)", "v(xafe.csa_outn)")
    pga = post.differential(table, "v(xafe.pga_outp)", "v(xafe.pga_outn)")
    signal = measure.column(table, "v(dcs)")
    reads = {}
    for name, period in READS.items():
        start = RELEASE + period * PERIOD
        reference, read = start + REFERENCE_TICK * TICK, start + READ_TICK * TICK
        applied = measure.sample(time, signal, read)
        if abs(applied - SIGNAL_FF.get(name, 0.0)) > 1e-6:
            raise MeasureError(f"read {name} sees {applied:g} fF of signal, expected {SIGNAL_FF.get(name, 0.0):g}")
        reads[name] = (measure.sample(time, csa, read) - measure.sample(time, csa, reference),
                       measure.sample(time, pga, read))
    vexc = measure.sample(time, measure.column(table, "v(vexc)"), RELEASE + (READS["signal"] + 0.5) * PERIOD)
    return reads, vexc


def transistor_slopes(reads):
    """mV/fF at gain codes 31 and 0 and mV per code across 512, from the reads.

    The reads at 513 and 511 give the offset at 512 and the code slope. At
    gain code 0 the PGA's gain is its output over the CSA's step in the same
    period, times the CSA's own slope from the gain-31 reads.
    """
    offset_pga = (reads["above"][1] + reads["below"][1]) / 2
    offset_csa = (reads["above"][0] + reads["below"][0]) / 2
    gain31 = (reads["signal"][1] - offset_pga) / SIGNAL_FF["signal"]
    csa = (reads["signal"][0] - offset_csa) / SIGNAL_FF["signal"]
    per_code = (reads["below"][1] - reads["above"][1]) / (CODES["above"] - CODES["below"])
    if reads["gain0"][0] == 0 or csa == 0:
        raise MeasureError("no CSA step to take the PGA's gain from")
    gain0 = reads["gain0"][1] / reads["gain0"][0] * csa
    return {"g31_mv_per_ff": gain31 * 1e3, "g0_mv_per_ff": gain0 * 1e3, "code_mv": per_code * 1e3,
            "csa_mv_per_ff": csa * 1e3, "pga_gain_g0": reads["gain0"][1] / reads["gain0"][0]}


# ---------------------------------------------------------------- model figures

COMPARATOR_OFFSET = 3.9e-3   # V, sigma of six mismatch seeds on the comparator bench (first cut)
COMPARATOR_NOISE = 0.3e-3    # V rms a decision, estimate: kT/C of two 10 fF integrating nodes over a gain of 3
CF_IMBALANCE = 0.0041        # the widest Cf pair mismatch of 30 MIM mismatch samples, random
SENSOR = 1e-12               # each electrode of the bench's MEMS model
PAD = 3e-12                  # bond-pad parasitic on each electrode
INPUT_GATE = 0.3e-12         # input pair gates and wiring on each input, estimate
CMFB_SENSE = 100e-15         # each CMFB sense capacitor of csa_ota
PGA_WIRING = 4e-15           # estimated load on each summing node
RESET_GAP = 1.5e-6           # PH1A falls to the PGA's reference sample
GAIN_CODE = 31               # the search's gain code, and gain 8 of the noise row


def decc_levels(folder, afe, leaves):
    """String voltage of every code through the tree, VREF, VREF1 and VEXC at the DC point."""
    nodes = post.read_nodes(folder / post.DNL_NODES)
    route, tree = decoder.decode_all(afe, leaves)
    missing = [net for net in tree.string if net not in nodes]
    if missing:
        raise MeasureError(f"{len(missing)} string nodes missing from the DC point, first {missing[0]}")
    string = np.array([nodes[net] for net in tree.string])
    return string[route], string[512], string[513], string[-1], route


def noise_terms(folder, temperature_c, storage, feedback, imbalance, node, pga, gain_v_per_f, vexc):
    """Every input-referred noise term in aF/rtHz, and the CSA's time constant."""
    spectrum = measure.read_table(folder / "noise_psd.txt")
    frequency = measure.column(spectrum, "frequency")
    psd = measure.column(spectrum, "onoise_spectrum") ** 2
    tau_table = measure.read_table(folder / "noise_tau.txt")
    tau = noise.time_constant(measure.column(tau_table, "frequency"), measure.column(tau_table, "csa_v"))
    names, data = noise.read_raw(folder / "noise_devices.raw")
    ranking = noise.contributions(names, data)

    total = sum(variance for variance, _ in ranking)
    csa_share = sum(variance for variance, name in ranking if name.startswith("xcsa.")) / total
    ota = math.sqrt(noise.cds_variance(frequency, psd)) / gain_v_per_f
    fixed, unit, cfb = pga
    sampled = fixed + GAIN_CODE * unit + cfb + PGA_WIRING
    sigma = {
        "csa_ota": ota * math.sqrt(csa_share),
        "pga_ota": ota * math.sqrt(1 - csa_share),
        "storage_ktc": model.storage_ktc(temperature_c, storage, vexc),
        "reset_leak": model.reset_leak(temperature_c, node, tau, RESET_GAP, vexc),
        "pga_ktc": model.pga_ktc(temperature_c, sampled, cfb, gain_v_per_f),
        "cmfb_ktc": model.cmfb_ktc(temperature_c, CMFB_SENSE, feedback, vexc, max(imbalance, CF_IMBALANCE)),
        "comparator": model.comparator_noise(COMPARATOR_NOISE, gain_v_per_f),
    }
    terms = {f"{name}_af_rthz": model.af_per_rthz(value) for name, value in sigma.items()}
    return terms, tau


def figures(folder, corner, temperature_c, cells, afe="netlist/leycal_afe.sp", leaves="netlist"):
    folder = Path(folder)

    # capacitors of the extracted core and the PGA
    csa_fb = capacitors(cells, "csa_fb", corner, temperature_c)
    csa_ota = capacitors(cells, "csa_ota", corner, temperature_c)
    decc_sw = capacitors(cells, "decc_sw", corner, temperature_c)
    pga = pga_capacitors(capacitors(cells, "pga_sw", corner, temperature_c))
    feedback, imbalance = feedback_capacitor(csa_fb, csa_ota)
    storage = storage_capacitor(decc_sw)
    cancel = cancel_capacitor(csa_fb)
    node = SENSOR + PAD + cancel + storage + feedback + INPUT_GATE

    # DECC sweep from the DC point
    taps, vref, vref1, vexc_dc, _ = decc_levels(folder, afe, leaves)
    levels = model.ceq(taps, vref, storage, vexc_dc) * 1e15
    step, dnl, inl = model.sweep(levels)
    half_step = storage * (vref1 - vref) / vexc_dc * 1e15

    # slopes, model against transistors
    reads, vexc = transfer_reads(folder / "model_tran.txt")
    measured = transistor_slopes(reads)
    common = model.common_step(vexc, SENSOR, cancel, node)
    gain31 = model.pga_gain(GAIN_CODE, *pga)
    gain0 = model.pga_gain(0, *pga)
    predicted = {
        "g31_mv_per_ff": model.signal_slope(gain31, vexc, feedback, common) * 1e-15 * 1e3,
        "g0_mv_per_ff": model.signal_slope(gain0, vexc, feedback, common) * 1e-15 * 1e3,
        "code_mv": model.code_slope(gain31, storage, feedback, taps[511], taps[513]) * 1e3,
    }
    errors = {name: abs(predicted[name] / measured[name] - 1) * 100 for name in predicted}

    # noise at gain code 31, referred through the model's own slope
    gain_v_per_f = model.signal_slope(gain31, vexc, feedback, common)
    terms, tau = noise_terms(folder, temperature_c, storage, feedback, imbalance, node, pga, gain_v_per_f, vexc)
    noise_af_rthz = model.root_sum_square(terms.values())

    # search population at gain code 31
    read_sigma = noise_af_rthz * 1e-3 * math.sqrt(model.SAMPLE_RATE / 2)
    offset_sigma = COMPARATOR_OFFSET / gain_v_per_f * 1e15
    mismatches, codes, residuals = model.search_population(levels, half_step, read_sigma, offset_sigma)
    population = model.residual_figures(residuals, step)

    # files for the datasheet's plots
    with open(folder / "model_ceq.txt", "w") as out:
        out.write("code ceq_ff dnl_lsb inl_lsb\n")
        for code in range(model.CODES):
            out.write(f"{code} {levels[code]:.9g} {dnl[code]:.6g} {inl[code]:.6g}\n")
    with open(folder / "model_residuals.txt", "w") as out:
        out.write("mismatch_ff code residual_steps\n")
        for mismatch, code, residual in zip(mismatches, codes, residuals):
            out.write(f"{mismatch:.6f} {code} {residual / step:.6f}\n")

    result = {
        "slope_err_pct": model.slope_error_pct([(predicted[name], measured[name]) for name in predicted]),
        "dr_db": model.dynamic_range_db(noise_af_rthz),
        "inl_lsb": float(np.max(np.abs(inl))),
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "step_ff": step,
        "range_ff": float(min(abs(levels[0]), abs(levels[-1]))),
        "noise_af_rthz": noise_af_rthz,
        **terms,
        **population,
        "cf_ff": feedback * 1e15,
        "storage_ff": storage * 1e15,
        "cancel_ff": cancel * 1e15,
        "common_step_mv": common * 1e3,
        "pga_gain_g31": gain31,
        "tau_us": tau * 1e6,
    }
    for name in predicted:
        result[f"model_{name}"] = predicted[name]
        result[f"transistor_{name}"] = measured[name]
        result[f"err_{name}_pct"] = errors[name]
    result["transistor_pga_gain_g0"] = measured["pga_gain_g0"]
    return result


# ---------------------------------------------------------------- bench

def main():
    root = Path.cwd()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        cells = os.environ["SIGNOFF_NETLIST"]
        temperature_c = float(os.environ["SIGNOFF_TEMP"])
        corner = os.environ.get("SIGNOFF_CAP", "typ")
    except (KeyError, ValueError) as error:
        print(f"error: model: no corner from signoff ({error})", file=sys.stderr)
        return 1
    try:
        for name in DECKS:
            simulate(name, folder, header, cells, root)
        result = figures(folder, corner, temperature_c, cells)
        result.update(post.bench_cost(folder / "transfer.log"))
    except MeasureError as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if not math.isfinite(value):
            print(f"error: model: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    print("note: noise_af_rthz and dr_db are estimates from .noise plus kT/C, because ngspice "
          "has no periodic noise analysis")
    return 0


if __name__ == "__main__":
    sys.exit(main())

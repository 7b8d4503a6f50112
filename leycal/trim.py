# ---------------------------------------------------------------------------
# trim.py                      trim search bench with checked codes
# ---------------------------------------------------------------------------
"""Runs the power-up search on the logic, then drives k* and k*+1 from bench sources.

Both decks hold the same analog instances in the same order, so one seed gives
them the same mismatch draw. Each mismatch is searched once and its code is
then checked at gain codes 31 and 0.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from leycal import measure
from leycal.measure import MeasureError
from leycal.post import PERIOD, RESET_RELEASE, TICK, code_from_bits, differential, period_time

GAIN_CODES = (31, 0)
SEARCH_END = period_time(17, 4)
WARMUP_PERIODS = 3
ROOT = Path.cwd()


# ---------------------------------------------------------------- decks

def includes():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    lines = [f".include {header}", f".include {netlist}"]
    for name in ("netlist/csa.sp", "netlist/pga.sp", "netlist/leycal_afe.sp", "tb/mems.sp", "tb/channel.sp"):
        lines.append(f".include {ROOT / name}")
    return "\n".join(lines)


def search_deck(mismatch_ff, folder):
    """The chain deck's logic and stimulus, stopped once the search is done."""
    chain = (ROOT / "tb/chain.sp").read_text()
    body = chain[chain.index("* clock, reset and gain pin"):chain.index(".control")]
    body = body.replace("$ROOT", str(ROOT))
    bits = " ".join(f"v(lg_d{bit})" for bit in range(10))
    return f"""trim search at {mismatch_ff:g} fF
{includes()}
.param cmis = {mismatch_ff:g}f
{body}
.control
set xtrtol=7
save {bits} v(lg_srch) v(dvdd)
tran 10n {SEARCH_END * 1e6:.3f}u 0 100n
set wr_vecnames
set wr_singlescale
wrdata {folder}/search.txt {bits} v(lg_srch) v(dvdd)
.endc
.end
"""


def pulse(dvdd, first_tick, last_tick):
    """A phase high from one tick to another in every period after reset."""
    delay = RESET_RELEASE + first_tick * TICK
    width = (last_tick - first_tick) * TICK - 2e-9
    return f"pulse(0 {dvdd:g} {delay:.9g} 2n 2n {width:.9g} {PERIOD:.9g})"


def levels(dvdd, values):
    """A PWL that holds values[p] from tick 2 of period p, values[0] from the start."""
    points = [f"0 {dvdd * values[0]:g}"]
    for period, value in enumerate(values[1:], start=1):
        start = period_time(period, 2)
        points.append(f"{start - 2e-9:.9g} {dvdd * values[period - 1]:g}")
        points.append(f"{start:.9g} {dvdd * value:g}")
    return "pwl(" + " ".join(points) + ")"


def check_deck(mismatch_ff, code, dvdd, folder):
    """Code and gain from bench sources: k*, k*+1 at gain 31, then at gain 0."""
    schedule = []
    for gain in GAIN_CODES:
        schedule += [(code, gain), (code + 1, gain)]
    periods = [schedule[0]] * WARMUP_PERIODS + schedule
    sources = [
        f"Vph1a drv_ph1a 0 {pulse(dvdd, 1, 9)}",
        f"Vph1  drv_ph1  0 {pulse(dvdd, 1, 15)}",
        f"Vph1d drv_ph1d 0 {pulse(dvdd, 1, 16)}",
        f"Vph2  drv_ph2  0 {pulse(dvdd, 17, 32)}",
        f"Vexc  drv_exc  0 {pulse(dvdd, 17, 33)}",
        f"Vstb  drv_stb  0 {pulse(dvdd, 30, 31)}",
        "Vsrch drv_srch 0 0",
    ]
    for bit in range(10):
        sources.append(f"Vd{bit} drv_d{bit} 0 {levels(dvdd, [(c >> bit) & 1 for c, _ in periods])}")
    for bit in range(5):
        sources.append(f"Vg{bit} drv_g{bit} 0 {levels(dvdd, [(g >> bit) & 1 for _, g in periods])}")
    stop = period_time(len(periods), 0)
    return f"""trim check at {mismatch_ff:g} fF, codes {code} and {code + 1}
{includes()}
.param cmis = {mismatch_ff:g}f
VDCS DCS 0 0
{chr(10).join(sources)}
.control
save v(xafe.pga_outp) v(xafe.pga_outn)
tran 10n {stop * 1e6:.3f}u 0 100n
set wr_vecnames
set wr_singlescale
wrdata {folder}/check.txt v(xafe.pga_outp) v(xafe.pga_outn)
.endc
.end
""", schedule


# ---------------------------------------------------------------- runs

def simulate(deck, folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "run.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    failed = re.search(r"^\s*(Error|error:|.*simulation\(s\) aborted|.*Timestep too small)", result.stdout + result.stderr, re.M)
    if result.returncode != 0 or failed:
        raise MeasureError(f"ngspice failed in {folder} ({failed[0].strip() if failed else result.returncode})")


def trim_one(mismatch_ff, base, dvdd):
    folder = base / f"mismatch_{mismatch_ff:+g}fF"
    simulate(search_deck(mismatch_ff, folder), folder / "search")
    table = measure.read_table(folder / "search/search.txt")
    if measure.sample(table["time"], measure.column(table, "v(lg_srch)"), SEARCH_END - TICK) > dvdd / 2:
        raise MeasureError(f"{mismatch_ff:g} fF: the search had not finished")
    code = code_from_bits(table, SEARCH_END - TICK, dvdd / 2)
    if code >= 1023:
        raise MeasureError(f"{mismatch_ff:g} fF: the search ended at the top code")

    deck, schedule = check_deck(mismatch_ff, code, dvdd, folder / "check")
    simulate(deck, folder / "check")
    table = measure.read_table(folder / "check/check.txt")
    output = differential(table, "v(xafe.pga_outp)", "v(xafe.pga_outn)")
    reads = {}
    for index, (checked, gain) in enumerate(schedule):
        reads[(checked, gain)] = measure.sample(table["time"], output, period_time(WARMUP_PERIODS + index, 29.9))
    residuals = {gain: measure.residual_steps(reads[(code, gain)], reads[(code + 1, gain)]) for gain in GAIN_CODES}
    return code, residuals


def mismatches_ff(text):
    """Injected mismatches in fF from a comma-separated list, +20 fF by default."""
    try:
        values = tuple(float(item) for item in text.split(","))
    except ValueError:
        raise MeasureError(f"not a list of mismatches in fF: {text!r}") from None
    if not values or any(value == 0 for value in values):
        raise MeasureError(f"mismatches must be non-zero: {text!r}")
    return values


def main():
    base = Path(os.environ["SIGNOFF_DIR"])
    dvdd = float(os.environ["SIGNOFF_DVDD"])

    # CI searches +20 fF only; make trim-negative runs -20 fF through this variable
    try:
        mismatches = mismatches_ff(os.environ.get("LEYCAL_TRIM_MISMATCH_FF", "20"))
        results = [trim_one(mismatch, base, dvdd) for mismatch in mismatches]
    except MeasureError as error:
        print(f"error: trim: {error}", file=sys.stderr)
        return 1
    worst = 0.0
    for mismatch, (code, residuals) in zip(mismatches, results):
        sign = "pos" if mismatch > 0 else "neg"
        print(f"code_{sign} = {code}")
        for gain, value in residuals.items():
            print(f"residual_{sign}_g{gain}_steps = {value:.6g}")
            worst = max(worst, value)
    print(f"residual_steps = {worst:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ---------------------------------------------------------------------------
# test_model_rtl.py            model search against the trim logic RTL
# ---------------------------------------------------------------------------

import itertools
import random
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from leycal import model

ROOT = Path(__file__).parent.parent
SOURCES = [ROOT / "rtl" / "leycal_ctrl.sv", ROOT / "tb" / "logic" / "search_cases_tb.sv"]

SEED = 20261
STEP_MILLI = 1000
NOISE_MILLI = 300
OFFSET_MILLI = 125
STROBES = 17                # the most compares one search takes
RETEST_FIRST = 2 + 9 + 3    # settle strobes, bits 9 to 1, bit 0 votes

CASE_LINE = re.compile(r"^case (\d+) code (\d+) strobes (\d+)$")
COUNT_LINE = re.compile(r"^(cases|errors) = (\d+)$")
FINISH_LINE = re.compile(r"^\S+: \$finish called at \d+ \(1ps\)$")


# ---------------------------------------------------------------- cases

def rounding_boundary(code):
    """Mismatch at which the residual at code is exactly zero with the half step."""
    return STEP_MILLI * (code - 512) - STEP_MILLI // 2


def make_cases():
    """(mismatch, offset, noise) in milli-steps, noise-free cases first."""
    draw = random.Random(SEED)
    quiet = [0] * STROBES
    cases = [
        (700000, 0, quiet),
        (-700000, 0, quiet),
        (511600, 0, quiet),
        (0, 0, quiet),
    ]
    for code in (3, 300, 600, 1020):
        cases.append((rounding_boundary(code) + draw.randint(-99, 99), 0, quiet))
    cases.append((draw.randint(-100000, 100000), 0, quiet))

    for offset in (OFFSET_MILLI, -OFFSET_MILLI, OFFSET_MILLI, -OFFSET_MILLI):
        noise = [round(draw.gauss(0, NOISE_MILLI)) for _ in range(STROBES)]
        cases.append((draw.randint(-100000, 100000), offset, noise))
    return cases


def write_cases(path, cases):
    lines = [" ".join(str(value) for value in (mismatch, offset, *noise)) for mismatch, offset, noise in cases]
    path.write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------- RTL

def parse_bench(output, expected):
    """Final code and strobe count of every case; any other line fails."""
    results, counts = {}, {}
    for line in output.splitlines():
        if match := CASE_LINE.match(line):
            index = int(match[1])
            assert index not in results, f"case {index} printed twice"
            results[index] = (int(match[2]), int(match[3]))
        elif match := COUNT_LINE.match(line):
            counts[match[1]] = int(match[2])
        elif not FINISH_LINE.match(line):
            pytest.fail(f"unexpected bench output: {line!r}")
    assert counts.get("errors") == 0, f"bench errors: {counts.get('errors')}"
    assert counts.get("cases") == expected, f"bench ran {counts.get('cases')} cases, expected {expected}"
    assert sorted(results) == list(range(expected)), f"cases printed: {sorted(results)}"
    return [results[index] for index in range(expected)]


@pytest.fixture(scope="module")
def rtl_run(tmp_path_factory):
    """Cases and the RTL's (code, strobes) for each."""
    folder = tmp_path_factory.mktemp("search_cases")
    cases = make_cases()
    case_file = folder / "cases.txt"
    write_cases(case_file, cases)

    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert iverilog and vvp, "iverilog and vvp must be on PATH"

    compiled = folder / "search_cases.vvp"
    build = subprocess.run([iverilog, "-g2012", "-o", str(compiled), *map(str, SOURCES)],
                           capture_output=True, text=True)
    assert build.returncode == 0, f"iverilog failed:\n{build.stdout}{build.stderr}"

    run = subprocess.run([vvp, "-n", str(compiled), f"+cases={case_file}"],
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, f"vvp failed:\n{run.stdout}{run.stderr}"
    assert not run.stderr.strip(), f"vvp wrote to stderr:\n{run.stderr}"
    return cases, parse_bench(run.stdout, len(cases))


# ---------------------------------------------------------------- model

def channel(mismatch, offset, noise):
    """Comparator of the bench's channel model, one noise value a call."""
    draws = iter(noise)
    codes = []

    def compare(code):
        value = next(draws, None)
        assert value is not None, f"the model takes more than {len(noise)} compares"
        codes.append(code)
        return mismatch + STEP_MILLI * (512 - code) + STEP_MILLI // 2 + offset + value > 0

    return compare, codes


def inverted_retest(compare):
    """A wrong search: every compare of the final retest is inverted."""
    calls = itertools.count()

    def wrapped(code):
        answer = compare(code)
        return not answer if next(calls) >= RETEST_FIRST else answer

    return wrapped


def test_cases_reach_both_clamps_and_noise(rtl_run):
    cases, results = rtl_run
    codes = [code for code, _ in results]
    assert 0 in codes and 1023 in codes
    assert any(any(noise) for _, _, noise in cases)


def test_model_matches_rtl(rtl_run):
    cases, results = rtl_run
    for index, ((mismatch, offset, noise), (code, strobes)) in enumerate(zip(cases, results)):
        compare, codes = channel(mismatch, offset, noise)
        assert model.run_search(compare) == code, f"case {index}: mismatch {mismatch}, offset {offset}"
        assert len(codes) == strobes, f"case {index}: model took {len(codes)} compares, RTL {strobes}"


def test_wrong_model_is_caught(rtl_run):
    cases, results = rtl_run
    differ = []
    for index, ((mismatch, offset, noise), (code, _)) in enumerate(zip(cases, results)):
        compare, _ = channel(mismatch, offset, noise)
        if model.run_search(inverted_retest(compare)) != code:
            differ.append(index)
    assert differ, "a search with its final retest inverted matches the RTL on every case"

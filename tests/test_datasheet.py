# ---------------------------------------------------------------------------
# test_datasheet.py            datasheet tables from synthetic runs
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet                                                    # noqa: E402
from datasheet import DatasheetError                                # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def write_run(folder, lines):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text(HEADER + "".join(line + "\n" for line in lines))
    return folder


def table_line(lines, name):
    found = [line for line in lines if line.startswith(f"| {name} |")]
    assert len(found) == 1, name
    return [cell.strip() for cell in found[0].strip("|").split("|")]


# ---------------------------------------------------------------- worst corner

@pytest.mark.parametrize("values", [{"tt": [0.9], "ss_hot": [1.3]}, {"ss_hot": [1.3], "tt": [0.9]}])
def test_worst_of_a_max_row_is_the_largest(values):
    spec = {"name": "csa_settling", "max": 4.0}
    assert datasheet.worst(spec, values) == ("ss_hot", 1.3)


@pytest.mark.parametrize("values", [[60.5, 87.0], [87.0, 60.5]])
def test_worst_of_a_min_row_is_the_smallest(values):
    spec = {"name": "csa_phase_margin", "min": 60}
    assert datasheet.worst(spec, {"tt": values})[1] == 60.5


@pytest.mark.parametrize("values", [{"tt": [0.25], "ss_hot": [0.46]}, {"ss_hot": [0.46], "tt": [0.25]}])
def test_worst_of_a_band_is_nearest_either_edge(values):
    spec = {"name": "decc_step", "min": 0.2, "max": 0.5}
    assert datasheet.worst(spec, values) == ("ss_hot", 0.46)
    assert datasheet.margin(spec, 0.46) == "8 %"


def test_margin_of_a_zero_limit_is_absolute():
    spec = {"name": "flow_setup", "min": 0, "unit": "ns"}
    assert datasheet.margin(spec, 229.4) == "229.4 ns"


# ---------------------------------------------------------------- rows

def test_missing_and_pending_rows_are_named(tmp_path):
    run = datasheet.read_values(write_run(tmp_path, [
        "csa_settling,tt,0.995,us,schematic",
        "csa_settling,ss_cold,1.22,us,schematic",
        "csa_settling,ss_hot,1.27,us,schematic",
        "csa_settling,ff_hot,0.772,us,schematic",
        "noise,tt,0.287,aF/rtHz,schematic",
    ]) / "spec" / "values.csv")
    reasons = {"leycal:spec:model_agreement": "the model is not built yet"}
    lines = datasheet.rows_block(run, "test run", reasons)

    settling = table_line(lines, "csa_settling")
    assert settling[3:9] == ["0.995", "1.22", "1.27", "0.772", "ss_hot", "68 %"]

    noise = table_line(lines, "noise")
    assert noise[3:7] == ["0.287", "missing", "missing", "missing"]
    assert "missing from the run at ss_cold, ss_hot, ff_hot" in noise[9]

    agreement = table_line(lines, "model_agreement")
    assert agreement[3:7] == ["pending"] * 4
    assert agreement[9] == "pending: the model is not built yet"
    assert "missing" in table_line(lines, "decc_tap_settling")[3]


def test_pending_row_with_values_keeps_its_reason(tmp_path):
    run = datasheet.read_values(write_run(tmp_path, [f"bias_startup,{where},0,us,schematic"
                                                     for where in ("tt", "ss_cold", "ss_hot", "ff_hot")])
                                / "spec" / "values.csv")
    lines = datasheet.rows_block(run, "test run", {"leycal:spec:bias_startup": "a slow ramp is not run"})
    assert table_line(lines, "bias_startup")[9] == "schematic; pending: a slow ramp is not run"


def test_sample_row_with_statistic_is_judged_on_it(tmp_path):
    lines = [f"decc_dnl_mismatch,tt sample {k},{0.03 + k / 1000},LSB,schematic" for k in range(1, 7)]
    lines += ["trim_residual,\"tt, 3sigma of 6 samples\",-0.3,steps,schematic",
              "trim_residual,\"tt, 3sigma of 6 samples\",1.1,steps,schematic"]
    folder = write_run(tmp_path, lines)
    for k in range(1, 7):
        run_folder = folder / "spec" / "chain" / f"tt_sample_{k}"
        run_folder.mkdir(parents=True)
        (run_folder / "post.log").write_text(f"residual_ff = 0.01\nresidual_steps = {k / 10}\n")
    run = datasheet.read_values(folder / "spec" / "values.csv")
    block = datasheet.samples_block(run, folder, "test run", {})

    trim = table_line(block, "trim_residual")
    assert trim[3:9] == ["0.1", "0.2", "0.3", "0.4", "0.5", "0.6"]
    assert trim[9].startswith("1.1 (tt, 3sigma")
    assert trim[10] == "-10 %"
    dnl = table_line(block, "decc_dnl_mismatch")
    assert dnl[9] == "0.036 (sample 6)"


# ---------------------------------------------------------------- garbled inputs

@pytest.mark.parametrize("text", [
    HEADER + "noise,tt,abc,aF/rtHz,schematic\n",
    HEADER + "noise,tt,nan,aF/rtHz,schematic\n",
    HEADER + "noise,tt,0.3\n",
    "row;where;value\nnoise;tt;0.3\n",
    HEADER,
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.read_values(tmp_path / "values.csv")


def test_garbled_log_figure_fails(tmp_path):
    folder = tmp_path / "spec" / "noise" / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("in_af_rthz = 0.29\nota_af_rthz = n/a\n")
    with pytest.raises(DatasheetError, match="ota_af_rthz"):
        datasheet.figures(tmp_path, "noise", "tt", datasheet.named(datasheet.NOISE_BENCH))


# ---------------------------------------------------------------- rewriting in place

def test_rewrite_replaces_only_its_block():
    text = ("# 7. Noise\n\nIntro.\n\n"
            + datasheet.marked("noise", "old run", ["| old |"]) + "\n\nAfter.\n")
    new = datasheet.rewrite(text, {"noise": ["| new |"]}, "new run")
    assert "| old |" not in new and "| new |" in new
    assert "from new run, begin noise" in new
    assert new.startswith("# 7. Noise\n\nIntro.\n\n") and new.endswith("\n\nAfter.\n")


def test_rewrite_keeps_the_blocks_between():
    text = "\n\n".join(datasheet.marked(name, "old run", [f"| {name} |"]) for name in ("rows", "noise", "pending"))
    new = datasheet.rewrite(text, {"pending": ["| pending, new |"]}, "new run")
    assert "| rows |" in new and "| noise |" in new and "| pending, new |" in new
    assert new.count("begin") == 3


def test_rewrite_without_markers_fails():
    with pytest.raises(DatasheetError, match="0 blocks named rows"):
        datasheet.rewrite("# 4. Electrical characteristics\n", {"rows": ["| x |"]}, "run")

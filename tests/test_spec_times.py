import importlib.machinery
import importlib.util
import os

import pytest

from handcheck import ROOT

LOADER = importlib.machinery.SourceFileLoader("spec_times", os.path.join(ROOT, ".ci", "spec_times"))
SPEC = importlib.util.spec_from_loader("spec_times", LOADER)
spec_times = importlib.util.module_from_spec(SPEC)
LOADER.exec_module(spec_times)

CELLS = ["cml_bias", "cml_buf_x1", "cml2cmos"]


def run(folder, seconds, log=True):
    folder.mkdir(parents=True)
    deck, output = folder / "run.sp", folder / "run.log"
    deck.write_text("* deck\n")
    os.utime(deck, (1000, 1000))
    if log:
        output.write_text("swing_mv = 1\n")
        os.utime(output, (1000 + seconds, 1000 + seconds))


def test_runs_are_summed_per_bench_and_cell(tmp_path):
    run(tmp_path / "cml_buf_x1" / "typ", 20)
    run(tmp_path / "cml_buf_x1" / "slow", 30)
    run(tmp_path / "cml_buf_x1_mismatch" / "typ_sample_1", 2.5)
    run(tmp_path / "cml_bias_load" / "typ", 7)
    times = spec_times.bench_times(str(tmp_path))
    assert times["cml_buf_x1"] == (2, 50)
    assert spec_times.cell_times(times, CELLS) == {"cml_buf_x1": (3, 52.5), "cml_bias": (1, 7)}


@pytest.mark.parametrize("cells", [["cml_buf", "cml_buf_x1"], ["cml_buf_x1", "cml_buf"]])
def test_longest_cell_name_owns_the_bench(cells):
    assert spec_times.owner("cml_buf_x1_mismatch", cells) == "cml_buf_x1"


def test_bench_of_no_cell_fails():
    with pytest.raises(spec_times.TimesError):
        spec_times.owner("cml_buf_x1x", CELLS)


@pytest.mark.parametrize("seconds, over", [(spec_times.BUDGET_S, False), (spec_times.BUDGET_S + 0.1, True)])
def test_budget_bound(seconds, over):
    assert spec_times.over_budget("cml_latch", seconds) is over


def test_converter_has_no_budget():
    assert not spec_times.over_budget("cml2cmos", 10 * spec_times.BUDGET_S)


def test_report_marks_a_cell_over_budget(tmp_path):
    run(tmp_path / "cml_bias" / "typ", spec_times.BUDGET_S + 1)
    run(tmp_path / "cml_buf_x1" / "typ", 1)
    lines = spec_times.report(str(tmp_path), CELLS).splitlines()
    assert [line.split()[0] for line in lines if line.endswith("over")] == ["cml_bias"]


def test_run_without_log_fails(tmp_path):
    run(tmp_path / "cml_bias" / "typ", 1, log=False)
    with pytest.raises(spec_times.TimesError):
        spec_times.bench_times(str(tmp_path))


def test_log_older_than_its_deck_fails(tmp_path):
    run(tmp_path / "cml_bias" / "typ", -1)
    with pytest.raises(spec_times.TimesError):
        spec_times.bench_times(str(tmp_path))


@pytest.mark.parametrize("layout", ["missing", "empty", "bench without runs"])
def test_missing_runs_fail(tmp_path, layout):
    spec = tmp_path / "spec"
    if layout != "missing":
        spec.mkdir()
    if layout == "bench without runs":
        (spec / "cml_bias").mkdir()
    with pytest.raises(spec_times.TimesError):
        spec_times.bench_times(str(spec))


def test_configured_cells_are_read():
    assert "cml_buf_x1" in spec_times.configured_cells(os.path.join(ROOT, "signoff", "cml.toml"))


def test_configuration_without_cells_fails(tmp_path):
    config = tmp_path / "cml.toml"
    config.write_text('include = "signoff/cml.limits.toml"\n')
    with pytest.raises(spec_times.TimesError):
        spec_times.configured_cells(str(config))

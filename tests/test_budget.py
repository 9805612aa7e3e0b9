# ============================================================================
# test_budget.py    core-minutes of a finished sign-off run
# ============================================================================

import json
import shutil
from pathlib import Path

import pytest

from nilwatt.budget import BudgetError, cpu_seconds, report, tally

CASES = Path(__file__).parent / "cases" / "budget"


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "adsm"
    shutil.copytree(CASES / "run", folder)
    return folder


def minutes(lines):
    return {(line.kind, line.name): line.minutes for line in lines}


def edit_check(run, name, **fields):
    """Drop check name from the copy's report.json, or set its fields."""
    path = run / "report.json"
    written = json.loads(path.read_text())
    if fields:
        written["checks"][name].update(fields)
    else:
        del written["checks"][name]
    path.write_text(json.dumps(written))


def command_fault(run, name, text):
    folder = run / "faults" / name
    folder.mkdir()
    (folder / "command.log").write_text(text)
    return folder


CLEAN_LOG = "clean-66a8f1f9.log"


# ----------------------------------------------------------------------------
# Tally
# ----------------------------------------------------------------------------

def test_just_under_budget(run):
    lines, total = tally(run)
    assert total == pytest.approx(99.99)
    assert report(run)[1] is True

    found = minutes(lines)
    assert found[("bench", "probe")] == pytest.approx(3163.6 / 60)
    assert found[("bench", "idle")] == pytest.approx(1581.8 / 60)
    assert found[("fault", "hysteresis_ratio")] == pytest.approx(900.0 / 60)

    # ngspice time above the wall time counts for spec, wall time above it for faults
    assert found[("check", "spec")] == pytest.approx(4745.4 / 60)
    assert found[("check", "faults")] == pytest.approx(1200.0 / 60)


def test_just_past_budget(run):
    shutil.copy(CASES / "report_over.json", run / "report.json")
    text, within = report(run)
    assert within is False
    assert text.split("\n")[-1].split()[1:] == ["100.01", "of", "100", "core-minutes,", "over", "budget"]


def test_spec_wall_time_above_ngspice_time(run):
    edit_check(run, "spec", seconds=6000.0)
    found = minutes(tally(run)[0])
    assert found[("bench", "probe")] == pytest.approx(3163.6 / 60)
    assert found[("check", "spec")] == pytest.approx(100.0)


def test_largest_cpu_line_in_either_order():
    assert cpu_seconds(CASES / "run" / "spec" / "idle" / "tt" / "run.log") == 1581.8
    fault = CASES / "run" / "faults" / "hysteresis_ratio" / "run"
    assert cpu_seconds(fault / "spec" / "idle" / "ss_cold_low" / "run.log") == 900.0


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

def test_missing_report(run):
    (run / "report.json").unlink()
    with pytest.raises(BudgetError, match="report.json is missing"):
        tally(run)


def test_garbled_report(run):
    shutil.copy(CASES / "report_garbled.json", run / "report.json")
    with pytest.raises(BudgetError, match="not a readable JSON report"):
        tally(run)


def test_check_without_seconds(run):
    shutil.copy(CASES / "report_no_seconds.json", run / "report.json")
    with pytest.raises(BudgetError, match="check spec has no seconds"):
        tally(run)


def test_run_log_without_cpu_line(run):
    (run / "spec" / "probe" / "ff_hot_high").mkdir()
    shutil.copy(CASES / "no_cpu.log", run / "spec" / "probe" / "ff_hot_high" / "run.log")
    with pytest.raises(BudgetError, match=r"ff_hot_high/run\.log has no 'Total CPU time'"):
        tally(run)


def test_run_folder_without_log(run):
    (run / "spec" / "probe" / "ff_hot_high").mkdir()
    with pytest.raises(BudgetError, match="ff_hot_high has no run.log"):
        tally(run)


# ----------------------------------------------------------------------------
# Report against folders
# ----------------------------------------------------------------------------

def test_spec_check_without_folder(run):
    shutil.rmtree(run / "spec")
    with pytest.raises(BudgetError, match=r"report\.json names check spec but there is no .*adsm/spec$"):
        tally(run)


def test_spec_folder_without_check(run):
    edit_check(run, "spec")
    with pytest.raises(BudgetError, match=r"adsm/spec exists but .*report\.json has no spec check"):
        tally(run)


def test_faults_check_without_folder(run):
    shutil.rmtree(run / "faults")
    with pytest.raises(BudgetError, match=r"report\.json names check faults but there is no .*adsm/faults$"):
        tally(run)


def test_faults_folder_without_check(run):
    edit_check(run, "faults")
    with pytest.raises(BudgetError, match=r"adsm/faults exists but .*report\.json has no faults check"):
        tally(run)


def test_check_not_run_needs_no_folder(run):
    edit_check(run, "spec", status="n/a")
    shutil.rmtree(run / "spec")
    lines, total = tally(run)
    assert [line.name for line in lines if line.kind == "bench"] == []
    assert minutes(lines)[("check", "spec")] == pytest.approx(2400.0 / 60)
    assert total == pytest.approx((0.6 + 53.4 + 2400.0 + 1200.0) / 60)


def test_check_not_run_with_folder(run):
    edit_check(run, "spec", status="n/a")
    with pytest.raises(BudgetError, match=r"adsm/spec exists but .*report\.json marks check spec n/a"):
        tally(run)


def test_ngspice_log_outside_checks(run):
    (run / "drc").mkdir()
    shutil.copy(CASES / "run" / "spec" / "idle" / "tt" / "run.log", run / "drc" / "run.log")
    with pytest.raises(BudgetError, match=r"drc/run\.log prints ngspice time that no check of .*report\.json counts"):
        tally(run)


def test_cost_line_outside_command_log(run):
    (run / "faults" / "hysteresis_ratio" / "build.log").write_text("compare: 3 ngspice runs, 0.50 core-minutes\n")
    with pytest.raises(BudgetError, match=r"hysteresis_ratio/build\.log prints ngspice time that no check"):
        tally(run)


# ----------------------------------------------------------------------------
# Benches and faults without runs
# ----------------------------------------------------------------------------

def test_bench_without_runs(run):
    (run / "spec" / "tone").mkdir()
    with pytest.raises(BudgetError, match=r"adsm/spec/tone holds no run folders"):
        tally(run)


def test_spec_without_benches(run):
    for bench in ("idle", "probe"):
        shutil.rmtree(run / "spec" / bench)
    (run / "spec" / "values.csv").write_text("name,value\n")
    with pytest.raises(BudgetError, match=r"adsm/spec holds no bench folders"):
        tally(run)


@pytest.mark.parametrize("left", ["patch.log", "run/report.json"])
def test_fault_without_runs_or_command(run, left):
    fault = run / "faults" / "offset_sign"
    (fault / left).parent.mkdir(parents=True)
    (fault / left).write_text("{}\n")
    with pytest.raises(BudgetError, match=r"faults/offset_sign has neither runs under run/spec nor a command\.log"):
        tally(run)


def test_fault_bench_without_runs(run):
    (run / "faults" / "hysteresis_ratio" / "run" / "spec" / "probe").mkdir()
    with pytest.raises(BudgetError, match=r"hysteresis_ratio/run/spec/probe holds no run folders"):
        tally(run)


def test_fault_spec_without_benches(run):
    (run / "faults" / "offset_sign" / "run" / "spec").mkdir(parents=True)
    with pytest.raises(BudgetError, match=r"offset_sign/run/spec holds no bench folders"):
        tally(run)


def test_fault_with_runs_and_command(run):
    (run / "faults" / "hysteresis_ratio" / "command.log").write_text("compare: 12 ngspice runs, 1.23 core-minutes\n")
    with pytest.raises(BudgetError, match=r"hysteresis_ratio holds both runs under run/spec and a command\.log"):
        tally(run)


def test_faults_folder_without_faults(run):
    shutil.rmtree(run / "faults" / "hysteresis_ratio")
    (run / "faults" / CLEAN_LOG).write_text("compare: 12 ngspice runs, 1.50 core-minutes\n")
    with pytest.raises(BudgetError, match=r"adsm/faults holds no fault folders"):
        tally(run)


# ----------------------------------------------------------------------------
# Command faults
# ----------------------------------------------------------------------------

def test_command_fault_counts_printed_cost(run):
    command_fault(run, "eq11_factor", "hd3_lossy FAIL: eq. 11 -65.46 dBc\ncompare: 12 ngspice runs, 30.00 core-minutes\n")
    (run / "faults" / CLEAN_LOG).write_text("hd3_lossy pass: eq. 11 -71.48 dBc\ncompare: 12 ngspice runs, 1.50 core-minutes\n")
    lines, total = tally(run)

    found = minutes(lines)
    assert found[("fault", "eq11_factor")] == pytest.approx(30.0)
    assert found[("clean", "clean-66a8f1f9")] == pytest.approx(1.5)
    assert [line.runs for line in lines if line.name == "eq11_factor"] == [12]

    # ngspice time above the wall time counts for faults too
    assert found[("check", "faults")] == pytest.approx(900.0 / 60 + 31.5)
    assert total == pytest.approx((0.6 + 53.4 + 4745.4 + 900.0) / 60 + 31.5)

    text, within = report(run)
    assert within is False
    assert [line.split()[-1] for line in text.split("\n") if "eq11_factor" in line] == ["command"]


def test_command_fault_without_cost_counts_wall_time(run):
    shutil.rmtree(run / "faults" / "hysteresis_ratio")
    command_fault(run, "eq11_factor", "hd3_lossy FAIL: eq. 11 -65.46 dBc, behavioural loop -72.20 dBc\n")
    (run / "faults" / CLEAN_LOG).write_text("hd3_lossy pass: eq. 11 -71.48 dBc, behavioural loop -72.20 dBc\n")
    lines, total = tally(run)

    # the fault and the clean log share the 1200 s of the faults check
    found = minutes(lines)
    assert found[("fault", "eq11_factor")] == pytest.approx(10.0)
    assert found[("clean", "clean-66a8f1f9")] == pytest.approx(10.0)
    assert found[("check", "faults")] == pytest.approx(20.0)
    assert total == pytest.approx(99.99)

    text = report(run)[0].split("\n")
    assert [line.split()[:4] for line in text if "eq11_factor" in line] == [["fault", "eq11_factor", "10.00", "command,"]]
    assert all(line.endswith("command, wall time") for line in text if "eq11_factor" in line or "clean-" in line)


@pytest.mark.parametrize("line", [
    "compare: twelve ngspice runs, 1.23 core-minutes",
    "compare: 12 ngspice runs, 1,23 core-minutes",
    "compare: 12 ngspice runs, -1.23 core-minutes",
    "compare: 12 ngspice runs",
    "compare: 1.23 core-minutes",
])
def test_garbled_cost_line(run, line):
    command_fault(run, "eq11_factor", f"hd3_lossy FAIL\n{line}\n")
    with pytest.raises(BudgetError, match=r"eq11_factor/command\.log prints a cost line that is not 'WORD: N ngspice runs, X core-minutes'"):
        tally(run)


def test_garbled_cost_line_in_clean_log(run):
    command_fault(run, "eq11_factor", "compare: 12 ngspice runs, 1.23 core-minutes\n")
    (run / "faults" / CLEAN_LOG).write_text("compare: 12 ngspice runs, 1.2.3 core-minutes\n")
    with pytest.raises(BudgetError, match=r"clean-66a8f1f9\.log prints a cost line that is not"):
        tally(run)

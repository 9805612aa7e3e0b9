# ============================================================================
# test_budget.py    core-minutes of a finished sign-off run
# ============================================================================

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

# ============================================================================
# test_budget.py    runs and data rows of a sign-off run against their allocation
# ============================================================================

import json
import shutil
from pathlib import Path

import pytest

from nilwatt.budget import BudgetError, cpu_seconds, data_rows, read_allocation, report, tally
from nilwatt.cli import main
from nilwatt.results import ResultsError, read_report

CASES     = Path(__file__).parent / "cases" / "budget"
CLEAN_LOG = "faults/clean-66a8f1f9.log"


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "adsm"
    shutil.copytree(CASES / "run", folder)
    for name in ("budget.toml", "pending"):
        shutil.copy(CASES / name, tmp_path / name)
    return folder


def judged(run):
    """(printed lines, within) of the run against the allocation and open items beside it."""
    text, within = report(run, run.parent / "budget.toml", run.parent / "pending")
    return text.split("\n"), within


def breaches(run):
    lines, within = judged(run)
    found = [line.removeprefix("  FAIL ") for line in lines if line.startswith("  FAIL ")]
    assert within is not found
    return found


def counts(run):
    found = tally(run, read_report(run)[1], read_allocation(run.parent / "budget.toml"))[0]
    return {(count.group, count.name): (count.runs, count.rows) for count in found}


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))


def edit_check(run, name, **fields):
    """Drop check name from the copy's report.json, or set its fields."""
    path = run / "report.json"
    written = json.loads(path.read_text())
    if fields:
        written["checks"][name].update(fields)
    else:
        del written["checks"][name]
    path.write_text(json.dumps(written))


def add_run(run, place, log="run/spec/idle/tt/run.log"):
    (run / place).mkdir(parents=True)
    shutil.copy(CASES / log, run / place / "run.log")


# ----------------------------------------------------------------------------
# Counts
# ----------------------------------------------------------------------------

def test_within_allocation(run):
    lines, within = judged(run)
    assert within is True and lines[-1] == "  within the allocation"
    assert "  planned 104.0 core-minutes, above 100, listed as nilwatt:budget:planned" in lines
    assert "  measured 99.99 core-minutes, a figure that gates nothing" in lines
    assert [line.split()[:3] for line in lines if "offset" in line] == [["reserved", "offset", "-"]]
    assert counts(run) == {("bench", "idle"): (1, 2001), ("bench", "probe"): (2, 2001),
                           ("fault", "eq11_factor"): (12, None), ("fault", "hysteresis_ratio"): (1, 2001),
                           ("clean", "eq11_factor"): (12, None)}


def test_doubled_times_pass(run):
    shutil.copy(CASES / "report_doubled.json", run / "report.json")
    lines, within = judged(run)
    assert within is True
    assert "  measured 121.80 core-minutes, a figure that gates nothing" in lines


def test_run_without_time_fails(run):
    shutil.copy(CASES / "no_cpu.log", run / "spec" / "probe" / "tt" / "run.log")
    lines, within = judged(run)
    assert within is False
    assert [line.endswith("  1 run printed no time") for line in lines if " probe " in line] == [True]
    assert breaches(run) == [f"{run}/spec/probe/tt/run.log prints no 'Total CPU time' or 'Total elapsed time' line"]


def test_one_run_more_than_allocated(run):
    add_run(run, "spec/probe/ff_hot_high")
    assert breaches(run) == ["bench probe ran 3 runs, 2 allocated"]


def test_one_fault_run_more_than_allocated(run):
    add_run(run, "faults/hysteresis_ratio/run/spec/idle/tt")
    assert breaches(run) == ["fault hysteresis_ratio ran 2 runs, 1 allocated"]


def test_one_data_row_more_than_allocated(run):
    edit(run / "spec" / "idle" / "tt" / "run.log", "Data Rows : 2001", "Data Rows : 2002")
    assert breaches(run) == [f"{run}/spec/idle/tt/run.log has 2002 data rows, 2001 allocated to bench idle"]


@pytest.mark.parametrize("rows", [(2002, 5), (5, 2002)])
def test_largest_data_rows_in_either_order(run, rows):
    log = run / "faults" / "hysteresis_ratio" / "run" / "spec" / "idle" / "ss_cold_low" / "run.log"
    log.write_text("".join(f"No. of Data Rows : {count}\n" for count in rows) + "Total CPU time (seconds) = 9.0\n")
    assert data_rows(log) == 2002
    assert breaches(run) == [f"{log} has 2002 data rows, 2001 allocated to bench idle"]


def test_largest_cpu_line_in_either_order():
    assert cpu_seconds(CASES / "run" / "spec" / "idle" / "tt" / "run.log") == 1581.8
    fault = CASES / "run" / "faults" / "hysteresis_ratio" / "run"
    assert cpu_seconds(fault / "spec" / "idle" / "ss_cold_low" / "run.log") == 900.0


def test_unallocated_bench(run):
    add_run(run, "spec/tone/tt")
    assert breaches(run) == ["bench tone ran 1 run and has no allocation"]


def test_unallocated_bench_of_a_fault(run):
    add_run(run, "faults/hysteresis_ratio/run/spec/tone/tt")
    edit(run.parent / "budget.toml", "runs    = 1\nminutes = 10", "runs    = 2\nminutes = 10")
    assert breaches(run) == ["fault hysteresis_ratio ran bench tone, which has no allocation"]


def test_unallocated_fault(run):
    shutil.copytree(run / "faults" / "eq11_factor", run / "faults" / "c1_cut")
    assert breaches(run) == ["fault c1_cut ran 12 runs and has no allocation"]
    assert counts(run)[("clean", "eq11_factor")] == (12, None)


def test_run_log_without_data_rows(run):
    shutil.copy(CASES / "no_rows.log", run / "spec" / "probe" / "tt" / "run.log")
    assert breaches(run) == [f"{run}/spec/probe/tt/run.log prints no 'No. of Data Rows' line"]


def test_garbled_data_rows_line(run):
    edit(run / "spec" / "probe" / "tt" / "run.log", "Data Rows : 2001", "Data Rows : 2,001")
    with pytest.raises(BudgetError, match=r"probe/tt/run\.log prints a data rows line that is not 'No. of Data Rows : N'"):
        judged(run)


def test_run_folder_without_log(run):
    (run / "spec" / "probe" / "ff_hot_high").mkdir()
    with pytest.raises(BudgetError, match="ff_hot_high has no run.log"):
        judged(run)


def test_command_line(run, capsys):
    argv = ["budget", str(run), "--allocation", str(run.parent / "budget.toml"), "--pending", str(run.parent / "pending")]
    assert main(argv) == 0
    add_run(run, "spec/probe/ff_hot_high")
    assert main(argv) == 1
    assert capsys.readouterr().out.strip().endswith("1 breach of the allocation")


# ----------------------------------------------------------------------------
# Planned total
# ----------------------------------------------------------------------------

def test_planned_over_limit_unlisted(run):
    edit(run.parent / "pending", "nilwatt:budget:planned", "# nilwatt:budget:planned")
    assert breaches(run) == [f"the allocation plans 104.0 core-minutes, above 100, and {run.parent}/pending "
                             "does not list nilwatt:budget:planned"]


def test_planned_within_limit_listed_is_stale(run):
    edit(run.parent / "budget.toml", "minutes = 60", "minutes = 56")
    assert breaches(run) == [f"{run.parent}/pending lists nilwatt:budget:planned, but the allocation plans "
                             "100.0 core-minutes, within 100"]


def test_planned_within_limit_unlisted(run):
    edit(run.parent / "budget.toml", "minutes = 60", "minutes = 56")
    edit(run.parent / "pending", "nilwatt:budget:planned", "# nilwatt:budget:planned")
    assert breaches(run) == []


def test_unknown_budget_row(run):
    (run.parent / "pending").write_text((CASES / "pending").read_text() + "nilwatt:budget:minutes  a row of no check.\n")
    assert breaches(run) == [f"{run.parent}/pending lists nilwatt:budget:minutes, which the budget does not judge"]


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

def test_missing_report(run):
    (run / "report.json").unlink()
    with pytest.raises(ResultsError, match="report.json is missing"):
        judged(run)


@pytest.mark.parametrize("text, error", [("{\"checks\": {\"spec\": ", "is not JSON"), ("[]", "is not a signoff report")])
def test_garbled_report(run, text, error):
    (run / "report.json").write_text(text)
    with pytest.raises(ResultsError, match=error):
        judged(run)


def test_check_without_seconds(run):
    shutil.copy(CASES / "report_no_seconds.json", run / "report.json")
    with pytest.raises(ResultsError, match="check spec has no seconds"):
        judged(run)


def test_missing_allocation(run):
    (run.parent / "budget.toml").unlink()
    with pytest.raises(BudgetError, match="budget.toml is missing"):
        judged(run)


@pytest.mark.parametrize("old, new, error", [
    ("[bench.idle]", "[bench.idle", "is not TOML"),
    ("[reserved.offset]", "[planned.offset]", "has the table planned"),
    ("rows    = 2001\nminutes = 10", "minutes = 10", "bench.idle needs minutes, rows, runs and nothing else"),
    ("runs    = 720", "runs    = 720\nrows    = 60", "reserved.offset needs minutes, runs and nothing else"),
    ("runs    = 2\n", "runs    = 2.5\n", "bench.probe: runs is not a whole number"),
    ("rows    = 2001\nminutes = 10", "rows    = true\nminutes = 10", "bench.idle: rows is not a whole number"),
    ("minutes = 60", "minutes = -60", "reserved.offset: minutes is not a number"),
])
def test_garbled_allocation(run, old, new, error):
    edit(run.parent / "budget.toml", old, new)
    with pytest.raises(BudgetError, match=error):
        judged(run)


def test_missing_pending(run):
    (run.parent / "pending").unlink()
    with pytest.raises(ResultsError, match="pending is missing"):
        judged(run)


# ----------------------------------------------------------------------------
# Report against folders
# ----------------------------------------------------------------------------

def test_spec_check_without_folder(run):
    shutil.rmtree(run / "spec")
    with pytest.raises(BudgetError, match=r"report\.json names check spec but there is no .*adsm/spec$"):
        judged(run)


def test_spec_folder_without_check(run):
    edit_check(run, "spec")
    with pytest.raises(BudgetError, match=r"adsm/spec exists but .*report\.json has no spec check"):
        judged(run)


def test_faults_check_without_folder(run):
    shutil.rmtree(run / "faults")
    with pytest.raises(BudgetError, match=r"report\.json names check faults but there is no .*adsm/faults$"):
        judged(run)


def test_faults_folder_without_check(run):
    edit_check(run, "faults")
    with pytest.raises(BudgetError, match=r"adsm/faults exists but .*report\.json has no faults check"):
        judged(run)


def test_check_not_run_needs_no_folder(run):
    edit_check(run, "spec", status="n/a")
    shutil.rmtree(run / "spec")
    lines, within = judged(run)
    assert within is True
    assert "  measured 60.90 core-minutes, a figure that gates nothing" in lines
    assert [line.split()[:3] for line in lines if line.startswith("  bench")] == [["bench", "probe", "-"],
                                                                                ["bench", "idle", "-"]]


def test_check_not_run_with_folder(run):
    edit_check(run, "spec", status="n/a")
    with pytest.raises(BudgetError, match=r"adsm/spec exists but .*report\.json marks check spec n/a"):
        judged(run)


def test_ngspice_log_outside_checks(run):
    add_run(run, "drc")
    with pytest.raises(BudgetError, match=r"drc/run\.log shows ngspice runs that no check of .*report\.json counts"):
        judged(run)


def test_cost_line_outside_command_log(run):
    (run / "faults" / "hysteresis_ratio" / "build.log").write_text("compare: 3 ngspice runs, 0.50 core-minutes\n")
    with pytest.raises(BudgetError, match=r"hysteresis_ratio/build\.log shows ngspice runs that no check"):
        judged(run)


# ----------------------------------------------------------------------------
# Benches and faults without runs
# ----------------------------------------------------------------------------

def test_bench_without_runs(run):
    (run / "spec" / "tone").mkdir()
    with pytest.raises(BudgetError, match=r"adsm/spec/tone holds no run folders"):
        judged(run)


def test_spec_without_benches(run):
    for bench in ("idle", "probe"):
        shutil.rmtree(run / "spec" / bench)
    (run / "spec" / "values.csv").write_text("name,value\n")
    with pytest.raises(BudgetError, match=r"adsm/spec holds no bench folders"):
        judged(run)


@pytest.mark.parametrize("left", ["patch.log", "run/report.json"])
def test_fault_without_runs_or_command(run, left):
    fault = run / "faults" / "offset_sign"
    (fault / left).parent.mkdir(parents=True)
    (fault / left).write_text("{}\n")
    with pytest.raises(BudgetError, match=r"faults/offset_sign has neither runs under run/spec nor a command\.log"):
        judged(run)


def test_fault_bench_without_runs(run):
    (run / "faults" / "hysteresis_ratio" / "run" / "spec" / "probe").mkdir()
    with pytest.raises(BudgetError, match=r"hysteresis_ratio/run/spec/probe holds no run folders"):
        judged(run)


def test_fault_with_runs_and_command(run):
    (run / "faults" / "hysteresis_ratio" / "command.log").write_text("compare: 12 ngspice runs, 1.23 core-minutes\n")
    with pytest.raises(BudgetError, match=r"hysteresis_ratio holds both runs under run/spec and a command\.log"):
        judged(run)


def test_faults_folder_without_faults(run):
    for fault in ("hysteresis_ratio", "eq11_factor"):
        shutil.rmtree(run / "faults" / fault)
    with pytest.raises(BudgetError, match=r"adsm/faults holds no fault folders"):
        judged(run)


# ----------------------------------------------------------------------------
# Command faults
# ----------------------------------------------------------------------------

def test_command_fault_counts_printed_cost(run):
    log = run / "faults" / "eq11_factor" / "command.log"
    log.write_text(log.read_text() + "compare: 1 ngspice runs, 0.10 core-minutes\n")
    assert breaches(run) == ["fault eq11_factor ran 13 runs, 12 allocated"]


@pytest.mark.parametrize("log", ["faults/eq11_factor/command.log", CLEAN_LOG])
def test_command_without_count(run, log):
    (run / log).write_text("hd3_lossy FAIL: eq. 11 -65.46 dBc\n")
    assert breaches(run) == [f"{run / log} prints no 'WORD: N ngspice runs, X core-minutes' line, "
                             "so its runs are not counted"]


@pytest.mark.parametrize("cmd", ["cd /var/tmp/signoff-9q7m/main && bash -eo pipefail -c 'python3 -m nilwatt compare'\n",
                                 ""])
def test_clean_log_of_no_fault(run, cmd):
    (run / f"{CLEAN_LOG}.cmd").write_text(cmd)
    assert breaches(run) == [f"{run / CLEAN_LOG} runs no command of a fault of this run, so it has no allocation"]


@pytest.mark.parametrize("line", [
    "compare: twelve ngspice runs, 1.23 core-minutes",
    "compare: 12 ngspice runs, 1,23 core-minutes",
    "compare: 12 ngspice runs, -1.23 core-minutes",
    "compare: 12 ngspice runs",
    "compare: 1.23 core-minutes",
])
def test_garbled_cost_line(run, line):
    (run / "faults" / "eq11_factor" / "command.log").write_text(f"hd3_lossy FAIL\n{line}\n")
    with pytest.raises(BudgetError, match=r"eq11_factor/command\.log prints a cost line that is not 'WORD: N ngspice runs, X core-minutes'"):
        judged(run)


def test_garbled_cost_line_in_clean_log(run):
    (run / CLEAN_LOG).write_text("compare: 12 ngspice runs, 1.2.3 core-minutes\n")
    with pytest.raises(BudgetError, match=r"clean-66a8f1f9\.log prints a cost line that is not"):
        judged(run)

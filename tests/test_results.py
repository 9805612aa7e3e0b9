# ============================================================================
# test_results.py    reader of signoff's run and sim folders
# ============================================================================

import json
import math
import shutil
from pathlib import Path

import pytest

from nilwatt.results import ResultsError, kind_of, pending_rows, read_report, read_run, read_values

FIXTURES = Path(__file__).parent / "fixtures"
CASES    = Path(__file__).parent / "cases"


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "adsm"
    shutil.copytree(FIXTURES / "signoff_run", folder)
    return folder


@pytest.fixture
def sim(tmp_path):
    folder = tmp_path / "adsm.sim.integrator"
    shutil.copytree(CASES / "integrator" / "run", folder)
    return folder


def rewrite_report(folder, change):
    path = folder / "report.json"
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def test_run_read_back(run):
    found = read_run(run)
    assert found.kind == "run"
    assert found.value("comparator_hysteresis", "tt") == pytest.approx(10.9013)
    assert found.value("comparator_delay", "ss_cold_low") == pytest.approx(96.083)
    assert found.value("comparator_delay", "nowhere") is None
    assert found.check("drc").status == "pass"
    with pytest.raises(ResultsError, match="holds no goals_of_nothing check"):
        found.check("goals_of_nothing")


def test_items_by_name(run):
    check = read_run(run).check("spec")
    first = check.items[0]
    assert check.item(first.name) == first
    assert check.item("no such row") is None
    doubled = type(check)(check.name, check.status, check.seconds, (first, first))
    with pytest.raises(ResultsError, match=f"holds 2 items named {first.name}"):
        doubled.item(first.name)


def test_sim_folder_read_back(sim):
    found = read_run(sim)
    assert found.kind == "sim"
    assert found.value("integrator_gain", "tt") is not None
    with pytest.raises(ResultsError, match="records no figure"):
        found.figure("adsm_integrator.area_um2")


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "report.json").write_text("{\"checks\": "), "is not JSON"),
    (lambda folder: (folder / "report.json").write_text("[]"), "is not a signoff report"),
    (lambda folder: (folder / "report.json").write_bytes(b"\xff\xfe"), "is not UTF-8 text"),
    (lambda folder: (folder / "report.json").write_text(json.dumps({"checks": {}})), "holds no checks"),
    (lambda folder: rewrite_report(folder, lambda report: report["checks"].pop("spec")), "holds no spec check"),
    (lambda folder: rewrite_report(folder, lambda report: report["checks"]["drc"].pop("seconds")),
     "check drc has no seconds"),
    (lambda folder: rewrite_report(folder, lambda report: report["checks"]["drc"].pop("status")),
     "check drc has no status"),
    (lambda folder: (folder / "spec" / "values.csv").unlink(), "values.csv is missing"),
    (lambda folder: (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"
                                                                 "comparator_delay,tt,fast,us,layout\n"),
     "values.csv:2 holds 'fast', which is not a number"),
    (lambda folder: (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"
                                                                 "comparator_delay,tt,nan,us,layout\n"),
     "not a finite number"),
    (lambda folder: (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"
                                                                 "comparator_delay,tt,1,us\n"),
     "has 4 fields, not 5"),
    (lambda folder: (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"
                                                                 "comparator_delay,tt,1,us,layout\n"
                                                                 "comparator_delay,tt,2,us,layout\n"),
     "a second value at tt"),
    (lambda folder: (folder / "spec" / "values.csv").write_text("row,where,value\n"), "does not start with"),
    (lambda folder: (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"),
     "holds no figures"),
])
def test_missing_or_garbled_run_fails(run, damage, message):
    damage(run)
    with pytest.raises(ResultsError, match=message):
        read_run(run)


# A run folder whose report.json was removed once read as a sim folder and
# was compared against its values.csv without a word.
def test_run_without_its_report_is_not_a_sim_folder(run):
    (run / "drc").mkdir()
    (run / "report.json").unlink()
    with pytest.raises(ResultsError, match="holds the drc folders of a signoff run but no report.json"):
        kind_of(run)


def test_folder_without_report_or_values_fails(sim, tmp_path):
    (sim / "spec" / "values.csv").unlink()
    with pytest.raises(ResultsError, match="neither a report.json nor a spec/values.csv"):
        read_run(sim)
    with pytest.raises(ResultsError, match="not a signoff output folder"):
        read_run(tmp_path / "never_run")


def test_report_alone(run):
    report, checks, figures, inputs = read_report(run)
    assert report["top"] == json.loads((run / "report.json").read_text())["top"]
    assert set(checks) >= {"drc", "lvs", "spec"}
    assert all(isinstance(value, float) for value in figures.values())
    assert read_values(run / "spec" / "values.csv") == read_run(run).values


# ----------------------------------------------------------------------------
# Samples
# ----------------------------------------------------------------------------

def test_samples_and_sigma_in_the_order_of_the_file(sim):
    with open(sim / "spec" / "values.csv", "a") as values:
        values.write('integrator_offset_mismatch,"tt sample 2",0.8,mV,schematic\n'
                     'integrator_offset_mismatch,"tt sample 1",-0.5,mV,schematic\n'
                     'integrator_offset_mismatch,"ff_hot_high sample 1",3.0,mV,schematic\n'
                     'integrator_offset_mismatch,"tt, sigma of 2 samples",0.92,mV,schematic\n')
    found = read_run(sim)
    assert found.samples("integrator_offset_mismatch", "tt") == [0.8, -0.5]
    assert found.sigma("integrator_offset_mismatch", "tt") == ("sigma of 2 samples", 0.92)
    assert found.sigma("integrator_offset_mismatch", "ff_hot_high") is None


# ----------------------------------------------------------------------------
# Open items
# ----------------------------------------------------------------------------

def test_pending_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open items\n\nadsm:spec:sndr   not built yet\nnilwatt:compare:noise  waits for its bench\n")
    assert pending_rows(path) == {"adsm:spec:sndr": "not built yet", "nilwatt:compare:noise": "waits for its bench"}


@pytest.mark.parametrize("text, message", [
    ("adsm:spec:sndr\n", "gives adsm:spec:sndr no reason"),
    ("adsm:spec:sndr  one\nadsm:spec:sndr  two\n", "lists adsm:spec:sndr a second time"),
])
def test_garbled_pending_fails(tmp_path, text, message):
    path = tmp_path / "pending"
    path.write_text(text)
    with pytest.raises(ResultsError, match=message):
        pending_rows(path)
    with pytest.raises(ResultsError, match="is missing"):
        pending_rows(tmp_path / "absent")


def test_spread_of_samples_needs_two(sim):
    with open(sim / "spec" / "values.csv", "a") as values:
        values.write('integrator_level_mismatch,"tt sample 1",0.10,V,schematic\n')
    assert read_run(sim).spread("integrator_level_mismatch", "tt") == (1, None)
    with open(sim / "spec" / "values.csv", "a") as values:
        values.write('integrator_level_mismatch,"tt sample 2",0.12,V,schematic\n')
    count, value = read_run(sim).spread("integrator_level_mismatch", "tt")
    assert count == 2 and value == pytest.approx(0.02 / math.sqrt(2), rel=1e-12)

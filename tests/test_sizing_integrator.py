# ============================================================================
# test_sizing_integrator.py    integrator predictions, windows and compare rows
# ============================================================================

import dataclasses
import math
import shutil
from pathlib import Path

import pytest

from nilwatt import compare as comparison
from nilwatt.cli import main
from nilwatt.compare import CompareError, Comparison
from nilwatt.design import load_cell, load_design
from nilwatt.sizing import integrator as sizing
from nilwatt.results import ResultsError, Run, read_run
from nilwatt.sizing.model import Figure, Size, SizingError
from nilwatt.sizing.integrator import (Budget, Window, footprint, loop_frequency, offset_sigma, phase_margin,
                                       settling_time, tailed_share, transconductance, within_budget)

ROOT   = Path(__file__).parents[1]
CASES  = Path(__file__).parent / "cases"
DESIGN = CASES / "sizing" / "adsm.toml"
RUN    = CASES / "integrator" / "run"


@pytest.fixture(scope="module")
def model():
    return sizing.load_model(ROOT, load_design(DESIGN))


@pytest.fixture
def design_copy(tmp_path):
    path = tmp_path / "adsm.toml"
    shutil.copy(DESIGN, path)
    return path


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(RUN, folder)
    return folder


def edited(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))


# ----------------------------------------------------------------------------
# Models by hand
# ----------------------------------------------------------------------------

def test_gm_from_gmb_and_current():
    # 7 x 3 + 8 x 3 + 9 x 3 nS = 72 nS
    assert transconductance([7.0, 8.0, 9.0], [3e-9, 3e-9, 3e-9]) == pytest.approx(72e-9, rel=1e-12)


def test_tailed_share():
    assert tailed_share([3e-9, 3e-9, 3e-9]) == pytest.approx(1 / 3, rel=1e-12)
    assert tailed_share([3e-9, 6e-9, 3e-9]) == pytest.approx(0.25, rel=1e-12)
    with pytest.raises(SizingError, match="no current"):
        tailed_share([0.0, 0.0, 0.0])


def test_loop_unity_gain_phase_and_settling():
    # 8 /V x 4 nA / (2 pi 50 pF) = 101.859 Hz
    assert loop_frequency(8.0, 4e-9, 50e-12) == pytest.approx(101.859, rel=1e-5)

    # 90 - 2 atan(0.01) deg
    assert phase_margin(100.0, (1e4, 1e4)) == pytest.approx(88.854, abs=1e-3)

    # ln 50 / (2 pi 100 Hz) = 6.2262 ms
    assert settling_time(100.0) == pytest.approx(6.2262e-3, rel=1e-4)


def test_offset_sigma_from_av_and_area():
    # 14 mV um / sqrt(96 um x 4 um) = 0.71443 mV
    assert offset_sigma([(1.0, 14.0, 96.0, 4.0)]) == pytest.approx(0.71443e-3, rel=1e-4)

    # a weight of 2 on 7.5 mV um over 40 x 8 um2 gives 0.83853 mV, in quadrature with the first
    both = math.hypot(0.71443, 0.83853) * 1e-3
    assert offset_sigma([(1.0, 14.0, 96.0, 4.0), (2.0, 7.5, 40.0, 8.0)]) == pytest.approx(both, rel=1e-4)


def test_area_of_one_device():
    # six gates of 4 um and 1.93 um of diffusion in a row, each part 27.6 x 9.67 um in its ring
    size = Size(8.0, 4.0, 4, 2)
    assert footprint("pfet", size, 0.835) == pytest.approx(2 * 27.6 * 9.67, rel=1e-4)


def test_area_of_the_cell_sums_its_devices(model):
    ring = sizing.ring_allowance()
    total = sum(footprint(device["kind"], model.sizes[device["size"]], ring) for device in model.devices.values())
    assert model.area() == pytest.approx(total, rel=1e-12)
    assert model.area() > sum(size.area for size in model.sizes.values())


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("share, saturated", [(1.001, True), (0.999, False)])
def test_window_just_inside_and_past_four_ut(share, saturated):
    row = Window("M4A/B", "nfet", 0.3, 4 * 0.025 * share, 4e-9, 0.025)
    assert row.saturated is saturated
    assert row.misses is not saturated


def test_device_at_a_table_end_is_not_judged():
    row = Window("M10", "pfet", 0.2, 0.01, 4e-9, 0.025, "GP at the high end")
    assert not row.judged and not row.misses


@pytest.mark.parametrize("integrator, cmfb, verdicts", [
    (11.99, 4.0, (False, True)), (12.01, 3.99, (True, True)),
    (15.99, 4.01, (True, False)), (16.01, 1.0, (False, True)),
])
def test_budget_just_inside_and_past_each_limit(integrator, cmfb, verdicts):
    ib = 5e-9
    budget = Budget(0.0, 0.0, 0.0, 0.0, integrator * ib, cmfb * ib)
    assert within_budget(budget, ib) == verdicts


def test_bisection_in_both_directions():
    assert sizing.bisect(lambda x: x, 0.0, 1.0, 0.25) == (pytest.approx(0.25), "")
    assert sizing.bisect(lambda x: 1 - x, 0.0, 1.0, 0.25, rising=False) == (pytest.approx(0.75), "")
    assert sizing.bisect(lambda x: x, 0.0, 1.0, 2.0) == (1.0, "high")
    assert sizing.bisect(lambda x: 1 - x, 0.0, 1.0, 2.0, rising=False) == (0.0, "low")


def test_source_node_of_unequal_wells_in_both_orders(model):
    pfet, corner = model.tables["pfet"], model.corner("tt")
    size = model.size("M1RA")
    members = [(size, 0.40, 0.0), (size, 0.38, 0.0)]
    found = sizing.source_node(pfet, corner, 0.33, members, 3e-9)
    assert found == sizing.source_node(pfet, corner, 0.33, members[::-1], 3e-9)
    assert found[1] == "" and 0.33 < found[0] < 0.45

    # a threshold 5 mV higher on both needs the source about 5 mV higher
    raised = sizing.source_node(pfet, corner, 0.33, [(size, 0.40, 5e-3), (size, 0.38, 5e-3)], 3e-9)
    assert 2.5e-3 < raised[0] - found[0] < 7.5e-3


# ----------------------------------------------------------------------------
# Operating point at tt by hand
# ----------------------------------------------------------------------------

def test_currents_at_tt_follow_the_copies_of_ib(model):
    point = sizing.solve(model, "tt")
    current = point.currents
    assert not any(point.rails.values())

    # MKY 3/5 IB held in the replicas, twice their width in M1; MKX 1/5 IB in M3S, five times in MBR
    assert 2 * current["M1RA"] == pytest.approx(3e-9, rel=1e-6)
    assert current["M1A"] == pytest.approx(3e-9, rel=1e-6)
    assert current["MBR"] == pytest.approx(5e-9, rel=1e-6)
    assert current["M4A"] == pytest.approx(current["M1A"] + current["M2A"] + current["M3A"] - 5e-9, rel=1e-9)

    # the loop balances when the two sense devices carry one pull-up's current
    assert 2 * current["M7A"] == pytest.approx(current["M6A"], rel=1e-9)


def test_prediction_at_tt(model):
    found = sizing.predict(model, "tt")
    point = found.point
    names = ("M1A", "M2A", "M3A")
    assert found.gm == pytest.approx(sum(point.gmb[name] * point.currents[name] for name in names), rel=1e-9)
    assert 6 < point.gmb["M1A"] < 10
    assert found.unity_hz == pytest.approx(point.gmb["M7A"] * point.currents["M6A"] / (2 * math.pi * 50e-12),
                                           rel=1e-9)
    assert 0.05 <= found.cm_offset <= 0.15


def test_topology_is_checked():
    table = load_cell(ROOT / sizing.CELL)
    for device in table["devices"]:
        if device["name"] == "M7B":
            device["bulk"] = "OUTP"
    with pytest.raises(SizingError, match="M7B is pfet on NC G3 S OUTP"):
        sizing.check_topology(table)


# ----------------------------------------------------------------------------
# Missing or garbled inputs
# ----------------------------------------------------------------------------

def test_missing_size_entry_is_an_error(design_copy):
    edited(design_copy, "m7  = { w = 7.0, l = 4.0, nf = 5 }\n", "")
    with pytest.raises(SizingError, match=r"\[integrator.sizes\] has no m7"):
        sizing.load_model(ROOT, load_design(design_copy))


def test_missing_design_number_is_an_error(design_copy):
    edited(design_copy, "amplitude_mv       = 50.0", "amplitude          = 50.0")
    with pytest.raises(SizingError, match="no number integrator.amplitude_mv"):
        sizing.load_model(ROOT, load_design(design_copy))


def test_figures_of_the_run_and_the_absent_ones(run):
    found = sizing.signoff_figures(read_run(run), "tt")
    assert found["gm"].value == pytest.approx(68.1326)
    for name in ("cm_offset", "current", "settling", "sigma"):
        assert math.isnan(found[name].value) and found[name].reason.startswith("not in this run")
    assert found["area"].reason == "not in a signoff sim folder, which records no area"


def test_no_run_read_says_so():
    found = sizing.signoff_figures(None, "tt")
    assert all(math.isnan(figure.value) and figure.reason == "no signoff run read" for figure in found.values())


def test_absent_run_fails(tmp_path):
    with pytest.raises(ResultsError, match="not a signoff output folder"):
        read_run(tmp_path / "never_run")


def test_unparsable_line_fails(run):
    with open(run / "spec" / "values.csv", "a") as values:
        values.write("integrator_gain,tt,high,,schematic\n")
    with pytest.raises(ResultsError, match="values.csv:11 holds 'high', which is not a number"):
        read_run(run)


def test_sample_sigma_of_the_run(run):
    with open(run / "spec" / "values.csv", "a") as values:
        values.write('integrator_offset_mismatch,"tt, sigma of 20 samples",1.5,mV,schematic\n')
    assert sizing.signoff_figures(read_run(run), "tt")["sigma"].shown("mV") == "1.5 mV (sigma of 20 samples)"
    with open(run / "spec" / "values.csv", "a") as values:
        values.write('integrator_offset_mismatch,"tt, sigma of 10 samples",1.7,mV,schematic\n')
    with pytest.raises(ResultsError, match="2 sigmas"):
        sizing.signoff_figures(read_run(run), "tt")


def test_unknown_kit_fails(monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert main(["--kit", "nokit", "size", "--check"]) == 1
    assert "kit 'nokit' is not under PDK_ROOT" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Command and comparison rows
# ----------------------------------------------------------------------------

def test_size_prints_the_integrator_beside_the_run(monkeypatch, design_copy, run, capsys):
    monkeypatch.chdir(ROOT)
    assert main(["size", "--check", "--design", str(design_copy), "--signoff", str(run)]) == 0
    printed = capsys.readouterr().out
    assert "Integrator predictions beside ngspice" in printed
    assert "tt           Gm                    72.2 nS        68.1 nS" in printed
    assert "tt           offset sigma" in printed and "not in this run: it has no samples" in printed
    assert "ss_cold_low: ss, 0.4 V, -20 C, 4 UT = 87.3 mV" in printed


def test_size_without_a_run_fails(monkeypatch, design_copy, tmp_path, capsys):
    monkeypatch.chdir(ROOT)
    assert main(["size", "--check", "--design", str(design_copy), "--signoff", str(tmp_path / "never_run")]) == 2
    assert "not a signoff output folder" in capsys.readouterr().err


def figures_run(values):
    return Run(Path("run"), "sim", values)


@pytest.mark.parametrize("share, verdict", [(1.499, "pass outside stretch"), (1.501, "FAIL"),
                                            (1 / 1.499, "pass outside stretch"), (1 / 1.501, "FAIL"),
                                            (1.199, "pass"), (1.201, "pass outside stretch")])
def test_integrator_rows_just_inside_and_past_each_factor(share, verdict):
    run = figures_run({("integrator_gm_nominal", "tt"): 68.0,
                       ("integrator_offset_mismatch", "tt, sigma of 20 samples"): 2.0})
    predicted = {"integrator_gm": 68.0 * share, "integrator_offset_sigma": 2.0 * share}
    rows = {one.name: one for one in comparison.signoff_comparisons(run, {}, predicted)}
    assert rows["integrator_gm"].judged() == verdict
    assert rows["integrator_offset_sigma"].judged() == verdict


def test_integrator_rows_without_figures_are_not_available():
    predicted = {"integrator_gm": 72.0, "integrator_offset_sigma": 1.8}
    rows = {one.name: one for one in comparison.signoff_comparisons(figures_run({}), {}, predicted)}
    assert rows["integrator_gm"].judged() == "not available"
    assert rows["integrator_offset_sigma"].judged() == "not available"
    doubled = figures_run({("integrator_offset_mismatch", "tt, sigma of 20 samples"): 2.0,
                           ("integrator_offset_mismatch", "tt, sigma of 5 samples"): 3.0})
    with pytest.raises(ResultsError, match="2 sigmas"):
        comparison.signoff_comparisons(doubled, {}, predicted)


def test_gm_row_against_the_run(run, tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("nilwatt:compare:integrator_offset_sigma  no mismatch samples in the run\n")
    result = comparison.compare(ROOT, only=["integrator_gm", "integrator_offset_sigma"], signoff_run=run,
                                pending=pending, design_path=DESIGN, workers=1)
    lines = capsys.readouterr().out.split("\n")
    assert lines[0].startswith("integrator_gm pass: nilwatt size 72.18 nS, signoff integrator bench 68.13 nS")
    assert lines[1].startswith("integrator_offset_sigma not available: nilwatt size 1.818 mV")
    assert result == 0



# ----------------------------------------------------------------------------
# Budget against the open items
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("listed, status, words", [
    ((), 1, "nilwatt:sizing:integrator_budget: outside its allocation and not listed"),
    (("integrator_budget",), 0, "nilwatt:sizing:integrator_budget: outside its allocation, listed"),
    (("integrator_budget", "cmfb_budget"), 1, "nilwatt:sizing:cmfb_budget: inside its allocation, but still listed"),
])
def test_budget_against_the_open_items(model, listed, status, words):
    nominal = sizing.predict(model, "tt")
    assert within_budget(nominal.budget, model.ib) == (False, True)
    lines, found = sizing.budget_status(model, nominal, {f"nilwatt:sizing:{row}": "figure" for row in listed})
    assert found == status
    assert any(line.startswith(words) for line in lines)


# ----------------------------------------------------------------------------
# Level spread and offset budget
# ----------------------------------------------------------------------------

def test_level_terms_shift_each_device_by_its_own_sigma(model):
    terms = sizing.level_terms(model, "tt")
    assert set(terms) == {sizing.label(name) for name in sizing.TOPOLOGY}

    # a twin pair moves both sides in the model, and its sides are independent
    corner = model.corner("tt")
    av = sizing.pair_av(sizing.MODELS["nfet"], corner.process, corner.temp, model.folder)
    sigma = sizing.device_sigma(av, model.size("M5A").width, model.size("M5A").l)
    base = sizing.solve(model, "tt").nodes["OUTP"]
    moved = sizing.solve(model, "tt", {"M5A": sigma}).nodes["OUTP"]
    assert terms["M5A/B"] == pytest.approx(abs(moved - base) / math.sqrt(2), rel=1e-12)
    assert terms["M5A/B"] > 0


def prediction_at(model, sigma, gain):
    return dataclasses.replace(sizing.predict(model, "tt"), sigma=sigma, gain=gain)


@pytest.mark.parametrize("first, second", [((2e-3, 20.0), (1e-3, 10.0)), ((1e-3, 10.0), (2e-3, 20.0))])
def test_offset_budget_picks_the_worst_corner_in_either_order(model, first, second):
    predictions = {"tt": prediction_at(model, *first), "ff_hot_high": prediction_at(model, *second)}
    figures = {name: {"comparator_sigma": Figure(10.0)} for name in predictions}
    lines = sizing.budget_lines(predictions, figures)

    # 2 mV with 10 mV over 20 against 1 mV with 10 mV over 10
    worst = "tt" if first[0] == 2e-3 else "ff_hot_high"
    assert lines[-1] == f"  worst at {worst}: {math.hypot(2, 0.5):.3g} mV, within the target"


def test_offset_budget_just_past_its_target(model):
    predictions = {"tt": prediction_at(model, 2.4e-3, 14.0)}
    lines = sizing.budget_lines(predictions, {"tt": {"comparator_sigma": Figure(10.0)}})
    assert lines[-1].endswith("OUT of the target")
    lines = sizing.budget_lines(predictions, {"tt": {"comparator_sigma": Figure(reason="no signoff run read")}})
    assert lines[-1].endswith("comparator sigma no signoff run read")

# ============================================================================
# test_comparator_sweep.py    picks of the comparator sweep, crossing table
# ============================================================================

import importlib.util
import json
import shutil
from pathlib import Path

import pytest

ROOT  = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "sweep"


def script(name):
    spec = importlib.util.spec_from_file_location(f"design_{name}", ROOT / "design" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


sweep     = script("comparator_sweep")
crossings = script("crossings")

LIMITS = {"h_mv": (5, 15), "tau10_us": (None, 100)}
GOOD   = {"trip_rise": 0.0109, "trip_fall": -0.0109, "h_mv": 10.9, "vos_mv": -2.5e-05, "tau10_us": 30.75,
          "tau30_us": 20.1, "tau100_us": 16.89, "tau300_us": 25.39, "i_supply_na": 42.33,
          "i_well_inp_pa": 1.054, "i_well_inn_pa": 1.054}


def printed(corner, **changes):
    """What signoff sim prints for one run, in its words."""
    figures = ", ".join(f"{name}={value:.5g}" for name, value in (GOOD | changes).items())
    return f"comparator {corner}: {figures}\nNot a sign-off. Schematic of adsm_comparator; runs in runs/{corner}/spec\n"


def stand_in(failing=None, changes=None):
    """A runner in place of signoff that prints a fault for the run failing and figures for the rest."""
    calls = []

    def run(place, corner):
        calls.append((place.name, corner))
        if (place.name, corner) == failing:
            return (CASES / "printed_fault.txt").read_text().replace("ss_cold_low", corner)
        return printed(corner, **(changes or {}).get((place.name, corner), {}))

    run.calls = calls
    return run


def results(*pairs):
    return {corner: {"h_mv": h, "tau10_us": tau} for corner, h, tau in pairs}


def words(text):
    return " ".join(text.split())


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("figures, expected", [
    ({"h_mv": 5.0,    "tau10_us": 100.0},   True),
    ({"h_mv": 15.0,   "tau10_us": 30.0},    True),
    ({"h_mv": 4.999,  "tau10_us": 30.0},    False),
    ({"h_mv": 15.001, "tau10_us": 30.0},    False),
    ({"h_mv": 10.0,   "tau10_us": 100.001}, False),
])
def test_limits_just_inside_and_past(figures, expected):
    assert sweep.within(figures, LIMITS) is expected


@pytest.mark.parametrize("figures", [
    {"tau10_us": 30.0},
    {"h_mv": float("nan"), "tau10_us": 30.0},
    {"h_mv": "10.9", "tau10_us": 30.0},
])
def test_missing_or_garbled_figure_fails(figures):
    with pytest.raises(sweep.SweepError, match="h_mv"):
        sweep.within(figures, LIMITS)


def test_limits_come_from_the_rows():
    config = sweep.load_toml(CASES / "signoff" / "adsm.toml", CASES)
    assert sweep.limits_of(config) == LIMITS
    assert sweep.corner_names(config) == ["tt", "ss_cold_low", "ff_hot_high"]
    assert sweep.may_fail_of(config) == ()


@pytest.mark.parametrize("spec, message", [
    ([], "0 rows named comparator_hysteresis"),
    ([{"name": "comparator_hysteresis", "figure": "idle.h_mv", "min": 5},
      {"name": "comparator_delay", "figure": "comparator.tau10_us", "max": 100}], "not a figure of bench comparator"),
    ([{"name": "comparator_hysteresis", "figure": "comparator.h_mv"},
      {"name": "comparator_delay", "figure": "comparator.tau10_us", "max": 100}], "no numeric min or max"),
    ([{"name": "comparator_hysteresis", "figure": "comparator.h_mv", "min": "5"},
      {"name": "comparator_delay", "figure": "comparator.tau10_us", "max": 100}], "no numeric min or max"),
])
def test_rows_that_give_no_limit_fail(spec, message):
    with pytest.raises(sweep.SweepError, match=message):
        sweep.limits_of({"spec": spec})


def test_unknown_size_fails():
    base = {"comparator": {"sizes": {"m22": {"w": 1.0, "l": 0.5, "nf": 8}}}}
    assert sweep.candidate_design(base, {"m22.nf": 10})["comparator"]["sizes"]["m22"]["nf"] == 10
    assert base["comparator"]["sizes"]["m22"]["nf"] == 8
    with pytest.raises(sweep.SweepError, match="m23.nf"):
        sweep.candidate_design(base, {"m23.nf": 10})


# ----------------------------------------------------------------------------
# Worst corners and the pick
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_in_both_orders(order):
    found = results(*[("tt", 10.9, 30.0), ("ss_cold_low", 13.8, 83.4)][::order])
    assert sweep.greatest(found, "tau10_us") == ("ss_cold_low", 83.4)
    assert sweep.least(found, "tau10_us") == ("tt", 30.0)
    assert sweep.greatest(found, "h_mv") == ("ss_cold_low", 13.8)
    assert sweep.least(found, "h_mv") == ("tt", 10.9)


@pytest.mark.parametrize("order", [1, -1])
def test_pick_takes_the_greater_least_h(order):
    candidates = [("narrow", results(("tt", 9.1, 30.0), ("ss_cold_low", 13.8, 83.0))),
                  ("low", results(("tt", 8.9, 26.0), ("ss_cold_low", 11.8, 80.0)))][::order]
    assert sweep.pick(dict(candidates), LIMITS) == "narrow"


@pytest.mark.parametrize("order", [1, -1])
def test_pick_takes_the_shorter_delay_on_equal_h(order):
    candidates = [("slow", results(("tt", 9.0, 30.0), ("ss_cold_low", 12.0, 90.0))),
                  ("fast", results(("tt", 9.0, 30.0), ("ss_cold_low", 12.0, 85.0)))][::order]
    assert sweep.pick(dict(candidates), LIMITS) == "fast"


@pytest.mark.parametrize("order", [1, -1])
def test_pick_passes_over_a_candidate_that_misses(order):
    candidates = [("past", results(("tt", 14.0, 30.0), ("ss_cold_low", 15.001, 70.0))),
                  ("held", results(("tt", 6.0, 30.0), ("ss_cold_low", 8.0, 99.0)))][::order]
    assert sweep.passing(dict(candidates), LIMITS) == ["held"]
    assert sweep.pick(dict(candidates), LIMITS) == "held"


def test_pick_of_none_that_pass():
    candidates = {"slow": results(("tt", 9.0, 30.0), ("ss_cold_low", 12.0, 100.001))}
    assert sweep.pick(candidates, LIMITS) is None


# ----------------------------------------------------------------------------
# signoff's print
# ----------------------------------------------------------------------------

def test_figures_of_a_run():
    found = sweep.figures_of((CASES / "printed_met.txt").read_text(), "tt")
    assert found["h_mv"] == 10.9
    assert found["tau10_us"] == 30.75
    assert found["vos_mv"] == -2.5e-05
    assert len(found) == 11


def test_failed_run_gives_signoff_words():
    with pytest.raises(sweep.SweepError, match=r"trip_rise found nothing.*see runs/ss_cold_low/.*run\.log"):
        sweep.figures_of((CASES / "printed_fault.txt").read_text(), "ss_cold_low")


@pytest.mark.parametrize("text, message", [
    (printed("tt").replace("h_mv=10.9", "h_mv=10.9x"), "is not name = number"),
    (printed("tt").replace("h_mv=10.9", "h_mv=none"), "the measure h_mv failed"),
    (printed("tt").replace("h_mv=10.9, ", "h_mv 10.9, "), "h_mv 10.9"),
    (printed("ss_cold_low"), "0 lines of figures"),
    (printed("tt") + printed("tt"), "2 lines of figures"),
    ("SIGNOFF ERROR: there is no bench comparator\n", "SIGNOFF ERROR"),
    ("", "its last line was: nothing"),
])
def test_garbled_or_missing_print_fails(text, message):
    with pytest.raises(sweep.SweepError, match=message):
        sweep.figures_of(text, "tt")


def test_measure_that_may_fail_is_left_out():
    text = printed("tt").replace("trip_rise=0.0109", "trip_rise=none")
    found = sweep.figures_of(text, "tt", may_fail=("trip_rise",))
    assert "trip_rise" not in found
    assert found["h_mv"] == 10.9
    with pytest.raises(sweep.SweepError, match="trip_rise"):
        sweep.figures_of(text, "tt")


def test_signoff_missing_from_path(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sweep.SweepError, match="signoff is not on PATH"):
        sweep.simulate(tmp_path, "tt")


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

@pytest.fixture
def tree(tmp_path):
    """A project root with the design point and templates of this tree and the case configuration."""
    root = tmp_path / "root"
    (root / "design").mkdir(parents=True)
    shutil.copy(ROOT / "design" / "adsm.toml", root / "design" / "adsm.toml")
    shutil.copytree(CASES / "signoff", root / "signoff")
    for link in ("templates", "src"):
        (root / link).symlink_to(ROOT / link)
    for folder in (ROOT / "design").iterdir():
        if folder.is_dir() and folder.name != "__pycache__":
            (root / "design" / folder.name).symlink_to(folder)
    return root


@pytest.fixture
def table(tmp_path):
    path = tmp_path / "comparator_sweep.csv"
    shutil.copy(ROOT / "design" / "comparator_sweep.csv", path)
    return path


def test_wiring_goes_into_the_rendered_cell(tree):
    base = sweep.load_design(tree / sweep.DESIGN)
    place = sweep.prepare(tree, "design_point", base)
    text = (place / "cells" / "adsm_comparator.spice").read_text()
    body = text[:text.index(".ends adsm_comparator")]
    assert all(f"CWIRE{node} {node} VSS {value}f" in body for node, value in sweep.WIRING.items())
    assert (place / "signoff").resolve() == (tree / "signoff").resolve()


def test_failed_run_leaves_the_table_untouched(tree, table, capsys):
    committed, kept = (ROOT / "design" / "comparator_sweep.csv").read_bytes(), table.read_bytes()
    runner = stand_in(failing=("ratio_120", "ss_cold_low"))
    assert sweep.main(root=tree, table=table, runner=runner) == 1

    error = capsys.readouterr().err.strip()
    assert "\n" not in error
    assert "ratio_120 at ss_cold_low" in error
    assert "runs/ss_cold_low/spec/comparator/ss_cold_low/run.log" in error
    assert table.read_bytes() == kept
    assert (ROOT / "design" / "comparator_sweep.csv").read_bytes() == committed
    assert not list(table.parent.glob(".*.tmp"))


@pytest.mark.parametrize("problem", [sweep.SweepError("signoff is not on PATH"), OSError("no space left")])
def test_runner_error_leaves_the_table_untouched(tree, table, capsys, problem):
    kept = table.read_bytes()

    def broken(place, corner):
        raise problem

    assert sweep.main(root=tree, table=table, runner=broken) == 1
    assert str(problem) in capsys.readouterr().err
    assert table.read_bytes() == kept


def test_garbled_figure_leaves_the_table_untouched(tree, table, capsys):
    kept = table.read_bytes()
    runner = stand_in(changes={("wide_input", "ff_hot_high"): {"tau10_us": float("nan")}})
    assert sweep.main(root=tree, table=table, runner=runner) == 1
    assert "wide_input at ff_hot_high" in capsys.readouterr().err
    assert table.read_bytes() == kept


def test_table_written_once_every_run_has_finished(tree, table, capsys):
    changes = {("design_point", corner): {"h_mv": 11.5} for corner in ("tt", "ss_cold_low", "ff_hot_high")}
    changes[("ratio_133", "tt")] = {"h_mv": 15.1}
    runner = stand_in(changes=changes)
    assert sweep.main(root=tree, table=table, runner=runner) == 0
    assert len(runner.calls) == len(sweep.CANDIDATES) * 3

    lines = table.read_text().splitlines()
    assert lines[0].startswith("# Generated by design/comparator_sweep.py")
    assert lines[1].startswith("# design point: ")
    assert lines[2] == "candidate,changes,corner,h_mv,vos_mv,tau10_us,tau30_us,tau100_us,tau300_us,i_supply_na,within"
    assert len(lines) == 3 + len(sweep.CANDIDATES) * 3
    assert "design_point,none,tt,11.5,-2.5e-05,30.75,20.1,16.89,25.39,42.33,True" in lines
    assert [line for line in lines if line.endswith("False")] == [
        next(line for line in lines if line.startswith("ratio_133,") and ",tt," in line)]

    out = capsys.readouterr().out
    assert out.strip().endswith("picked design_point")
    assert "ratio_133      H  10.9 to  15.1 mV" in out


# ----------------------------------------------------------------------------
# Crossing table
# ----------------------------------------------------------------------------

@pytest.fixture
def crossing_tree(tmp_path):
    root = tmp_path / "root"
    shutil.copytree(CASES / "signoff", root / "signoff")
    run = root / crossings.RUN
    (run / "spec").mkdir(parents=True)
    shutil.copy(CASES / "crossings_report.json", run / "report.json")
    shutil.copy(CASES / "crossings_values.csv", run / "spec" / "values.csv")
    (root / "doc").mkdir()
    (root / "doc" / "crossings_comparator.rst").write_text("earlier table\n")
    return root


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("text, limits", [
    ("42.3 nA (at most 55) at tt", (None, 55.0)),
    ("-7.9 pA (at least -50, at most 50) at ss_hot_low; 15 values from -7.9 to 4.1", (-50.0, 50.0)),
    ("46 dB (at least 45) at tt", (45.0, None)),
])
def test_crossing_limits_from_signoff_words(text, limits):
    assert crossings.limits_of(text) == limits


@pytest.mark.parametrize("text", [
    "there is no [[bench]] named idle yet",
    "12 mV (at most 1e2x) at tt",
    "12 mV () at tt",
])
def test_crossing_words_without_limit_fail(text):
    with pytest.raises(crossings.CrossingError, match="give no limit"):
        crossings.limits_of(text)


@pytest.mark.parametrize("value, expected", [(4.999, True), (5.0, False), (15.0, False), (15.001, True)])
def test_crossing_value_just_past_each_limit(value, expected):
    assert crossings.outside(value, (5.0, 15.0)) is expected


def test_crossing_table(crossing_tree, capsys):
    assert crossings.main(["comparator"], root=crossing_tree) == 0
    assert "1 of 3 crossings hold every row" in capsys.readouterr().out

    text = (crossing_tree / "doc" / "crossings_comparator.rst").read_text()
    assert text.startswith(".. ====")
    assert ".. Generated by design/crossings.py" in text
    plain = words(text)
    assert "Two of the three crossing corners miss a row of bench comparator." in plain
    assert ("At sf_cold_low, ``comparator_hysteresis`` reads 17.2 mV, above its ceiling of 15 mV, and "
            "``comparator_delay`` reads 239.6 us, above its ceiling of 100 us.") in plain
    assert "At fs_hot_high, ``comparator_hysteresis`` reads 4.5 mV, below its floor of 5 mV." in plain
    assert "At the three corners of the specification, judged in the same run, every row held." in plain
    assert "The row ``comparator_current_nominal`` is written for tt alone" in plain
    assert "The figures at ss_cold_low_passives_low equal those at ss_cold_low" in plain
    assert "signoff 1.6c" in plain and "The run's verdict was FAIL." in plain
    assert "the row total_current, which the run could not measure." in plain
    assert "* - ss_cold_low_passives_low - ss - 0.40 - -20 - low" in plain
    assert "* - sf_cold_low - 17.2 - 239.6 - 3.1 - missed" in plain
    assert "* - ss_cold_low_passives_low - 13.9 - 96.1 - 12.9 - held" in plain
    assert "mismatch" not in plain


@pytest.mark.parametrize("damage", [
    lambda run: (run / "report.json").unlink(),
    lambda run: (run / "spec" / "values.csv").unlink(),
    lambda run: (run / "report.json").write_text('{"version": "1.6c", "verdict": "FAIL", "checks": {'),
    lambda run: edit(run / "report.json", '"name": "adsm_crossings"', '"name": "adsm"'),
    lambda run: edit(run / "report.json", '"checks"', '"check"'),
    lambda run: edit(run / "spec" / "values.csv", "239.6", "239.6x"),
    lambda run: edit(run / "spec" / "values.csv", "239.6", "nan"),
    lambda run: edit(run / "spec" / "values.csv", "row,where,value", "row,corner,value"),
    lambda run: edit(run / "spec" / "values.csv", "comparator_current,sf_cold_low,3.1,nA,layout\n", ""),
    lambda run: edit(run / "spec" / "values.csv", "sf_cold_low,3.1,nA,layout", "sf_cold_low,3.1,nA"),
    lambda run: edit(run / "report.json", "2 outside", "1 outside"),
    lambda run: edit(run / "report.json", '"fail",\n     "text": "239.6', '"pass",\n     "text": "239.6'),
    lambda run: edit(run / "report.json", "(at most 100)", "(at most)"),
])
def test_missing_or_garbled_run_writes_nothing(crossing_tree, capsys, damage):
    damage(crossing_tree / crossings.RUN)
    assert crossings.main(["comparator"], root=crossing_tree) == 1
    assert capsys.readouterr().err.startswith("crossings.py: ")
    assert (crossing_tree / "doc" / "crossings_comparator.rst").read_text() == "earlier table\n"


def test_bench_without_rows_fails(crossing_tree, capsys):
    assert crossings.main(["tone"], root=crossing_tree) == 1
    assert "no binding row" in capsys.readouterr().err


def test_report_case_is_valid_json():
    assert json.loads((CASES / "crossings_report.json").read_text())["name"] == "adsm_crossings"

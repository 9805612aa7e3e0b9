# ============================================================================
# test_sizing.py    comparator predictions, windows and load write-back
# ============================================================================

import json
import math
import shutil
from pathlib import Path

import pytest

from nilwatt import NilwattError, compare as comparison
from nilwatt.cli import main
from nilwatt.design import load_cell, load_design
from nilwatt.devices.lookup import DeviceTables
from nilwatt.results import ResultsError, read_run
from nilwatt.sizing import comparator as sizing
from nilwatt.sizing.comparator import Window, hysteresis, hysteresis_sigma, ramp_delay, supply_current
from nilwatt.sizing.model import Size, SizingError, device_sigma, thermal_voltage

ROOT     = Path(__file__).parents[1]
LIVE     = ROOT / "design" / "adsm.toml"
DESIGN   = Path(__file__).parent / "cases" / "sizing" / "adsm.toml"
FIXTURES = Path(__file__).parent / "fixtures"


@pytest.fixture(scope="module")
def model():
    return sizing.load_model(ROOT, load_design(DESIGN))


@pytest.fixture
def design_copy(tmp_path):
    path = tmp_path / "adsm.toml"
    shutil.copy(DESIGN, path)
    return path


@pytest.fixture
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "signoff"
    shutil.copytree(FIXTURES / "signoff_run", folder)
    return folder


def edited(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))


# ----------------------------------------------------------------------------
# Models by hand
# ----------------------------------------------------------------------------

def test_thermal_voltage():
    # 1.380649e-23 J/K x 300.15 K / 1.602177e-19 C
    assert thermal_voltage(27) == pytest.approx(0.0258649, rel=1e-5)


def test_hysteresis_of_known_alpha_and_k():
    # ln 1.25 = 0.223144; over 2 x 7 /V and over 7 /V
    assert hysteresis(1.25, 7.0, True) == pytest.approx(0.0159388, rel=1e-5)
    assert hysteresis(1.25, 7.0, False) == pytest.approx(0.0318777, rel=1e-5)
    with pytest.raises(SizingError, match="no hysteresis"):
        hysteresis(1.0, 7.0, True)


def test_hysteresis_sigma_at_one_point():
    # 7.5 mV um / sqrt 2 / sqrt(40 um2) = 0.838525 mV
    assert device_sigma(7.5, 40.0, 1.0) == pytest.approx(0.838525e-3, rel=1e-5)

    # sqrt(2 (0.8^2 + 0.6^2)) mV = 1.414214 mV, over 4 x 7 x 1.3 x 25 mV = 0.91
    assert hysteresis_sigma(0.8e-3, 0.6e-3, 7.0, 1.3, 0.025, True) == pytest.approx(1.554081e-3, rel=1e-5)
    assert hysteresis_sigma(0.8e-3, 0.6e-3, 7.0, 1.3, 0.025, False) == pytest.approx(3.108162e-3, rel=1e-5)


def test_ramp_delay_at_one_point():
    # dV = 1.3 x 25 mV x ln 1.25 = 7.25218 mV; 2 k I s = 2 x 7 x 10 nA x 200 V/s = 2.8e-5 A/s;
    # t = sqrt(2 x 250 fF x 7.25218 mV / 2.8e-5 A/s) = 11.3799 us
    assert ramp_delay(250e-15, 1.25, 1.3, 0.025, 7.0, 10e-9, 200.0, True) == pytest.approx(11.3799e-6, rel=1e-5)
    assert ramp_delay(250e-15, 1.25, 1.3, 0.025, 7.0, 10e-9, 200.0, False) == \
        pytest.approx(11.3799e-6 * math.sqrt(2), rel=1e-5)


def test_supply_current_counts_both_sides_and_one_pull_up():
    assert supply_current(12.5e-9, 2.5e-9, 1.25e-9, 1.25e-9, 2.9e-9) == pytest.approx(37.9e-9, rel=1e-9)


# ----------------------------------------------------------------------------
# Windows
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("share, saturated", [(1.001, True), (0.999, False)])
def test_window_just_inside_and_past_four_ut(share, saturated):
    row = Window("MKA/B", "nfet", 4 * 0.025 * share, 0.025, 1e-9, 1e-9)
    assert row.saturated is saturated
    assert row.misses is not saturated


@pytest.mark.parametrize("current, carries", [(1.099e-9, True), (1.101e-9, False), (0.901e-9, True),
                                              (0.899e-9, False)])
def test_current_just_inside_and_past_its_tolerance(current, carries):
    row = Window("M16A/B", "pfet", 0.2, 0.025, current, 1e-9)
    assert row.carries is carries
    assert row.misses is not carries


def test_switch_is_not_judged():
    row = Window("M18A/B", "nfet", math.nan, 0.025)
    assert row.saturated is None and row.carries is None
    assert not row.judged and not row.misses


def test_pair_gate_rails_at_either_end(model):
    pfet, corner = model.tables["pfet"], model.corner("tt")
    assert sizing.pair_gate(pfet, corner, 6.0, 1e-18, 0.1) == (0.0, "high")
    assert sizing.pair_gate(pfet, corner, 6.0, 1e-3, 0.1) == (corner.vdd, "low")
    gate, rail = sizing.pair_gate(pfet, corner, 6.0, 2.5e-9 / 12, 0.1)
    assert rail == "" and 0 < gate < corner.vdd


def test_diode_node_against_the_table_lookup(model):
    # MIB carries 5 nA in 4 um at L 4 um; the lookup's own inversion gives the same |VGS|
    corner = model.corner("tt")
    nfet = DeviceTables("nfet_01v8_lvt")
    expected = nfet.vgs_for(5e-9 / 4, "tt", 27, 4.0, 0.3)
    point = sizing.solve(model, "tt")
    assert point.window("MIB").vds == pytest.approx(expected, abs=2e-3)
    assert sizing.diode_voltage(nfet, corner, [Size(1.0, 4.0, 4)], 5e-9)[0] == pytest.approx(expected, abs=2e-3)


def test_windows_at_tt_by_hand(model):
    point = sizing.solve(model, "tt")
    assert point.rail == "" and point.boosted
    assert point.window("M21A/B").vds + point.window("MKA/B").vds == pytest.approx(0.45, abs=1e-9)

    # MK = 5 nA x (2/8)/(4/4) = 1.25 nA, and the servo holds M16 at 1.25 nA/((4/8)(4/4)) = 2.5 nA
    assert point.window("MKA/B").current == pytest.approx(1.25e-9, rel=1e-9)
    assert point.window("M16A/B").current == pytest.approx(2.5e-9, rel=1e-9)
    assert point.window("M15A/B").current == pytest.approx(12.5e-9, rel=1e-9)
    assert point.window("MUA/B").current == pytest.approx(2.5e-9 * 14 / 12, rel=1e-9)
    assert point.window("M22A/B").current + point.window("M23A/B").current == pytest.approx(12.5e-9, rel=1e-6)


def test_servo_rails_at_ff_hot_high_and_misses_at_ss_cold_low(model):
    fast = sizing.solve(model, "ff_hot_high")
    assert fast.rail == "high" and not fast.boosted
    assert fast.window("M21A/B").saturated is False and fast.window("M15A/B").carries is False
    slow = sizing.solve(model, "ss_cold_low")
    assert not slow.boosted and slow.window("MKA/B").saturated is False


# ----------------------------------------------------------------------------
# Predictions by hand
# ----------------------------------------------------------------------------

def test_predictions_at_tt_by_hand(model):
    found = sizing.predict(model, "tt")

    # The body table gives gmb/ID 7.07 /V where the pair carries 0.208 nA/um at L 6 um.
    k = 7.07
    assert found.point.k == pytest.approx(k, rel=0.01)
    assert found.alpha == pytest.approx(1.25, rel=1e-9)
    assert found.h == pytest.approx(math.log(1.25) / (2 * k), rel=0.02)

    # AV 7.506 mV um, n 1.307 at L 1 um, UT 25.865 mV
    sigma = math.sqrt(2 * ((7.506 / math.sqrt(2 * 40)) ** 2 + (7.506 / math.sqrt(2 * 50)) ** 2)) * 1e-3
    assert found.h_sigma == pytest.approx(sigma / (4 * k * 1.307 * 0.025865), rel=0.02)

    # 2 (12.5 + 2.5 + 1.25 + 1.25) nA + 2.917 nA
    assert found.current == pytest.approx(37.917e-9, rel=1e-4)

    # DA: 106 um2 of gate at a quarter of 8.5 fF/um2, and drains of about 0.14 um2 and 1.28 um a finger
    junctions = 60 * (0.14 * 0.768 + 1.28 * 0.0915) + 90 * (0.14 * 1.209 + 1.28 * 0.0362)
    capacitance = (106 * 8.5 * 0.25 + junctions) * 1e-15
    swing = 1.307 * 0.025865 * math.log(1.25)
    assert model.latch_capacitance() == pytest.approx(capacitance, rel=0.03)
    assert found.delay == pytest.approx(math.sqrt(2 * capacitance * swing / (2 * k * 12.5e-9 * 200)), rel=0.03)


def test_slope_factor_in_both_orders(model):
    corner = model.corner("tt")
    rows = [{"device": "nfet_01v8_lvt", "process": "tt", "temp_c": 27.0, "l_um": 1.0, "n": 1.3},
            {"device": "nfet_01v8_lvt", "process": "tt", "temp_c": 27.0, "l_um": 4.0, "n": 1.2}]
    for order in (rows, rows[::-1]):
        other = model.with_sizes({})
        other.slopes = order
        assert other.slope_factor("nfet", corner, 2.0) == pytest.approx(1.25, rel=1e-9)
        with pytest.raises(SizingError, match="L 8 um"):
            other.slope_factor("nfet", corner, 8.0)


def test_topology_is_checked():
    table = load_cell(ROOT / sizing.CELL)
    for device in table["devices"]:
        if device["name"] == "M23B":
            device["gate"] = "DB"
    with pytest.raises(SizingError, match="M23B is nfet on DB DB VSS VSS"):
        sizing.check_topology(table)


# ----------------------------------------------------------------------------
# Load sizing and write-back
# ----------------------------------------------------------------------------

def test_targets_give_the_load_of_the_file(model):
    load = sizing.choose_load(model, 15.0, 1.7)
    assert {key: size.nf for key, size in load.sizes.items()} == {"m22": 20, "m23": 25}
    assert load.boosted


def test_targets_of_the_design_point_give_its_load(at_root, run, capsys):
    assert main(["size", "--check", "--signoff", str(run)]) == 0
    assert "design/adsm.toml holds this load\n" in capsys.readouterr().out


def test_fewest_fingers_just_inside_and_past_the_sigma(model):
    load = sizing.choose_load(model, 15.0, 1.7)
    inside = sizing.choose_load(model, 15.0, load.h_sigma * 1e3 * 1.0001)
    past = sizing.choose_load(model, 15.0, load.h_sigma * 1e3 * 0.9999)
    assert inside.sizes["m22"].nf == 20
    assert past.sizes["m22"].nf == 21 and past.h_sigma < load.h_sigma
    with pytest.raises(SizingError, match="no load of up to"):
        sizing.choose_load(model, 15.0, 0.01)


def test_rewrite_keeps_the_columns():
    text = ("# sizes\n[comparator.sizes]\nm22   = { w = 1.0,  l = 1.0, nf = 8,  parts = 2 }  # load\n"
            "m23   = { w = 1.0,  l = 1.0, nf = 10, parts = 2 }\n[other]\nm22 = 3\n")
    changed = sizing.rewrite_load(text, {"m22": 12, "m23": 9})
    assert changed == ("# sizes\n[comparator.sizes]\nm22   = { w = 1.0,  l = 1.0, nf = 12, parts = 2 }  # load\n"
                       "m23   = { w = 1.0,  l = 1.0, nf = 9,  parts = 2 }\n[other]\nm22 = 3\n")
    with pytest.raises(SizingError, match="no line for m24"):
        sizing.rewrite_load(text, {"m24": 3})


def test_rewrite_takes_the_most_common_column_in_both_orders():
    common = ["m17 = { nf = 4,  parts = 2 }", "m19 = { nf = 2,  parts = 2 }"]
    other = ["m18 = { nf = 8,   parts = 2 }"]
    for lines in (common + other, other + common):
        text = "\n".join(["[comparator.sizes]", *lines, "m22 = { nf = 100, parts = 2 }"])
        assert sizing.rewrite_load(text, {"m22": 3}).endswith("m22 = { nf = 3,  parts = 2 }")

    # equally common columns give the rightmost
    for lines in (common[:1] + other, other + common[:1]):
        text = "\n".join(["[comparator.sizes]", *lines, "m22 = { nf = 100, parts = 2 }"])
        assert sizing.rewrite_load(text, {"m22": 3}).endswith("m22 = { nf = 3,   parts = 2 }")


def test_write_back_reproduces_the_file(design_copy, run, capsys):
    committed = design_copy.read_bytes()
    assert sizing.size(ROOT, design_copy, read_run(run)) == (0, {})
    assert design_copy.read_bytes() == committed
    assert "holds this load already" in capsys.readouterr().out


def test_write_back_of_a_changed_load_keeps_every_comment(design_copy, run, capsys):
    committed = design_copy.read_text()
    edited(design_copy, "nf = 20, parts = 2", "nf = 8,  parts = 2")
    edited(design_copy, "nf = 25, parts = 2", "nf = 100, parts = 2")
    changed = design_copy.read_text()
    assert sizing.size(ROOT, design_copy, read_run(run)) == (0, {design_copy: committed})
    assert design_copy.read_text() == changed
    assert "takes this load; the figures below are of it" in capsys.readouterr().out


def test_command_writes_the_changed_load(at_root, design_copy, run, capsys):
    committed = design_copy.read_bytes()
    edited(design_copy, "nf = 25, parts = 2", "nf = 100, parts = 2")
    assert main(["size", "--design", str(design_copy), "--signoff", str(run)]) == 0
    assert design_copy.read_bytes() == committed
    assert f"wrote {design_copy.as_posix()}" in capsys.readouterr().out


def test_failing_command_leaves_the_design_point(at_root, design_copy, run, capsys):
    edited(design_copy, "nf = 25, parts = 2", "nf = 100, parts = 2")
    changed = design_copy.read_bytes()
    (run / "spec" / "values.csv").unlink()
    assert main(["size", "--design", str(design_copy), "--signoff", str(run)]) == 2
    assert design_copy.read_bytes() == changed


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def test_check_passes_on_the_file(at_root, design_copy, run, capsys):
    assert main(["size", "--check", "--design", str(design_copy), "--signoff", str(run)]) == 0
    printed = capsys.readouterr().out
    assert "holds this load\n" in printed
    assert "tt           H               15.8 mV        10.9 mV" in printed
    assert "tt           ramp delay      10.5 us        not in this run: no comparator run at tt" in printed
    assert "tt           supply current  37.9 nA        42.3 nA" in printed
    assert "ss_cold_low  sigma of H" in printed and "not in this run: comparator_hysteresis_mismatch has 0" in printed
    assert "ff_hot_high: ff, 0.6 V, 85 C, 4 UT = 123.5 mV, gate servo railed, GA and GB at VDD" in printed


def test_ramp_delay_from_the_post_log(run):
    log = run / "spec" / "comparator" / "tt" / "post.log"
    log.parent.mkdir(parents=True)
    log.write_text("h_mv = 8.7251\ntau_ramp_us = 68.7796\nquarter_period_us = 112.41\n")
    assert read_run(run).printed("comparator", "tt", "tau_ramp_us") == pytest.approx(68.7796)
    assert read_run(run).printed("comparator", "ss_cold_low", "tau_ramp_us") is None


def test_run_without_its_post_log_fails(run):
    (run / "spec" / "comparator" / "tt").mkdir(parents=True)
    with pytest.raises(ResultsError, match=r"tt/post\.log is missing"):
        read_run(run).printed("comparator", "tt", "tau_ramp_us")


@pytest.mark.parametrize("text, words", [
    ("tau_ramp_us = 68.8\ntau_ramp_us = 70.1\n", "prints tau_ramp_us 2 times"),
    ("tau_ramp_us = 6x.8\n", "prints tau_ramp_us = 6x.8"),
    ("tau_ramp_us = nan\n", "prints tau_ramp_us = nan"),
    ("h_mv = 8.7\n", "prints tau_ramp_us 0 times"),
])
def test_garbled_post_log_fails(run, text, words):
    log = run / "spec" / "comparator" / "tt" / "post.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)
    with pytest.raises(ResultsError, match=words):
        read_run(run).printed("comparator", "tt", "tau_ramp_us")


def test_check_fails_on_a_changed_load(at_root, design_copy, run, capsys):
    edited(design_copy, "nf = 25, parts = 2", "nf = 24, parts = 2")
    changed = design_copy.read_bytes()
    assert main(["size", "--check", "--design", str(design_copy), "--signoff", str(run)]) == 1
    assert "holds m22 20 fingers and m23 24 fingers, not the load" in capsys.readouterr().out
    assert design_copy.read_bytes() == changed


def one_error(captured) -> str:
    """The command's only line on stderr, which must be its error."""
    lines = captured.err.strip().split("\n")
    assert len(lines) == 1 and lines[0].startswith("nilwatt: error: ")
    return lines[0]


@pytest.mark.parametrize("damage, words", [
    (lambda run: (run / "report.json").write_text("{\"checks\": "), "report.json is not JSON"),
    (lambda run: (run / "report.json").write_text("{\"name\": \"adsm\"}"), "report.json holds no checks"),
    (lambda run: (run / "report.json").write_text(json.dumps({"checks": {"drc": {"status": "pass", "seconds": 1}}})),
     "report.json holds no spec check"),
    (lambda run: (run / "spec" / "values.csv").unlink(), "values.csv is missing"),
    (lambda run: (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nh,tt,1e0x,mV,layout\n"),
     "is not a number"),
])
def test_damaged_run_fails_in_one_line(at_root, design_copy, run, capsys, damage, words):
    damage(run)
    assert main(["size", "--check", "--design", str(design_copy), "--signoff", str(run)]) == 2
    assert words in one_error(capsys.readouterr())


def test_missing_run_fails_in_one_line(at_root, design_copy, tmp_path, capsys):
    absent = tmp_path / "never_run"
    assert main(["size", "--check", "--design", str(design_copy), "--signoff", str(absent)]) == 2
    assert "never_run is not a signoff output folder" in one_error(capsys.readouterr())


def test_predictions_alone_before_any_run(at_root, design_copy, capsys):
    assert main(["size", "--check", "--no-run", "--design", str(design_copy)]) == 0
    printed = capsys.readouterr().out
    assert "Predictions beside ngspice (no signoff run read)" in printed
    assert "tt           supply current  37.9 nA        no signoff run read" in printed


def test_sample_sigma_and_absent_rows(run):
    (run / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\ncomparator_hysteresis,tt,10.0,mV,layout\n"
        "comparator_hysteresis_mismatch,tt sample 1,9.0,mV,layout\n"
        "comparator_hysteresis_mismatch,tt sample 2,11.0,mV,layout\n")
    found = sizing.signoff_figures(read_run(run), "tt")
    assert found["h_sigma"].value == pytest.approx(math.sqrt(2), rel=1e-9)
    assert found["h"].value == 10.0
    assert found["current"].shown("nA") == "not in this run: it has no comparator_current at tt"
    assert found["delay"].shown("us") == "not in this run: no comparator run at tt"


def test_stale_netlist_is_named(run, tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "adsm_comparator.spice").write_text("* another netlist\n")
    assert "simulated another cells/adsm_comparator.spice" in sizing.netlist_note(read_run(run), tmp_path)
    report = json.loads((run / "report.json").read_text())
    del report["inputs"]
    (run / "report.json").write_text(json.dumps(report))
    assert "records no hash" in sizing.netlist_note(read_run(run), tmp_path)


def test_missing_design_entry_is_an_error(at_root, design_copy, run, capsys):
    edited(design_copy, "h_sigma_mv = 1.7 ", "h_sigma = 1.7    ")
    assert main(["size", "--design", str(design_copy), "--signoff", str(run)]) == 2
    captured = capsys.readouterr()
    assert "nilwatt: error: the design point has no number comparator.targets.h_sigma_mv" in captured.err


def test_missing_device_table_is_an_error(tmp_path):
    with pytest.raises(NilwattError, match="is missing"):
        sizing.Comparator(load_design(DESIGN), load_cell(ROOT / sizing.CELL), {}, tmp_path)


def test_unknown_kit_fails(at_root, capsys):
    assert main(["--kit", "nokit", "size", "--check"]) == 1
    assert "kit 'nokit' is not under PDK_ROOT" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Comparison page
# ----------------------------------------------------------------------------

def test_hysteresis_row_compares_the_size_prediction(run, tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("# nothing open\n")
    result = comparison.compare(ROOT, only=["hysteresis"], signoff_run=run, pending=pending, design_path=DESIGN,
                                workers=1)
    line = capsys.readouterr().out.split("\n")[0]
    assert line.startswith("hysteresis pass outside stretch: nilwatt size 15.77 mV, "
                           "signoff comparator bench 10.9 mV, ratio 1.45")
    assert result == 0

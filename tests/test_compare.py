# ============================================================================
# test_compare.py    verdicts, sign-off figures and the behavioural loop
# ============================================================================

import json
import math
import shutil
from pathlib import Path

import pytest

from nilwatt import NilwattError, compare as comparison
from nilwatt.compare import (BINDING, STRETCH, Comparison, CompareError, LoopPoint, listed, loop_periods,
                             verdict_lines, worst)
from nilwatt.results import read_run
from nilwatt.equations import lossy, snr
from nilwatt.spice import Pool

ROOT  = Path(__file__).parent.parent
FIXTURES = Path(__file__).parent / "fixtures"


def ratio_of(value):
    return Comparison("hd3_lossy", "HD3", "eq. 11", "behavioural loop", "dBc", value, 1.0)


# ----------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, verdict", [
    (BINDING * 0.999, "pass outside stretch"), (BINDING * 1.001, "FAIL"),
    (1 / (BINDING * 0.999), "pass outside stretch"), (1 / (BINDING * 1.001), "FAIL"),
    (STRETCH * 0.999, "pass"), (STRETCH * 1.001, "pass outside stretch"),
    (1 / (STRETCH * 0.999), "pass"), (1 / (STRETCH * 1.001), "pass outside stretch"),
    (-1.0, "FAIL"),
])
def test_verdict_just_past_each_factor(ratio, verdict):
    assert ratio_of(ratio).judged() == verdict


def test_missing_figure_is_not_available():
    assert Comparison("noise", "noise", "eq. 21", "bench", "uV").judged() == "not available"
    assert Comparison("noise", "noise", "eq. 21", "bench", "uV", 1.0).judged() == "not available"


def test_worst_in_both_orders():
    low, high = ratio_of(0.8), ratio_of(1.3)
    assert worst([low, high]) is high
    assert worst([high, low]) is high

    # by the log of the ratio, 1/1.3 lies further out than 1.2
    for pair in ((ratio_of(1 / 1.3), ratio_of(1.2)), (ratio_of(1.2), ratio_of(1 / 1.3))):
        assert worst(pair).ratio == pytest.approx(1 / 1.3)
    with pytest.raises(CompareError):
        worst([])
    with pytest.raises(CompareError, match="no figure"):
        worst([ratio_of(1.0), Comparison("noise", "noise", "eq. 21", "bench", "uV")])


def test_listed_rows_and_their_verdicts(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# open items\nnilwatt:compare:hd3_lossy  a listed miss\nadsm:spec:sndr  not built\n"
                       "nilwatt:compare:noise  not built\n")
    misses = listed(pending)
    assert misses == {"hd3_lossy", "noise"}

    failing, passing = ratio_of(2.0), ratio_of(1.0)
    missing = Comparison("noise", "noise", "eqs. 21 and 22", "bench", "uV")
    lines, failures = verdict_lines([failing, missing], misses)
    assert failures == 0
    assert lines[0].startswith("hd3_lossy FAIL, listed:") and lines[1].startswith("noise not available:")

    # an unlisted miss, a listed pass and an unlisted gap each count
    assert verdict_lines([failing], set())[1] == 1
    assert verdict_lines([passing], {"hd3_lossy"})[1] == 1
    assert verdict_lines([missing], set())[1] == 1
    with pytest.raises(NilwattError, match="none is missing"):
        listed(tmp_path / "none")


# ----------------------------------------------------------------------------
# Sign-off figures
# ----------------------------------------------------------------------------

@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "adsm"
    shutil.copytree(FIXTURES / "signoff_run", folder)
    return folder


def test_centre_frequency_from_the_comparator_figures(run):
    with open(run / "spec" / "values.csv", "a") as values:
        values.write("comparator_delay_ramp,tt,112.0,us,layout\n")
    rows = {one.name: one for one in comparison.signoff_comparisons(read_run(run), {"point": {"ib_na": 5, "c1_pf": 50}},
                                                                    {})}

    # a + tau of 112 us is a quarter of the period, so fc is 1/448 us
    assert rows["centre_frequency"].predicted == pytest.approx(1e-3 / (4 * 112e-6), rel=1e-9)
    assert rows["centre_frequency"].judged() == "not available"
    assert rows["hysteresis"].simulated == pytest.approx(10.9013)


def test_centre_frequency_without_the_ramp_row(run):
    rows = {one.name: one for one in comparison.signoff_comparisons(read_run(run), {"point": {"ib_na": 5, "c1_pf": 50}},
                                                                    {})}
    assert math.isnan(rows["centre_frequency"].predicted)


# ----------------------------------------------------------------------------
# Behavioural loop
# ----------------------------------------------------------------------------

def edges(rising, falling):
    found = {f"rise_{index + 2}": value for index, value in enumerate(rising)}
    found.update({f"fall_{index + 2}": value for index, value in enumerate(falling)})
    return found


def test_loop_periods_of_known_edges():
    # high 3 us and low 1 us over two periods, with one fall before the first rise
    values = edges([10.0, 14.0, 18.0], [9.0, 13.0, 17.0, 21.0])
    assert loop_periods(values, periods=2) == (pytest.approx(3.0), pytest.approx(1.0))


def test_loop_periods_of_garbled_edges_fail():
    with pytest.raises(CompareError, match="no fall_5"):
        loop_periods(edges([10.0, 14.0, 18.0], [9.0, 13.0, 17.0]), periods=2)
    with pytest.raises(CompareError, match="2 falling edges"):
        loop_periods(edges([10.0, 14.0, 18.0], [11.0, 13.0, 17.0, 21.0]), periods=2)
    with pytest.raises(CompareError, match="0 falling edges"):
        loop_periods(edges([10.0, 14.0, 18.0], [9.0, 14.5, 17.0, 21.0]), periods=2)


def test_behavioural_loop_against_the_closed_loop(tmp_path, monkeypatch):
    # one lossy point at x = 0.2 and u = 0.1, a second simulation of the loop
    monkeypatch.chdir(ROOT)
    point = LoopPoint("check", 0.1, comparison.ro_for(0.2))
    deck_root = tmp_path / "root"
    (deck_root / "templates" / "compare").mkdir(parents=True)
    shutil.copy(ROOT / comparison.DECK, deck_root / comparison.DECK)
    with Pool(workers=1) as pool:
        found, seconds = comparison.run_loop([point], deck_root, pool)
    high, low = found["check"]
    assert seconds > 0

    scale = point.ro * comparison.LOOP_C1
    h = comparison.LOOP_H / (2 * comparison.LOOP_IB * point.ro)
    exact_high, exact_low = lossy.half_periods_exact(0.1, h, point.tau / scale)
    assert high / scale == pytest.approx(exact_high, rel=2e-4)
    assert low / scale == pytest.approx(exact_low, rel=2e-4)


def test_unknown_row_fails():
    with pytest.raises(CompareError, match="no comparison nokit_row"):
        comparison.compare(ROOT, only=["nokit_row"])


def test_synthetic_row_alone(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("nilwatt:compare:noise  not built\n")
    assert comparison.compare(ROOT, only=["snr_digital"], pending=pending, workers=1) == 0
    printed = capsys.readouterr().out
    assert printed.startswith("snr_digital pass: eq. 24 with 3/8 56.98 dB, synthetic modulator 57.15 dB, ratio 0.96 "
                              "at u = 0.4, fo = 2.0067 kHz, where eq. 24 as printed gives 59.99 dB\n")


def test_synthetic_row_still_listed_fails(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("nilwatt:compare:snr_digital  a listed miss\n")
    assert comparison.compare(ROOT, only=["snr_digital"], pending=pending, workers=1) == 1
    assert capsys.readouterr().out.startswith("snr_digital pass, but still listed: eq. 24 with 3/8 56.98 dB")


def test_synthetic_row_against_the_printed_form():
    found = comparison.digital_snr_comparison()
    printed = Comparison(found.name, found.figure, "eq. 24", found.source, found.unit,
                         snr.digital(comparison.SAMPLER_HZ, comparison.BAND_HZ, comparison.CENTRE_HZ,
                                     comparison.DEPTH), found.simulated, found.where, found.decibels)
    assert found.judged() == "pass"
    assert printed.ratio == pytest.approx(2 * found.ratio, rel=1e-12)
    assert printed.judged() == "FAIL"


# ----------------------------------------------------------------------------
# Page
# ----------------------------------------------------------------------------

# A failing compare once rewrote doc/compare.rst with "none yet" where it
# held the integrator's Gm.
def test_failing_compare_leaves_the_page(run, tmp_path, monkeypatch, capsys):
    page = tmp_path / "doc" / "compare.rst"
    page.parent.mkdir()
    page.write_text("held page\n")
    pending = tmp_path / "pending"
    pending.write_text("nilwatt:compare:noise  not built\n")
    monkeypatch.setattr(comparison, "DOC", page)
    monkeypatch.setattr(comparison, "loop_comparisons", lambda names, root, pool: ([], 0, 0.0))
    monkeypatch.setattr(comparison, "digital_snr_comparison", lambda: ratio_of(1.0))
    monkeypatch.setattr(comparison, "size_predictions", lambda root, design: {"hysteresis": 10.9})
    monkeypatch.setattr(comparison, "point_comparisons", lambda *arguments: ([], 0, 0.0))

    assert comparison.compare(ROOT, signoff_run=run, pending=pending, workers=1) == 1
    printed = capsys.readouterr().out
    assert "integrator_gm not available and not listed" in printed
    assert f"{page.as_posix()} left as it was, since" in printed
    assert page.read_text() == "held page\n"


# ----------------------------------------------------------------------------
# Integrator's own deck
# ----------------------------------------------------------------------------

NETLIST = (ROOT / "cells" / "adsm_integrator.spice").read_text()


def test_sense_wells_become_ports():
    broken = comparison.broken_integrator(NETLIST)
    assert ".subckt adsm_integrator_loop VDD VSS INP INN IB OUTP OUTN SP SN" in broken
    assert ".ends adsm_integrator_loop" in broken
    moved = [line.split() for line in broken.splitlines() if line.startswith(("XM7A_", "XM7B_"))]
    assert moved and all(words[4] == ("SP" if words[0].startswith("XM7A_") else "SN") for words in moved)

    # every other line stays as it was
    kept = [line for line in NETLIST.splitlines() if not line.startswith(("XM7A_", "XM7B_", ".subckt", ".ends"))]
    assert [line for line in broken.splitlines() if not line.startswith(("XM7A_", "XM7B_", ".subckt", ".ends"))] == kept


@pytest.mark.parametrize("old, new, message", [
    ("XM7A_1_0 NC G3 S OUTP", "XM7A_1_0 NC G3 S VDD", "XM7A_1_0 of adsm_integrator has its well on"),
    (".subckt adsm_integrator VDD VSS INP INN IB OUTP OUTN", ".subckt adsm_integrator VDD VSS INP INN IB OUTN OUTP",
     "has no subcircuit with sense devices"),
])
def test_garbled_integrator_netlist_fails(old, new, message):
    assert NETLIST.count(old) == 1
    with pytest.raises(CompareError, match=message):
        comparison.broken_integrator(NETLIST.replace(old, new))


def test_device_sums_name_every_instance():
    found = comparison.device_sum(NETLIST, "M1A", "id").split(" + ")
    count = sum(1 for line in NETLIST.splitlines() if line.startswith("XM1A_"))
    assert len(found) == count > 1
    assert found[0] == "@m.xdut.xm1a_1_0.msky130_fd_pr__pfet_01v8_lvt[id]"
    with pytest.raises(CompareError, match="no instance of M99"):
        comparison.device_sum(NETLIST, "M99", "id")

# ============================================================================
# test_analysis_comparator.py    figures of the comparator bench's waveforms
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nilwatt.analysis.comparator import figures, main
from nilwatt.spice import parse_figures

ROOT     = Path(__file__).parents[1]
CASES    = Path(__file__).parent / "cases" / "comparator"
VDD      = 0.45

# The synthetic run puts the trip points at 9 and -7 mV. Its step delays are
# worst after the step up at 10 and 100 mV and after the step down at 30 and
# 300 mV, with OUTN the later output in all but the 30 mV file. Its loop
# ramps pass their trip points at 300 us, and the ramp down is the worse, by
# OUTP 61 us after the pass. H of 8 mV at 2 IB/C1 of 0.2 mV/us takes
# 8 mV x 50 pF / (2 x 5 nA) = 40 us, so the quarter period is 101 us.
KNOWN = {
    "h_mv":              8.0,
    "vos_mv":            1.0,
    "tau10_us":          55.0,
    "tau30_us":          48.0,
    "tau100_us":         22.0,
    "tau300_us":         15.0,
    "tau_ramp_us":       61.0,
    "quarter_period_us": 101.0,
    "i_supply_na":       30 + 10 / 96,
    "i_well_inp_pa":     12 - 20 * 5 / 96,
    "i_well_inn_pa":     -7.0,
}


sys.path.insert(0, str(CASES))
import synthetic  # noqa: E402


@pytest.fixture
def run(tmp_path):
    return synthetic.write_run(tmp_path / "run")


def change(path, edit):
    """Rewrite a case file after edit({vector: samples}) has changed its columns in place."""
    comment, header = path.read_text().split("\n")[:2]
    data = np.loadtxt(path, skiprows=2, ndmin=2)
    edit(dict(zip(header.split(), data.T)))
    rows = (" ".join(f"{value: .8e}" for value in row) for row in data)
    path.write_text("\n".join([comment, header, *rows]) + "\n")


def rewrite(path, edit):
    path.write_text(edit(path.read_text()))


def one_error_line(capsys):
    captured = capsys.readouterr()
    lines = captured.err.strip().split("\n")
    assert len(lines) == 1 and lines[0].startswith("comparator: error: "), captured.err
    assert captured.out == ""
    return lines[0]


# ----------------------------------------------------------------------------
# Known figures
# ----------------------------------------------------------------------------

def test_known_figures(run, capsys):
    assert main([str(run)]) == 0
    captured = capsys.readouterr()
    assert captured.err == ""
    printed = dict(parse_figures(captured.out))
    assert list(printed) == list(KNOWN)
    assert printed == pytest.approx(KNOWN, rel=1e-5)


def test_folder_from_signoff_dir(run, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    assert main([]) == 0
    assert len(capsys.readouterr().out.strip().split("\n")) == len(KNOWN)


def test_worse_step_in_either_order(run):
    values = dict(figures(run))
    assert values["tau10_us"] == pytest.approx(55.0)
    assert values["tau30_us"] == pytest.approx(48.0)

    # Hold OUTP high until between the samples at 670 and 675 us, which makes
    # the step down at 600.05 us the worse one in the 10 mV file.
    def later_fall(columns):
        time = columns["time"]
        columns["v(outp)"][(time > 600e-6) & (time < 672e-6)] = VDD

    change(run / "step10.txt", later_fall)
    assert dict(figures(run))["tau10_us"] == pytest.approx(672.5 - 600.05)


# ----------------------------------------------------------------------------
# Loop ramps
# ----------------------------------------------------------------------------
# Rewriting one ramp file with other delays moves the worse edge. The ramp
# up stays at 52 us by OUTN unless it is rewritten, and the quarter period
# stays 40 us above the worse delay.

@pytest.mark.parametrize("name, delays, worse", [
    pytest.param("rise", (40e-6, 75e-6), 75.0, id="up-by-outn"),
    pytest.param("rise", (80e-6, 52e-6), 80.0, id="up-by-outp"),
    pytest.param("fall", (30e-6, 45e-6), 52.0, id="down-faster"),
    pytest.param("fall", (30e-6, 58e-6), 58.0, id="down-by-outn"),
])
def test_worse_ramp_edge(run, name, delays, worse):
    synthetic.ramp(run, name, delays)
    values = dict(figures(run))
    assert values["tau_ramp_us"] == pytest.approx(worse)
    assert values["quarter_period_us"] == pytest.approx(40 + worse)


def test_quarter_period_by_hand(run):
    # IB of 4 nA and C1 of 40 pF keep the ramp at 0.2 mV/us, and H of 8 mV
    # still takes 8 mV x 40 pF / (2 x 4 nA) = 40 us.
    synthetic.loop(run, ib_na=4, c1_pf=40)
    synthetic.ramp(run, "rise", (40e-6, 90e-6))
    assert dict(figures(run))["quarter_period_us"] == pytest.approx(40 + 90)


@pytest.mark.parametrize("lead, passes", [(21.5e-3, True), (18.5e-3, True), (22.5e-3, False), (17.5e-3, False)])
def test_ramp_lead_tolerance(run, capsys, lead, passes):
    synthetic.ramp(run, "fall", lead=lead)
    if passes:
        assert dict(figures(run))["tau_ramp_us"] == pytest.approx(61.0)
    else:
        assert main([str(run)]) == 1
        line = one_error_line(capsys)
        assert f"ramp_fall.txt: the ramp starts {lead * 1e3:.4g} mV before its trip point, not 20 mV within 10%" in line


@pytest.mark.parametrize("ib_na, passes", [(5.04, True), (4.96, True), (5.06, False), (4.94, False)])
def test_ramp_slope_against_the_loop_file(run, capsys, ib_na, passes):
    synthetic.loop(run, ib_na=ib_na)
    if passes:
        assert dict(figures(run))["tau_ramp_us"] == pytest.approx(61.0)
    else:
        assert main([str(run)]) == 1
        line = one_error_line(capsys)
        assert "ramp_rise.txt: v(vid) ramps at 0.2 mV/us, not at 2 IB/C1" in line and "within 1%" in line


# ----------------------------------------------------------------------------
# Overdrive
# ----------------------------------------------------------------------------
# The 10 mV file steps between -17 and 19 mV. Moving one level moves its
# overdrive, which may stray 10 % from the file's 10 mV.

@pytest.mark.parametrize("side, shift, passes", [
    ("low",  +0.9e-3, True),
    ("low",  +1.1e-3, False),
    ("low",  -1.1e-3, False),
    ("high", -0.9e-3, True),
    ("high", -1.1e-3, False),
    ("high", +1.1e-3, False),
])
def test_overdrive_tolerance(run, capsys, side, shift, passes):
    def move(columns):
        vid = columns["v(vid)"]
        vid[(vid < 1e-3) if side == "low" else (vid > 1e-3)] += shift

    change(run / "step10.txt", move)
    if passes:
        assert dict(figures(run))["tau10_us"] == pytest.approx(55.0, abs=0.01)
    else:
        assert main([str(run)]) == 1
        line = one_error_line(capsys)
        assert f"step10.txt: the {side} level" in line and "not 10 mV within 10%" in line


# ----------------------------------------------------------------------------
# Missing, garbled and unusable inputs
# ----------------------------------------------------------------------------

def drop_last_column(text):
    return "\n".join(line if line.startswith("#") else line.rsplit(None, 1)[0] for line in text.strip().split("\n"))


def swap_lines(text):
    lines = text.split("\n")
    lines[100], lines[101] = lines[101], lines[100]
    return "\n".join(lines)


def replace_value(value):
    def edit(text):
        lines = text.split("\n")
        fields = lines[100].split()
        fields[5] = value
        lines[100] = " ".join(fields)
        return "\n".join(lines)
    return edit


def set_column(column, value, start=-1.0, stop=1.0):
    def edit(columns):
        time = columns["time"]
        columns[column][(time >= start) & (time < stop)] = value
    return edit


def copy_outp_to_outn(columns):
    columns["v(outn)"][:] = columns["v(outp)"]


TEXT_FAULTS = [
    pytest.param("step30.txt", lambda text: "", "step30.txt is empty", id="empty"),
    pytest.param("step30.txt", lambda text: "\n".join(text.split("\n")[:2]), "holds no waveform", id="header-only"),
    pytest.param("tri.txt", lambda text: "\n".join(text.split("\n")[:300]), "the run was cut short", id="cut-short"),
    pytest.param("tri.txt", lambda text: text.strip()[:-60], r"tri.txt:\d+: \d values under 8 names", id="cut-mid-line"),
    pytest.param("step100.txt", replace_value("-3.0000O000e-08"), "'-3.0000O000e-08' is not a finite", id="garbled"),
    pytest.param("step100.txt", replace_value("nan"), "'nan' is not a finite number", id="nan"),
    pytest.param("tri.txt", replace_value("-nan"), "'-nan' is not a finite number", id="negative-nan"),
    pytest.param("tri.txt", drop_last_column, r"lacks the column i\(vwn\)", id="lacks-column"),
    pytest.param("tri.txt", lambda text: text.replace("v(outp)", "v(out)"), r"lacks the column v\(outp\)",
                 id="renamed-column"),
    pytest.param("step300.txt", swap_lines, "time runs backwards", id="time-backwards"),
]

WAVE_FAULTS = [
    pytest.param("tri.txt", set_column("v(outp)", 0.0),
                 r"v\(outp\) should rise once on the rising ramp, but it never crosses", id="no-trip"),
    pytest.param("tri.txt", set_column("v(outp)", 0.0, 35e-3, 36e-3),
                 r"v\(outp\) should rise once on the rising ramp, but it crosses v\(vdd\)/2 3 times",
                 id="switches-thrice"),
    pytest.param("tri.txt", set_column("v(outp)", VDD, 76e-3),
                 r"v\(outp\) should fall once on the falling ramp, but it crosses v\(vdd\)/2 2 times",
                 id="falls-and-rises"),
    pytest.param("tri.txt", copy_outp_to_outn,
                 r"v\(outn\) should fall once on the rising ramp, but it rises instead", id="not-complement"),
    pytest.param("step30.txt", set_column("v(outn)", VDD),
                 r"step30.txt: v\(outn\) should fall once after the step up, but it never crosses", id="outn-stuck"),
    pytest.param("step100.txt", set_column("v(outp)", 0.0),
                 r"step100.txt: v\(outp\) should rise once after the step up, but it never", id="outp-stuck"),
    pytest.param("step100.txt", set_column("v(outp)", VDD, 600e-6),
                 r"v\(outp\) should fall once after the step down, but it never", id="no-fall"),
    pytest.param("step10.txt", set_column("v(outn)", 0.0, 100e-6, 150e-6),
                 r"v\(outn\) switches before the step up", id="early-switch"),
    pytest.param("step300.txt", set_column("v(vid)", -307e-3, 400e-6, 450e-6),
                 "v\\(vid\\) should step up once and back down once, but it crosses its mid-level 4 times",
                 id="extra-step"),
    pytest.param("ramp_rise.txt", set_column("v(outp)", 0.0),
                 r"ramp_rise.txt: v\(outp\) should rise once after v\(vid\) passes its trip point, but it never",
                 id="ramp-up-never-switches"),
    pytest.param("ramp_fall.txt", set_column("v(outn)", 0.0),
                 r"ramp_fall.txt: v\(outn\) should rise once after v\(vid\) passes its trip point, but it never",
                 id="ramp-down-never-switches"),
    pytest.param("ramp_fall.txt", lambda columns: np.maximum(columns["v(vid)"], -5e-3, out=columns["v(vid)"]),
                 r"ramp_fall.txt: v\(vid\) should pass down through its trip point -7 mV once, but it never does",
                 id="ramp-short-of-trip"),
    pytest.param("ramp_rise.txt", set_column("v(outn)", 0.0, 250e-6, 260e-6),
                 r"ramp_rise.txt: v\(outn\) switches before v\(vid\) reaches its trip point", id="ramp-early-switch"),
]


@pytest.mark.parametrize("name, edit, message", TEXT_FAULTS)
def test_unreadable_file_fails(run, capsys, name, edit, message):
    rewrite(run / name, edit)
    assert main([str(run)]) == 1
    line = one_error_line(capsys)
    assert re.search(message, line), line


@pytest.mark.parametrize("name, edit, message", WAVE_FAULTS)
def test_unusable_waveform_fails(run, capsys, name, edit, message):
    change(run / name, edit)
    assert main([str(run)]) == 1
    line = one_error_line(capsys)
    assert re.search(message, line), line


@pytest.mark.parametrize("name", ["tri.txt", "step300.txt", "ramp_rise.txt", "ramp_fall.txt", "loop.txt"])
def test_missing_file_fails(run, capsys, name):
    (run / name).unlink()
    assert main([str(run)]) == 1
    assert one_error_line(capsys).endswith(f"{name} is missing")


@pytest.mark.parametrize("text, message", [
    pytest.param("ib_na = 5\n", "loop.txt lacks c1_pf", id="no-c1"),
    pytest.param("", "loop.txt lacks ib_na and c1_pf", id="empty"),
    pytest.param("ib_na = 5\nc1_pf = 0\n", "loop.txt:2: c1_pf = '0' is not a positive number", id="zero"),
    pytest.param("ib_na = 5n\nc1_pf = 50\n", "loop.txt:1: ib_na = '5n' is not a positive number", id="suffix"),
    pytest.param("ib_na = 5\nc1_pf = 50\nib_na = 6\n", "loop.txt:3: ib_na is given twice", id="twice"),
    pytest.param("ib = 5\nc1_pf = 50\n", "loop.txt:1: 'ib = 5' is not ib_na = N or c1_pf = N", id="unknown"),
])
def test_unreadable_loop_file_fails(run, capsys, text, message):
    (run / "loop.txt").write_text(text)
    assert main([str(run)]) == 1
    assert one_error_line(capsys).endswith(message)


def test_missing_folder_fails(tmp_path, capsys):
    assert main([str(tmp_path / "nothing")]) == 1
    assert "is not a folder" in one_error_line(capsys)


def test_no_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([]) == 1
    assert "SIGNOFF_DIR is not set" in one_error_line(capsys)


def test_two_folders_fail(run, capsys):
    assert main([str(run), str(run)]) == 1
    assert "usage" in one_error_line(capsys)


# ----------------------------------------------------------------------------
# Real run
# ----------------------------------------------------------------------------

def test_real_run_agrees_with_the_decks_own_trip_points():
    # signoff sim runs the emitted deck at tt and this post script after it
    if not (ROOT / "cells" / "adsm_comparator.spice").is_file():
        pytest.fail("cells/adsm_comparator.spice is missing; run nilwatt emit first")
    environment = os.environ | {"PATH": os.pathsep.join([str(Path(sys.executable).parent), os.environ["PATH"]])}
    done = subprocess.run(["signoff", "sim", "signoff/adsm.toml", "comparator", "--corner", "tt", "--schematic",
                           "--samples", "0"], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    line = next(line for line in done.stdout.split("\n") if line.startswith("comparator tt: "))
    values = {name: float(value) for name, value in re.findall(r"(\w+)=([-+\d.e]+)", line)}
    assert list(values)[-len(KNOWN):] == list(KNOWN)

    # The deck measures its own trip points, and the post must agree with them.
    assert values["h_mv"] == pytest.approx((values["trip_rise"] - values["trip_fall"]) * 500, abs=0.05)

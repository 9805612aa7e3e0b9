# ============================================================================
# test_comparator_schmitt.py    the comparator bench on an ideal Schmitt trigger
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from nilwatt.spice import Job, parse_figures, run

ROOT    = Path(__file__).parents[1]
SCHMITT = Path(__file__).parent / "cases" / "comparator" / "schmitt.spice"
INCLUDE = re.compile(r"(?m)^\.include\s+\S*adsm_comparator\.spice[ \t]*$")
WELL_DIODE = re.compile(r"(?m)^DWELL\S+ .*$")

# The triangle moves 2.5 mV/ms, so each output delay moves its trip point
# outward, by 0.075 mV for OUTP's 30 us rise and 0.125 mV for its 50 us fall.
UPPER_MV = 9 + 2.5 * 0.030
LOWER_MV = -7 - 2.5 * 0.050


def test_bench_on_schmitt_trigger(tmp_path):
    deck, count = INCLUDE.subn(lambda _: f'.include "{SCHMITT}"', (ROOT / "benches" / "comparator.sp").read_text())
    assert count == 1, "the bench deck no longer includes the comparator netlist on a line of its own"

    # Drop the bench's well diodes: ngspice's gmin across them would blur the
    # ideal cell's known pin currents, which are what this test holds.
    deck, diodes = WELL_DIODE.subn("", deck)
    assert diodes == 2, "the bench deck no longer places a well diode on each input"
    folder = tmp_path / "run"
    measured = run(Job(deck + "\n.end\n", folder)).values

    environment = os.environ | {"PYTHONPATH": str(ROOT / "src")}
    done = subprocess.run([sys.executable, "-m", "nilwatt.analysis.comparator", str(folder)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0 and done.stderr == "", done.stderr
    values = dict(parse_figures(done.stdout))

    # The switch acts at the first time point past its threshold, up to one
    # 20 us step of the triangle late, which widens each side by up to 0.05 mV.
    h = (UPPER_MV - LOWER_MV) / 2
    centre = (UPPER_MV + LOWER_MV) / 2
    assert h <= values["h_mv"] <= h + 0.05 + 1e-6
    assert centre - 0.025 - 1e-6 <= values["vos_mv"] <= centre + 0.025 + 1e-6
    assert values["h_mv"] == pytest.approx((measured["trip_rise"] - measured["trip_fall"]) / 2 * 1e3, abs=1e-4)

    # The worse step is the step down, finished by OUTP's 50 us fall. The
    # switch acts within the 0.1 us input edge.
    for overdrive in (10, 30, 100, 300):
        assert 50 <= values[f"tau{overdrive}_us"] <= 50.1

    assert values["i_supply_na"] == pytest.approx(40, rel=1e-3)
    assert values["i_well_inp_pa"] == pytest.approx(12, rel=1e-3)
    assert values["i_well_inn_pa"] == pytest.approx(-7, rel=1e-3)

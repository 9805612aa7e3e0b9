# ============================================================================
# test_devices_committed.py    second opinions on the committed device tables
# ============================================================================

import math
from pathlib import Path

import pytest

from nilwatt import kit as kits
from nilwatt.devices.extract import GM_ID_TOLERANCE, GMB_N_TOLERANCE, GMB_STEP_TOLERANCE, PELGROM_TOLERANCE
from nilwatt.devices import DeviceError
from nilwatt.devices.lookup import DeviceTables, pair_av
from nilwatt.devices.tables import FOLDER, file_name, read_table
from nilwatt.spice import Job, run

ROOT = Path(__file__).parent.parent


def table(kind):
    return read_table(ROOT / FOLDER / file_name(kind), kind)


def outside(rows, column, tolerance):
    return [(row["device"], row["process"], row["temp_c"], row.get("l_um"), round(row[column], 3))
            for row in rows if not abs(row[column] - 1.0) <= tolerance]


# ----------------------------------------------------------------------------
# Second opinions
# ----------------------------------------------------------------------------

def test_gm_id_against_the_slope_factor_everywhere():
    assert outside(table("slope_factor"), "gm_id_ratio", GM_ID_TOLERANCE) == []


def test_body_transconductance_against_the_step_in_current():
    judged = [row for row in table("slope_factor") if not math.isnan(row["gmb_step_ratio"])]
    assert len(judged) == 90
    assert outside(judged, "gmb_step_ratio", GMB_STEP_TOLERANCE) == []


def test_pair_av_against_the_kit_at_every_corner():
    rows = table("pelgrom_fit")
    assert len(rows) == 45
    assert outside(rows, "ratio", PELGROM_TOLERANCE) == []


@pytest.mark.xfail(strict=True, reason="listed miss nilwatt:characterise:gmb_n_opinion in signoff/pending")
def test_body_ratio_against_n_less_one_everywhere():
    assert outside(table("slope_factor"), "gmb_n_ratio", GMB_N_TOLERANCE) == []


def test_current_spread_against_gm_id_times_threshold_spread():
    # pfet_01v8_lvt 1/2 at tt and 27 C, read at 10 nA a square, so 5 nA
    spread = [row for row in table("pelgrom") if row["device"] == "pfet_01v8_lvt" and row["process"] == "tt"
              and row["temp_c"] == 27 and row["w_um"] == 1 and row["l_um"] == 2][0]
    pfet = DeviceTables("pfet_01v8_lvt", ROOT / FOLDER)
    gate = pfet.vgs_for(5e-9, "tt", 27, l=2, vds=0.2)
    gm_id = pfet.at("gm_id_per_v", "tt", 27, l=2, vgs=gate, vds=0.2)
    assert spread["sigma_id_pct"] == pytest.approx(100 * gm_id * spread["sigma_vth_mv"] * 1e-3, rel=0.05)


# ----------------------------------------------------------------------------
# A table row against an operating point
# ----------------------------------------------------------------------------

def test_table_rows_against_an_operating_point(tmp_path):
    kit = kits.load("sky130A")
    deck = "\n".join([
        "* pfet_01v8_lvt operating points", *kit.model_lines("tt"), ".temp 27",
        "vg g 0 -0.3", "vd d 0 -0.2", "vb b 0 -0.1",
        "xa d g 0 0 sky130_fd_pr__pfet_01v8_lvt w=1 l=1",
        "xb d g 0 b sky130_fd_pr__pfet_01v8_lvt w=1 l=1",
        ".control", "op",
        *(f"let {name}_{part} = @m.x{part}.msky130_fd_pr__pfet_01v8_lvt[{name}]"
          for part in "ab" for name in ("id", "gm", "gds", "gmbs")),
        *(f"print {name}_{part}" for part in "ab" for name in ("id", "gm", "gds", "gmbs")),
        ".endc", ".end"])
    values = run(Job(deck, tmp_path)).values
    pfet = DeviceTables("pfet_01v8_lvt", ROOT / FOLDER)

    # well on the source, then 0.1 V forward
    expected = {"id_w_a_um": values["id_a"], "gm_id_per_v": values["gm_a"] / values["id_a"],
                "gm_gds": values["gm_a"] / values["gds_a"], "gmb_id_per_v": values["gmbs_a"] / values["id_a"]}
    for figure, value in expected.items():
        assert pfet.at(figure, "tt", 27, l=1, vgs=0.3, vds=0.2) == pytest.approx(value, rel=1e-3), figure
    assert pfet.with_well("gmb_gm", "tt", 27, l=1, vgs=0.3, vsb=-0.1) == pytest.approx(
        values["gmbs_b"] / values["gm_b"], rel=1e-3)
    assert pfet.with_well("id_w_a_um", "tt", 27, l=1, vgs=0.3, vsb=-0.1) == pytest.approx(values["id_b"], rel=1e-3)


def test_pair_av_lookup():
    fits = {(row["device"], row["process"], row["temp_c"]): row["av_mv_um"] for row in table("pelgrom_fit")}
    assert pair_av("pfet_01v8_lvt", "ss", -20) == fits[("pfet_01v8_lvt", "ss", -20.0)]
    with pytest.raises(DeviceError, match="no nfet_01v8_lvt at tt, 30 C"):
        pair_av("nfet_01v8_lvt", "tt", 30)

# ============================================================================
# test_devices_tables.py    sweep reader, table files, lookup and compare
# ============================================================================

import math
from pathlib import Path

import pytest

from nilwatt.devices import DeviceError
from nilwatt.devices.characterise import CHECK_TOLERANCE, compare
from nilwatt.devices.lookup import DeviceTables
from nilwatt.devices.sweeps import read_columns
from nilwatt.devices.tables import GENERATOR, read_table, write_table

CASES = Path(__file__).parent / "cases" / "devices"


# ----------------------------------------------------------------------------
# Sweep columns
# ----------------------------------------------------------------------------

def test_sweep_columns_read_back():
    values = read_columns(CASES / "sweep.txt", ["a", "b"], 3)
    assert values.shape == (3, 3)
    assert values[2].tolist() == [0.2, 1e-10, 2e-10]


@pytest.mark.parametrize("case, message", [
    ("empty.txt",         "is empty"),
    ("cut_short.txt",     "2 values where 3"),
    ("nan.txt",           "not finite"),
    ("other_vectors.txt", "not the sweep's vectors"),
    ("garbled.txt",       "no number"),
    ("missing.txt",       "is missing"),
])
def test_garbled_sweep_files_fail(case, message):
    with pytest.raises(DeviceError, match=message):
        read_columns(CASES / case, ["a", "b"], 3)


def test_sweep_file_with_a_row_too_few_fails(tmp_path):
    lines = (CASES / "sweep.txt").read_text().split("\n")
    (tmp_path / "short.txt").write_text("\n".join(lines[:3]) + "\n")
    with pytest.raises(DeviceError, match="2 rows where the sweep has 3"):
        read_columns(tmp_path / "short.txt", ["a", "b"], 3)


# ----------------------------------------------------------------------------
# Table files
# ----------------------------------------------------------------------------

@pytest.fixture
def tiny(tmp_path):
    """The tiny gm/ID case under the generator line, as nfet_01v8_lvt's table."""
    (tmp_path / "nfet_01v8_lvt_gm_id.csv").write_text(GENERATOR + "\n" + (CASES / "tiny_gm_id.csv").read_text())
    return tmp_path


def test_table_round_trip(tmp_path, tiny):
    rows = read_table(tiny / "nfet_01v8_lvt_gm_id.csv", "gm_id")
    assert len(rows) == 8
    write_table(tmp_path / "again.csv", "gm_id", rows)
    assert read_table(tmp_path / "again.csv", "gm_id") == rows


def test_table_without_its_generator_line_fails():
    with pytest.raises(DeviceError, match="generator line"):
        read_table(CASES / "tiny_gm_id.csv", "gm_id")


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:1] + ["process,temp_c,l_um"] + lines[2:], "the columns are not"),
    (lambda lines: lines + ["tt,27,1,0.1"], "4 cells where 9"),
    (lambda lines: lines[:3] + ["tt,27,1,0.3,0.1,1e-9,twenty,10,5"] + lines[4:], "is no number"),
    (lambda lines: lines[:3] + ["tt,27,1,0.3,0.1,1e-9,nan,10,5"] + lines[4:], "not finite"),
    (lambda lines: lines[:2], "holds no rows"),
])
def test_garbled_table_files_fail(tiny, change, message):
    path = tiny / "nfet_01v8_lvt_gm_id.csv"
    path.write_text("\n".join(change(path.read_text().rstrip("\n").split("\n"))) + "\n")
    with pytest.raises(DeviceError, match=message):
        read_table(path, "gm_id")


# ----------------------------------------------------------------------------
# Lookup
# ----------------------------------------------------------------------------

def test_lookup_at_a_grid_point_and_between(tiny):
    nfet = DeviceTables("nfet_01v8_lvt", tiny)
    assert nfet.at("gm_gds", "tt", 27, l=4, vgs=0.2, vds=0.1) == pytest.approx(36)

    # At the middle of every axis, L taken on a log scale, gm/ID is the mean of
    # the eight corners and ID/W their geometric mean.
    assert nfet.at("gm_id_per_v", "tt", 27, l=2, vgs=0.15, vds=0.15) == pytest.approx(21.0)
    hand = (1e-9 * 1e-8 * 4e-10 * 4e-9) ** 0.25
    assert nfet.at("id_w_a_um", "tt", 27, l=2, vgs=0.15, vds=0.15) == pytest.approx(hand, rel=1e-9)


def test_lookup_just_outside_the_table_fails(tiny):
    nfet = DeviceTables("nfet_01v8_lvt", tiny)
    assert nfet.at("gm_id_per_v", "tt", 27, l=1, vgs=0.2, vds=0.2) == pytest.approx(18)
    for point in ({"l": 1, "vgs": 0.201, "vds": 0.1}, {"l": 0.99, "vgs": 0.1, "vds": 0.1},
                  {"l": 1, "vgs": 0.1, "vds": 0.099}):
        with pytest.raises(DeviceError, match="not extrapolated"):
            nfet.at("gm_id_per_v", "tt", 27, **point)


def test_lookup_of_an_unknown_corner_or_figure_fails(tiny):
    nfet = DeviceTables("nfet_01v8_lvt", tiny)
    with pytest.raises(DeviceError, match="no table at ss, 27 C"):
        nfet.at("gm_id_per_v", "ss", 27, l=1, vgs=0.1, vds=0.1)
    with pytest.raises(DeviceError, match="no figure"):
        nfet.at("gds", "tt", 27, l=1, vgs=0.1, vds=0.1)
    with pytest.raises(DeviceError, match="no characterised device"):
        DeviceTables("nokit_nfet", tiny)


def test_lookup_of_a_grid_with_a_hole_fails(tiny):
    path = tiny / "nfet_01v8_lvt_gm_id.csv"
    lines = path.read_text().rstrip("\n").split("\n")
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(DeviceError, match="lacks"):
        DeviceTables("nfet_01v8_lvt", tiny)


def test_gate_voltage_for_a_current_density(tiny):
    nfet = DeviceTables("nfet_01v8_lvt", tiny)
    assert nfet.vgs_for(math.sqrt(1e-9 * 1e-8), "tt", 27, l=1, vds=0.1) == pytest.approx(0.15)
    with pytest.raises(DeviceError, match="outside"):
        nfet.vgs_for(1.01e-8, "tt", 27, l=1, vds=0.1)
    with pytest.raises(DeviceError, match="no gate voltage"):
        nfet.vgs_for(-1e-9, "tt", 27, l=1, vds=0.1)


# ----------------------------------------------------------------------------
# Comparison with the committed tables
# ----------------------------------------------------------------------------

def rows_of(tiny):
    return read_table(tiny / "nfet_01v8_lvt_gm_id.csv", "gm_id")


@pytest.mark.parametrize("factor, holds", [
    (1 + CHECK_TOLERANCE * 0.99, True), (1 + CHECK_TOLERANCE * 1.01, False),
    (1 - CHECK_TOLERANCE * 0.99, True), (1 - CHECK_TOLERANCE * 1.01, False),
])
def test_compare_just_past_one_percent(tiny, factor, holds):
    committed = rows_of(tiny)
    regenerated = [dict(row) for row in committed]
    regenerated[3]["gm_gds"] *= factor
    largest, place = compare("gm_id", committed, regenerated)
    assert (largest <= CHECK_TOLERANCE) is holds
    assert place.startswith("gm_gds at tt 27 1 0.2 0.2")


def test_compare_names_the_largest_in_both_orders(tiny):
    committed = rows_of(tiny)
    for first, second in ((1.002, 1.02), (1.02, 1.002)):
        regenerated = [dict(row) for row in committed]
        regenerated[1]["gm_id_per_v"] *= first
        regenerated[6]["gmb_id_per_v"] *= second
        largest, place = compare("gm_id", committed, regenerated)
        assert largest == pytest.approx(0.02, rel=1e-6)
        assert place.startswith("gm_id_per_v" if first > second else "gmb_id_per_v")


def test_compare_of_a_row_the_committed_table_lacks_fails(tiny):
    committed = rows_of(tiny)
    regenerated = [dict(committed[0], vgs_v=0.3)]
    with pytest.raises(DeviceError, match="no row tt 27 1 0.3 0.1"):
        compare("gm_id", committed, regenerated)
    with pytest.raises(DeviceError, match="no rows"):
        compare("gm_id", committed, [])


def test_compare_counts_a_nan_against_a_number_as_a_difference(tiny):
    committed = rows_of(tiny)
    regenerated = [dict(row) for row in committed]
    regenerated[0]["gm_gds"] = math.nan
    assert compare("gm_id", committed, regenerated)[0] == math.inf


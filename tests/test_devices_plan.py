# ============================================================================
# test_devices_plan.py    run plan, decks, kit parameters and plots
# ============================================================================

from pathlib import Path

import pytest

from nilwatt import kit as kits
from nilwatt.devices import DEVICES, MISMATCH_PAIRS, DeviceError, device
from nilwatt.devices.characterise import kit_mismatch, plan
from nilwatt.devices.plots import draw
from nilwatt.devices.sweeps import mismatch_deck, table_deck
from nilwatt.devices.tables import FOLDER

ROOT = Path(__file__).parent.parent


def test_plan_covers_every_device_process_and_temperature():
    points = plan()
    assert len(points) == 3 * 5 * 3
    assert [point.seed for point in points] == list(range(1, 46))


def test_short_plan_keeps_the_seeds_of_the_whole_plan():
    whole = {(point.device.name, point.process, point.temp): point.seed for point in plan()}
    for point in plan(processes=("tt",), temps=(27.0,), short=True):
        assert point.seed == whole[(point.device.name, "tt", 27.0)]
        assert point.lengths == (point.device.lengths[0], point.device.lengths[-1])


def test_plan_of_an_unknown_device_fails():
    with pytest.raises(DeviceError, match="nokit_nfet"):
        plan(names=["nokit_nfet"])
    with pytest.raises(DeviceError, match="nokit_nfet"):
        device("nokit_nfet")
    with pytest.raises(DeviceError, match="no point"):
        plan(processes=("hh",))


def test_kit_mismatch_parameters():
    kit = kits.load("sky130A")
    assert kit_mismatch(kit, "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt") == pytest.approx(5.456e-3)
    assert kit_mismatch(kit, "sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt") == pytest.approx(10.89e-3)
    with pytest.raises(DeviceError, match="does not set"):
        kit_mismatch(kit, "sw_mm_vth0_nokit")


def test_decks_follow_the_polarity():
    pfet = plan(names=["pfet_01v8_lvt"], processes=("tt",), temps=(27.0,))[0]
    deck = table_deck(pfet, [])
    assert "dc vg 0.6 -0.6 -0.005" in deck
    assert "alter vd dc = -0.2" in deck

    # body sweep from 0.2 V forward to 0.4 V reverse: the pfet's well goes from -0.2 V to 0.4 V
    assert "vb -0.2 0.4 0.1" in deck

    mismatch = mismatch_deck(pfet, [])
    assert f".option seed={pfet.seed}" in mismatch
    assert mismatch.count("sky130_fd_pr__pfet_01v8_lvt") == 2 * MISMATCH_PAIRS * len(DEVICES["pfet_01v8_lvt"].mismatch_sizes)


def test_plots_from_the_committed_tables(tmp_path):
    written = draw(ROOT / FOLDER, tmp_path)
    assert sorted(path.name for path in written) == ["body_ratio.png", "gm_id.png", "pelgrom.png", "slope_factor.png"]
    assert all(path.stat().st_size > 10000 for path in written)


def test_plots_without_tables_fail(tmp_path):
    with pytest.raises(DeviceError, match="is missing"):
        draw(tmp_path / "none", tmp_path)

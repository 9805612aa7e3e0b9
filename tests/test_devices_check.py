# ============================================================================
# test_devices_check.py    the regenerated subset against changed tables
# ============================================================================

import shutil
from pathlib import Path

import pytest

from nilwatt import kit as kits
from nilwatt.devices import DeviceError
from nilwatt.devices.characterise import check
from nilwatt.devices.tables import FOLDER

ROOT = Path(__file__).parent.parent


def test_check_catches_one_figure_two_percent_off(tmp_path, capsys, monkeypatch):
    tables = tmp_path / "tables"
    shutil.copytree(ROOT / FOLDER, tables)
    path = tables / "pfet_01v8_lvt_gm_id.csv"
    lines = path.read_text().split("\n")

    # The first tt, 27 C row at the shortest length has gm/gds raised by 2 %,
    # which the regenerated figure misses by 1/1.02 - 1 of the committed one.
    place = next(number for number, line in enumerate(lines) if line.startswith("tt,27,0.35,"))
    cells = lines[place].split(",")
    cells[7] = f"{float(cells[7]) * 1.02:.6g}"
    lines[place] = ",".join(cells)
    path.write_text("\n".join(lines))

    monkeypatch.chdir(tmp_path)
    assert check(kits.load("sky130A"), tables, workers=2) == 1
    printed = capsys.readouterr().out
    assert "pfet_01v8_lvt_gm_id.csv" in printed and "1.96 % (gm_gds at tt 27 0.35 0 0.05)" in printed
    assert printed.count("DIFFERS") == 1
    assert "core-minutes" in printed


def test_check_without_tables_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(DeviceError, match="is missing"):
        check(kits.load("sky130A"), tmp_path / "none", workers=2)

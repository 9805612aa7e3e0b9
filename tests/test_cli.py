# ============================================================================
# test_cli.py    the nilwatt command, its subcommands and error lines
# ============================================================================

import importlib
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from nilwatt.cli import main

CASES  = Path(__file__).parent / "cases"
SOURCE = Path(__file__).parents[1] / "src"
DESIGN = "design/probe.toml"


@pytest.fixture
def project(tmp_path, monkeypatch):
    root = tmp_path / "project"
    shutil.copytree(CASES / "project", root)
    monkeypatch.chdir(root)
    return root


def outputs(root):
    found = [path for folder in ("cells", "benches", "build") for path in (root / folder).rglob("*")]
    return sorted(path.relative_to(root).as_posix() for path in found if path.is_file())


def one_error_line(capsys):
    captured = capsys.readouterr()
    lines = captured.err.strip().split("\n")
    assert len(lines) == 1 and lines[0].startswith("nilwatt: error: "), captured.err
    assert captured.out == ""
    return lines[0]


# ----------------------------------------------------------------------------
# Error lines
# ----------------------------------------------------------------------------

BAD_ARGUMENTS = [["emit", "--nope"], ["frobnicate"], [], ["bench"], ["compare", "--only"], ["characterise", "--workers", "two"]]


@pytest.mark.parametrize("argv", BAD_ARGUMENTS)
def test_bad_argument(project, capsys, argv):
    assert main(argv) == 2
    one_error_line(capsys)
    assert outputs(project) == []


def test_kit_not_under_pdk_root(project, capsys):
    assert main(["--kit", "nokit", "layout", "--design", DESIGN]) == 1
    assert "kit 'nokit' is not under PDK_ROOT" in one_error_line(capsys)
    assert outputs(project) == []


def test_emit_needs_no_kit(project, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert main(["--kit", "nokit", "emit", "--design", DESIGN]) == 0
    assert outputs(project) == ["benches/probe.sp", "cells/probe_resistor.spice"]
    assert main(["characterise", "--check"]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err


def test_missing_template(project, capsys):
    for template in (project / "templates" / "cells").glob("*.j2"):
        template.unlink()
    assert main(["emit", "--design", DESIGN]) == 1
    assert "no template templates/cells/*.spice.j2" in one_error_line(capsys)
    assert outputs(project) == []


def test_garbled_design(project, capsys):
    shutil.copy(CASES / "render" / "garbled.toml", project / DESIGN)
    assert main(["emit", "--design", DESIGN]) == 1
    assert "design/probe.toml is not valid TOML" in one_error_line(capsys)
    assert outputs(project) == []


# A quoted number once passed emit and size, and "inf" ended in a traceback
# after tables of nan.
@pytest.mark.parametrize("value, message", [
    ('"6.0"', "resistor.w = '6.0' is not a number; write it without quotes"),
    ('"inf"', "resistor.w = 'inf' is not a number; write it without quotes"),
    ("inf", "resistor.w = inf is not a finite positive number"),
    ("nan", "resistor.w = nan is not a finite positive number"),
    ("-0.35", "resistor.w = -0.35 is not a finite positive number"),
    ("true", "resistor.w = True is not a number"),
])
def test_design_numbers_are_finite_positive_numbers(project, capsys, value, message):
    path = project / DESIGN
    path.write_text(path.read_text().replace("w = 0.35", f"w = {value}"))
    assert main(["emit", "--design", DESIGN]) == 1
    assert one_error_line(capsys).endswith(f"design/probe.toml: {message}")
    assert outputs(project) == []


def test_missing_design(project, capsys):
    assert main(["emit", "--design", "design/absent.toml"]) == 1
    assert "design/absent.toml is missing" in one_error_line(capsys)


# ----------------------------------------------------------------------------
# Emit
# ----------------------------------------------------------------------------

def test_emit(project, capsys):
    assert main(["emit", "--design", DESIGN]) == 0
    assert capsys.readouterr().out == "wrote cells/probe_resistor.spice\nwrote benches/probe.sp\n"
    assert outputs(project) == ["benches/probe.sp", "cells/probe_resistor.spice"]


def test_python_m_runs_this_source(project):
    environment = os.environ | {"PYTHONPATH": os.pathsep.join(filter(None, [str(SOURCE), os.environ.get("PYTHONPATH")]))}
    command = [sys.executable, "-m", "nilwatt"]

    done = subprocess.run([*command, "emit", "--design", DESIGN], env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert (project / "cells" / "probe_resistor.spice").is_file()

    done = subprocess.run([*command, "--kit", "nokit", "characterise", "--check"], env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stderr.count("\n") == 1 and done.stderr.startswith("nilwatt: error: kit 'nokit'")


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

@pytest.fixture
def registry(monkeypatch):
    """The generator table, and the project's GDS writer with a record of its calls."""
    cells = importlib.import_module("nilwatt.layout.cells")
    gds = importlib.import_module("nilwatt.layout.gds")
    written = []
    real = gds.write_gds

    def write_gds(design, path, cell_name):
        written.append((design, Path(path), cell_name))
        return real(design, path, cell_name)

    monkeypatch.setattr(gds, "write_gds", write_gds)
    return cells.GENERATORS, written


def probe_cell(design, table):
    import laygo2.object.database
    import laygo2.object.physical
    import numpy

    cell = laygo2.object.database.Design(name="probe_cell", libname="nilwatt_tests")
    cell.append(laygo2.object.physical.Rect(xy=numpy.array([[0, 0], [100, int(design["resistor"]["l"] * 100)]]),
                                            layer=["met1", "drawing"]))
    cell.params = {"ring_and_dummy": {"supply": table["ports"][0], "bulk_driven": [], "arrays": []}}
    return cell


def test_layout_writes_registered_cell(project, capsys, registry, monkeypatch):
    generators, written = registry
    monkeypatch.setitem(generators, "probe_cell", probe_cell)

    assert main(["layout", "--design", DESIGN, "probe_cell"]) == 0
    assert capsys.readouterr().out == ("wrote build/gds/probe_cell.gds\nwrote build/gds/probe_cell.groups.json\n"
                                       "wrote build/gds/probe_cell.layout.txt\n")
    layout = kdb.Layout()
    layout.read(str(project / "build" / "gds" / "probe_cell.gds"))
    assert [cell.name for cell in layout.top_cells()] == ["probe_cell"]
    design, path, name = written[0]
    assert name == "probe_cell" and path.suffix == ".gds"
    assert design.rects["NoName_0"].xy.tolist() == [[0, 0], [100, 350]]
    assert outputs(project) == ["build/gds/probe_cell.gds", "build/gds/probe_cell.groups.json",
                                "build/gds/probe_cell.layout.txt"]


def test_layout_failure_writes_nothing(project, capsys, registry, monkeypatch):
    generators, written = registry

    def broken(design, table):
        return design["resistor"]["spacing"]

    monkeypatch.setitem(generators, "probe_cell", probe_cell)
    monkeypatch.setitem(generators, "probe_broken", broken)
    assert main(["layout", "--design", DESIGN, "probe_cell", "probe_broken"]) == 1
    assert "cell probe_broken: the generator failed with KeyError" in one_error_line(capsys)
    assert written == [] and outputs(project) == []


def test_layout_unknown_cell(project, capsys, registry):
    assert main(["layout", "--design", DESIGN, "no_such_cell"]) == 1
    assert "no generator for no_such_cell" in one_error_line(capsys)


def test_layout_without_a_cell_table(project, capsys, registry, monkeypatch):
    generators, written = registry
    monkeypatch.setitem(generators, "probe_cell", probe_cell)
    (project / "design" / "cells" / "probe_cell.toml").unlink()
    assert main(["layout", "--design", DESIGN, "probe_cell"]) == 1
    assert "design/cells/probe_cell.toml is missing" in one_error_line(capsys)
    assert written == [] and outputs(project) == []


# ----------------------------------------------------------------------------
# Budget
# ----------------------------------------------------------------------------

def test_budget_run_past_its_allocation_fails(project, capsys):
    shutil.copytree(CASES / "budget" / "run", project / "run")
    shutil.copytree(project / "run" / "spec" / "probe" / "tt", project / "run" / "spec" / "probe" / "ff_hot_high")
    allocation, pending = CASES / "budget" / "budget.toml", CASES / "budget" / "pending"
    assert main(["budget", "run", "--allocation", str(allocation), "--pending", str(pending)]) == 1
    printed = capsys.readouterr().out.strip()
    assert "FAIL bench probe ran 3 runs, 2 allocated" in printed
    assert printed.endswith("1 breach of the allocation")


def test_budget_missing_report(project, capsys):
    assert main(["budget"]) == 1
    assert "build/signoff/adsm/report.json is missing" in one_error_line(capsys)

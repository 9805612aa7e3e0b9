# ============================================================================
# output_stage.py    DC gain of the integrator's output branch near VDD
# ============================================================================
# Run from the project root: PYTHONPATH=src python3 design/output_stage.py
# It renders templates/study/output_stage.sp.j2 for each corner, output
# level and pull-up length, and writes doc/output_stage.rst.

import math
import sys
from dataclasses import dataclass
from pathlib import Path

from nilwatt import NilwattError
from nilwatt.kit import load
from nilwatt.netlist.render import environment, render
from nilwatt.sizing.comparator import corners_of
from nilwatt.spice import Job
from nilwatt.study import paragraph, run_jobs, study_main, write_document

ROOT    = Path(__file__).resolve().parent.parent
DECK    = Path("templates/study/output_stage.sp.j2")
LIMITS  = Path("signoff/adsm.limits.toml")
RUNS    = Path("build/output_stage")
DOC     = Path("doc/output_stage.rst")
KIT     = "sky130A"
COMMAND = "PYTHONPATH=src python3 design/output_stage.py"

CORNERS  = ("tt", "ss_cold_low", "ff_hot_high")
BELOW    = (0.05, 0.10, 0.15, 0.20, 0.25)
PULL_UPS = (4.0, 8.0, 16.0, 20.0)

# The branch carries what one side of the linearity study's connection
# carries at its designed ratio, three devices of 5 nA, and takes that
# study's transconductance at tt. The gain it needs is the offset budget's.
WIDTH         = 4.0
MIRROR_LENGTH = 8.0
CURRENT       = 15e-9
GM            = 112.8e-9
GAIN_NEEDED   = 15.0

# the deepest level of the comparator's input window below VDD
WINDOW_DEEPEST = 0.15


class OutputStageError(NilwattError):
    pass


@dataclass(frozen=True)
class Point:
    corner:  str
    below:   float
    pull_up: float
    ro_ohm:  float

    @property
    def gain(self) -> float:
        return GM * self.ro_ohm


def resistance(values, source) -> float:
    """The output resistance that one run printed, which must be a positive number."""
    if "ro_ohm" not in values:
        raise OutputStageError(f"{source} printed no ro_ohm")
    value = values["ro_ohm"]
    if not (math.isfinite(value) and value > 0):
        raise OutputStageError(f"{source} printed ro_ohm = {value!r}")
    return value


def least_level(points) -> dict:
    """{pull-up length: the least depth below VDD at which every corner reaches the gain}, None where none does."""
    found = {}
    for length in sorted({point.pull_up for point in points}):
        levels = sorted({point.below for point in points if point.pull_up == length})
        found[length] = next((level for level in levels
                              if all(point.gain >= GAIN_NEEDED for point in points
                                     if point.pull_up == length and point.below == level)), None)
    return found


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def jobs(root, kit) -> list:
    jinja = environment(root)
    known = corners_of(Path(root) / LIMITS)
    missing = [name for name in CORNERS if name not in known]
    if missing:
        raise OutputStageError(f"{LIMITS} has no corner {', '.join(missing)}")
    found = []
    for name in CORNERS:
        corner = known[name]
        for below in BELOW:
            for length in PULL_UPS:
                values = {"header": "\n".join(kit.header(corner)), "vdd": corner.vdd, "below": below,
                          "current": CURRENT, "width": WIDTH, "mirror_length": MIRROR_LENGTH,
                          "pull_up_length": length}
                folder = root / RUNS / f"{name}_{below:g}_{length:g}"
                found.append(((name, below, length), Job(render(jinja, DECK, values), folder, 10.0)))
    return found


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def document(points, cpu_minutes) -> str:
    rows = []
    for below in BELOW:
        for length in PULL_UPS:
            cells = [f"{below:g}", f"{length:g}"]
            for name in CORNERS:
                point = next(p for p in points if (p.corner, p.below, p.pull_up) == (name, below, length))
                cells.append(f"{point.gain:.1f}")
            rows.append(cells)
    table = "\n".join("   * - " + "\n     - ".join(cells) for cells in rows)
    heads = "\n".join(f"     - Gain at {name}" for name in CORNERS)
    levels = least_level(points)
    reached = {}
    for length, level in levels.items():
        if level is not None:
            reached.setdefault(level, []).append(f"{length:g}")
    clauses = [f"from {level:g} V below VDD with a pull-up {' or '.join(lengths)} um long"
               for level, lengths in sorted(reached.items())]
    verdict = (f"Every corner reaches a gain of {GAIN_NEEDED:g} " + ", and ".join(clauses) + "."
               if clauses else f"No level of the study reaches a gain of {GAIN_NEEDED:g} at every corner.")
    inside = ""
    settings = {(point.below, point.pull_up) for point in points if point.below <= WINDOW_DEEPEST}
    if settings:
        worst = {setting: min(point.gain for point in points if (point.below, point.pull_up) == setting)
                 for setting in settings}
        (below, length), gain = max(worst.items(), key=lambda item: (item[1], item[0]))
        inside = (f" Inside the comparator's window the best gain that every corner reaches is {gain:.1f}, "
                  f"{below:g} V below VDD with a pull-up {length:g} um long.")
    study = "\n".join(paragraph(f"""The study holds the output of one side's branch at each depth below
        VDD, balances a pfet pull-up from VDD against an nfet mirror that carries
        {CURRENT * 1e9:g} nA, and reads the output resistance from two operating points
        5 mV apart. The devices are {WIDTH:g} um wide, the mirror {MIRROR_LENGTH:g} um
        long. The gain is that resistance times the {GM * 1e9:g} nS that the linearity
        study of the integrator's connection finds at tt. Ideal sources bias the study,
        so its figures place the output level and do not stand for the drawn cell.""")).rstrip()
    figures = "\n".join(paragraph(f"""The table below gives the DC gain at each depth below VDD and
        pull-up length. ``{COMMAND}`` made it in {len(points)} ngspice runs of
        {cpu_minutes:.2f} core-minutes in all.""")).rstrip()
    found = "\n".join(paragraph(f"""{verdict} The comparator accepts its inputs from 0.05 to
        {WINDOW_DEEPEST:g} V below VDD, and the offset budget asks for a gain of at least
        {GAIN_NEEDED:g}.{inside}""")).rstrip()
    return f""".. ===========================================================================
.. output_stage.rst    DC gain of the integrator's output branch near VDD
.. ===========================================================================
.. Generated by design/output_stage.py from templates/study/output_stage.sp.j2;
.. remade by: {COMMAND}

Output level study of the integrator
====================================

1. Study
--------

{study}

2. Figures
----------

{figures}

.. list-table::
   :header-rows: 1

   * - Below VDD (V)
     - Pull-up L (um)
{heads}
{table}

{found}
"""


def run(root, workers=None) -> list:
    """Every run of the study, and the lines to print once its document is written."""
    planned = jobs(Path(root), load(KIT))
    results, cpu = run_jobs(planned, workers)
    points = [Point(*key, resistance(result.values, result.log)) for (key, _), result in zip(planned, results)]
    write_document(root, DOC, document(points, cpu))
    lines = []
    for length, level in least_level(points).items():
        where = f"{level:g} V below VDD" if level is not None else "no level of the study"
        lines.append(f"{length:g} um pull-up: a gain of {GAIN_NEEDED:g} at every corner from {where}")
    return lines + [f"wrote {DOC}: {len(points)} ngspice runs, {cpu:.2f} core-minutes"]


def main(argv=None, root=ROOT, workers=None) -> int:
    return study_main("output_stage.py", argv, lambda: run(root, workers))


if __name__ == "__main__":
    sys.exit(main())

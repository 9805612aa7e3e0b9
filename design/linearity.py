# ============================================================================
# linearity.py    HD3 of the integrator's connection against m
# ============================================================================
# Run from the project root: PYTHONPATH=src python3 design/linearity.py
# It renders templates/study/linearity.sp.j2 for each corner and ratio, runs
# the decks through the project's pool, and writes doc/linearity.rst.

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nilwatt import NilwattError
from nilwatt.files import read_text
from nilwatt.kit import load
from nilwatt.netlist.render import environment, render
from nilwatt.sizing.comparator import corners_of
from nilwatt.spice import Job
from nilwatt.study import paragraph, run_jobs, study_main, write_document

ROOT     = Path(__file__).resolve().parent.parent
DECK     = Path("templates/study/linearity.sp.j2")
LIMITS   = Path("signoff/adsm.limits.toml")
RUNS     = Path("build/linearity")
DOC      = Path("doc/linearity.rst")
KIT      = "sky130A"
COMMAND  = "PYTHONPATH=src python3 design/linearity.py"

CORNERS   = ("tt", "ss_cold_low", "ff_hot_high")
RATIOS    = (0.0, 0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 2.0)
DESIGNED  = 1.0

# One device of each group, the servo's current a side and the amplitude at
# u = 0.4, the middle of the 50 to 100 mV that the design point allows
WIDTH     = 40.0
LENGTH    = 4.0
I1        = 5e-9
AMPLITUDE = 0.075

# The inputs sit 0.1 V below VDD, as the comparator's do, and the outputs at
# half of VDD, where every device of the study keeps its saturation.
INPUT_BELOW  = 0.1
OUTPUT_SHARE = 0.5

# samples of one period of the sine that the sweep is read along
SAMPLES = 1024


class LinearityError(NilwattError):
    pass


@dataclass(frozen=True)
class Point:
    corner: str
    ratio:  float
    hd3_db: float
    gm_s:   float

    @property
    def m(self) -> float:
        return share(self.ratio)


def share(ratio) -> float:
    """m of eq. 13, the tailed devices' share of the differential current."""
    return 1 / (2 + ratio)


# ----------------------------------------------------------------------------
# Sweep files
# ----------------------------------------------------------------------------

def read_sweep(path) -> tuple:
    """(vid, i(VOA) - i(VOB)) of one wrdata file of the DC sweep."""
    path = Path(path)
    text = read_text(path, LinearityError)

    rows = []
    for number, line in enumerate(text.split("\n"), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 3:
            raise LinearityError(f"{path}:{number}: {len(fields)} values where the sweep writes 3")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise LinearityError(f"{path}:{number}: '{line.strip()[:40]}' is not three numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise LinearityError(f"{path}:{number}: '{line.strip()[:40]}' is not three finite numbers")
        rows.append(values)
    if len(rows) < 3:
        raise LinearityError(f"{path} holds no sweep")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise LinearityError(f"{path}: the swept input does not rise from line to line")
    return data[:, 0], data[:, 1] - data[:, 2]


def harmonics(vid, current, amplitude) -> tuple:
    """(HD3 in dBc, transconductance at zero in S) of the current along a sine of the amplitude."""
    if not (amplitude > 0 and vid[0] <= -amplitude and vid[-1] >= amplitude):
        raise LinearityError(f"the sweep from {vid[0]:.4g} to {vid[-1]:.4g} V does not span "
                             f"a sine of {amplitude:.4g} V")
    theta = np.linspace(0, 2 * np.pi, SAMPLES, endpoint=False)
    wave = np.interp(amplitude * np.sin(theta), vid, current)
    spectrum = np.abs(np.fft.rfft(wave))
    if not spectrum[1] > 0:
        raise LinearityError("the current has no fundamental along the sine")
    near = np.abs(vid) <= amplitude / 10
    if np.count_nonzero(near) < 5:
        raise LinearityError(f"the sweep has fewer than 5 points within {amplitude / 10:.4g} V of zero")
    slope = np.polyfit(vid[near], current[near], 3)[-2]
    third = max(spectrum[3], spectrum[1] * 1e-12)
    return 20 * math.log10(third / spectrum[1]), float(slope)


def null(points) -> dict:
    """{corner: the point of least HD3}, the first of equals in the order given."""
    best = {}
    for point in points:
        if point.corner not in best or point.hd3_db < best[point.corner].hd3_db:
            best[point.corner] = point
    return best


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def corners(root) -> dict:
    found = corners_of(Path(root) / LIMITS)
    missing = [name for name in CORNERS if name not in found]
    if missing:
        raise LinearityError(f"{LIMITS} has no corner {', '.join(missing)}")
    return found


def jobs(root, kit) -> list:
    jinja = environment(root)
    found = []
    known = corners(root)
    for name in CORNERS:
        corner = known[name]
        for ratio in RATIOS:
            values = {"header": "\n".join(kit.header(corner)), "vdd": corner.vdd,
                      "input_cm": round(corner.vdd - INPUT_BELOW, 6), "output_cm": corner.vdd * OUTPUT_SHARE,
                      "i1": I1, "width": WIDTH, "length": LENGTH, "ratio": ratio, "amplitude": AMPLITUDE}
            folder = root / RUNS / f"{name}_{ratio:g}"
            found.append(((name, ratio), Job(render(jinja, DECK, values), folder, 10.0)))
    return found


def measure(results) -> list:
    points = []
    for (name, ratio), result in results:
        vid, current = read_sweep(result.folder / "sweep.txt")
        hd3, gm = harmonics(vid, current, AMPLITUDE)
        points.append(Point(name, ratio, hd3, gm))
    return points


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def document(points, cpu_minutes) -> str:
    best = null(points)
    rows = []
    for ratio in RATIOS:
        cells = [f"{ratio:g}", f"{share(ratio):.3f}"]
        for name in CORNERS:
            point = next(point for point in points if point.corner == name and point.ratio == ratio)
            cells.append(f"{point.hd3_db:.1f}")
        rows.append(cells)
    table = "\n".join("   * - " + "\n     - ".join(cells) for cells in rows)
    heads = "\n".join(f"     - HD3 at {name} (dBc)" for name in CORNERS)
    designed = {name: next(p for p in points if p.corner == name and p.ratio == DESIGNED) for name in CORNERS}
    nulls = ", ".join(f"{best[name].ratio:g} at {name}" for name in CORNERS)
    worst = max(designed.values(), key=lambda point: point.hd3_db)
    study = "\n".join(paragraph(f"""The study holds the outputs of the transconductor connection of the
        integrator's datasheet at half of VDD and sweeps its differential input in DC,
        with the inputs {INPUT_BELOW:g} V below VDD and the sources on VDD. Each device
        is pfet_01v8_lvt, {WIDTH:g} um wide and {LENGTH:g} um long, M2 at the ratio of
        each row to it, and the servo holds {I1 * 1e9:g} nA in each tailed device at
        zero input. HD3 is read from the current along a sine of {AMPLITUDE * 1e3:g} mV,
        the middle of the amplitudes that the design point allows. Ideal sources bias
        the study, so its figures place the null and do not stand for the drawn cell.""")).rstrip()
    figures = "\n".join(paragraph(f"""The table below gives HD3 at each ratio of M2 to M1 and at each
        corner. ``{COMMAND}`` made it in {len(points)} ngspice runs of
        {cpu_minutes:.2f} core-minutes in all.""")).rstrip()
    found = "\n".join(paragraph(f"""The least HD3 of the swept ratios falls at a ratio of {nulls}, where
        the exponential law alone puts it at 1, with m = 1/3. At the designed ratio of
        {DESIGNED:g} the worst corner is {worst.corner} at {worst.hd3_db:.1f} dBc, and the
        transconductance at tt is {abs(designed["tt"].gm_s) * 1e9:.1f} nS.""")).rstrip()
    return f""".. ===========================================================================
.. linearity.rst    HD3 of the integrator's connection against m
.. ===========================================================================
.. Generated by design/linearity.py from templates/study/linearity.sp.j2;
.. remade by: {COMMAND}

Linearity study of the integrator's connection
==============================================

1. Study
--------

{study}

2. Figures
----------

{figures}

.. list-table::
   :header-rows: 1

   * - (W/L)2/(W/L)1
     - m
{heads}
{table}

{found}
"""


def run(root, workers=None) -> list:
    """Every run of the study, and the lines to print once its document is written."""
    planned = jobs(Path(root), load(KIT))
    results, cpu = run_jobs(planned, workers)
    points = measure(zip([key for key, _ in planned], results))
    write_document(root, DOC, document(points, cpu))
    lines = [f"{name}: least HD3 {point.hd3_db:.1f} dBc at a ratio of {point.ratio:g}, m = {point.m:.3f}"
             for name, point in null(points).items()]
    return lines + [f"wrote {DOC}: {len(points)} ngspice runs, {cpu:.2f} core-minutes"]


def main(argv=None, root=ROOT, workers=None) -> int:
    return study_main("linearity.py", argv, lambda: run(root, workers))


if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# compare.py    the engine's predictions beside ngspice figures
# ============================================================================

import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nilwatt import NilwattError
from nilwatt.budget import report_checks
from nilwatt.design import load_design
from nilwatt.equations import lossy, period, snr, synthetic
from nilwatt.netlist.render import environment, render, write_atomic
from nilwatt.spice import Job, Pool

BINDING = 1.5
STRETCH = 1.2

SIGNOFF_RUN = Path("build/signoff/adsm")
PENDING     = Path("signoff/pending")
DOC         = Path("doc/compare.rst")
DECK        = Path("templates/compare/lossy_loop.sp.j2")
RUNS        = Path("build/compare")

# Loop points: the design's IB and C1 with an H of 8 mV, the delay a third
# of the ramp term, and Ro set for each x. Keep the time step at 1e-5 of the
# period: the switch acts at the first time point past its threshold, and a
# coarser step moves the recovered u by more than HD3 can bear.
LOOP_IB          = 5e-9
LOOP_C1          = 50e-12
LOOP_H           = 8e-3
DELAY_SHARE      = 1 / 3
STEPS_PER_PERIOD = 1e5
PERIODS          = 12
IDEAL_RO         = 1e15
EDGE             = 1e-9

# Synthetic modulator of the eq. 24 check: the design's sampler, band and tone
SAMPLER_HZ  = 1e6
BAND_HZ     = 60.0
TONE_HZ     = 10.0
DEPTH       = 0.4
CENTRE_HZ   = 2e3
RECORD_S    = 2.0
SETTLE_S    = 0.01
UNIFORM_HZ  = 20e3


class CompareError(NilwattError):
    pass


# ----------------------------------------------------------------------------
# Comparisons
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Comparison:
    name:      str
    figure:    str
    equation:  str
    source:    str
    unit:      str
    predicted: float = math.nan
    simulated: float = math.nan
    where:     str   = ""
    decibels:  str   = ""

    @property
    def available(self) -> bool:
        return math.isfinite(self.predicted) and math.isfinite(self.simulated)

    @property
    def ratio(self) -> float:
        if not self.available:
            return math.nan
        if self.simulated == 0:
            return math.inf
        return self.predicted / self.simulated

    def judged(self) -> str:
        """pass, pass outside stretch, FAIL or not available."""
        if not self.available:
            return "not available"
        if not (self.ratio > 0 and math.isfinite(self.ratio)):
            return "FAIL"
        spread = max(self.ratio, 1 / self.ratio)
        if spread <= STRETCH:
            return "pass"
        if spread <= BINDING:
            return "pass outside stretch"
        return "FAIL"

    def shown(self, value) -> str:
        if not math.isfinite(value):
            return "none yet"
        if self.decibels == "amplitude":
            return f"{20 * math.log10(value):.2f} {self.unit}"
        if self.decibels == "power":
            return f"{10 * math.log10(value):.2f} {self.unit}"
        return f"{value:.4g} {self.unit}"


def worst(comparisons) -> Comparison:
    """The comparison furthest from agreement, by the log of its ratio."""
    comparisons = list(comparisons)
    if not comparisons:
        raise CompareError("there is no comparison to pick from")
    for one in comparisons:
        if not one.available:
            raise CompareError(f"{one.name} at {one.where or 'its point'} has no figure to compare")
    return max(comparisons, key=lambda one: abs(math.log(one.ratio)) if one.ratio > 0 else math.inf)


# ----------------------------------------------------------------------------
# Behavioural loop
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class LoopPoint:
    label: str
    u:     float
    ro:    float

    @property
    def tau(self) -> float:
        return DELAY_SHARE * LOOP_H * LOOP_C1 / (2 * LOOP_IB)

    def expected_period(self) -> float:
        return period.period(LOOP_H, LOOP_C1, LOOP_IB, self.tau, self.u)

    def values(self) -> dict:
        step = self.expected_period() / STEPS_PER_PERIOD
        return {"ib": f"{LOOP_IB:.6g}", "c1": f"{LOOP_C1:.6g}", "ro": f"{self.ro:.9g}", "hys": f"{LOOP_H:.6g}",
                "u": f"{self.u:.9g}", "delay": f"{self.tau:.9g}", "edge": f"{EDGE:g}", "step": f"{step:.6g}",
                "stop": f"{(PERIODS + 3) * self.expected_period():.6g}", "periods": PERIODS}


def ro_for(x) -> float:
    """Ro per output that gives the differential loop its x."""
    ramp = LOOP_H * LOOP_C1 / (2 * LOOP_IB)
    return (ramp * (1 + DELAY_SHARE)) / (x * LOOP_C1)


def loop_periods(values: dict, periods: int = PERIODS) -> tuple:
    """(T1, T2) in s, the mean high and low times of the whole periods from the second rising edge."""
    try:
        rising = [values[f"rise_{edge}"] for edge in range(2, periods + 3)]
        falling = [values[f"fall_{edge}"] for edge in range(2, periods + 4)]
    except KeyError as error:
        raise CompareError(f"the loop run printed no {error.args[0]}") from None
    high = 0.0
    for start, end in zip(rising, rising[1:]):
        inside = [fall for fall in falling if start < fall < end]
        if len(inside) != 1:
            raise CompareError(f"the loop run has {len(inside)} falling edges between rising edges at {start:.6g} s "
                               f"and {end:.6g} s")
        high += inside[0] - start
    cycle = (rising[-1] - rising[0]) / periods
    return high / periods, cycle - high / periods


def run_loop(points, root: Path, pool) -> tuple:
    """({label: (T1, T2)} of every loop point, CPU seconds of the runs)."""
    jinja = environment(Path(root))
    jobs = [Job(render(jinja, DECK, point.values()), Path(root) / RUNS / point.label, 10.0) for point in points]
    results = pool.run(jobs)
    found = {point.label: loop_periods(result.values) for point, result in zip(points, results)}
    return found, sum(result.cpu_seconds for result in results)


def period_points():
    ideal = [LoopPoint(f"ideal_u{u:g}", u, IDEAL_RO) for u in (0.0, 0.2, 0.4)]
    lossy_points = [LoopPoint(f"lossy_x{x:g}", 0.0, ro_for(x)) for x in (0.1, 0.2)]
    return ideal, lossy_points


def hd3_points():
    return {x: [LoopPoint(f"hd3_x{x:g}_{index}", 0.2 * math.sin(angle), ro_for(x))
                for index, angle in enumerate(lossy.QUARTER)] for x in (0.1, 0.15, 0.2)}


def loop_comparisons(names, root: Path, pool) -> tuple:
    """(comparisons, ngspice runs, CPU seconds) of the rows that run the behavioural loop."""
    ideal, lossy_points = period_points()
    hd3 = hd3_points()
    wanted = []
    if "period_ideal" in names:
        wanted += ideal
    if "period_lossy" in names:
        wanted += lossy_points
    if "hd3_lossy" in names:
        wanted += [point for points in hd3.values() for point in points]
    if not wanted:
        return [], 0, 0.0
    found, seconds = run_loop(wanted, root, pool)
    rows = []

    # eq. 7 on the ideal loop
    if "period_ideal" in names:
        rows.append(worst(Comparison("period_ideal", "period of the ideal loop", "eq. 7", "behavioural loop", "us",
                                     period.period(LOOP_H, LOOP_C1, LOOP_IB, point.tau, point.u) * 1e6,
                                     sum(found[point.label]) * 1e6, f"u = {point.u:g}")
                          for point in ideal))

    # eq. 9 on the lossy loop at zero input
    if "period_lossy" in names:
        rows.append(worst(Comparison("period_lossy", "period of the lossy loop", "eq. 9", "behavioural loop", "us",
                                     lossy.period_lossy(LOOP_H, LOOP_C1, LOOP_IB, point.tau, point.ro) * 1e6,
                                     sum(found[point.label]) * 1e6,
                                     f"x = {lossy.loss_factor(LOOP_H, LOOP_C1, LOOP_IB, point.tau, point.ro):.3g}")
                          for point in lossy_points))

    # eq. 11 against the loop's third harmonic at a depth of 0.2
    if "hd3_lossy" in names:
        candidates = []
        for x, points in hd3.items():
            recovered = [(high - low) / (high + low) for high, low in (found[point.label] for point in points)]
            candidates.append(Comparison("hd3_lossy", "HD3 at a depth of 0.2", "eq. 11", "behavioural loop", "dBc",
                                         lossy.hd3(LOOP_H, LOOP_C1, LOOP_IB, points[0].tau, points[0].ro, 0.2),
                                         lossy.third_harmonic(recovered), f"x = {x:g}", "amplitude"))
        rows.append(worst(candidates))
    return rows, len(wanted), seconds


# ----------------------------------------------------------------------------
# Synthetic modulator
# ----------------------------------------------------------------------------

def digital_snr_comparison() -> Comparison:
    """eq. 24 against the SNR of an ideal modulator whose edges a sampler quantises."""
    from nilwatt.analysis import adsm

    rising, falling = synthetic.edges(DEPTH, TONE_HZ, CENTRE_HZ, RECORD_S + 2 * SETTLE_S)
    middle, recovered = adsm.reconstruct(adsm.quantise(rising, SAMPLER_HZ), adsm.quantise(falling, SAMPLER_HZ))
    _, samples = adsm.uniform(middle, recovered, UNIFORM_HZ, SETTLE_S, SETTLE_S + RECORD_S)
    figures = adsm.tone(samples, UNIFORM_HZ, TONE_HZ, BAND_HZ)
    return Comparison("snr_digital", "SNR of edge quantisation", "eq. 24", "synthetic modulator", "dB",
                      snr.digital(SAMPLER_HZ, BAND_HZ, CENTRE_HZ, DEPTH), 10 ** (figures.snr_db / 10),
                      f"u = {DEPTH:g}, fo = {CENTRE_HZ / 1e3:g} kHz", "power")


# ----------------------------------------------------------------------------
# Sign-off figures
# ----------------------------------------------------------------------------

def signoff_values(folder: Path) -> dict:
    """{(row, corner): value} from a finished signoff run: its report.json and spec/values.csv."""
    folder = Path(folder)
    report_path, checks = report_checks(folder)
    if not isinstance(checks.get("spec"), dict):
        raise CompareError(f"{report_path} holds no spec check")
    return spec_values(folder / "spec" / "values.csv")


def run_values(folder: Path) -> dict:
    """{(row, corner): value} of a signoff run, or of a signoff sim folder, which writes no report."""
    folder = Path(folder)
    if (folder / "report.json").exists() or not (folder / "spec" / "values.csv").exists():
        return signoff_values(folder)
    return spec_values(folder / "spec" / "values.csv")


def spec_values(values_path: Path) -> dict:
    """{(row, where): value} of one values.csv, as signoff run and signoff sim write it."""
    values_path = Path(values_path)
    try:
        with open(values_path, newline="") as stream:
            rows = list(csv.DictReader(stream))
    except FileNotFoundError:
        raise CompareError(f"{values_path} is missing beside the report") from None
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise CompareError(f"cannot read {values_path} ({error})") from None
    found = {}
    for number, row in enumerate(rows, start=2):
        try:
            found[(row["row"], row["where"])] = float(row["value"])
        except (KeyError, TypeError, ValueError):
            raise CompareError(f"{values_path}:{number} is not row, where and a number") from None
    if not found:
        raise CompareError(f"{values_path} holds no figures")
    return found


def signoff_sample(values: dict, row: str, corner: str):
    """(where, value) of signoff's sigma of a row's samples at one corner, or None where the run drew none."""
    found = [(where, value) for (name, where), value in values.items()
             if name == row and where.startswith(f"{corner}, sigma of ")]
    if len(found) > 1:
        raise CompareError(f"the run has {len(found)} sigmas of {row} at {corner}")
    return found[0] if found else None


def signoff_sigma(values: dict, row: str, corner: str) -> float:
    """signoff's sigma of a row's samples at one corner, or nan where the run drew none."""
    found = signoff_sample(values, row, corner)
    return found[1] if found else math.nan


def signoff_comparisons(values: dict, design: dict, hysteresis_mv: float = math.nan,
                        integrator: tuple = (math.nan, math.nan)) -> list:
    """Rows of the cell figures: nilwatt size's H and integrator, and rows that wait for cells."""
    point = design.get("point", {})
    h = values.get(("comparator_hysteresis", "tt"))
    quarter = values.get(("comparator_delay_ramp", "tt"))
    ib, c1 = point.get("ib_na"), point.get("c1_pf")
    fc = math.nan

    # eq. 7 takes the delay on the loop's ramp, which the bench gives as a + tau
    if None not in (h, quarter, ib, c1):
        tau = quarter * 1e-6 - h * 1e-3 * c1 * 1e-12 / (2 * ib * 1e-9)
        fc = period.centre_frequency(h * 1e-3, c1 * 1e-12, ib * 1e-9, tau) / 1e3
    gm = values.get(("integrator_gm_nominal", "tt"), values.get(("integrator_gm", "tt"), math.nan))
    return [
        Comparison("hysteresis", "comparator H at tt", "nilwatt size", "signoff comparator bench", "mV",
                   hysteresis_mv, h if h is not None else math.nan),
        Comparison("integrator_gm", "integrator Gm at tt", "nilwatt size", "signoff integrator bench", "nS",
                   integrator[0], gm),
        Comparison("integrator_offset_sigma", "integrator offset sigma at tt", "nilwatt size",
                   "signoff integrator bench", "mV", integrator[1],
                   signoff_sigma(values, "integrator_offset_mismatch", "tt")),
        Comparison("centre_frequency", "fc at tt", "eq. 7", "signoff idle bench", "kHz", fc, math.nan),
        Comparison("offset_sigma", "offset sigma", "eq. 29", "signoff offset bench", "mV"),
        Comparison("noise", "input-referred noise", "eqs. 21 and 22", "integrator noise bench", "uV rms"),
    ]


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

ROWS = ("period_ideal", "period_lossy", "hd3_lossy", "snr_digital", "hysteresis", "integrator_gm",
        "integrator_offset_sigma", "centre_frequency", "offset_sigma", "noise")
SIGNOFF_ROWS = ("hysteresis", "integrator_gm", "integrator_offset_sigma", "centre_frequency", "offset_sigma",
                "noise")


def listed(path: Path) -> set:
    """Row names that signoff/pending lists as nilwatt:compare:ROW."""
    try:
        lines = Path(path).read_text().split("\n")
    except FileNotFoundError:
        raise CompareError(f"{path} is missing") from None
    names = set()
    for line in lines:
        words = line.split()
        if words and words[0].startswith("nilwatt:compare:"):
            names.add(words[0].split(":", 2)[2])
    return names


def verdict_lines(comparisons, misses: set) -> tuple:
    """(lines, failures) where a failure is an unlisted miss, a listed pass or an unlisted gap."""
    lines, failures = [], 0
    for one in comparisons:
        state = one.judged()
        predicted = one.shown(one.predicted) if math.isfinite(one.predicted) else "no prediction yet"
        simulated = one.shown(one.simulated) if math.isfinite(one.simulated) else "no figure yet"
        detail = f"{one.equation} {predicted}, {one.source} {simulated}"
        if one.available:
            detail += f", ratio {one.ratio:.3g}"
        if one.where:
            detail += f" at {one.where}"
        if state == "FAIL" and one.name not in misses:
            failures += 1
            word = "FAIL"
        elif state == "FAIL":
            word = "FAIL, listed"
        elif state == "not available" and one.name not in misses:
            failures += 1
            word = "not available and not listed"
        elif state != "not available" and one.name in misses:
            failures += 1
            word = f"{state}, but still listed"
        else:
            word = state
        lines.append(f"{one.name} {word}: {detail}")
    return lines, failures


def write_doc(comparisons, lines, path: Path = DOC):
    """The comparison table as a datasheet page, written whole or not at all."""
    table = [".. generated by nilwatt compare (src/nilwatt/compare.py); remade by: make compare", "",
             "Predictions beside ngspice", "==========================", "",
             "The table below gives each prediction of the equation engine beside the",
             "figure that ngspice made for it, their ratio and the verdict, binding",
             f"within a factor of {BINDING:g} and stretch within {STRETCH:g}. A row whose",
             "cell is not built yet is not available and is listed in ``signoff/pending``.",
             "Every figure comes from the run of ``nilwatt compare`` that wrote this page,",
             "which ran the behavioural loop and the synthetic modulator itself and read",
             "the cell figures from the ``signoff run`` before it.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Figure", "     - Equation", "     - Prediction", "     - Simulated figure",
             "     - Ratio", "     - Verdict"]
    for one, line in zip(comparisons, lines):
        state = line.split(":", 1)[0][len(one.name) + 1:]
        table += [f"   * - {one.name}", f"     - {one.figure}", f"     - {one.equation}",
                  f"     - {one.shown(one.predicted)}",
                  f"     - {one.shown(one.simulated)} ({one.source}{', ' + one.where if one.where else ''})",
                  f"     - {format(one.ratio, '.3g') if one.available else ''}", f"     - {state}"]
    write_atomic({Path(path): "\n".join(table) + "\n"})


def compare(root: Path = Path("."), only=(), signoff_run: Path = SIGNOFF_RUN, pending: Path = PENDING,
            design_path: Path = Path("design/adsm.toml"), workers=None) -> int:
    names = list(only) or list(ROWS)
    unknown = [name for name in names if name not in ROWS]
    if unknown:
        raise CompareError(f"no comparison {', '.join(unknown)}; there are {', '.join(ROWS)}")
    misses = listed(Path(root) / pending)

    comparisons = []
    if any(name in SIGNOFF_ROWS for name in names):
        values = run_values(Path(root) / signoff_run)
        design = load_design(Path(root) / design_path)
        hysteresis_mv = math.nan
        if "hysteresis" in names:
            from nilwatt.sizing.comparator import nominal_hysteresis
            hysteresis_mv = nominal_hysteresis(Path(root), design) * 1e3
        integrator = (math.nan, math.nan)
        if {"integrator_gm", "integrator_offset_sigma"} & set(names):
            from nilwatt.sizing.integrator import nominal_figures
            integrator = nominal_figures(Path(root), design)
        comparisons += [one for one in signoff_comparisons(values, design, hysteresis_mv, integrator)
                        if one.name in names]
    with Pool(workers=workers) as pool:
        found, runs, seconds = loop_comparisons(names, Path(root), pool)
    comparisons += found
    if "snr_digital" in names:
        comparisons.append(digital_snr_comparison())
    comparisons.sort(key=lambda one: ROWS.index(one.name))

    lines, failures = verdict_lines(comparisons, misses)
    for line in lines:
        print(line)
    if not only:
        write_doc(comparisons, lines, Path(root) / DOC)
        print(f"wrote {DOC.as_posix()}")
    print(f"compare: {runs} ngspice runs, {seconds / 60:.2f} core-minutes")
    return 1 if failures else 0

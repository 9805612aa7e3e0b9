# ============================================================================
# compare.py    the engine's predictions beside ngspice figures
# ============================================================================

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nilwatt import NilwattError
from nilwatt.design import load_design
from nilwatt.equations import lossy, period, snr, synthetic
from nilwatt.files import read_text, write_atomic
from nilwatt.kit import load as load_kit
from nilwatt.netlist.render import environment, render
from nilwatt.results import pending_rows, read_run
from nilwatt.sizing import comparator as comparator_sizing
from nilwatt.sizing import integrator as integrator_sizing
from nilwatt.sizing.model import LIMITS, corners_of
from nilwatt.spice import Job, Pool

BINDING = 1.5
STRETCH = 1.2

SIGNOFF_RUN = Path("build/signoff/adsm")
PENDING     = Path("signoff/pending")
DOC         = Path("doc/compare.rst")
DECK        = Path("templates/compare/lossy_loop.sp.j2")
POINT_DECK  = Path("templates/compare/integrator_point.sp.j2")
RUNS        = Path("build/compare")
KIT         = "sky130A"

# Integrator's own deck: the cell as emitted, its sense wells cut out as the
# ports of a subcircuit of another name, and the device group whose |VDS|
# the window row compares at the corner where it lies closest to its limit.
INTEGRATOR         = "adsm_integrator"
INTEGRATOR_PORTS   = ("VDD", "VSS", "INP", "INN", "IB", "OUTP", "OUTN")
INTEGRATOR_NETLIST = Path("cells/adsm_integrator.spice")
INTEGRATOR_WELLS   = Path("design/cells/adsm_integrator.wells.spice")
BROKEN             = "adsm_integrator_loop"
DIODE_MODEL        = Path("libs.tech/ngspice/parasitics/sky130_fd_pr__model__parasitic__diode_ps2nw.model.spice")
WINDOW_DEVICES     = "M1A/B"
WINDOW_CORNER      = "ss_cold_low"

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

# Synthetic modulator of the eq. 24 check: the design's sampler, band and
# tone. Set fo for fo (1 - u^2/2)/f_tone = 184.62 loop periods in a tone
# cycle, the golden section between whole numbers. A whole number or a
# simple fraction repeats the edge pattern every few tone cycles, and as a
# tone cycle is a whole number of sampler ticks, the quantisation noise
# then heaps on the tone's multiples. Take 16 s of record, whose 960 bins
# in the band hold the scatter of the noise sum near 0.2 dB.
SAMPLER_HZ  = 1e6
BAND_HZ     = 60.0
TONE_HZ     = 10.0
DEPTH       = 0.4
CENTRE_HZ   = 2.0067e3
RECORD_S    = 16.0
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
    """eq. 24 with the derived 3/8 against the SNR of a delayed loop whose edges a sampler quantises."""
    from nilwatt.analysis import adsm

    # a + tau of eq. 7 at fo, split as in the behavioural loop
    ramp = 0.25 / CENTRE_HZ / (1 + DELAY_SHARE)
    rising, falling = synthetic.delayed_edges(DEPTH, TONE_HZ, ramp, DELAY_SHARE * ramp, RECORD_S + 2 * SETTLE_S,
                                              1 / SAMPLER_HZ)

    middle, recovered = adsm.reconstruct(adsm.quantise(rising, SAMPLER_HZ), adsm.quantise(falling, SAMPLER_HZ))
    _, samples = adsm.uniform(middle, recovered, UNIFORM_HZ, SETTLE_S, SETTLE_S + RECORD_S)
    figures = adsm.tone(samples, UNIFORM_HZ, TONE_HZ, BAND_HZ)
    printed = snr.digital_db(SAMPLER_HZ, BAND_HZ, CENTRE_HZ, DEPTH)
    return Comparison("snr_digital", "SNR of edge quantisation", "eq. 24 with 3/8", "synthetic modulator", "dB",
                      snr.digital(SAMPLER_HZ, BAND_HZ, CENTRE_HZ, DEPTH, derived=True), 10 ** (figures.snr_db / 10),
                      f"u = {DEPTH:g}, fo = {CENTRE_HZ / 1e3:g} kHz, where eq. 24 as printed gives {printed:.2f} dB",
                      "power")


# ----------------------------------------------------------------------------
# Sign-off figures
# ----------------------------------------------------------------------------

def size_predictions(root: Path, design: dict) -> dict:
    """{row: value} of what nilwatt size prints at tt, in the units of the rows."""
    comparator = comparator_sizing.predict(comparator_sizing.load_model(root, design), comparator_sizing.NOMINAL)
    model = integrator_sizing.load_model(root, design)
    integrator = integrator_sizing.predict(model, integrator_sizing.NOMINAL)
    window = integrator_sizing.solve(model, WINDOW_CORNER).window(WINDOW_DEVICES)
    return {"hysteresis":              comparator.h * 1e3,
            "hysteresis_sigma":        comparator.h_sigma * 1e3,
            "ramp_delay":              comparator.delay * 1e6,
            "comparator_current":      comparator.current * 1e9,
            "integrator_gm":           integrator.gm * 1e9,
            "integrator_offset_sigma": integrator.sigma * 1e3,
            "integrator_m":            integrator.m,
            "integrator_cm_level":     integrator.cm_offset,
            "integrator_current":      integrator.budget.supply * 1e9,
            "cmfb_unity":              integrator.unity_hz,
            "cmfb_margin":             integrator.margin,
            "cmfb_settling":           integrator.settling * 1e3,
            "integrator_area":         model.area(),
            "integrator_gain_loop":    integrator.gain,
            "integrator_level_sigma":  integrator.level_sigma * 1e3,
            "integrator_window":       window.vds * 1e3}


# Rows of nilwatt size's figures at tt, each with the signoff figure that
# the sizing module reads for it
SIZE_ROWS = (
    ("hysteresis",               "comparator H at tt",                  "signoff comparator bench",         "mV",   "comparator", "h"),
    ("hysteresis_sigma",         "comparator sigma of H at tt",         "signoff comparator_h samples",     "mV",   "comparator", "h_sigma"),
    ("ramp_delay",               "comparator delay on the ramp at tt",  "signoff comparator bench",         "us",   "comparator", "delay"),
    ("comparator_current",       "comparator supply current at tt",     "signoff comparator bench",         "nA",   "comparator", "current"),
    ("integrator_gm",            "integrator Gm at tt",                 "signoff integrator bench",         "nS",   "integrator", "gm"),
    ("integrator_offset_sigma",  "integrator offset sigma at tt",       "signoff integrator bench",         "mV",   "integrator", "sigma"),
    ("integrator_cm_level",      "output common mode below VDD at tt",  "signoff integrator_cm bench",      "V",    "integrator", "cm_offset"),
    ("integrator_current",       "integrator supply current at tt",     "signoff integrator_cm bench",      "nA",   "integrator", "current"),
    ("cmfb_settling",            "common-mode settling to 2 % at tt",   "signoff integrator_cm bench",      "ms",   "integrator", "settling"),
    ("integrator_area",          "integrator area, routing left out",   "signoff layout figure",            "um2",  "integrator", "area"),
    ("integrator_gain_loop",     "in-loop DC gain at tt",               "signoff integrator_loop bench",    "",     "integrator", "gain_loop"),
    ("integrator_level_sigma",   "output level sigma at tt",            "signoff integrator_loop samples",  "mV",   "integrator", "level_sigma"),
)


def signoff_comparisons(run, design: dict, predicted: dict) -> list:
    """Rows of nilwatt size's figures at tt against the signoff run, and rows that wait for cells."""
    point = design.get("point", {})
    h = run.value("comparator_hysteresis", "tt")
    quarter = run.value("comparator_delay_ramp", "tt")
    ib, c1 = point.get("ib_na"), point.get("c1_pf")
    fc = math.nan

    # eq. 7 takes the delay on the loop's ramp, which the bench gives as a + tau
    if None not in (h, quarter, ib, c1):
        tau = quarter * 1e-6 - h * 1e-3 * c1 * 1e-12 / (2 * ib * 1e-9)
        fc = period.centre_frequency(h * 1e-3, c1 * 1e-12, ib * 1e-9, tau) / 1e3

    comparator = comparator_sizing.signoff_figures(run, comparator_sizing.NOMINAL)
    integrator = integrator_sizing.signoff_figures(run, integrator_sizing.NOMINAL)

    found = {"comparator": comparator, "integrator": integrator}
    rows = [Comparison(name, figure, "nilwatt size", source, unit, predicted.get(name, math.nan),
                       found[cell][key].value)
            for name, figure, source, unit, cell, key in SIZE_ROWS]
    return rows + [
        Comparison("centre_frequency", "fc at tt", "eq. 7", "signoff idle bench", "kHz", fc, math.nan),
        Comparison("offset_sigma", "offset sigma", "eq. 29", "signoff offset bench", "mV"),
        Comparison("noise", "input-referred noise", "eqs. 21 and 22", "integrator noise bench", "uV rms"),
    ]


# ----------------------------------------------------------------------------
# Integrator operating point and loop
# ----------------------------------------------------------------------------

def broken_integrator(text: str) -> str:
    """The integrator's netlist as a subcircuit whose sense wells are the ports SP and SN."""
    lines, moved = [], {"M7A": 0, "M7B": 0, ".subckt": 0, ".ends": 0}
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", INTEGRATOR] and words[2:] == list(INTEGRATOR_PORTS):
            line = " ".join([".subckt", BROKEN, *INTEGRATOR_PORTS, "SP", "SN"])
            moved[".subckt"] += 1
        elif words[:2] == [".ends", INTEGRATOR]:
            line = f".ends {BROKEN}"
            moved[".ends"] += 1
        for group, (output, well) in (("M7A", ("OUTP", "SP")), ("M7B", ("OUTN", "SN"))):
            if words and words[0].upper().startswith(f"X{group}_"):
                if len(words) < 5 or words[4] != output:
                    raise CompareError(f"{words[0]} of {INTEGRATOR} has its well on {words[4:5]}, not {output}")
                line = " ".join([*words[:4], well, *words[5:]])
                moved[group] += 1
        lines.append(line)
    if not all(moved.values()):
        raise CompareError(f"the netlist of {INTEGRATOR} has no subcircuit with sense devices M7A and M7B on "
                           f"the ports {' '.join(INTEGRATOR_PORTS)}")
    return "\n".join(lines) + "\n"


def device_sum(text: str, group: str, figure: str) -> str:
    """An ngspice expression that sums one figure over every instance of a device group."""
    found = [line.split()[0].lower() for line in text.splitlines()
             if line.split() and line.split()[0].upper().startswith(f"X{group}_")]
    if not found:
        raise CompareError(f"the netlist of {INTEGRATOR} has no instance of {group}")
    model = {line.split()[0].lower(): line.split()[5] for line in text.splitlines()
             if line.split() and line.split()[0].lower() in found}
    return " + ".join(f"@m.xdut.{name}.m{model[name]}[{figure}]" for name in found)


def point_values(root: Path, kit, design: dict, corner) -> dict:
    text = read_text(Path(root) / INTEGRATOR_NETLIST, CompareError, hint="run nilwatt emit first")
    first = device_sum(text, WINDOW_DEVICES.split("/")[0], "vds").split(" + ")[0]
    point = design["integrator"]
    wells = sorted(line.split()[1].removeprefix("well_area_")
                   for line in read_text(Path(root) / INTEGRATOR_WELLS, CompareError).splitlines()
                   if line.startswith(".param well_area_"))
    if not wells:
        raise CompareError(f"{INTEGRATOR_WELLS.as_posix()} gives no well")
    return {"header": "\n".join(kit.header(corner)), "vdd": f"{corner.vdd:g}", "ib": f"{design['point']['ib_na']:g}n",
            "in_offset": f"{point['input_cm_offset_v']:g}", "side": f"{point['c1_side_um']:g}",
            "netlist": broken_integrator(text), "cell": BROKEN, "wells": wells,
            "tailed": device_sum(text, "M1A", "id"),
            "others": f"{device_sum(text, 'M2A', 'id')} + {device_sum(text, 'M3A', 'id')}",
            "vds": first, "diode_model": kit.root / DIODE_MODEL}


def point_comparisons(names, root: Path, kit, design: dict, predicted: dict, pool) -> tuple:
    """(comparisons, ngspice runs, CPU seconds) of the rows that run the integrator's own deck."""
    wanted = [name for name in POINT_ROWS if name in names]
    if not wanted:
        return [], 0, 0.0
    corners = corners_of(Path(root) / LIMITS)
    for name in (integrator_sizing.NOMINAL, WINDOW_CORNER):
        if name not in corners:
            raise CompareError(f"{LIMITS.as_posix()} has no corner {name}")
    jinja = environment(Path(root))
    points = (integrator_sizing.NOMINAL, WINDOW_CORNER)
    jobs = [Job(render(jinja, POINT_DECK, point_values(root, kit, design, corners[name])),
                Path(root) / RUNS / f"integrator_{name}", 10.0) for name in points]
    results = dict(zip(points, pool.run(jobs)))

    def found(name, figure):
        values = results[name].values
        if figure not in values:
            raise CompareError(f"the integrator run at {name} printed no {figure}")
        return values[figure]

    nominal = integrator_sizing.NOMINAL
    rows = {
        "integrator_m": Comparison("integrator_m", "m of eq. 12 at tt", "nilwatt size", "integrator operating point",
                                   "", predicted.get("integrator_m", math.nan), found(nominal, "m_share")),
        "cmfb_unity": Comparison("cmfb_unity", "common-mode loop unity gain at tt", "nilwatt size",
                                 "integrator loop AC", "Hz", predicted.get("cmfb_unity", math.nan),
                                 found(nominal, "unity_hz")),
        "cmfb_margin": Comparison("cmfb_margin", "common-mode loop phase margin at tt", "nilwatt size",
                                  "integrator loop AC", "deg", predicted.get("cmfb_margin", math.nan),
                                  found(nominal, "margin_deg")),
        "integrator_window": Comparison("integrator_window", f"|VDS| of {WINDOW_DEVICES} at {WINDOW_CORNER}",
                                        "nilwatt size", "integrator operating point", "mV",
                                        predicted.get("integrator_window", math.nan),
                                        found(WINDOW_CORNER, "vds_mv")),
    }
    return [rows[name] for name in wanted], len(jobs), sum(result.cpu_seconds for result in results.values())


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

SIGNOFF_ROWS = ("hysteresis", "hysteresis_sigma", "ramp_delay", "comparator_current", "integrator_gm",
                "integrator_offset_sigma", "integrator_cm_level", "integrator_current", "cmfb_settling",
                "integrator_area", "integrator_gain_loop", "integrator_level_sigma", "centre_frequency",
                "offset_sigma", "noise")
POINT_ROWS   = ("integrator_m", "cmfb_unity", "cmfb_margin", "integrator_window")
ROWS         = ("period_ideal", "period_lossy", "hd3_lossy", "snr_digital", *SIGNOFF_ROWS, *POINT_ROWS)


def listed(path: Path) -> set:
    """Row names that signoff/pending lists as nilwatt:compare:ROW."""
    return {key.split(":", 2)[2] for key in pending_rows(path) if key.startswith("nilwatt:compare:")}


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
             "The table below gives each prediction of the equation engine and of",
             "``nilwatt size`` beside the figure that ngspice made for it, their ratio",
             f"and the verdict, binding within a factor of {BINDING:g} and stretch within",
             f"{STRETCH:g}. A row whose cell is not built yet is not available, and it",
             "stands in ``signoff/pending`` as a missed row does. Every figure comes from",
             "the run of ``nilwatt compare`` that wrote this page. That run ran the",
             "behavioural loop, the synthetic modulator and the integrator's operating",
             "point and common-mode loop itself, and read the cell figures from the",
             "``signoff run`` before it.", "",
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
            design_path: Path = Path("design/adsm.toml"), workers=None, kit_name: str = KIT) -> int:
    names = list(only) or list(ROWS)
    unknown = [name for name in names if name not in ROWS]
    if unknown:
        raise CompareError(f"no comparison {', '.join(unknown)}; there are {', '.join(ROWS)}")
    misses = listed(Path(root) / pending)

    comparisons, predicted = [], {}
    if any(name in SIGNOFF_ROWS or name in POINT_ROWS for name in names):
        design = load_design(Path(root) / design_path)
        predicted = size_predictions(Path(root), design)
    if any(name in SIGNOFF_ROWS for name in names):
        run = read_run(Path(root) / signoff_run)
        comparisons += [one for one in signoff_comparisons(run, design, predicted) if one.name in names]
    with Pool(workers=workers) as pool:
        found, runs, seconds = loop_comparisons(names, Path(root), pool)
        comparisons += found
        if any(name in POINT_ROWS for name in names):
            found, more, spent = point_comparisons(names, Path(root), load_kit(kit_name), design, predicted, pool)
            comparisons += found
            runs, seconds = runs + more, seconds + spent
    if "snr_digital" in names:
        comparisons.append(digital_snr_comparison())
    comparisons.sort(key=lambda one: ROWS.index(one.name))

    lines, failures = verdict_lines(comparisons, misses)
    for line in lines:
        print(line)
    if not only and not failures:
        write_doc(comparisons, lines, Path(root) / DOC)
        print(f"wrote {DOC.as_posix()}")
    elif not only:
        print(f"{DOC.as_posix()} left as it was, since {failures} rows fail")
    print(f"compare: {runs} ngspice runs, {seconds / 60:.2f} core-minutes")
    return 1 if failures else 0

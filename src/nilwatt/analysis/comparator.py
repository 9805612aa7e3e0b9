# ============================================================================
# comparator.py    hysteresis, delay and currents from the comparator bench
# ============================================================================

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nilwatt import NilwattError
from nilwatt.files import read_text

COLUMNS    = ("time", "v(vid)", "v(outp)", "v(outn)", "v(vdd)", "i(vdd)", "i(vwp)", "i(vwn)")
OVERDRIVES = (10, 30, 100, 300)
LOOP       = ("ib_na", "c1_pf")

# Each step level must lie past its trip point by the file's overdrive, within
# this fraction of it. The deck places the levels from its own measures of the
# same triangle, so they differ from ours by far less.
TOLERANCE  = 0.10

# Each loop ramp must start RAMP_LEAD before its trip point, within TOLERANCE
# of it, and run at 2 IB/C1 of the loop file within SLOPE_TOLERANCE. The deck
# writes the ramp's slope from the same IB and C1, so only a deck and a loop
# file of different design points differ by more.
RAMP_LEAD       = 20e-3
SLOPE_TOLERANCE = 0.01

# The triangle's timing is read from its own v(vid), so that it stands in
# the deck alone. Its hold ends at the last sample within this fraction of
# the swing from the start, and a triangle that ends further than the second
# fraction from its start was cut short.
SETTLED  = 1e-6
RETURNED = 0.01


class ComparatorError(NilwattError):
    pass


@dataclass(frozen=True)
class Crossing:
    index:    int
    fraction: float
    sense:    int

    def of(self, values) -> float:
        """values interpolated at the crossing."""
        return float(values[self.index] + self.fraction * (values[self.index + 1] - values[self.index]))


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

def read_waveform(path) -> dict:
    """{vector: samples} of one wrdata file that runs from 0.

    Lines that start with # are skipped, so a case file can say where it came from.
    """
    path = Path(path)
    text = read_text(path, ComparatorError)

    lines = [(number, line.split()) for number, line in enumerate(text.split("\n"), start=1)
             if line.strip() and not line.startswith("#")]
    if not lines:
        raise ComparatorError(f"{path} is empty")
    names = lines[0][1]
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise ComparatorError(f"{path} lacks the column{'s' * (len(missing) > 1)} {', '.join(missing)}")

    # samples
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise ComparatorError(f"{path}:{number}: {len(fields)} values under {len(names)} names")
        row = []
        for field in fields:
            try:
                value = float(field)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise ComparatorError(f"{path}:{number}: '{field[:20]}' is not a finite number")
            row.append(value)
        rows.append(row)
    if len(rows) < 2:
        raise ComparatorError(f"{path} holds no waveform")
    data = np.array(rows)
    wave = {name: data[:, index] for index, name in enumerate(names)}

    # time axis
    time = wave["time"]
    backwards = np.flatnonzero(np.diff(time) < 0)
    if backwards.size:
        raise ComparatorError(f"{path}: time runs backwards after {time[backwards[0]]:.6g} s")
    if time[0] != 0:
        raise ComparatorError(f"{path} starts at {time[0]:.6g} s, not at 0")
    return wave


def triangle_times(wave, source) -> tuple:
    """(end of the hold, peak) in s of the triangle in v(vid)."""
    time, vid = wave["time"], wave["v(vid)"]
    start, peak = float(vid[0]), int(np.argmax(vid))
    swing = float(vid[peak]) - start
    if not swing > 0:
        raise ComparatorError(f"{source}: v(vid) never rises above its start")
    if vid[-1] - start > RETURNED * swing:
        raise ComparatorError(f"{source}: v(vid) ends {(vid[-1] - start) * 1e3:.4g} mV above its start at "
                              f"{time[-1]:.6g} s; the run was cut short")
    moved = np.flatnonzero(vid[:peak + 1] - start > SETTLED * swing)
    return float(time[max(int(moved[0]) - 1, 0)]), float(time[peak])


def read_loop(path) -> tuple:
    """(IB in A, C1 in F) from the loop file, lines of 'ib_na = N' and 'c1_pf = N'."""
    path = Path(path)
    text = read_text(path, ComparatorError)

    values = {}
    for number, line in enumerate(text.split("\n"), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        name, equals, field = (part.strip() for part in line.partition("="))
        if not equals or name not in LOOP:
            raise ComparatorError(f"{path}:{number}: '{line.strip()[:40]}' is not ib_na = N or c1_pf = N")
        if name in values:
            raise ComparatorError(f"{path}:{number}: {name} is given twice")
        try:
            value = float(field)
        except ValueError:
            value = math.nan
        if not (math.isfinite(value) and value > 0):
            raise ComparatorError(f"{path}:{number}: {name} = '{field[:20]}' is not a positive number")
        values[name] = value

    missing = [name for name in LOOP if name not in values]
    if missing:
        raise ComparatorError(f"{path} lacks {' and '.join(missing)}")
    return values["ib_na"] * 1e-9, values["c1_pf"] * 1e-12


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def crossings(values) -> list:
    """Every sign change of values, rising (+1) or falling (-1), between samples."""
    above = values > 0
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        fraction = values[index] / (values[index] - values[index + 1])
        found.append(Crossing(int(index), float(fraction), 1 if above[index + 1] else -1))
    return found


def edge(wave, column: str, sense: int, start: float, stop: float, where: str, source) -> Crossing:
    """The one crossing of column through v(vdd)/2 from start to before stop, in the given sense."""
    time = wave["time"]
    found = [crossing for crossing in crossings(wave[column] - wave["v(vdd)"] / 2)
             if start <= crossing.of(time) < stop]
    if len(found) == 1 and found[0].sense == sense:
        return found[0]

    if not found:
        problem = "it never crosses v(vdd)/2"
    elif len(found) > 1:
        problem = f"it crosses v(vdd)/2 {len(found)} times"
    else:
        problem = "it falls instead" if sense > 0 else "it rises instead"
    raise ComparatorError(f"{source}: {column} should {'rise' if sense > 0 else 'fall'} once {where}, but {problem}")


def time_mean(time, values, start: float) -> float:
    """Time-weighted mean of values from start to the last sample, by trapezoids."""
    keep = time > start
    span = np.concatenate(([start], time[keep]))
    held = np.concatenate(([np.interp(start, time, values)], values[keep]))
    return float(np.sum(np.diff(span) * (held[1:] + held[:-1]) / 2) / (span[-1] - span[0]))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def trip_points(wave, source) -> tuple:
    """(upper, lower) trip points in V, the vid at which OUTP crosses v(vdd)/2 on each ramp."""
    hold, peak = triangle_times(wave, source)
    rise = edge(wave, "v(outp)", +1, hold, peak, "on the rising ramp", source)
    fall = edge(wave, "v(outp)", -1, peak, math.inf, "on the falling ramp", source)
    edge(wave, "v(outn)", -1, hold, peak, "on the rising ramp", source)
    edge(wave, "v(outn)", +1, peak, math.inf, "on the falling ramp", source)
    return rise.of(wave["v(vid)"]), fall.of(wave["v(vid)"])


def step_delay(wave, upper: float, lower: float, overdrive: float, source) -> float:
    """The worse delay in s of the step up and the step down of one step run."""
    time, vid = wave["time"], wave["v(vid)"]
    low, high = float(vid[0]), float(vid.max())

    # overdrive past each trip point
    for side, level, past in (("low", low, lower - low), ("high", high, high - upper)):
        if abs(past - overdrive) > TOLERANCE * overdrive:
            raise ComparatorError(f"{source}: the {side} level {level * 1e3:.4g} mV lies {past * 1e3:.4g} mV past "
                                  f"its trip point, not {overdrive * 1e3:g} mV within {TOLERANCE:.0%}")

    # input steps
    steps = crossings(vid - (low + high) / 2)
    if [step.sense for step in steps] != [1, -1]:
        raise ComparatorError(f"{source}: v(vid) should step up once and back down once, "
                              f"but it crosses its mid-level {len(steps)} times")
    up, down = (step.of(time) for step in steps)

    # Both outputs hold until the step up, then each switches once after each step.
    for column in ("v(outp)", "v(outn)"):
        if any(crossing.of(time) < up for crossing in crossings(wave[column] - wave["v(vdd)"] / 2)):
            raise ComparatorError(f"{source}: {column} switches before the step up")
    delays = []
    for start, stop, sense, where in ((up, down, +1, "after the step up"), (down, math.inf, -1, "after the step down")):
        positive = edge(wave, "v(outp)", sense, start, stop, where, source)
        negative = edge(wave, "v(outn)", -sense, start, stop, where, source)
        delays.append(max(positive.of(time), negative.of(time)) - start)
    return max(delays)


def ramp_delay(wave, trip: float, sense: int, slope: float, source) -> float:
    """Delay in s from v(vid) passing trip to the later output edge, on a ramp up (+1) or down (-1)."""
    time, vid = wave["time"], wave["v(vid)"]
    direction = "up" if sense > 0 else "down"

    # pass through the trip point
    passes = crossings(vid - trip)
    if not passes:
        problem = "it never does"
    elif len(passes) > 1:
        problem = f"it crosses it {len(passes)} times"
    elif passes[0].sense != sense:
        problem = f"it passes {'down' if sense > 0 else 'up'} instead"
    else:
        problem = ""
    if problem:
        raise ComparatorError(f"{source}: v(vid) should pass {direction} through its trip point "
                              f"{trip * 1e3:.4g} mV once, but {problem}")
    crossing = passes[0]
    instant = crossing.of(time)

    # start and slope of the ramp
    first = crossing.index
    while first > 0 and (vid[first] - vid[first - 1]) * sense > 0:
        first -= 1
    lead = (trip - vid[first]) * sense
    if abs(lead - RAMP_LEAD) > TOLERANCE * RAMP_LEAD:
        raise ComparatorError(f"{source}: the ramp starts {lead * 1e3:.4g} mV before its trip point, "
                              f"not {RAMP_LEAD * 1e3:g} mV within {TOLERANCE:.0%}")
    ramped = (vid[crossing.index + 1] - vid[first]) / (time[crossing.index + 1] - time[first]) * sense
    if abs(ramped - slope) > SLOPE_TOLERANCE * slope:
        raise ComparatorError(f"{source}: v(vid) ramps at {ramped * 1e-3:.4g} mV/us, not at 2 IB/C1 = "
                              f"{slope * 1e-3:.4g} mV/us within {SLOPE_TOLERANCE:.0%}")

    # Both outputs hold until the pass, then each switches once.
    for column in ("v(outp)", "v(outn)"):
        if any(switch.of(time) < instant for switch in crossings(wave[column] - wave["v(vdd)"] / 2)):
            raise ComparatorError(f"{source}: {column} switches before v(vid) reaches its trip point")
    where = "after v(vid) passes its trip point"
    positive = edge(wave, "v(outp)", sense, instant, math.inf, where, source)
    negative = edge(wave, "v(outn)", -sense, instant, math.inf, where, source)
    return max(positive.of(time), negative.of(time)) - instant


def figures(folder) -> list:
    """(name, value) of every figure of one bench run folder, in the order printed."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ComparatorError(f"{folder} is not a folder")

    # hysteresis
    source = folder / "tri.txt"
    triangle = read_waveform(source)
    upper, lower = trip_points(triangle, source)
    hold, _ = triangle_times(triangle, source)
    found = [("h_mv", (upper - lower) / 2 * 1e3), ("vos_mv", (upper + lower) / 2 * 1e3)]

    # delays
    for overdrive in OVERDRIVES:
        source = folder / f"step{overdrive}.txt"
        wave = read_waveform(source)
        found.append((f"tau{overdrive}_us", step_delay(wave, upper, lower, overdrive * 1e-3, source) * 1e6))

    # loop ramps and the quarter period a + tau of eq. 7
    ib, c1 = read_loop(folder / "loop.txt")
    delays = []
    for name, trip, sense in (("ramp_rise.txt", upper, +1), ("ramp_fall.txt", lower, -1)):
        source = folder / name
        delays.append(ramp_delay(read_waveform(source), trip, sense, 2 * ib / c1, source))
    ramp_time = (upper - lower) / 2 * c1 / (2 * ib)
    found += [("tau_ramp_us", max(delays) * 1e6), ("quarter_period_us", (ramp_time + max(delays)) * 1e6)]

    # currents
    time = triangle["time"]
    found += [
        ("i_supply_na",   -time_mean(time, triangle["i(vdd)"], hold) * 1e9),
        ("i_well_inp_pa",  time_mean(time, triangle["i(vwp)"], hold) * 1e12),
        ("i_well_inn_pa",  time_mean(time, triangle["i(vwn)"], hold) * 1e12),
    ]
    return found


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None) -> int:
    arguments = sys.argv[1:] if argv is None else list(argv)
    try:
        if len(arguments) > 1:
            raise ComparatorError("usage: python3 -m nilwatt.analysis.comparator [FOLDER]")
        folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "")
        if not folder:
            raise ComparatorError("no folder was given and SIGNOFF_DIR is not set")
        found = figures(folder)
    except NilwattError as error:
        print(f"comparator: error: {error}", file=sys.stderr)
        return 1

    for name, value in found:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

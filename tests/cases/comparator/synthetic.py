# ============================================================================
# synthetic.py    writes the synthetic comparator bench run in clean/
# ============================================================================
# The tests import it and write the run into a folder of their own; run as
# python3 tests/cases/comparator/synthetic.py FOLDER to look at one. The
# waveforms follow the bench deck's triangle, loop ramps and steps, and the
# loop file its IB and C1. Each output edge is a pair of samples 1 ns
# either side of its instant, so linear interpolation finds the instant itself.

import sys
from pathlib import Path

import numpy as np

HEADER = ("time", "v(vid)", "v(outp)", "v(outn)", "v(vdd)", "i(vdd)", "i(vwp)", "i(vwn)")
VDD    = 0.45
SPAN   = 60e-3
SLOPE  = 2.5
SIDE   = 1e-9

# The triangle is held until HOLD, peaks at PEAK and ends at TRIANGLE_END
HOLD         = 1e-3
PEAK         = 49e-3
TRIANGLE_END = 97e-3

# Trip points of OUTP in V, and the OUTN edges just after them
UPPER, LOWER = 9e-3, -7e-3
OUTN_LAG     = (20e-6, 30e-6)

# IB and C1 of the loop file, and the loop ramps' preset past the other trip
# point and lead before their own
IB, C1 = 5e-9, 50e-12
PRESET = 10e-3
LEAD   = 20e-3

# Ramp delays in s of OUTP and OUTN after v(vid) passes its trip point
RAMP_DELAYS = {
    "rise": (40e-6, 52e-6),
    "fall": (61e-6, 45e-6),
}

# Step delays in s: OUTP and OUTN after the step up, then after the step down
DELAYS = {
    10:  (40e-6, 55e-6, 35e-6, 30e-6),
    30:  (30e-6, 25e-6, 48e-6, 45e-6),
    100: (20e-6, 22e-6, 18e-6, 16e-6),
    300: (12e-6, 10e-6, 14e-6, 15e-6),
}


def pulse(time, start, stop):
    return ((time > start) & (time < stop)).astype(float)


def grid(spacing, end, extra=(), edges=()):
    """Uniform samples, extra ones, and a sample pair around each edge."""
    times = np.concatenate([np.arange(0, end + spacing / 2, spacing), *extra])
    for instant in edges:
        times = times[np.abs(times - instant) > 2 * SIDE]
    times = np.concatenate([times, *([instant - SIDE, instant + SIDE] for instant in edges)])
    return np.unique(np.round(times, 12))


def write(folder, name, time, vid, outp, outn, supply, inp, inn):
    columns = np.column_stack([time, vid, outp, outn, np.full_like(time, VDD), supply, inp, inn])
    lines = ["# Written by tests/cases/comparator/synthetic.py.",
             " ".join(f"{vector:<15}" for vector in HEADER).rstrip()]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in columns]
    (folder / name).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Triangle
# ----------------------------------------------------------------------------

def triangle(folder):
    rise = HOLD + (UPPER + SPAN) / SLOPE
    fall = PEAK + (SPAN - LOWER) / SLOPE
    currents = (1e-3, 5e-3, 6e-3, 25e-3, 30e-3)
    time = grid(100e-6, TRIANGLE_END, extra=[np.arange(5e-3, 6e-3, 10e-6)],
                edges=(rise, fall, rise + OUTN_LAG[0], fall + OUTN_LAG[1], *currents))

    vid = np.interp(time, [0, HOLD, PEAK, TRIANGLE_END], [-SPAN, -SPAN, SPAN, -SPAN])
    outp = VDD * pulse(time, rise, fall)
    outn = VDD * (1 - pulse(time, rise + OUTN_LAG[0], fall + OUTN_LAG[1]))

    # Supply 50 nA in the first millisecond, 30 nA after it and 40 nA from 5 to
    # 6 ms, where the samples are ten times denser. INP draws 12 pA, and -8 pA
    # from 25 to 30 ms. INN draws -7 pA, and 100 pA in the first millisecond.
    supply = -30e-9 - 20e-9 * pulse(time, -1, 1e-3) - 10e-9 * pulse(time, 5e-3, 6e-3)
    inp = 12e-12 - 20e-12 * pulse(time, 25e-3, 30e-3)
    inn = -7e-12 + 107e-12 * pulse(time, -1, 1e-3)
    write(folder, "tri.txt", time, vid, outp, outn, supply, inp, inn)


# ----------------------------------------------------------------------------
# Loop ramps
# ----------------------------------------------------------------------------

def loop(folder, ib_na=IB * 1e9, c1_pf=C1 * 1e12):
    lines = ["# Written by tests/cases/comparator/synthetic.py.", f"ib_na = {ib_na:g}", f"c1_pf = {c1_pf:g}"]
    (Path(folder) / "loop.txt").write_text("\n".join(lines) + "\n")


def ramp(folder, name, delays=None, lead=LEAD, slope=2 * IB / C1):
    """ramp_rise.txt or ramp_fall.txt, with v(vid) passing its trip point at 200 us plus lead/slope."""
    sense = 1 if name == "rise" else -1
    trip, other = (UPPER, LOWER) if sense > 0 else (LOWER, UPPER)
    preset, start = other - sense * PRESET, trip - sense * lead
    begin, end = 200e-6, 700e-6
    passing = begin + lead / slope
    positive, negative = delays or RAMP_DELAYS[name]
    edges = (passing + positive, passing + negative)
    time = grid(5e-6, end, extra=[[1e-6, 1.1e-6]], edges=edges)

    vid = np.interp(time, [0, 1e-6, 1.1e-6, begin, end],
                    [preset, preset, start, start, start + sense * slope * (end - begin)])
    after = (pulse(time, edges[0], 1), pulse(time, edges[1], 1))
    outp = VDD * (after[0] if sense > 0 else 1 - after[0])
    outn = VDD * (1 - after[1] if sense > 0 else after[1])
    constant = np.ones_like(time)
    write(folder, f"ramp_{name}.txt", time, vid, outp, outn, -30e-9 * constant, 12e-12 * constant, -7e-12 * constant)


# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------

def step(folder, overdrive):
    low, high = LOWER - overdrive * 1e-3, UPPER + overdrive * 1e-3
    up, down = 200.05e-6, 600.05e-6
    positive_up, negative_up, positive_down, negative_down = DELAYS[overdrive]
    edges = (up + positive_up, up + negative_up, down + positive_down, down + negative_down)
    time = grid(5e-6, 1e-3, extra=[[200e-6, 200.1e-6, 600e-6, 600.1e-6]], edges=edges)

    vid = np.interp(time, [0, 200e-6, 200.1e-6, 600e-6, 600.1e-6, 1e-3], [low, low, high, high, low, low])
    outp = VDD * pulse(time, edges[0], edges[2])
    outn = VDD * (1 - pulse(time, edges[1], edges[3]))
    constant = np.ones_like(time)
    write(folder, f"step{overdrive}.txt", time, vid, outp, outn, -30e-9 * constant, 12e-12 * constant, -7e-12 * constant)


def write_run(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    triangle(folder)
    loop(folder)
    for name in RAMP_DELAYS:
        ramp(folder, name)
    for overdrive in DELAYS:
        step(folder, overdrive)
    return folder


if __name__ == "__main__":
    write_run(sys.argv[1])

# ============================================================================
# comparator_sweep.py    sweep that chose the comparator's first sizes
# ============================================================================
# Run from the project root: PYTHONPATH=src python3 design/comparator_sweep.py
# with signoff on PATH. The table is written only once every run has given
# its figures, and the first run that fails stops the sweep.

import concurrent.futures
import copy
import csv
import io
import math
import re
import shutil
import subprocess
import sys
import threading
from pathlib import Path

from nilwatt import NilwattError
from nilwatt.design import load_design, load_toml
from nilwatt.netlist.render import render_all, write_atomic
from nilwatt.spice import parse_figures

ROOT    = Path(__file__).resolve().parent.parent
DESIGN  = "design/adsm.toml"
CONFIG  = "signoff/adsm.toml"
BENCH   = "comparator"
TABLE   = ROOT / "design" / "comparator_sweep.csv"
WORKERS = 4

# ----------------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------------
# Each candidate changes sizes of the design point: the bulk-driven devices'
# fingers, the negative-resistance load (fingers and length of M22 and M23,
# whose ratio sets H) and the output stage. Longer input fingers slow the gate
# servos, more input current lets ss_cold_low push the load out of its
# headroom, and a weak output stage is slow to charge OA and OB.

CANDIDATES = {
    "first_drawn":   {"m15.nf": 5, "m16.nf": 5, "m22.l": 1.0, "m22.nf": 4, "m23.l": 1.0, "m23.nf": 5,
                      "m18.l": 1.0, "m18.nf": 2, "mu.nf": 1, "inv_p.w": 0.42},
    "fast_output":   {"m15.nf": 5, "m16.nf": 5, "m22.l": 0.5, "m22.nf": 4, "m23.l": 0.5, "m23.nf": 5},
    "wide_input":    {"m22.l": 0.5, "m22.nf": 4, "m23.l": 0.5, "m23.nf": 5},
    "design_point":  {},
    "ratio_133":     {"m15.nf": 7, "m16.nf": 7, "m22.nf": 6, "m23.nf": 8},
    "ratio_120":     {"m22.nf": 10, "m23.nf": 12},
    "short_input":   {"m15.l": 4.0, "m16.l": 4.0, "mu.l": 4.0},
}

# The wiring budget that the layout is drawn to, lumped on the nodes that it
# loads most (fF). Each candidate runs with it, since the first drawn layout
# put about 67 fF on DA and DB and made the cell three times slower than its
# schematic at ss_cold_low.
WIRING = {"DA": 30, "DB": 30, "GA": 60, "GB": 60, "NA": 30, "NB": 30, "OA": 6, "OB": 6, "OUTP": 6, "OUTN": 6}

# A candidate must hold these rows of the configuration at every corner.
ROWS       = ("comparator_hysteresis", "comparator_delay")
HYSTERESIS = "h_mv"
DELAY      = "tau10_us"
FIGURES    = ("h_mv", "vos_mv", "tau10_us", "tau30_us", "tau100_us", "tau300_us", "i_supply_na")


class SweepError(NilwattError):
    pass


# ----------------------------------------------------------------------------
# Design points
# ----------------------------------------------------------------------------

def sizes_text(design):
    """The comparator's sizes on one line, as the table records its design point."""
    sizes = design["comparator"]["sizes"]
    return " ".join(f"{name}=" + "/".join(f"{key}:{value}" for key, value in sorted(size.items()))
                    for name, size in sorted(sizes.items()))


def candidate_design(base, changes):
    design = copy.deepcopy(base)
    sizes = design["comparator"]["sizes"]
    for key, value in changes.items():
        device, field = key.split(".")
        if field not in sizes.get(device, {}):
            raise SweepError(f"the design point has no size {key}")
        sizes[device][field] = value
    return design


def toml_value(value):
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + " }"
    return repr(value) if isinstance(value, float) else str(value)


def write_design(design, path):
    lines = []
    for table, values in (("point", design["point"]), ("comparator", design["comparator"])):
        lines.append(f"[{table}]")
        lines += [f"{key} = {toml_value(value)}" for key, value in values.items() if not isinstance(value, dict)]
        for key, value in values.items():
            if isinstance(value, dict):
                lines.append(f"[{table}.{key}]")
                lines += [f"{name} = {toml_value(item)}" for name, item in value.items()]
    path.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def corner_names(config):
    names = [entry.get("name") for entry in config.get("corner", [])]
    if not names or not all(isinstance(name, str) and name for name in names):
        raise SweepError(f"{CONFIG} names no corners, or a corner without a name")
    return names


def limits_of(config, rows=ROWS):
    """{figure: (least, greatest)} of the named rows, None where a row sets no bound."""
    found = {}
    for name in rows:
        entries = [entry for entry in config.get("spec", []) if entry.get("name") == name]
        if len(entries) != 1:
            raise SweepError(f"{CONFIG} has {len(entries)} rows named {name}, not one")
        entry = entries[0]
        bench, _, figure = str(entry.get("figure", "")).partition(".")
        if bench != BENCH or not figure:
            raise SweepError(f"row {name} judges {entry.get('figure')!r}, not a figure of bench {BENCH}")
        bounds = (entry.get("min"), entry.get("max"))
        if bounds == (None, None) or not all(bound is None or isinstance(bound, (int, float)) for bound in bounds):
            raise SweepError(f"row {name} sets no numeric min or max")
        found[figure] = bounds
    return found


def may_fail_of(config):
    """The measures that the bench lists as allowed to find nothing."""
    entries = [entry for entry in config.get("bench", []) if entry.get("name") == BENCH]
    if len(entries) != 1:
        raise SweepError(f"{CONFIG} has {len(entries)} benches named {BENCH}, not one")
    return tuple(str(name).lower() for name in entries[0].get("may_fail", []))


# ----------------------------------------------------------------------------
# Figures and picks
# ----------------------------------------------------------------------------

def figures_of(printed, corner, may_fail=()):
    """{name: value} of the bench's line that signoff sim printed for one corner.

    signoff prints the figures of a run as 'name=value' words after the bench
    and corner, and prints its reason there instead when the run failed. A
    measure that found nothing reads 'name=none', and passes only if the bench
    lists it in may_fail.
    """
    label = f"{BENCH} {corner}: "
    lines = [line[len(label):] for line in printed.split("\n") if line.startswith(label)]
    if len(lines) != 1:
        last = printed.strip().split("\n")[-1] if printed.strip() else "nothing"
        raise SweepError(f"signoff printed {len(lines)} lines of figures, not one; its last line was: {last[:160]}")

    words = lines[0].strip().split(", ")
    if not all(re.fullmatch(r"[A-Za-z_]\w*=\S+", word) for word in words):
        raise SweepError(lines[0].strip())
    text = "\n".join(re.sub(r"=none$", " = failed", word).replace("=", " = ", 1) for word in words)
    try:
        return dict(parse_figures(text, f"the figures at {corner}", may_fail))
    except NilwattError as error:
        raise SweepError(str(error)) from None


def value_of(figures, name):
    value = figures.get(name)
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SweepError(f"the figure {name} is missing or not a finite number")
    return value


def within(figures, limits):
    for name, (least, greatest) in limits.items():
        value = value_of(figures, name)
        if (least is not None and value < least) or (greatest is not None and value > greatest):
            return False
    return True


def least(results, name):
    """(corner, value) where the figure is least; the first such corner on a tie."""
    return min(((corner, value_of(figures, name)) for corner, figures in results.items()), key=lambda pair: pair[1])


def greatest(results, name):
    """(corner, value) where the figure is greatest; the first such corner on a tie."""
    return max(((corner, value_of(figures, name)) for corner, figures in results.items()), key=lambda pair: pair[1])


def passing(sweep, limits):
    """The candidates that hold every limit at every corner, in the sweep's order."""
    return [name for name, results in sweep.items()
            if results and all(within(figures, limits) for figures in results.values())]


def pick(sweep, limits):
    """The candidate whose least H is greatest among those that pass, then the one with the shorter worst delay."""
    chosen = passing(sweep, limits)
    if not chosen:
        return None
    return max(chosen, key=lambda name: (least(sweep[name], HYSTERESIS)[1], -greatest(sweep[name], DELAY)[1]))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def prepare(root, name, design):
    """A scratch tree that renders this candidate and links the rest of the project.

    The design's own folders, such as the cell tables, are linked beside the
    candidate's design point, since the templates read them from there.
    """
    place = root / "build" / "sweep" / name
    (place / "design").mkdir(parents=True, exist_ok=True)
    links = ["templates", "signoff", "src"]
    links += [f"design/{folder.name}" for folder in sorted((root / "design").iterdir())
              if folder.is_dir() and folder.name != "__pycache__"]
    for link in links:
        target = place / link
        if not target.is_symlink():
            if target.exists():
                raise SweepError(f"{target} is not a link to the project's {link}")
            target.symlink_to(root / link)
    write_design(design, place / DESIGN)
    texts = render_all(place, DESIGN)

    cell = place / "cells" / "adsm_comparator.spice"
    if texts[cell].count(".ends adsm_comparator") != 1:
        raise SweepError(f"{cell.name} does not end the subcircuit adsm_comparator once, so the wiring has no place")
    wiring = "\n".join(f"CWIRE{node} {node} VSS {value}f" for node, value in WIRING.items())
    texts[cell] = texts[cell].replace(".ends adsm_comparator", f"{wiring}\n.ends adsm_comparator")
    write_atomic(texts)
    return place


def simulate(place, corner):
    """What signoff sim printed for the bench at one corner, on the scratch tree's schematic."""
    command = shutil.which("signoff")
    if command is None:
        raise SweepError("signoff is not on PATH")

    # Leave out the mismatch samples of the stretch row, which the sweep does not judge.
    output = place / "runs" / f"{corner}.txt"
    output.parent.mkdir(exist_ok=True)
    argv = [command, "sim", CONFIG, BENCH, "--corner", corner, "--schematic", "--samples", "0",
            "-j", "1", "--out", f"runs/{corner}"]
    done = subprocess.run(argv, cwd=place, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    output.write_text(done.stdout)

    # Exit code 1 also means that a row missed, which a sweep expects.
    if done.returncode not in (0, 1):
        raise SweepError(f"signoff sim exited with {done.returncode}; see runs/{corner}.txt")
    return done.stdout


def run_all(places, corners, runner, may_fail):
    """{candidate: {corner: figures}}, or the first failure once no run is left going."""
    stop = threading.Event()

    def one(name, corner):
        if stop.is_set():
            return None
        try:
            return figures_of(runner(places[name], corner), corner, may_fail)
        except (NilwattError, OSError) as error:
            stop.set()
            raise SweepError(f"{name} at {corner} in {places[name]}: {error}") from None

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures = {(name, corner): pool.submit(one, name, corner) for name in places for corner in corners}
        for future in concurrent.futures.as_completed(futures.values()):
            if future.exception() is not None:
                for other in futures.values():
                    other.cancel()
                break
    failed = [future.exception() for future in futures.values() if not future.cancelled() and future.exception()]
    if failed:
        raise failed[0]
    return {name: {corner: futures[name, corner].result() for corner in corners} for name in places}


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def table_text(base, sweep, corners, limits):
    stream = io.StringIO()
    stream.write("# Generated by design/comparator_sweep.py (PYTHONPATH=src python3 design/comparator_sweep.py); "
                 "schematic netlists with drawn junctions and the lumped wiring budget, nine corners.\n")
    stream.write(f"# design point: {sizes_text(base)}\n")
    writer = csv.writer(stream)
    writer.writerow(["candidate", "changes", "corner", *FIGURES, "within"])
    for name, changes in CANDIDATES.items():
        shown_changes = " ".join(f"{key}={value}" for key, value in changes.items()) or "none"
        for corner in corners:
            figures = sweep[name][corner]
            shown = [f"{value_of(figures, item):.4g}" for item in FIGURES]
            writer.writerow([name, shown_changes, corner, *shown, within(figures, limits)])
    return stream.getvalue()


def verdict_lines(sweep, limits):
    lines = []
    held = passing(sweep, limits)
    for name, results in sweep.items():
        low, high = least(results, HYSTERESIS), greatest(results, HYSTERESIS)
        slowest = greatest(results, DELAY)
        lines.append(f"{name:14s} H {low[1]:5.1f} to {high[1]:5.1f} mV, worst tau10 {slowest[1]:6.1f} us "
                     f"at {slowest[0]}, {'within' if name in held else 'outside'}")
    return lines


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(root=ROOT, table=TABLE, runner=simulate):
    root = Path(root)
    try:
        base = load_design(root / DESIGN)
        config = load_toml(root / CONFIG, root)
        corners, limits, may_fail = corner_names(config), limits_of(config), may_fail_of(config)
        places = {name: prepare(root, name, candidate_design(base, changes)) for name, changes in CANDIDATES.items()}

        sweep = run_all(places, corners, runner, may_fail)
        text = table_text(base, sweep, corners, limits)
        lines = verdict_lines(sweep, limits)
        chosen = pick(sweep, limits)
        write_atomic({Path(table): text})
    except (NilwattError, OSError) as error:
        print(f"comparator_sweep.py: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    if chosen is None:
        print("no candidate holds every limit at every corner")
        return 1
    print(f"picked {chosen}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

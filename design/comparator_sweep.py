# ============================================================================
# comparator_sweep.py    sweep that chose the comparator's first sizes
# ============================================================================
# Run from the project root: PYTHONPATH=src python3 design/comparator_sweep.py
# It renders the comparator and its bench for each candidate, runs the bench at
# the nine corners of the specification, and writes comparator_sweep.csv.

import concurrent.futures
import copy
import csv
import sys
from pathlib import Path

from nilwatt import kit as kits
from nilwatt.design import corners, load_design, load_toml
from nilwatt.netlist.render import render_all, write_atomic
from nilwatt.spice import SpiceError, run_bench

ROOT    = Path(__file__).resolve().parent.parent
DESIGN  = "design/adsm.toml"
CONFIG  = "signoff/adsm.toml"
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

LIMITS  = {"h_mv": (5.0, 15.0), "tau10_us": (None, 100.0)}
FIGURES = ("h_mv", "vos_mv", "tau10_us", "tau30_us", "tau100_us", "tau300_us", "i_supply_na")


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
# Runs
# ----------------------------------------------------------------------------

def prepare(name, design):
    """A scratch tree beside the build that renders this candidate."""
    place = ROOT / "build" / "sweep" / name
    (place / "design").mkdir(parents=True, exist_ok=True)
    for link in ("templates", "signoff", "src"):
        target = place / link
        if not target.exists():
            target.symlink_to(ROOT / link)
    write_design(design, place / DESIGN)
    texts = render_all(place, DESIGN)
    cell = place / "cells" / "adsm_comparator.spice"
    wiring = "\n".join(f"CWIRE{node} {node} VSS {value}f" for node, value in WIRING.items())
    texts[cell] = texts[cell].replace(".ends adsm_comparator", f"{wiring}\n.ends adsm_comparator")
    write_atomic(texts)
    return place


def simulate(place, corner):
    """The bench's figures, or None where the run found no trip point or delay."""
    kit = kits.load("sky130A")
    try:
        return dict(run_bench(place, CONFIG, "comparator", corner, kit))
    except SpiceError:
        return None


def within(figures):
    if figures is None:
        return False
    for name, (low, high) in LIMITS.items():
        value = figures[name]
        if (low is not None and value < low) or (high is not None and value > high):
            return False
    return True


def main():
    base = load_design(ROOT / DESIGN)
    names = list(corners(load_toml(ROOT / CONFIG, ROOT), CONFIG))
    places = {name: prepare(name, candidate_design(base, changes)) for name, changes in CANDIDATES.items()}

    with concurrent.futures.ProcessPoolExecutor(WORKERS) as pool:
        futures = {(name, corner): pool.submit(simulate, places[name], corner) for name in places for corner in names}
        results = {key: future.result() for key, future in futures.items()}

    # table
    with open(TABLE, "w", newline="") as stream:
        stream.write("# Generated by design/comparator_sweep.py (PYTHONPATH=src python3 design/comparator_sweep.py); "
                     "schematic netlists with drawn junctions and the lumped wiring budget, nine corners.\n")
        stream.write(f"# design point: {sizes_text(base)}\n")
        writer = csv.writer(stream)
        writer.writerow(["candidate", "changes", "corner", *FIGURES, "within"])
        for name, changes in CANDIDATES.items():
            shown_changes = " ".join(f"{key}={value}" for key, value in changes.items()) or "none"
            for corner in names:
                figures = results[name, corner]
                shown = [f"{figures[item]:.4g}" for item in FIGURES] if figures else ["failed"] * len(FIGURES)
                writer.writerow([name, shown_changes, corner, *shown, within(figures)])

    # verdict
    for name in CANDIDATES:
        rows = [results[name, corner] for corner in names]
        ran = [row for row in rows if row]
        failed = len(rows) - len(ran)
        worst = max(row["tau10_us"] for row in ran)
        spread = (min(row["h_mv"] for row in ran), max(row["h_mv"] for row in ran))
        verdict = "within" if all(map(within, rows)) else "outside"
        print(f"{name:14s} H {spread[0]:5.1f} to {spread[1]:5.1f} mV, worst tau10 {worst:6.1f} us, "
              f"{failed} corners without a figure, {verdict}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

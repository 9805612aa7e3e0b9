# ============================================================================
# characterise.py    device tables from the kit models, and their check
# ============================================================================

import math
import re
import shutil
from pathlib import Path

import numpy as np

from nilwatt.devices import (DEVICES, DRAIN_VOLTAGES, GATE_START, GATE_STEP, PROCESSES, SATURATED_VDS, TABLE_STRIDE,
                             TEMPERATURES, DeviceError, device as catalogue_entry)
from nilwatt.devices.extract import (GM_ID_TOLERANCE, GMB_N_TOLERANCE, GMB_STEP_TOLERANCE, PELGROM_TOLERANCE,
                                     body_opinion, body_step_opinion, gm_id_opinion, pair_spread, pelgrom_fit,
                                     pelgrom_opinion, slope_factor, worst)
from nilwatt.devices.plots import draw
from nilwatt.devices.sweeps import (MISMATCH_CURRENT, Point, gate_sweeps, mismatch_deck, pair_sweep, table_deck,
                                    well_sweep, well_values)
from nilwatt.devices.tables import FOLDER, KEYS, file_name, read_table, row_key, write_table
from nilwatt.files import read_text
from nilwatt.spice import NUMBER, Job, Pool

RUN_FOLDER   = Path("build/characterise")
CHECK_FOLDER = Path("build/characterise-check")
RUN_MINUTES  = 10.0

# The check regenerates the typical corner at room temperature for the
# shortest and longest length of each device, and compares within 1 %.
CHECK_PROCESS   = "tt"
CHECK_TEMP      = 27.0
CHECK_TOLERANCE = 0.01


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

def plan(names=None, processes=PROCESSES, temps=TEMPERATURES, short=False) -> list:
    """Run points in a fixed order; each seed is the point's place in the whole plan."""
    names = list(names or DEVICES)
    found = []
    seed = 0
    for name in DEVICES:
        entry = catalogue_entry(name)
        for process in PROCESSES:
            for temp in TEMPERATURES:
                seed += 1
                if name in names and process in processes and temp in temps:
                    lengths = (entry.lengths[0], entry.lengths[-1]) if short else entry.lengths
                    found.append(Point(entry, process, float(temp), lengths, seed))
    unknown = set(names) - set(DEVICES)
    if unknown:
        raise DeviceError(f"no characterised device {', '.join(sorted(unknown))}; there are {', '.join(DEVICES)}")
    if not found:
        raise DeviceError("the characterisation plan holds no point")
    return found


def kit_mismatch(kit, key: str) -> float:
    """A mismatch parameter of the kit's global model file, in V um."""
    path = kit.root / "libs.tech" / "combined" / "continuous" / "models_global.spice"
    text = read_text(path, DeviceError)
    found = re.search(rf"^\+?\s*{re.escape(key)}\s*=\s*({NUMBER})", text, re.M)
    if not found:
        raise DeviceError(f"{path} does not set {key}")
    return float(found[1])


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_plan(points, kit, folder: Path, pool) -> tuple:
    """(rows of each table, ngspice runs, CPU seconds) of a plan."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    jobs = []
    for point in points:
        place = folder / point.folder_name
        jobs.append(Job(table_deck(point, kit.model_lines(point.process)), place / "table", RUN_MINUTES))
        jobs.append(Job(mismatch_deck(point, kit.model_lines(f"{point.process}_mm")), place / "mismatch",
                        RUN_MINUTES))
    results = pool.run(jobs)

    rows = {kind: [] for kind in KEYS}
    for point in points:
        place = folder / point.folder_name
        for kind, found in extract_point(point, place / "table", place / "mismatch", kit).items():
            rows[kind].extend(found)
    return rows, len(results), sum(result.cpu_seconds for result in results)


def extract_point(point, table_folder, mismatch_folder, kit) -> dict:
    """Table rows of one run point, keyed by table kind."""
    device = point.device
    common = {"process": point.process, "temp_c": point.temp}
    sweeps = gate_sweeps(table_folder, point)
    found = {kind: [] for kind in KEYS}

    # gm/ID table on every fifth gate point
    first = round((device.table_from - GATE_START) / GATE_STEP)
    for vds in DRAIN_VOLTAGES:
        sweep = sweeps[vds]
        for column, length in enumerate(point.lengths):
            for row in range(first, len(sweep["vgs"]), TABLE_STRIDE):
                current, gm = sweep["id"][row, column], sweep["gm"][row, column]
                found["gm_id"].append({**common, "device": device.name, "l_um": length,
                                       "vgs_v": round(sweep["vgs"][row], 6), "vds_v": vds,
                                       "id_w_a_um": current / device.width, "gm_id_per_v": gm / current,
                                       "gm_gds": gm / sweep["gds"][row, column],
                                       "gmb_id_per_v": sweep["gmbs"][row, column] / current})

    # body table and its finite-step opinion at zero well bias
    steps = {}
    if device.well_table:
        body = well_sweep(table_folder, point)
        wells = well_values()
        for column, length in enumerate(point.lengths):
            for place, well in enumerate(wells):
                for row, gate in enumerate(body["vgs"][place]):
                    current = body["id"][place, row, column]
                    found["body"].append({**common, "device": device.name, "l_um": length,
                                          "vgs_v": round(gate, 6), "vsb_v": round(well, 6),
                                          "id_w_a_um": current / device.width,
                                          "gm_id_per_v": body["gm"][place, row, column] / current,
                                          "gmb_gm": body["gmbs"][place, row, column] / body["gm"][place, row, column],
                                          "gmb_id_per_v": body["gmbs"][place, row, column] / current})
            zero = int(np.argmin(np.abs(wells)))
            steps[length] = worst(
                body_step_opinion(-wells[::-1], body["id"][::-1, gate, column],
                                  body["gmbs"][zero, gate, column] / body["id"][zero, gate, column])
                for gate in range(len(body["vgs"][0])))

    # slope factor and its opinions in saturation
    sweep = sweeps[SATURATED_VDS]
    for column, length in enumerate(point.lengths):
        current = sweep["id"][:, column]
        slope = slope_factor(sweep["vgs"], current, point.temp, device.width / length)
        row = slope.index
        gm_id = gm_id_opinion(sweep["gm"][row, column], current[row], slope.n, point.temp)
        body_n = body_opinion(sweep["gmbs"][row, column], sweep["gm"][row, column], slope.n)
        found["slope_factor"].append({**common, "device": device.name, "l_um": length, "n": slope.n,
                                      "vgs_v": slope.vgs, "id_w_a_um": current[row] / device.width,
                                      "at_end": "yes" if slope.at_end else "no", "gm_id_ratio": gm_id.ratio,
                                      "gmb_n_ratio": body_n.ratio,
                                      "gmb_step_ratio": steps[length].ratio if length in steps else math.nan})

    # mismatch pairs and the Pelgrom fit
    gates, currents = pair_sweep(mismatch_folder, point)
    spreads = [pair_spread(gates, currents[size], width, length, MISMATCH_CURRENT)
               for size, (width, length) in enumerate(device.mismatch_sizes)]
    for spread in spreads:
        found["pelgrom"].append({**common, "device": device.name, "w_um": spread.width, "l_um": spread.length,
                                 "pairs": spread.pairs, "sigma_vth_mv": spread.vth_mv,
                                 "sigma_id_pct": spread.current_pct})
    fitted = pelgrom_fit(spreads)
    opinion = pelgrom_opinion(fitted, kit_mismatch(kit, device.mismatch_key), device.mismatch_scale)
    found["pelgrom_fit"].append({**common, "device": device.name, "av_mv_um": fitted,
                                 "ai_pct_um": pelgrom_fit(spreads, "current_pct"),
                                 "kit_av_mv_um": opinion.expected, "ratio": opinion.ratio})
    return found


# ----------------------------------------------------------------------------
# Writing and checking
# ----------------------------------------------------------------------------

def write_tables(rows: dict, folder: Path = FOLDER) -> list:
    """One gm/ID and body file a device, one file for each summary table."""
    written = []
    for kind in ("gm_id", "body"):
        for name in DEVICES:
            mine = [row for row in rows[kind] if row["device"] == name]
            if mine:
                written.append(write_table(Path(folder) / file_name(kind, name), kind, mine))
    for kind in ("slope_factor", "pelgrom", "pelgrom_fit"):
        written.append(write_table(Path(folder) / file_name(kind), kind, rows[kind]))
    return written


def compare(kind: str, committed: list, regenerated: list, tolerance: float = CHECK_TOLERANCE) -> tuple:
    """(largest difference relative to the committed figure, its place) over the regenerated rows."""
    if not regenerated:
        raise DeviceError(f"the regenerated {kind} table holds no rows")
    known = {row_key(kind, row): row for row in committed}
    largest, place = 0.0, ""
    for row in regenerated:
        key = row_key(kind, row)
        if key not in known:
            raise DeviceError(f"the committed {kind} table has no row {_shown(key)}")
        for name, value in row.items():
            if name in KEYS[kind] or name == "device":
                continue
            other = known[key][name]
            if isinstance(value, str) or isinstance(other, str):
                difference = 0.0 if value == other else math.inf
            elif math.isnan(value) and math.isnan(other):
                difference = 0.0
            elif value == other:
                difference = 0.0
            else:
                difference = abs(value - other) / abs(other) if other else math.inf
                if math.isnan(difference):
                    difference = math.inf
            if difference > largest or not place:
                largest, place = difference, f"{name} at {_shown(key)}"
    return largest, place


def _shown(key):
    return " ".join(f"{part:g}" if isinstance(part, float) else str(part) for part in key)


def characterise(kit, out: Path = FOLDER, workers=None) -> int:
    points = plan()
    with Pool(workers=workers) as pool:
        rows, runs, seconds = run_plan(points, kit, RUN_FOLDER, pool)
    for path in write_tables(rows, out):
        print(f"wrote {path.as_posix()}")
    for path in draw(out):
        print(f"wrote {path.as_posix()}")
    for line in opinion_lines(rows):
        print(line)
    print(f"characterisation: {runs} ngspice runs, {seconds / 60:.2f} core-minutes")
    return 0


def check(kit, committed: Path = FOLDER, workers=None) -> int:
    """Regenerate the short subset and compare it with the committed tables; 1 when they differ."""
    points = plan(processes=(CHECK_PROCESS,), temps=(CHECK_TEMP,), short=True)

    # read every committed table before any run
    files = [(kind, point.device.name) for kind in ("gm_id", "body") for point in points
             if kind == "gm_id" or point.device.well_table]
    files += [(kind, None) for kind in ("slope_factor", "pelgrom", "pelgrom_fit")]
    tables = {}
    for kind, name in files:
        path = Path(committed) / (file_name(kind, name) if name else file_name(kind))
        tables[(kind, name)] = (path, read_table(path, kind))

    with Pool(workers=workers) as pool:
        rows, runs, seconds = run_plan(points, kit, CHECK_FOLDER, pool)

    failed = 0
    for (kind, name), (path, known) in tables.items():
        regenerated = [row for row in rows[kind] if name is None or row["device"] == name]
        largest, place = compare(kind, known, regenerated)
        verdict = "holds" if largest <= CHECK_TOLERANCE else "DIFFERS"
        failed += verdict != "holds"
        print(f"{path.as_posix():42s} {len(regenerated):6d} rows  largest difference "
              f"{100 * largest:.3g} % ({place})  {verdict}")
    print(f"check: {runs} ngspice runs, {seconds / 60:.2f} core-minutes")
    return 1 if failed else 0


def opinion_lines(rows: dict) -> list:
    """A line for each second opinion: how many points hold and the worst."""
    lines = []
    for column, kind, name, limit in (
            ("gm_id_ratio",    "slope_factor", "gm/ID against 1/(n UT)",            GM_ID_TOLERANCE),
            ("gmb_n_ratio",    "slope_factor", "gmb/gm against n - 1",              GMB_N_TOLERANCE),
            ("gmb_step_ratio", "slope_factor", "gmb/ID against the step in ln(ID)", GMB_STEP_TOLERANCE),
            ("ratio",          "pelgrom_fit",  "pair AV against the kit",           PELGROM_TOLERANCE)):
        judged = [row for row in rows[kind] if not math.isnan(row[column])]
        if not judged:
            raise DeviceError(f"no point of the {kind} table has a {column}")
        held = [row for row in judged if abs(row[column] - 1.0) <= limit]
        far = max(judged, key=lambda row: abs(row[column] - 1.0))
        length = f", L {far['l_um']:g} um" if "l_um" in far else ""
        lines.append(f"{name}: {len(held)} of {len(judged)} points within {100 * limit:g} %, worst ratio "
                     f"{far[column]:.3f} ({far['device']} at {far['process']}, {far['temp_c']:g} C{length})")
    return lines

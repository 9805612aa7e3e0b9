# ============================================================================
# crossings.py    crossing-corner table of a bench from signoff's run
# ============================================================================
# Run from the project root after signoff run signoff/adsm_crossings.toml
# --only spec: PYTHONPATH=src python3 design/crossings.py BENCH
# It judges nothing itself. It reads the figures and limits that signoff
# printed into build/signoff/adsm_crossings and writes doc/crossings_BENCH.rst.

import csv
import json
import math
import re
import sys
from pathlib import Path

from nilwatt import NilwattError
from nilwatt.design import load_toml
from nilwatt.netlist.render import write_atomic
from nilwatt.study import paragraph

ROOT    = Path(__file__).resolve().parent.parent
CONFIG  = "signoff/adsm_crossings.toml"
RUN     = "build/signoff/adsm_crossings"
COMMAND = "signoff run signoff/adsm_crossings.toml --only spec"
HEADER  = ["row", "where", "value", "unit", "netlist"]
NUMBER  = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CrossingError(NilwattError):
    pass


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def entries(root, name=CONFIG, seen=None):
    """{table: [entries]} of the corners and rows of a configuration and the files that it includes.

    signoff reads a file that two includes name once, where load_toml would
    merge it twice, so the includes are walked here.
    """
    seen = set() if seen is None else seen
    path = (root / name).resolve()
    if path in seen:
        return {"corner": [], "spec": []}
    seen.add(path)
    table = load_toml(root / name, root, follow=False)
    included = table.get("include", [])
    found = {"corner": [], "spec": []}
    for other in [included] if isinstance(included, str) else included:
        for key, more in entries(root, other, seen).items():
            found[key] += more
    for key in found:
        found[key] += table.get(key, [])
    return found


def crossing_corners(root):
    """The corners that the crossing configuration adds, in its order."""
    own = load_toml(root / CONFIG, root, follow=False)
    found = []
    for entry in own.get("corner", []):
        if not all(key in entry for key in ("name", "process", "vdd", "temp")):
            raise CrossingError(f"{CONFIG}: a corner lacks its name, process, vdd or temp")
        found.append(entry)
    if not found:
        raise CrossingError(f"{CONFIG} adds no corner")
    return found


def bench_rows(config, bench):
    """{row: (figure, corners)} of the binding rows that judge the bench, sampled rows left out."""
    found = {}
    for entry in config.get("spec", []):
        source, _, figure = str(entry.get("figure", "")).partition(".")
        if source == bench and not entry.get("stretch") and not entry.get("samples"):
            found[entry["name"]] = (figure, entry.get("corners"))
    if not found:
        raise CrossingError(f"no binding row of {CONFIG} judges bench {bench}")
    return found


# ----------------------------------------------------------------------------
# The run
# ----------------------------------------------------------------------------

def read_report(folder):
    """(version, verdict, {item: (status, text)}) of the spec check in the run's report.json."""
    path = folder / "report.json"
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise CrossingError(f"{path} is missing; run {COMMAND} first") from None
    except (OSError, ValueError) as error:
        raise CrossingError(f"{path} cannot be read as JSON: {error}") from None

    try:
        version, verdict, items = report["version"], report["verdict"], report["checks"]["spec"]["items"]
        found = {item["name"]: (item["status"], item["text"]) for item in items}
    except (KeyError, TypeError):
        raise CrossingError(f"{path} has no version, verdict or spec items") from None
    if report.get("name") != "adsm_crossings":
        raise CrossingError(f"{path} is the report of {report.get('name')!r}, not of adsm_crossings")
    return str(version), str(verdict), found


def read_values(folder):
    """{row: {where: value}} and the netlists of the run's spec/values.csv."""
    path = folder / "spec" / "values.csv"
    try:
        lines = list(csv.reader(path.read_text().splitlines()))
    except FileNotFoundError:
        raise CrossingError(f"{path} is missing; run {COMMAND} first") from None
    except (OSError, csv.Error) as error:
        raise CrossingError(f"{path} cannot be read: {error}") from None
    if not lines or lines[0] != HEADER:
        raise CrossingError(f"{path} does not start with the columns {','.join(HEADER)}")

    values, netlists = {}, set()
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise CrossingError(f"{path}:{number}: {len(fields)} fields, not {len(HEADER)}")
        row, where, value, _, netlist = fields
        if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
            raise CrossingError(f"{path}:{number}: '{value[:20]}' is not a finite number")
        if where in values.setdefault(row, {}):
            raise CrossingError(f"{path}:{number}: row {row} has a second value at {where}")
        values[row][where] = float(value)
        netlists.add(netlist)
    return values, netlists


def limits_of(text):
    """(least, greatest) from signoff's words for a row, as in '10.9 mV (at least 5, at most 15) at tt'."""
    match = re.search(rf"\((?:at least ({NUMBER}))?(?:, )?(?:at most ({NUMBER}))?\)", text)
    if not match or (match[1] is None and match[2] is None):
        raise CrossingError(f"signoff's words '{text[:80]}' give no limit")
    return tuple(None if bound is None else float(bound) for bound in match.groups())


def outside(value, limits):
    least, greatest = limits
    return (least is not None and value < least) or (greatest is not None and value > greatest)


def judged(rows, items, values, corners):
    """{row: (limits, {corner: value})}, checked against signoff's own count of values outside."""
    found = {}
    for row in rows:
        if row not in items or row not in values:
            raise CrossingError(f"signoff's run has no item or no values for row {row}")
        status, text = items[row]
        limits = limits_of(text)
        count = re.search(r"(\d+) outside", text)
        missed = sum(outside(value, limits) for value in values[row].values())
        if missed != (int(count[1]) if count else 0) or (missed > 0) != (status == "fail"):
            raise CrossingError(f"row {row} has {missed} values outside {limits}, "
                                f"where signoff said {status}: '{text[:80]}'")
        found[row] = (limits, {corner: values[row][corner] for corner in corners if corner in values[row]})
    return found


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def limit_words(value, limits, unit):
    least, greatest = limits
    if least is not None and value < least:
        return f"below its floor of {least:g}\0{unit}"
    return f"above its ceiling of {greatest:g}\0{unit}"


def misses_at(corner, rows, results, units):
    """signoff's misses at one corner, in words, in the order of the rows."""
    found = []
    for row in rows:
        limits, values = results[row]
        if corner in values and outside(values[corner], limits):
            words = limit_words(values[corner], limits, units[row])
            found.append(f"``{row}`` reads {values[corner]:.4g}\0{units[row]}, {words}")
    return found


def count_words(number):
    words = ("no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine", "ten", "eleven", "twelve")
    return words[number] if number < len(words) else str(number)


def passives(entry):
    return "nominal" if entry.get("res", "typ") == "typ" else entry["res"]


def twin_of(corner, others, results):
    """The first corner of the specification where every figure equals this corner's, or None."""
    shared = [found for found in results.values() if corner in found]
    for other in others:
        if shared and all(found.get(other) == found[corner] for found in shared):
            return other
    return None


def netlist_words(netlists):
    words = {"layout": "the netlist that signoff extracted from the layout", "schematic": "the schematic"}
    return " and ".join(words.get(name, f"the {name} netlist") for name in sorted(netlists))


def document(bench, run, crossings, others, rows, results, units, narrow):
    version, verdict, unmeasured, netlists = run
    names = [entry["name"] for entry in crossings]
    figures = {row: found for row, (_, found) in results.items()}
    shown_rows = [row for row in rows if any(name in figures[row] for name in names)]
    title = f"Crossing corners of bench {bench}"
    lines = [".. " + "=" * 75, f".. crossings_{bench}.rst    bench {bench} at the crossing corners", ".. " + "=" * 75,
             f".. Generated by design/crossings.py (PYTHONPATH=src python3 design/crossings.py {bench})",
             f".. from the output of {COMMAND}.", "", title, "=" * len(title), ""]

    # corners
    lines += ["1. Corners", "-" * 10, ""]
    lines += paragraph(f"The crossing configuration adds the {count_words(len(names))} corners below to the "
                       f"{count_words(len(others))} of the specification.",
                       "The skewed processes keep the nominal passives that the kit gives them.",
                       "The slow process runs with low passives and the fast one with high passives, "
                       "the reverse of the specification's pairing.")
    lines += [".. list-table::", "   :header-rows: 1", "",
              "   * - Corner", "     - Process", "     - VDD (V)", "     - Temperature (C)", "     - Passives"]
    for entry in crossings:
        lines += [f"   * - {entry['name']}", f"     - {entry['process']}", f"     - {entry['vdd']:.2f}",
                  f"     - {entry['temp']:g}", f"     - {passives(entry)}"]
    lines.append("")

    # figures
    lines += ["2. Figures", "-" * 10, ""]
    lines += paragraph(f"The table below gives the figures that ``{COMMAND}`` printed with signoff {version} for the "
                       f"binding rows of bench {bench}, on {netlist_words(netlists)}.",
                       "The last column says whether every row held at the corner.")
    lines += [".. list-table::", "   :header-rows: 1", "", "   * - Corner",
              *(f"     - {rows[row][0]} ({units[row]})" for row in shown_rows), "     - Rows"]
    for corner in names:
        held = not misses_at(corner, rows, results, units)
        lines += [f"   * - {corner}", *(f"     - {figures[row][corner]:.4g}" for row in shown_rows),
                  f"     - {'held' if held else 'missed'}"]
    lines.append("")

    # misses
    missed = [corner for corner in names if misses_at(corner, rows, results, units)]
    elsewhere = [corner for corner in others if misses_at(corner, rows, results, units)]
    lines += ["3. Rows that miss", "-" * 17, ""]
    lines += paragraph(f"{count_words(len(missed)).capitalize()} of the {count_words(len(names))} crossing corners "
                       f"miss a row of bench {bench}.",
                       *(f"At {corner}, " + ", and ".join(misses_at(corner, rows, results, units)) + "."
                         for corner in missed))
    twins = {corner: twin_of(corner, others, figures) for corner in names}
    lines += paragraph(f"At the {count_words(len(others))} corners of the specification, judged in the same run, "
                       + (f"rows missed at {', '.join(elsewhere)}." if elsewhere else "every row held."),
                       *(f"The row ``{row}`` is written for {', '.join(corners)} alone, and the run judged it "
                         "there only." for row, corners in narrow.items()),
                       *(f"The figures at {corner} equal those at {twin}, so its passives change nothing in "
                         "this bench." for corner, twin in twins.items() if twin))
    verdict_words = f"The run's verdict was {verdict}."
    if unmeasured:
        verdict_words += (f" It also counts the rows {', '.join(unmeasured[:-1])} and {unmeasured[-1]}, which the run "
                          "could not measure." if len(unmeasured) > 1 else
                          f" It also counts the row {unmeasured[0]}, which the run could not measure.")
    lines += paragraph(verdict_words)
    return "\n".join(lines[:-1]) + "\n"


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv, root=ROOT):
    root = Path(root)
    try:
        if len(argv) != 1:
            raise CrossingError("usage: crossings.py BENCH")
        bench = argv[0]
        config = entries(root)
        crossings = crossing_corners(root)
        names = [entry["name"] for entry in crossings]
        others = [entry["name"] for entry in config.get("corner", []) if entry["name"] not in names]
        rows = bench_rows(config, bench)
        units = {entry["name"]: entry.get("unit", "") for entry in config["spec"] if entry["name"] in rows}
        narrow = {row: corners for row, (_, corners) in rows.items() if corners}

        version, verdict, items = read_report(root / RUN)
        values, netlists = read_values(root / RUN)
        results = judged(rows, items, values, names + others)
        for row, (_, found) in results.items():
            lacking = [name for name in names + others if name not in found and row not in narrow]
            if lacking:
                raise CrossingError(f"signoff's run has no value of row {row} at {', '.join(lacking)}")
        unmeasured = [name for name, (status, _) in items.items() if status == "fail" and name not in values]

        run = (version, verdict, unmeasured, netlists)
        text = document(bench, run, crossings, others, rows, results, units, narrow)
        path = root / "doc" / f"crossings_{bench}.rst"
        write_atomic({path: text})
    except (NilwattError, OSError) as error:
        print(f"crossings.py: {error}", file=sys.stderr)
        return 1

    missed = sum(bool(misses_at(name, rows, results, units)) for name in names)
    print(f"wrote {path.relative_to(root)}: {len(names) - missed} of {len(names)} crossings hold every row")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

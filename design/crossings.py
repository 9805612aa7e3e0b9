# ============================================================================
# crossings.py    crossing-corner table of a bench from signoff's run
# ============================================================================
# Run from the project root after signoff run signoff/adsm_crossings.toml
# --only spec: PYTHONPATH=src python3 design/crossings.py BENCH
# It judges nothing itself, and quotes signoff's verdicts beside its values.

import re
import sys
from pathlib import Path

from nilwatt import NilwattError
from nilwatt.design import load_toml
from nilwatt.files import write_atomic
from nilwatt.results import read_run
from nilwatt.study import paragraph

ROOT    = Path(__file__).resolve().parent.parent
CONFIG  = "signoff/adsm_crossings.toml"
RUN     = "build/signoff/adsm_crossings"
COMMAND = "signoff run signoff/adsm_crossings.toml --only spec"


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
    """{row: entry} of the binding rows that judge the bench."""
    found = {}
    for entry in config.get("spec", []):
        source, _, _ = str(entry.get("figure", "")).partition(".")
        if source == bench and not entry.get("stretch"):
            found[entry["name"]] = entry
    if not found:
        raise CrossingError(f"no binding row of {CONFIG} judges bench {bench}")
    return found


# ----------------------------------------------------------------------------
# The run
# ----------------------------------------------------------------------------

def open_run(root):
    """signoff's crossing run, with its version and verdict."""
    run = read_run(root / RUN)
    if run.kind != "run":
        raise CrossingError(f"{root / RUN} holds no report.json; run {COMMAND} first")
    if run.report.get("name") != "adsm_crossings":
        raise CrossingError(f"{root / RUN}/report.json is the report of {run.report.get('name')!r}, "
                            "not of adsm_crossings")
    for key in ("version", "verdict"):
        if not isinstance(run.report.get(key), str):
            raise CrossingError(f"{root / RUN}/report.json gives no {key}")
    return run


def row_items(check, rows):
    """{row: [items]} of signoff's spec check, the row's own item first and its schematic item after it."""
    found = {}
    for row in rows:
        own = [item for item in check.items if item.name == row]
        if not own:
            raise CrossingError(f"signoff's spec check holds no item for row {row}")
        if len(own) > 1:
            raise CrossingError(f"signoff's spec check holds {len(own)} items for row {row}")
        found[row] = own + [item for item in check.items if item.name.startswith(f"{row}/")]
    return found


def ran_at(entry, corners):
    """The corners that a row's own corner list keeps."""
    own = entry.get("corners")
    return [corner for corner in corners if not own or corner in own]


def conditions(run, row, corner):
    """The conditions of a row's values at a corner, '' for a run at the corner alone."""
    return sorted(where[len(corner):].strip() for name, where in run.values
                  if name == row and (where == corner or where.startswith(f"{corner} ")))


def quoted_item(item):
    return f"{item.status}: {' '.join(item.text.split())[:120]}"


def values_at(run, rows, items, corners):
    """{row: {condition: {corner: value}}} at the corners where each row runs, narrow and sampled rows left out."""
    found = {}
    for row, entry in rows.items():
        kept = ran_at(entry, corners)
        if not kept or entry.get("samples"):
            continue
        first = None
        for corner in kept:
            points = conditions(run, row, corner)
            if not points:
                raise CrossingError(f"signoff's run has no value of row {row} at {corner}, "
                                    f"and its item reads {quoted_item(items[row][0])}")
            if first is not None and points != first:
                raise CrossingError(f"signoff's run gives row {row} the conditions {', '.join(first)} at {kept[0]} "
                                    f"and {', '.join(points)} at {corner}")
            first = points
        found[row] = {point: {corner: run.value(row, f"{corner} {point}".strip()) for corner in kept}
                      for point in first}
    return found


def twin_of(run, corner, others, shown):
    """The first corner of the specification with this corner's devices, supply and temperature where every shown
    value equals this corner's, or None."""
    name = corner["name"]
    for other in others:
        if any(other.get(key) != corner[key] for key in ("process", "vdd", "temp")):
            continue
        pairs = [(run.value(row, f"{name} {point}".strip()), run.value(row, f"{other['name']} {point}".strip()))
                 for row, points in shown.items() for point, values in points.items() if name in values]
        if pairs and all(theirs is not None and mine == theirs for mine, theirs in pairs):
            return other["name"]
    return None


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def count_words(number):
    words = ("no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine", "ten", "eleven", "twelve")
    return words[number] if number < len(words) else str(number)


def plural(names, one, more):
    names = [f"``{name}``" for name in names]
    return f"{one} {names[0]}" if len(names) == 1 else f"{more} " + ", ".join(names[:-1]) + f" and {names[-1]}"


def passives(entry):
    return "nominal" if entry.get("res", "typ") == "typ" else entry["res"]


def quoted(text):
    """signoff's words as they are, in reStructuredText."""
    if "\n" in text.strip():
        raise CrossingError(f"signoff's words '{text[:60]}' span several lines, which a table cell cannot quote")
    if text and text == text.strip() and "`" not in text:
        return f"``{text}``"

    # Escape markup, as an inline literal cannot hold a backquote
    return re.sub(r"([\\`*_|\[\]])", r"\\\1", text.strip()) or "(no words)"


def status_words(item):
    return f"{item.status}, pending" if item.pending else item.status


def row_label(row, point, unit):
    return f"``{row}``" + (f" at {point}" if point else "") + (f" ({unit})" if unit else "")


def document(bench, run, crossings, others, rows, items, shown):
    names = [entry["name"] for entry in crossings]
    sampled = [row for row, entry in rows.items() if entry.get("samples")]
    narrow = {row: entry["corners"] for row, entry in rows.items() if row not in shown and row not in sampled}
    missed = [row for row in rows if items[row][0].status != "pass"]
    pending = [row for row in missed if items[row][0].pending]
    spec = run.check("spec")
    elsewhere = [item.name for item in spec.items
                 if item.status != "pass" and item.name.split("/")[0] not in rows]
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

    # values
    lines += ["2. Values", "-" * 9, ""]
    lines += paragraph(f"The table below gives the value of each binding row of bench {bench} at each crossing "
                       f"corner, as ``{COMMAND}`` wrote it with signoff {run.report['version']}.")
    lines += [".. list-table::", "   :header-rows: 1", "", "   * - Row", *(f"     - {name}" for name in names)]
    for row, points in shown.items():
        unit = rows[row].get("unit", "")
        for point, values in points.items():
            lines += [f"   * - {row_label(row, point, unit)}",
                      *(f"     - {values[name]:.4g}" if name in values else "     - not run" for name in names)]
    lines.append("")
    twins = {entry["name"]: twin_of(run, entry, others, shown) for entry in crossings}
    lines += paragraph(*(f"The row ``{row}`` is written for {', '.join(corners)} alone, so no crossing corner "
                         "runs it." for row, corners in narrow.items()),
                       *(f"The values at {name} equal those at {twin}, so its passives change nothing in this "
                         "bench." for name, twin in twins.items() if twin),
                       f"The table leaves out {plural(sampled, 'the sampled row', 'the sampled rows')}, which signoff "
                       "judges on mismatch samples." if sampled else "")

    # verdicts
    lines += ["3. Verdicts", "-" * 11, ""]
    lines += paragraph(f"The table below quotes the status and the words of signoff's spec check for each binding "
                       f"row of bench {bench}, as the run's report holds them.",
                       "Each item judges its row over all the corners at which the run measured it, those of the "
                       "specification and the crossings alike.")
    lines += [".. list-table::", "   :header-rows: 1", "", "   * - Item", "     - Status", "     - signoff's words"]
    for row in rows:
        for item in items[row]:
            lines += [f"   * - ``{item.name}``", f"     - {status_words(item)}", f"     - {quoted(item.text)}"]
    lines.append("")
    failed = count_words(len(missed)).capitalize() if missed else "None"
    verb = "stands" if len(pending) == 1 else "stand"
    standing = f", and {count_words(len(pending))} of these {verb} on the pending list" if pending else ""
    lines += paragraph(f"{failed} of the {count_words(len(rows))} binding rows of bench {bench} failed in signoff's "
                       f"spec check{standing}.",
                       f"The run's verdict was {run.report['verdict']}, and its spec check's status was {spec.status}.",
                       f"Outside bench {bench}, the spec check failed "
                       f"{plural(elsewhere, 'the item', 'the items')}." if elsewhere else "")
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
        others = [entry for entry in config.get("corner", []) if entry["name"] not in names]
        rows = bench_rows(config, bench)

        run = open_run(root)
        items = row_items(run.check("spec"), rows)
        shown = values_at(run, rows, items, names)
        text = document(bench, run, crossings, others, rows, items, shown)
        path = root / "doc" / f"crossings_{bench}.rst"
        write_atomic({path: text}, CrossingError)
    except (NilwattError, OSError) as error:
        print(f"crossings.py: {error}", file=sys.stderr)
        return 1

    missed = sum(items[row][0].status != "pass" for row in rows)
    print(f"wrote {path.relative_to(root)}: signoff failed {missed} of {len(rows)} rows of bench {bench}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

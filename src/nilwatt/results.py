# ============================================================================
# results.py    reader of signoff's run and sim folders
# ============================================================================

import csv
import io
import json
import math
import re
import statistics
from dataclasses import dataclass, field
from pathlib import Path

from nilwatt import NilwattError
from nilwatt.files import read_text

REPORT  = "report.json"
VALUES  = "spec/values.csv"
COLUMNS = ["row", "where", "value", "unit", "netlist"]

# A signoff sim folder holds these folders and no others. A folder that also
# holds the folder of a check that only signoff run makes is a run, and
# without its report.json it is a run cut short or damaged.
SIM_FOLDERS = {"cells", "netlists", "spec", "spice"}


class ResultsError(NilwattError):
    pass


@dataclass(frozen=True)
class Item:
    name:    str
    status:  str
    text:    str
    pending: str = ""


@dataclass(frozen=True)
class Check:
    name:    str
    status:  str
    seconds: float
    items:   tuple = ()
    notes:   tuple = ()

    def item(self, name: str):
        """The check's item of that name, or None where it has none."""
        found = [item for item in self.items if item.name == name]
        if len(found) > 1:
            raise ResultsError(f"check {self.name} holds {len(found)} items named {name}")
        return found[0] if found else None


@dataclass(frozen=True)
class Run:
    folder:  Path
    kind:    str
    values:  dict
    checks:  dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)
    inputs:  dict = field(default_factory=dict)
    report:  dict = field(default_factory=dict)

    def value(self, row: str, where: str):
        """signoff's value of a row at one corner or point, or None where the run has none."""
        return self.values.get((row, where))

    def rows(self) -> set:
        return {row for row, _ in self.values}

    def samples(self, row: str, corner: str) -> list:
        """Values of a row's fixed-seed samples at one corner, in the order of the file."""
        return [value for (name, where), value in self.values.items()
                if name == row and where.startswith(f"{corner} sample ")]

    def spread(self, row: str, corner: str) -> tuple:
        """(count, standard deviation) of a row's samples at one corner, the deviation None with fewer than 2."""
        samples = self.samples(row, corner)
        return len(samples), (statistics.stdev(samples) if len(samples) >= 2 else None)

    def sigma(self, row: str, corner: str):
        """(words, value) of signoff's sigma of a row's samples at one corner, or None where it drew none."""
        found = [(where, value) for (name, where), value in self.values.items()
                 if name == row and where.startswith(f"{corner}, sigma of ")]
        if len(found) > 1:
            raise ResultsError(f"{self.folder / VALUES} has {len(found)} sigmas of {row} at {corner}")
        return (found[0][0].split(", ", 1)[1], found[0][1]) if found else None

    def printed(self, bench: str, point: str, name: str):
        """A figure that a bench's post script printed as 'name = value' at one point, or None where it did not run there.

        No row judges such a figure alone, so it is read from the post
        script's log of that run.
        """
        folder = self.folder / "spec" / bench / point
        if not folder.is_dir():
            return None
        log = folder / "post.log"
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", read_text(log, ResultsError), flags=re.M)
        if len(found) != 1:
            raise ResultsError(f"{log} prints {name} {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise ResultsError(f"{log} prints {name} = {found[0]}, which is not a number") from None
        if not math.isfinite(value):
            raise ResultsError(f"{log} prints {name} = {found[0]}, which is not a finite number")
        return value

    def figure(self, name: str):
        """A figure that the report records, such as CELL.area_um2, or None."""
        if self.kind != "run":
            raise ResultsError(f"{self.folder} is a signoff sim folder, which records no figure {name}")
        return self.figures.get(name)

    def check(self, name: str) -> Check:
        if self.kind != "run":
            raise ResultsError(f"{self.folder} is a signoff sim folder, which holds no {name} check")
        if name not in self.checks:
            raise ResultsError(f"{self.folder / REPORT} holds no {name} check")
        return self.checks[name]


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def _finite(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _item(path: Path, check: str, entry) -> Item:
    if not isinstance(entry, dict) or not all(isinstance(entry.get(key), str) for key in ("name", "status", "text")):
        raise ResultsError(f"{path}: an item of check {check} lacks its name, status or text")
    pending = entry.get("pending", "")
    return Item(entry["name"], entry["status"], entry["text"], pending if isinstance(pending, str) else "")


def read_report(folder) -> tuple:
    """(report, {name: Check}, {figure: value}, {input: sha256}) of a run's report.json."""
    path = Path(folder) / REPORT
    text = read_text(path, ResultsError, hint="run signoff run first", strict=True)
    try:
        report = json.loads(text)
    except ValueError as error:
        raise ResultsError(f"{path} is not JSON ({error})") from None
    if not isinstance(report, dict):
        raise ResultsError(f"{path} is not a signoff report")
    checks = report.get("checks")
    if not isinstance(checks, dict) or not checks:
        raise ResultsError(f"{path} holds no checks")

    found = {}
    for name, entry in checks.items():
        if not isinstance(entry, dict) or not isinstance(entry.get("status"), str):
            raise ResultsError(f"{path}: check {name} has no status")
        seconds = entry.get("seconds")
        if not _finite(seconds) or seconds < 0:
            raise ResultsError(f"{path}: check {name} has no seconds")
        items = entry.get("items", [])
        if not isinstance(items, list):
            raise ResultsError(f"{path}: check {name} has items that are not a list")
        notes = entry.get("notes", [])
        found[name] = Check(name, entry["status"], float(seconds), tuple(_item(path, name, one) for one in items),
                            tuple(str(note) for note in notes) if isinstance(notes, list) else ())

    figures = report.get("figures", {})
    if not isinstance(figures, dict):
        raise ResultsError(f"{path}: figures are not a table")
    figures = {name: float(value) for name, value in figures.items() if _finite(value)}
    inputs = report.get("inputs", {})
    inputs = {name: value for name, value in inputs.items() if isinstance(value, str)} if isinstance(inputs, dict) else {}
    return report, found, figures, inputs


# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

def read_values(path) -> dict:
    """{(row, where): value} of one spec/values.csv, as signoff run and signoff sim write it."""
    path = Path(path)
    text = read_text(path, ResultsError, hint="the run measured no row", strict=True)
    try:
        lines = list(csv.reader(io.StringIO(text)))
    except csv.Error as error:
        raise ResultsError(f"{path} is not CSV ({error})") from None
    if not lines or lines[0] != COLUMNS:
        raise ResultsError(f"{path} does not start with the columns {','.join(COLUMNS)}")

    found = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise ResultsError(f"{path}:{number} has {len(fields)} fields, not {len(COLUMNS)}")
        row, where, value = fields[:3]
        try:
            number_value = float(value)
        except ValueError:
            raise ResultsError(f"{path}:{number} holds '{value[:20]}', which is not a number") from None
        if not math.isfinite(number_value):
            raise ResultsError(f"{path}:{number} holds '{value[:20]}', which is not a finite number")
        if (row, where) in found:
            raise ResultsError(f"{path}:{number} gives row {row} a second value at {where}")
        found[(row, where)] = number_value
    if not found:
        raise ResultsError(f"{path} holds no figures")
    return found


# ----------------------------------------------------------------------------
# Folders
# ----------------------------------------------------------------------------

def kind_of(folder) -> str:
    """run or sim, by what the folder holds."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ResultsError(f"{folder} is not a signoff output folder; run signoff run first")
    if (folder / REPORT).exists():
        return "run"
    held = {path.name for path in folder.iterdir() if path.is_dir() and not path.name.startswith(".")}
    extra = sorted(held - SIM_FOLDERS)
    if extra:
        raise ResultsError(f"{folder} holds the {', '.join(extra)} folders of a signoff run but no {REPORT}, "
                           f"so the run did not finish or its report was removed")
    if not (folder / VALUES).exists():
        raise ResultsError(f"{folder} holds neither a {REPORT} nor a {VALUES}")
    return "sim"


def read_run(folder, spec: bool = True) -> Run:
    """A signoff run or sim folder, read whole; spec asks that a run's report hold a spec check."""
    folder = Path(folder)
    kind = kind_of(folder)
    if kind == "sim":
        return Run(folder, kind, read_values(folder / VALUES))
    report, checks, figures, inputs = read_report(folder)
    if spec and "spec" not in checks:
        raise ResultsError(f"{folder / REPORT} holds no spec check")
    values = {}
    if "spec" in checks and checks["spec"].status != "n/a":
        values = read_values(folder / VALUES)
    return Run(folder, kind, values, checks, figures, inputs, report)


# ----------------------------------------------------------------------------
# Open items
# ----------------------------------------------------------------------------

def pending_rows(path) -> dict:
    """{key: reason} of signoff/pending, whose rows are a key, spaces and a reason."""
    path = Path(path)
    found = {}
    for number, line in enumerate(read_text(path, ResultsError, strict=True).splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(None, 1)
        if len(words) < 2:
            raise ResultsError(f"{path}:{number} gives {words[0]} no reason")
        if words[0] in found:
            raise ResultsError(f"{path}:{number} lists {words[0]} a second time")
        found[words[0]] = words[1].strip()
    return found

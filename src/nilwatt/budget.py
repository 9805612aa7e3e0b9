# ============================================================================
# budget.py    runs and data rows of a sign-off run against their allocation
# ============================================================================

import math
import re
import shlex
import tomllib
from dataclasses import dataclass
from pathlib import Path

from nilwatt import NilwattError
from nilwatt.files import read_text
from nilwatt.results import pending_rows, read_report
from nilwatt.spice import NUMBER

ALLOCATION    = Path("signoff/budget.toml")
PENDING       = Path("signoff/pending")
PLANNED_ROW   = "nilwatt:budget:planned"
PLANNED_LIMIT = 100.0
NOT_RUN       = "n/a"
GROUPS        = ("bench", "fault", "clean", "reserved")

# Accept elapsed time too, since ngspice 45 as built here prints it in place
# of CPU time. A run has one thread, so the two differ only on a loaded machine.
_CPU       = re.compile(rf"^\s*Total (?:CPU|elapsed) time \(seconds\) = *({NUMBER})\s*$", re.M)
_ROWS      = re.compile(r"\s*No\. of Data Rows\s*:\s*(\d+)\s*")
_ROWS_LIKE = re.compile(r"^\s*No\. of Data Rows\b", re.M)
_COST      = re.compile(r"[\w-]+: (\d+) ngspice runs, (\d+(?:\.\d+)?) core-minutes")
_COST_LIKE = re.compile(r"^[\w-]+:.*\b(?:ngspice runs?|core-minutes)\b")


class BudgetError(NilwattError):
    pass


@dataclass(frozen=True)
class Allowance:
    group:   str
    name:    str
    runs:    int
    rows:    int | None
    minutes: float


@dataclass(frozen=True)
class Run:
    log:     Path
    rows:    int | None
    seconds: float | None


@dataclass
class Count:
    group:   str
    name:    str
    runs:    int | None
    rows:    int | None = None
    minutes: float | None = None
    note:    str = ""


# ----------------------------------------------------------------------------
# Allocation
# ----------------------------------------------------------------------------

def _whole(value, least) -> bool:
    return isinstance(value, int) and not isinstance(value, bool) and value >= least


def read_allocation(path) -> dict:
    """{(group, name): Allowance} of the allocation table."""
    path = Path(path)
    text = read_text(path, BudgetError, hint="it holds the runs and data rows that each bench may take", strict=True)
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise BudgetError(f"{path} is not TOML ({error})") from None
    if unknown := sorted(set(table) - set(GROUPS)):
        raise BudgetError(f"{path} has the table {unknown[0]}; there are {', '.join(GROUPS)}")

    found = {}
    for group in GROUPS:
        entries = table.get(group, {})
        if not isinstance(entries, dict):
            raise BudgetError(f"{path}: {group} is not a table of entries")
        for name, entry in entries.items():
            where = f"{path}: {group}.{name}"
            if not isinstance(entry, dict):
                raise BudgetError(f"{where} is not a table")
            keys = {"runs", "minutes"} | ({"rows"} if group == "bench" else set())
            if set(entry) != keys:
                raise BudgetError(f"{where} needs {', '.join(sorted(keys))} and nothing else")
            if not _whole(entry["runs"], 1):
                raise BudgetError(f"{where}: runs is not a whole number of 1 or more")
            if group == "bench" and not _whole(entry["rows"], 1):
                raise BudgetError(f"{where}: rows is not a whole number of 1 or more")
            minutes = entry["minutes"]
            if isinstance(minutes, bool) or not isinstance(minutes, (int, float)) or not math.isfinite(minutes) or minutes < 0:
                raise BudgetError(f"{where}: minutes is not a number of 0 or more")
            found[(group, name)] = Allowance(group, name, entry["runs"], entry.get("rows"), float(minutes))
    if not any(group == "bench" for group, _ in found):
        raise BudgetError(f"{path} allocates no bench")
    return found


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

def _text(log: Path) -> str:
    return read_text(log, BudgetError)


def cpu_seconds(log: Path):
    """The last and largest total time that a run's rusage printed, or None."""
    found = [float(value) for value in _CPU.findall(_text(log))]
    return max(found) if found else None


def data_rows(log: Path):
    """The largest 'No. of Data Rows' of a run's analyses, or None where it prints none."""
    found = []
    for line in _text(log).splitlines():
        if not _ROWS_LIKE.match(line):
            continue
        match = _ROWS.fullmatch(line)
        if not match:
            raise BudgetError(f"{log} prints a data rows line that is not 'No. of Data Rows : N': {line.strip()}")
        found.append(int(match[1]))
    return max(found) if found else None


def printed_cost(log: Path):
    """(ngspice runs, core-minutes) summed over a command's cost lines, or None where it prints none."""
    runs, minutes, found = 0, 0.0, False
    for line in _text(log).splitlines():
        line = line.strip()
        if not _COST_LIKE.match(line):
            continue
        match = _COST.fullmatch(line)
        if not match:
            raise BudgetError(f"{log} prints a cost line that is not 'WORD: N ngspice runs, X core-minutes': {line}")
        runs    += int(match[1])
        minutes += float(match[2])
        found    = True
    return (runs, minutes) if found else None


def shows_ngspice(log: Path) -> bool:
    text = _text(log)
    return bool(_CPU.search(text) or _ROWS_LIKE.search(text)) or any(_COST_LIKE.match(line.strip()) for line in text.splitlines())


def command_words(log: Path) -> list:
    """The command that signoff ran for a log, from the LOG.cmd that it writes beside it, without its cd."""
    cmd = log.with_name(log.name + ".cmd")
    words = shlex.split(_text(cmd)) if cmd.is_file() else []
    return words[words.index("&&") + 1:] if "&&" in words else []


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def bench_runs(spec: Path, read: set) -> dict:
    """{bench: [Run]} of the run folders spec/BENCH/POINT."""
    benches = sorted(path for path in spec.iterdir() if path.is_dir()) if spec.is_dir() else []
    if not benches:
        raise BudgetError(f"{spec} holds no bench folders")
    found = {}
    for bench in benches:
        points = sorted(path for path in bench.iterdir() if path.is_dir())
        if not points:
            raise BudgetError(f"{bench} holds no run folders")
        runs = []
        for point in points:
            log = point / "run.log"
            if not log.is_file():
                raise BudgetError(f"{point} has no run.log")
            runs.append(Run(log, data_rows(log), cpu_seconds(log)))
            read.add(log)
        found[bench.name] = runs
    return found


def ran(folder: Path, checks: dict, name: str) -> bool:
    """Whether check name ran and left folder/name; raises where the report and the folder disagree."""
    report, path = folder / "report.json", folder / name
    if name in checks and checks[name].status != NOT_RUN:
        if not path.is_dir():
            raise BudgetError(f"{report} names check {name} but there is no {path}")
        return True
    if path.exists():
        if name in checks:
            raise BudgetError(f"{path} exists but {report} marks check {name} {NOT_RUN}")
        raise BudgetError(f"{path} exists but {report} has no {name} check")
    return False


def _runs(count: int) -> str:
    return f"{count} run" + "s" * (count != 1)


def _timed(runs: list):
    """(CPU minutes, note) of runs, where the note counts the runs that printed no time."""
    times = [run.seconds for run in runs if run.seconds is not None]
    untimed = len(runs) - len(times)
    return sum(times) / 60, f"{_runs(untimed)} printed no time" if untimed else ""


class Tally:
    """Counts of one sign-off run folder, with a line for each breach of the allocation."""

    def __init__(self, folder, allocation: dict):
        self.folder     = Path(folder)
        self.allocation = allocation
        self.counts     = []
        self.breaches   = []
        self.read       = set()
        self.ngspice    = {}

    # one group of runs against its allowance
    def judge(self, group: str, name: str, runs: int, minutes, note="", benches=None):
        allowance = self.allocation.get((group, name))
        rows = None
        if benches is not None:
            rows = max((run.rows for found in benches.values() for run in found if run.rows is not None), default=None)
            for bench, found in benches.items():
                self.judge_rows(bench, found, f"{group} {name}" if group != "bench" else "")
        self.counts.append(Count(group, name, runs, rows, minutes, note))
        if allowance is None:
            self.breaches.append(f"{group} {name} ran {_runs(runs)} and has no allocation")
        elif runs > allowance.runs:
            self.breaches.append(f"{group} {name} ran {_runs(runs)}, {allowance.runs} allocated")

    def judge_rows(self, bench: str, runs: list, within: str):
        allowance = self.allocation.get(("bench", bench))
        if allowance is None and within:
            self.breaches.append(f"{within} ran bench {bench}, which has no allocation")
        for run in runs:
            # A run without its rusage line ended before its control script
            # did, so its counts may not be whole either.
            if run.seconds is None:
                self.breaches.append(f"{run.log} prints no 'Total CPU time' or 'Total elapsed time' line")
            if run.rows is None:
                self.breaches.append(f"{run.log} prints no 'No. of Data Rows' line")
            elif allowance is not None and run.rows > allowance.rows:
                self.breaches.append(f"{run.log} has {run.rows} data rows, {allowance.rows} allocated to bench {bench}")

    def spec(self):
        benches = bench_runs(self.folder / "spec", self.read)
        for name, runs in benches.items():
            minutes, note = _timed(runs)
            self.judge("bench", name, len(runs), minutes, note, {name: runs})
        self.ngspice["spec"] = sum(_timed(runs)[0] for runs in benches.values())

    def command(self, group: str, name: str, log: Path):
        self.read.add(log)
        cost = printed_cost(log)
        if cost is None:
            self.counts.append(Count(group, name, None, note="no count printed"))
            self.breaches.append(f"{log} prints no 'WORD: N ngspice runs, X core-minutes' line, so its runs are not counted")
            return 0.0
        self.judge(group, name, cost[0], cost[1], "command")
        return cost[1]

    def faults(self):
        """Each fault folder, clean-CHECK folder and clean-*.log of a command run on the clean copy.

        A folder holds either runs under run/spec or a command.log, whose
        lines 'WORD: N ngspice runs, X core-minutes' give its count. A clean
        log takes the name of the fault whose command it ran, by the LOG.cmd
        that signoff writes beside each log. Signoff runs a command shared by
        several faults once on the clean copy, and the log then takes the
        first of their names that has an allocation.
        """
        faults  = self.folder / "faults"
        entries = sorted(faults.iterdir())
        folders = [path for path in entries if path.is_dir()]
        clean   = [path for path in entries if path.is_file() and path.name.startswith("clean-") and path.suffix == ".log"]
        if not folders:
            raise BudgetError(f"{faults} holds no fault folders")

        minutes  = 0.0
        commands = {}
        for fault in folders:
            group = "clean" if fault.name.startswith("clean-") else "fault"
            name  = fault.name.removeprefix("clean-")
            spec, log = fault / "run" / "spec", fault / "command.log"
            if spec.is_dir() and log.is_file():
                raise BudgetError(f"{fault} holds both runs under run/spec and a command.log")
            if log.is_file():
                minutes += self.command(group, name, log)
                if group == "fault":
                    commands.setdefault(tuple(command_words(log)), []).append(name)
            elif spec.is_dir():
                benches = bench_runs(spec, self.read)
                runs = [run for found in benches.values() for run in found]
                spent, note = _timed(runs)
                self.judge(group, name, len(runs), spent, note, benches)
                minutes += spent
            else:
                raise BudgetError(f"{fault} has neither runs under run/spec nor a command.log")

        # clean-copy runs of the command faults
        for log in clean:
            words = tuple(command_words(log))
            if not words or words not in commands:
                self.read.add(log)
                self.counts.append(Count("clean", log.stem, None, note="no fault's command"))
                self.breaches.append(f"{log} runs no command of a fault of this run, so it has no allocation")
                continue
            names = [name for name in commands[words] if ("clean", name) in self.allocation] or commands[words]
            minutes += self.command("clean", names[0], log)
        self.ngspice["faults"] = minutes

    def unread(self):
        for log in sorted(self.folder.rglob("*.log")):
            if log not in self.read and log.is_file() and shows_ngspice(log):
                raise BudgetError(f"{log} shows ngspice runs that no check of {self.folder / 'report.json'} counts")


def tally(folder, checks: dict, allocation: dict) -> tuple:
    """(counts, breaches, measured core-minutes) of a sign-off run folder and its report's checks.

    The measured figure takes each check's wall time on one core, or the CPU
    time that its runs and commands printed where that is larger. It gates
    nothing, since a time measured on a shared machine varies with its load.
    """
    folder = Path(folder)
    found = Tally(folder, allocation)
    if ran(folder, checks, "spec"):
        found.spec()
    if ran(folder, checks, "faults"):
        found.faults()
    found.unread()
    measured = sum(max(check.seconds / 60, found.ngspice.get(name, 0.0)) for name, check in checks.items())
    return found.counts, found.breaches, measured


# ----------------------------------------------------------------------------
# Planned total
# ----------------------------------------------------------------------------

def planned(allocation: dict, pending: dict, path=PENDING) -> tuple:
    """(planned core-minutes, line, breaches) of the allocation against the budget rows of the open items at path."""
    path  = Path(path).as_posix()
    total = sum(allowance.minutes for allowance in allocation.values())
    over = total > PLANNED_LIMIT
    listed = PLANNED_ROW in pending
    line = f"planned {total:.1f} core-minutes, {'above' if over else 'within'} {PLANNED_LIMIT:g}"
    breaches = [f"{path} lists {key}, which the budget does not judge"
                for key in sorted(pending) if key.startswith("nilwatt:budget:") and key != PLANNED_ROW]
    if over and listed:
        line += f", listed as {PLANNED_ROW}"
    elif over:
        breaches.append(f"the allocation plans {total:.1f} core-minutes, above {PLANNED_LIMIT:g}, and {path} does not list {PLANNED_ROW}")
    elif listed:
        breaches.append(f"{path} lists {PLANNED_ROW}, but the allocation plans {total:.1f} core-minutes, within {PLANNED_LIMIT:g}")
    return total, line, breaches


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

COLUMNS = (("runs", 5), ("allowed", 7), ("rows/run", 8), ("allowed", 7), ("minutes", 8), ("planned", 7))


def _shown(value, form="d", blank=""):
    return blank if value is None else format(value, form)


def _line(group, name, width, cells, note=""):
    shown = " ".join(f"{cell:>{size}}" for cell, (_, size) in zip(cells, COLUMNS))
    return f"  {group:<8} {name:<{width}} {shown}" + (f"  {note}" if note else "")


def report(folder, allocation_path=ALLOCATION, pending_path=PENDING) -> tuple:
    """(printed text, within allocation)."""
    _, checks, _, _ = read_report(folder)
    allocation = read_allocation(allocation_path)
    pending    = pending_rows(pending_path)
    counts, breaches, measured = tally(folder, checks, allocation)
    _, planned_line, planned_breaches = planned(allocation, pending, pending_path)
    breaches += planned_breaches

    # counts beside their allowances
    shown = {(count.group, count.name) for count in counts}
    left  = [allowance for key, allowance in allocation.items() if key not in shown]
    width = max([len(count.name) for count in counts] + [len(allowance.name) for allowance in left] + [12])
    text  = [f"runs and data rows of {Path(folder).as_posix()} against {Path(allocation_path).as_posix()}",
             _line("", "", width, [title for title, _ in COLUMNS])]
    for count in counts:
        allowance = allocation.get((count.group, count.name))
        allowed = (None, None, None) if allowance is None else (allowance.runs, allowance.rows, allowance.minutes)
        text.append(_line(count.group, count.name, width,
                          [_shown(count.runs, "d", "-"), _shown(allowed[0], "d", "-"), _shown(count.rows),
                           _shown(allowed[1]), _shown(count.minutes, ".2f"), _shown(allowed[2], "g", "-")], count.note))
    for allowance in left:
        text.append(_line(allowance.group, allowance.name, width,
                          ["-", str(allowance.runs), "", _shown(allowance.rows), "", f"{allowance.minutes:g}"],
                          "not built" if allowance.group == "reserved" else "not run"))

    # totals and verdict
    text.append(f"  {planned_line}")
    text.append(f"  measured {measured:.2f} core-minutes, a figure that gates nothing")
    text += [f"  FAIL {breach}" for breach in breaches]
    count = f"{len(breaches)} breach" + "es" * (len(breaches) != 1)
    text.append(f"  {count} of the allocation" if breaches else "  within the allocation")
    return "\n".join(text), not breaches

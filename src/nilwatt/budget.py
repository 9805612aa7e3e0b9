# ============================================================================
# budget.py    core-minutes of a finished sign-off run
# ============================================================================

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from nilwatt import NilwattError
from nilwatt.spice import NUMBER

LIMIT_MINUTES = 100.0
NOT_RUN       = "n/a"

# Accept elapsed time too, since ngspice 45 as built here prints it in place
# of CPU time. A run has one thread, so the two differ only on a loaded machine.
_CPU       = re.compile(rf"^\s*Total (?:CPU|elapsed) time \(seconds\) = *({NUMBER})\s*$", re.M)
_COST      = re.compile(r"[\w-]+: (\d+) ngspice runs, (\d+(?:\.\d+)?) core-minutes")
_COST_LIKE = re.compile(r"^[\w-]+:.*\b(?:ngspice runs?|core-minutes)\b")


class BudgetError(NilwattError):
    pass


@dataclass(frozen=True)
class Check:
    status:  str
    seconds: float


@dataclass(frozen=True)
class Line:
    kind:    str
    name:    str
    runs:    int | None
    minutes: float
    note:    str = ""


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def _text(log: Path) -> str:
    try:
        return Path(log).read_text(errors="replace")
    except OSError as error:
        raise BudgetError(f"cannot read {log}: {error.strerror}") from None


def cpu_seconds(log: Path) -> float:
    """The last and largest total time that a run's rusage printed."""
    found = [float(value) for value in _CPU.findall(_text(log))]
    if not found:
        raise BudgetError(f"{log} has no 'Total CPU time' or 'Total elapsed time' line")
    return max(found)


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


def prints_ngspice_time(log: Path) -> bool:
    text = _text(log)
    return bool(_CPU.search(text)) or any(_COST_LIKE.match(line.strip()) for line in text.splitlines())


def report_checks(folder: Path) -> tuple:
    """(path, {check: entry}) of the report.json of a finished signoff run."""
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise BudgetError(f"{path} is missing; run signoff run first") from None
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise BudgetError(f"{path} is not a readable JSON report ({error})") from None
    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict) or not checks:
        raise BudgetError(f"{path} holds no checks")
    return path, checks


def read_report(folder: Path) -> dict:
    """{check: Check} from report.json."""
    path, checks = report_checks(folder)
    found = {}
    for name, check in checks.items():
        value = check.get("seconds") if isinstance(check, dict) else None
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value < 0:
            raise BudgetError(f"{path}: check {name} has no seconds")
        found[name] = Check(str(check.get("status")), float(value))
    return found


def bench_runs(spec: Path, read: set) -> dict:
    """{bench: (runs, CPU seconds)} of the run folders spec/BENCH/POINT."""
    benches = sorted(path for path in spec.iterdir() if path.is_dir()) if spec.is_dir() else []
    if not benches:
        raise BudgetError(f"{spec} holds no bench folders")
    found = {}
    for bench in benches:
        points = sorted(path for path in bench.iterdir() if path.is_dir())
        if not points:
            raise BudgetError(f"{bench} holds no run folders")
        total = 0.0
        for point in points:
            log = point / "run.log"
            if not log.is_file():
                raise BudgetError(f"{point} has no run.log")
            total += cpu_seconds(log)
            read.add(log)
        found[bench.name] = (len(points), total)
    return found


# ----------------------------------------------------------------------------
# Report against folders
# ----------------------------------------------------------------------------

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


def fault_lines(faults: Path, wall: float, read: set) -> list:
    """Lines of the faults/ folder, one for each fault folder and clean log.

    A fault folder, or a clean-CHECK folder of a check run on the clean copy,
    holds either runs under run/spec or a command.log. Runs count their
    ngspice time. A command.log, and each faults/clean-*.log of a command run
    on the clean copy, counts the sum of its lines of the form
    'WORD: N ngspice runs, X core-minutes'. A log that prints no such line
    counts an even share of the faults check's wall time, the seconds divided
    by the number of folders and clean logs, and its line says so. The share
    adds to what the other faults spent, so the check can come out above its
    wall time but never drops a command.
    """
    entries = sorted(faults.iterdir())
    folders = [path for path in entries if path.is_dir()]
    clean   = [path for path in entries if path.is_file() and path.name.startswith("clean-") and path.suffix == ".log"]
    if not folders:
        raise BudgetError(f"{faults} holds no fault folders")
    share = wall / (len(folders) + len(clean))

    def command(kind, name, log):
        read.add(log)
        cost = printed_cost(log)
        if cost is None:
            return Line(kind, name, None, share / 60, "command, wall time")
        return Line(kind, name, cost[0], cost[1], "command")

    lines = []
    for fault in folders:
        kind = "clean" if fault.name.startswith("clean-") else "fault"
        spec, log = fault / "run" / "spec", fault / "command.log"
        if spec.is_dir() and log.is_file():
            raise BudgetError(f"{fault} holds both runs under run/spec and a command.log")
        if log.is_file():
            lines.append(command(kind, fault.name, log))
        elif spec.is_dir():
            benches = bench_runs(spec, read)
            lines.append(Line(kind, fault.name, sum(count for count, _ in benches.values()),
                              sum(cpu for _, cpu in benches.values()) / 60))
        else:
            raise BudgetError(f"{fault} has neither runs under run/spec nor a command.log")
    for log in clean:
        lines.append(command("clean", log.stem, log))
    return lines


# ----------------------------------------------------------------------------
# Tally
# ----------------------------------------------------------------------------

def tally(folder) -> tuple:
    """(lines, total core-minutes) of a sign-off run folder.

    Each check of the report counts its wall time on one core, or the time
    that its runs and commands spent where that is larger. Bench, fault and
    clean lines break spec and faults down. A spec or faults folder that the
    report does not account for fails, and so does a check that ran without
    one, since its time would otherwise be dropped or taken for zero.
    """
    folder = Path(folder)
    checks = read_report(folder)
    read   = set()
    lines  = []
    found  = {}

    # benches
    if ran(folder, checks, "spec"):
        benches = bench_runs(folder / "spec", read)
        for name, (runs, cpu) in benches.items():
            lines.append(Line("bench", name, runs, cpu / 60))
        found["spec"] = sum(cpu for _, cpu in benches.values())

    # faults
    if ran(folder, checks, "faults"):
        faults = fault_lines(folder / "faults", checks["faults"].seconds, read)
        lines += faults
        found["faults"] = sum(line.minutes for line in faults) * 60

    # ngspice time left out
    for log in sorted(folder.rglob("*.log")):
        if log not in read and log.is_file() and prints_ngspice_time(log):
            raise BudgetError(f"{log} prints ngspice time that no check of {folder / 'report.json'} counts")

    # checks
    totals = []
    for name, check in checks.items():
        totals.append(Line("check", name, None, max(check.seconds, found.get(name, check.seconds)) / 60))
    total = sum(line.minutes for line in totals)
    return lines + totals, total


def report(folder, limit=LIMIT_MINUTES) -> tuple:
    """(printed text, within budget)."""
    lines, total = tally(folder)
    width = max([len(line.name) for line in lines] + [12])
    text = [f"core-minutes of {Path(folder).as_posix()}"]
    for line in lines:
        runs = f"{line.runs:5d} runs" if line.runs is not None else " " * 10
        note = f"  {line.note}" if line.note else ""
        text.append(f"  {line.kind:<6} {line.name:<{width}} {runs} {line.minutes:9.2f}{note}")
    within = total <= limit
    verdict = "within budget" if within else "over budget"
    text.append(f"  {'total':<6} {'':<{width}} {'':10} {total:9.2f} of {limit:g} core-minutes, {verdict}")
    return "\n".join(text), within

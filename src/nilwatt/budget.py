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

# Accept elapsed time too, since ngspice 45 as built here prints it in place
# of CPU time. A run has one thread, so the two differ only on a loaded machine.
_CPU = re.compile(rf"^\s*Total (?:CPU|elapsed) time \(seconds\) = *({NUMBER})\s*$", re.M)


class BudgetError(NilwattError):
    pass


@dataclass(frozen=True)
class Line:
    kind:    str
    name:    str
    runs:    int
    minutes: float


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def cpu_seconds(log: Path) -> float:
    """The last and largest total time that a run's rusage printed."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as error:
        raise BudgetError(f"cannot read {log}: {error.strerror}") from None
    found = [float(value) for value in _CPU.findall(text)]
    if not found:
        raise BudgetError(f"{log} has no 'Total CPU time' or 'Total elapsed time' line")
    return max(found)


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
    """{check: wall seconds} from report.json."""
    path, checks = report_checks(folder)
    seconds = {}
    for name, check in checks.items():
        value = check.get("seconds") if isinstance(check, dict) else None
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value < 0:
            raise BudgetError(f"{path}: check {name} has no seconds")
        seconds[name] = float(value)
    return seconds


def bench_runs(spec: Path) -> dict:
    """{bench: (runs, CPU seconds)} of the run folders spec/BENCH/POINT."""
    found = {}
    if not spec.is_dir():
        return found
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        points = sorted(path for path in bench.iterdir() if path.is_dir())
        total = 0.0
        for point in points:
            log = point / "run.log"
            if not log.is_file():
                raise BudgetError(f"{point} has no run.log")
            total += cpu_seconds(log)
        found[bench.name] = (len(points), total)
    return found


# ----------------------------------------------------------------------------
# Tally
# ----------------------------------------------------------------------------

def tally(folder) -> tuple:
    """(lines, total core-minutes) of a sign-off run folder.

    Each check counts its wall time on one core, or the ngspice time of its
    runs where that is larger. Bench and fault lines break spec and faults down.
    """
    folder = Path(folder)
    seconds = read_report(folder)
    lines = []

    # benches
    benches = bench_runs(folder / "spec")
    for name, (runs, cpu) in benches.items():
        lines.append(Line("bench", name, runs, cpu / 60))

    # faults
    faults = {}
    for fault in sorted(path for path in (folder / "faults").glob("*") if path.is_dir()):
        runs = bench_runs(fault / "run" / "spec")
        if runs:
            count = sum(count for count, _ in runs.values())
            faults[fault.name] = sum(cpu for _, cpu in runs.values())
            lines.append(Line("fault", fault.name, count, faults[fault.name] / 60))

    # checks
    ngspice = {"spec": sum(cpu for _, cpu in benches.values()), "faults": sum(faults.values())}
    checks = []
    for name, wall in seconds.items():
        checks.append(Line("check", name, 0, max(wall, ngspice.get(name, 0.0)) / 60))
    total = sum(line.minutes for line in checks)
    return lines + checks, total


def report(folder, limit=LIMIT_MINUTES) -> tuple:
    """(printed text, within budget)."""
    lines, total = tally(folder)
    width = max([len(line.name) for line in lines] + [12])
    text = [f"core-minutes of {Path(folder).as_posix()}"]
    for line in lines:
        runs = f"{line.runs:5d} runs" if line.kind != "check" else " " * 10
        text.append(f"  {line.kind:<6} {line.name:<{width}} {runs} {line.minutes:9.2f}")
    within = total <= limit
    verdict = "within budget" if within else "over budget"
    text.append(f"  {'total':<6} {'':<{width}} {'':10} {total:9.2f} of {limit:g} core-minutes, {verdict}")
    return "\n".join(text), within

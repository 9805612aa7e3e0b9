# ============================================================================
# spice.py    ngspice runner, figure parser and run pool
# ============================================================================

import concurrent.futures
import os
import re
import resource
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from nilwatt import NilwattError

SPICEINIT = (
    "set num_threads=1",
    "set ngbehavior=hsa",
    "set ng_nomodcheck",
)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

_VALUE  = re.compile(r"^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$")
_FAILED = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)
_ERROR  = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                     r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                     r"Unable to open input file|could not find a valid modelname|"
                     r"^Too (few|many) parameters for subcircuit")


class SpiceError(NilwattError):
    pass


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def parse_figures(text: str, source: str = "output", may_fail=()) -> list:
    """(name, value) of every 'name = number' line, in the order printed.

    A failed measure or a value that is no number raises, unless its name is
    in may_fail, where a failed measure is left out.
    """
    found = []
    for line in text.split("\n"):
        match = _VALUE.match(line)
        if not match:
            continue
        name, value, rest = match[1].lower(), match[2], match[3].strip()

        # Skip the stack size that rusage prints, which looks like a figure.
        if rest == "bytes.":
            continue

        if value.lower() == "failed":
            if name in may_fail:
                continue
            raise SpiceError(f"{source}: the measure {name} failed")
        number = re.fullmatch(rf"({NUMBER})(,-?0\.0*e\+00)?", value)
        if not number:
            raise SpiceError(f"{source}: '{line.strip()[:80]}' is not name = number")
        found.append((name, float(number[1])))
    return found


def log_errors(text: str, may_fail=()) -> list:
    """Lines of an ngspice log that make its figures worthless."""
    errors = []
    for line in text.split("\n"):
        failed = _FAILED.match(line)
        if failed:
            if (failed[1] or failed[2]).lower() not in may_fail:
                errors.append(line.strip())
        elif _ERROR.search(line):
            errors.append(line.strip())
    return errors


# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Job:
    deck:     str
    folder:   Path
    minutes:  float = 60.0
    may_fail: tuple = ()


@dataclass(frozen=True)
class Result:
    folder:      Path
    log:         Path
    figures:     tuple
    cpu_seconds: float = 0.0

    @property
    def values(self) -> dict:
        return dict(self.figures)


def run(job: Job) -> Result:
    """Run one deck with ngspice -b in its own folder, on one thread."""
    # deck and start-up file
    folder = Path(job.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / "run.sp").write_text(job.deck if job.deck.endswith("\n") else job.deck + "\n")
    log = folder / "run.log"

    # Buffer the output by line, or a message on stderr can land inside a printed number.
    argv = ["ngspice", "-b", "run.sp"]
    if shutil.which("stdbuf"):
        argv = ["stdbuf", "-oL", *argv]
    if not shutil.which("ngspice"):
        raise SpiceError("ngspice is not on PATH")
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}

    # Take CPU time from the children's usage, since ngspice 45 prints only
    # elapsed time. A process pool's worker runs one job at a time, so the
    # difference is this run's alone; under threads it would count overlaps.
    before = _children_cpu()
    with open(log, "wb") as stream:
        try:
            done = subprocess.run(argv, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                  stdout=stream, stderr=subprocess.STDOUT, timeout=job.minutes * 60)
        except subprocess.TimeoutExpired:
            raise SpiceError(f"ngspice had not finished after {job.minutes:g} minutes; see {log}") from None
    cpu = _children_cpu() - before
    text = log.read_text(errors="replace")

    # judge the log
    errors = log_errors(text, job.may_fail)
    if errors:
        raise SpiceError(f"ngspice: {errors[0][:160]}; see {log}")
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited with {done.returncode}; see {log}")
    if "Doing analysis at TEMP" not in text:
        raise SpiceError(f"ngspice ran no analysis; see {log}")
    return Result(folder, log, tuple(parse_figures(text, str(log), job.may_fail)), cpu)


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ----------------------------------------------------------------------------
# Run pool
# ----------------------------------------------------------------------------

class Pool:
    """Runs jobs side by side on any concurrent.futures executor.

    Without an executor the pool starts a local process pool of the given
    size and shuts it down on close.
    """

    def __init__(self, executor=None, workers=None):
        self._owned = executor is None
        if executor is None:
            workers = workers or min(4, os.cpu_count() or 1)
            executor = concurrent.futures.ProcessPoolExecutor(max_workers=workers)
        self.executor = executor

    def run(self, jobs) -> list:
        """Results in the order of the jobs. The first error is raised once all have ended."""
        futures = [self.executor.submit(run, job) for job in jobs]
        concurrent.futures.wait(futures)
        failed = [future.exception() for future in futures if future.exception() is not None]
        if failed:
            more = f" (and {len(failed) - 1} more runs failed)" if len(failed) > 1 else ""
            if isinstance(failed[0], NilwattError):
                raise SpiceError(f"{failed[0]}{more}") from failed[0]
            raise failed[0]
        return [future.result() for future in futures]

    def close(self):
        if self._owned:
            self.executor.shutdown()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

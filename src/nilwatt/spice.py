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
from nilwatt.design import benches, corners, load_toml
from nilwatt.kit import Corner, Kit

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


# ----------------------------------------------------------------------------
# Bench decks
# ----------------------------------------------------------------------------

_INCLUDE = re.compile(r"""^(\s*\.inc\w*\s+)(["']?)([^"'\s]+)\2(.*)$""", re.I)
_MODELS  = re.compile(r"^\s*\.lib\b", re.I)
_TEMP    = re.compile(r"^\s*(\.temp\b|\.options?\b.*\btemp\s*=)", re.I)
_END     = re.compile(r"^\s*\.end\s*$", re.I)


def bench_deck(deck: Path, root: Path, kit: Kit, corner: Corner, extracted: bool = False) -> str:
    """The deck of a bench made ready to run at one corner from any folder."""
    deck, root = Path(deck), Path(root).resolve()
    shown = _shown(deck, root)
    try:
        text = deck.read_text(errors="replace")
    except OSError as error:
        raise SpiceError(f"cannot read the deck {shown}: {error.strerror}") from None
    body = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(root), text).split("\n")[1:]

    # models, temperature and includes
    kept, flat = [], []
    for number, line in enumerate(body, start=2):
        if _MODELS.match(line):
            raise SpiceError(f"{shown}:{number}: a deck loads no models of its own; nilwatt writes them for the corner")
        if _TEMP.match(line):
            raise SpiceError(f"{shown}:{number}: a deck sets no temperature of its own; nilwatt writes the corner's")
        if _END.match(line):
            continue
        include = _INCLUDE.match(line)
        if include:
            path = _included(deck, root, include[3], extracted, flat, f"{shown}:{number}")
            line = f'{include[1]}"{path}"{include[4]}'
        kept.append(line)

    if extracted and not flat:
        raise SpiceError(f"{shown} includes no netlist from cells/, so there is nothing to take from build/extracted/")
    text = _flat_nodes("\n".join(kept), flat)

    # Put the corner's parameters last, since the last .param wins and the
    # deck may keep defaults of its own for a run by hand.
    params = [f".param vdd={corner.vdd:g}", *(f".param {name}={value}" for name, value in corner.params)]
    return "\n".join([f"* {shown} at {corner.name}", *kit.header(corner), text.rstrip("\n"), *params, ".end", ""])


def _included(deck, root, name, extracted, flat, place):
    path = Path(name) if Path(name).is_absolute() else (deck.parent / name)
    path = path.resolve()
    if extracted and path.parent == root / "cells" and path.suffix == ".spice":
        path = root / "build" / "extracted" / path.name
        flat.append(path.stem)
    if not path.is_file():
        raise SpiceError(f"{place}: the included file {_shown(path, root)} is missing")
    return path


def _shown(path, root):
    try:
        return path.resolve().relative_to(root).as_posix()
    except ValueError:
        return path.as_posix()


def _flat_nodes(text, cells):
    """Probe names of extracted cells, whose netlists are flat: xdut.x1.n becomes xdut.x1_n."""
    for cell in cells:
        for instance in re.findall(rf"(?im)^(x\S*)[ \t].*[ \t]{re.escape(cell)}(?!\S)", text):
            text = re.sub(rf"(?i)(?<![\w.])({re.escape(instance)}\.)((?:x[\w\[\]]*\.)+)",
                          lambda match: match[1] + match[2].replace(".", "_"), text)
    return text


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def run_bench(root, config_path, name: str, corner_name: str, kit: Kit, extracted: bool = False) -> list:
    """Figures of one bench at one corner, the deck's and then its post command's."""
    root = Path(root).resolve()
    config = load_toml(root / config_path, root)
    entries, known = benches(config, str(config_path)), corners(config, str(config_path))
    if name not in entries:
        raise SpiceError(f"{config_path} has no bench {name}; it has {', '.join(entries)}")
    if corner_name not in known:
        raise SpiceError(f"{config_path} has no corner {corner_name}; it has {', '.join(known)}")
    entry, corner = entries[name], known[corner_name]

    # deck, run and post
    folder = root / "build" / "bench" / name / corner_name
    deck = bench_deck(root / entry.deck, root, kit, corner, extracted)
    if folder.exists():
        shutil.rmtree(folder)
    result = run(Job(deck, folder, entry.minutes, entry.may_fail))
    figures = list(result.figures)
    if entry.post:
        figures += run_post(root, entry, corner, folder)
    return figures


def run_post(root, entry, corner, folder) -> list:
    """Figures of a bench's post command, run in the project root on the folder of one run."""
    log = folder / "post.log"
    environment = os.environ | corner.environment() | {"SIGNOFF_DIR": str(folder), "OPENBLAS_NUM_THREADS": "1"}
    with open(log, "wb") as stream:
        try:
            done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", entry.post], cwd=root, env=environment,
                                  stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT,
                                  timeout=entry.minutes * 60)
        except subprocess.TimeoutExpired:
            raise SpiceError(f"the post command of bench {entry.name} had not finished after "
                             f"{entry.minutes:g} minutes; see {log}") from None
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise SpiceError(f"the post command of bench {entry.name} exited with {done.returncode}; see {log}")
    errors = log_errors(text)
    if errors:
        raise SpiceError(f"the post command of bench {entry.name} printed '{errors[0][:120]}'; see {log}")
    return parse_figures(text, str(log))

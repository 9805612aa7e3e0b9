# ============================================================================
# study.py    shared steps of the design folder's study scripts
# ============================================================================

import re
import sys
import textwrap
from pathlib import Path

from nilwatt import NilwattError
from nilwatt.files import write_atomic
from nilwatt.spice import Pool


def paragraph(*sentences) -> list:
    """Lines of 79 characters at most, with no inline literal broken across two."""
    text = re.sub(r"``[^`]+``", lambda match: match[0].replace(" ", "\0"), " ".join(" ".join(sentences).split()))
    return [line.replace("\0", " ") for line in textwrap.wrap(text, 79, break_on_hyphens=False)] + [""]


def run_jobs(planned, workers=None) -> tuple:
    """(results in the order planned, core-minutes) of [(key, Job)] run through the project's pool."""
    with Pool(workers=workers) as pool:
        results = pool.run([job for _, job in planned])
    return results, sum(result.cpu_seconds for result in results) / 60


def write_document(root, path, text) -> None:
    write_atomic({Path(root) / path: text})


def study_main(name, argv, work) -> int:
    """Exit status of a study script that takes no arguments and prints the lines that work returns."""
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print(f"{name}: takes no arguments, not {' '.join(argv)}", file=sys.stderr)
        return 2
    try:
        lines = work()
    except NilwattError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0

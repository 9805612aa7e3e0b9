# ============================================================================
# files.py    reading and atomic writing of the project's files
# ============================================================================

import os
from pathlib import Path

from nilwatt import NilwattError


def read_text(path, error=NilwattError, hint="", strict=False) -> str:
    """The text of a file, or an error of the given class that names it.

    A missing file's message ends with hint, where one is given, which says
    what writes the file. Bytes that are not UTF-8 read as replacement
    characters, or fail where strict is set.
    """
    path = Path(path)
    try:
        return path.read_text(errors="strict" if strict else "replace")
    except FileNotFoundError:
        raise error(f"{path} is missing" + (f"; {hint}" if hint else "")) from None
    except OSError as reason:
        raise error(f"cannot read {path}: {reason.strerror or reason}") from None
    except UnicodeDecodeError:
        raise error(f"{path} is not UTF-8 text") from None


def write_atomic(texts: dict, error=NilwattError) -> list:
    """Write every file beside its place first, then move each in, so a failure leaves no half-written output."""
    staged = []
    try:
        for path, text in texts.items():
            path = Path(path)
            path.parent.mkdir(parents=True, exist_ok=True)
            temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
            staged.append((temporary, path))
            temporary.write_text(text)
    except OSError as reason:
        for temporary, _ in staged:
            temporary.unlink(missing_ok=True)
        raise error(f"cannot write {reason.filename}: {reason.strerror}") from None
    for temporary, path in staged:
        os.replace(temporary, path)
    return [path for _, path in staged]

# ============================================================================
# __init__.py    nilwatt package root and its error class
# ============================================================================

__version__ = "0.1.0"

from pathlib import Path


class NilwattError(Exception):
    """A failure that the command reports as one line and a non-zero exit."""


def read_text(path, error=NilwattError) -> str:
    """The text of a file that a run wrote, or an error of the given class that names it."""
    path = Path(path)
    try:
        return path.read_text(errors="replace")
    except FileNotFoundError:
        raise error(f"{path} is missing") from None
    except OSError as reason:
        raise error(f"cannot read {path}: {reason.strerror}") from None

# ============================================================================
# __init__.py    nilwatt package root and its error class
# ============================================================================

__version__ = "0.1.0"


class NilwattError(Exception):
    """A failure that the command reports as one line and a non-zero exit."""

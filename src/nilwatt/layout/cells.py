# ============================================================================
# cells.py    the cell generators, one module a cell
# ============================================================================
# Each generator takes the design point and the cell's device table of
# design/cells and returns the drawn cell.

from .comparator import comparator

GENERATORS = {"adsm_comparator": comparator}

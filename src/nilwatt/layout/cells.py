# ============================================================================
# cells.py    the cell generators, one module a cell
# ============================================================================
# Each generator takes the design point and the cell's device table of
# design/cells and returns the drawn cell.

from .comparator import comparator
from .integrator import integrator

GENERATORS = {
    "adsm_comparator": comparator,
    "adsm_integrator": integrator,
}

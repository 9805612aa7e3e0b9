# ============================================================================
# integrator.py    layout of the Gm-C integrator adsm_integrator
# ============================================================================

from .assemble import assemble
from .checks import DECLARATION
from .parts import GROUND, SUPPLY, plan_cell

# Every device takes its gate strap on the source side of its diffusion, as
# in the comparator, so that no long gate runs beside a drain strap of DA,
# DB, OUTP, OUTN or NC.
GATE_SIDE = "source"

# ----------------------------------------------------------------------------
# Arrays
# ----------------------------------------------------------------------------
# Matched arrays as drawn, one for each matched group of the cell table: the
# devices whose parts take turns along the rows, and the count of rows. The
# mirror's ten parts a device go one to a row and the transconductor's two
# in two rows.

ARRAYS = {
    "bias":    (("MIB", "MKY", "MKX", "MK3"), 1),
    "loop_y":  (("MNY", "MZY"), 1),
    "loop_x":  (("MNX", "MZX"), 1),
    "diode_y": (("MPZY", "MPY"), 1),
    "diode_x": (("MPZX", "MPX"), 1),
    "replica": (("M1RA", "M1RB"), 1),
    "twin":    (("M3S", "MBR"), 1),
    "bleed":   (("MBA", "MBB", "MBD"), 2),
    "input":   (("M1A", "M1B", "M2A", "M2B", "M3A", "M3B"), 2),
    "sense":   (("M7A", "M7B"), 1),
    "mirror":  (("M4A", "M4B", "M5A", "M5B", "M8", "M9"), 10),
    "pullup":  (("M6A", "M6B", "M10"), 4),
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
# Rows from the bottom. The bias copies and the source-node loops sit at the
# foot, under the source-node devices and the gate reference, which feed
# the bleed and the transconductor above them. The sense row follows, so
# that NC reaches the mirror across one channel, and the pull-ups close the
# top, next to the mirror's output rows.

ROWS = [
    [("bias", 0)],
    [("loop_y", 0), ("loop_x", 0)],
    [("diode_y", 0), ("diode_x", 0)],
    ["MH1", "MHS"],
    [("replica", 0), "M3R"],
    [("twin", 0)],
    [("bleed", 0)],
    [("bleed", 1)],
    *([("input", row)] for row in range(2)),
    [("sense", 0)],
    *([("mirror", row)] for row in range(10)),
    *([("pullup", row)] for row in range(4)),
]

# The upper bleed row faces the lowest transconductor row drain to drain,
# which keeps DA and DB in one channel between them.
FLIPPED = [8]

# Nets that never run on neighbouring tracks or columns
APART = [("DA", "DB"), ("OUTP", "OUTN")]

# Nets that take their met2 columns first, the high-impedance nodes before
# the bias lines
FIRST = ["DA", "DB", "OUTP", "OUTN", "NC", "GP", "G3", "BL", "S", "S1"]


def plan(design, table):
    """Devices, rows and the ring and dummy declaration of the integrator."""
    return plan_cell(design, table, "integrator", GATE_SIDE, ARRAYS, ROWS)


def integrator(design, table):
    """The integrator drawn from the design point's sizes and the cell's device table."""
    devices, rows, declared = plan(design, table)
    cell = assemble("adsm_integrator", devices, rows, table["ports"], SUPPLY, GROUND,
                    apart=APART, first=FIRST, flip=FLIPPED)
    cell.params[DECLARATION] = declared
    return cell

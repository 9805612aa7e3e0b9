# ============================================================================
# comparator.py    layout of the hysteretic comparator adsm_comparator
# ============================================================================

from .assemble import assemble
from .parts import GROUND, SUPPLY, plan_cell
from .checks import DECLARATION

# Every device takes its gate strap on the source side of its diffusion, so
# that no gate runs under or beside its drain strap. The long gates of M15,
# M16 and MU would otherwise couple GA and GB to DA, DB, NA, NB, OA and OB,
# and the short ones of M23, M18 and the inverters DA to DB, DA to OA and OA
# to OUTN. The other devices follow them because a row that mixes both sides
# grows by a track pitch.
GATE_SIDE = "source"

# Matched arrays as drawn: the devices whose parts take turns along the
# rows, and the count of rows. MIB sits at the centre of its two copies MKA
# and MKB. The servo's nfets share one array and its pfet mirrors another,
# in two rows each, which keeps the cell narrow and the servo nodes short.
# The load, the output pull-downs and the pull-up replicas MU are arrays of
# their own, so that every A/B pair shares one centre.
ARRAYS = {
    "M15":    (("M15A", "M15B"), 6),
    "load":   (("M22A", "M22B", "M23A", "M23B"), 4),
    "M18":    (("M18A", "M18B"), 1),
    "MU":     (("MUA", "MUB"), 1),
    "MK":     (("MKA", "MKB", "MIB"), 1),
    "servo":  (("M17A", "M17B", "M19A", "M19B"), 2),
    "mirror": (("M21A", "M21B", "M20A", "M20B"), 2),
    "M16":    (("M16A", "M16B"), 2),
}

# Rows from the bottom. (array, k) stands for row k of an array. Each row
# meets the cell's centre line at its middle. The load sits next to the
# input array, where the drains of both input arrays meet, with the output
# pull-downs and the inverters' nfets above it, and the pull-ups and the
# inverters' pfets above those. The inverters are logic and stay
# unmatched, one at each end of its row.
ROWS = [
    [("servo", 0)],
    [("servo", 1)],
    [("M16", 0)],
    [("M16", 1)],
    *([("M15", row)] for row in range(6)),
    *([("load", row)] for row in range(4)),
    ["MNA", ("M18", 0), "MNB"],
    ["MPA", ("MU", 0), "MPB"],
    [("MK", 0)],
    [("mirror", 0)],
    [("mirror", 1)],
]

# The load rows and the output rows hang upside down, so that the first
# load row's drain straps face the drains of the input array across one
# channel and the output nodes meet between the two output rows.
FLIPPED = [10, 11, 12, 13, 14, 15]

# Nets that never run on neighbouring tracks or columns
APART = [("DA", "DB"), ("DA", "GB"), ("DB", "GA"), ("DA", "GA"), ("DB", "GB")]

# Nets that take their met2 columns first, the load nodes and the outputs
# before the slower nodes
FIRST = ["DA", "DB", "OA", "OB", "OUTN", "OUTP", "GA", "GB", "NA", "NB", "PA", "PB"]


def plan(design, table):
    """Devices, rows and the ring and dummy declaration of the comparator."""
    return plan_cell(design, table, "comparator", GATE_SIDE, ARRAYS, ROWS)


def comparator(design, table):
    """The comparator drawn from the design point's sizes and the cell's device table."""
    devices, rows, declared = plan(design, table)
    cell = assemble("adsm_comparator", devices, rows, table["ports"], SUPPLY, GROUND,
                    apart=APART, first=FIRST, flip=FLIPPED)
    cell.params[DECLARATION] = declared
    return cell

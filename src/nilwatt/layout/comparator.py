# ============================================================================
# comparator.py    layout of the hysteretic comparator adsm_comparator
# ============================================================================

from .assemble import AXIS, assemble
from .parts import GROUND, SUPPLY, common_centroid, drawn_parts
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
ARRAYS = {
    "M15":    (("M15A", "M15B"), 2),
    "M16":    (("M16A", "M16B"), 2),
    "MK":     (("MKA", "MKB", "MIB"), 1),
    "servo":  (("M17A", "M17B", "M19A", "M19B"), 2),
    "mirror": (("M21A", "M21B", "M20A", "M20B"), 2),
}

# The load and the output stage stay mirrored about the centre line, side A
# on the left, each device with a dummy finger at either end. A common
# centroid of the load spreads DA and DB over the whole row: drawn so, it
# gave a 10 mV delay of 108 us at ss_cold_low on the extracted netlist,
# against 98 us for this mirrored load, past the 100 us row. The inverters
# are logic and stay unmatched.
MIRRORED = ("M22A", "M22B", "M23A", "M23B", "M18A", "M18B", "MUA", "MUB")

# Rows from the bottom. (array, k) stands for row k of an array. Each row
# meets the cell's centre line at AXIS, or at its middle. The load sits next
# to the input array, where the drains of both input arrays meet, with the
# output pull-ups and the inverters above it, and the servo beyond them.
ROWS = [
    [("M15", 0)],
    [("M15", 1)],
    ["MNA", "M18A", "M22A", "M23A", AXIS, "M23B", "M22B", "M18B", "MNB"],
    ["MPA", "MUA", AXIS, "MUB", "MPB"],
    [("MK", 0)],
    [("servo", 0)],
    [("servo", 1)],
    [("mirror", 0)],
    [("mirror", 1)],
    [("M16", 0)],
    [("M16", 1)],
]

# The load row and the pull-up row hang upside down, so that the load row's
# drain straps face the drains of the input array across one channel and
# the output nodes meet between the two rows.
FLIPPED = [2, 3]

# Nets that never run on neighbouring tracks or columns
APART = [("DA", "DB"), ("DA", "GB"), ("DB", "GA"), ("DA", "GA"), ("DB", "GB")]

# Nets that take their met2 columns first, the load nodes and the outputs
# before the slower nodes
FIRST = ["DA", "DB", "OA", "OB", "OUTN", "OUTP", "GA", "GB", "NA", "NB", "PA", "PB"]


def plan(design, table):
    """Devices, rows and the ring and dummy declaration of the comparator."""
    parts = drawn_parts(design, table, "comparator", GATE_SIDE)
    names = {name: [device["name"] for device in devices] for name, devices in parts.items()}
    arrays = {array: common_centroid([(device, names[device]) for device in members], rows)
              for array, (members, rows) in ARRAYS.items()}
    rows = []
    for row in ROWS:
        placed = []
        for entry in row:
            if isinstance(entry, tuple):
                placed += arrays[entry[0]][entry[1]]
            elif entry == AXIS:
                placed.append(AXIS)
            else:
                placed += names[entry]
        rows.append(placed)
    devices = [device for devices in parts.values() for device in devices]

    # every part of a matched array or a mirrored pair ends in a dummy finger on each side
    matched = {name for array in arrays.values() for row in array for name in row}
    mirrored = {name for device in MIRRORED for name in names[device]}
    for device in devices:
        if device["name"] in matched | mirrored:
            device["dummies"] = 1

    declared = {
        "supply":      SUPPLY,
        "bulk_driven": [device["name"] for device in devices if device.get("ring")],
        "arrays":      list(arrays.values()),
    }
    return devices, rows, declared


def comparator(design, table):
    """The comparator drawn from the design point's sizes and the cell's device table."""
    devices, rows, declared = plan(design, table)
    cell = assemble("adsm_comparator", devices, rows, table["ports"], SUPPLY, GROUND,
                    apart=APART, first=FIRST, flip=FLIPPED)
    cell.params[DECLARATION] = declared
    return cell

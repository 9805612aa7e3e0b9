# ============================================================================
# comparator.py    layout of the hysteretic comparator adsm_comparator
# ============================================================================

from .assemble import AXIS, assemble
from .parts import GROUND, SUPPLY, centroid_rows, drawn_parts
from .checks import DECLARATION

# Every device takes its gate strap on the source side of its diffusion, so
# that no gate runs under or beside its drain strap. The long gates of M15,
# M16 and MU would otherwise couple GA and GB to DA, DB, NA, NB, OA and OB,
# and the short ones of M23, M18 and the inverters DA to DB, DA to OA and OA
# to OUTN. The other devices follow them because a row that mixes both sides
# grows by a track pitch.
GATE_SIDE = "source"

# Rows from the bottom. (group, k) stands for row k of a matched group's
# array. Each row meets the cell's centre line at AXIS, or at its middle,
# with side A on the left. The load and the output stage sit at the centre
# line, where the drains of both input arrays meet, and the servo devices of
# each side beyond them.
ROWS = [
    [("M15", 0)],
    [("M15", 1)],
    ["MIB", "MKA", "M19A", "M17A", "MNA", "M18A", "M22A", "M23A", AXIS,
     "M23B", "M22B", "M18B", "MNB", "M17B", "M19B", "MKB"],
    ["M21A", "M20A", "MPA", "MUA", AXIS, "MUB", "MPB", "M20B", "M21B"],
    [("M16", 0)],
    [("M16", 1)],
]

# The nfet and pfet rows hang upside down. The nfet row's drain straps then
# face the drains of the input array across one channel, and the pfet row's
# face the nfet row's source and gate straps, which keeps the load nodes short
# at the cost of a row's height on the output nodes.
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
    arrays = {group: centroid_rows(names[side_a], names[side_b])
              for group, (side_a, side_b) in table["matched"].items()}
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

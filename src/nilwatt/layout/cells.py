# ============================================================================
# cells.py    cell generators of the modulator on the row assembler
# ============================================================================

from .assemble import AXIS, assemble
from .checks import DECLARATION
from .technology import LayoutError

SUPPLY = "VDD"
GROUND = "VSS"


# ----------------------------------------------------------------------------
# Comparator circuit
# ----------------------------------------------------------------------------

COMPARATOR_PORTS = ["VDD", "VSS", "INP", "INN", "IB", "OUTP", "OUTN"]

# The schematic template's devices in its order, with the size entry that
# each one takes from the design table.
#   name    kind    size     drain   gate    source  bulk
COMPARATOR_CIRCUIT = [
    ("MIB",  "nfet", "mib",   "IB",   "IB",   "VSS",  "VSS"),
    ("M15A", "pfet", "m15",   "DA",   "GA",   "VDD",  "INP"),
    ("M15B", "pfet", "m15",   "DB",   "GB",   "VDD",  "INN"),
    ("M16A", "pfet", "m16",   "NA",   "GA",   "VDD",  "INN"),
    ("M16B", "pfet", "m16",   "NB",   "GB",   "VDD",  "INP"),
    ("M17A", "nfet", "m17",   "NA",   "NA",   "VSS",  "VSS"),
    ("M19A", "nfet", "m19",   "PA",   "NA",   "VSS",  "VSS"),
    ("M20A", "pfet", "m20",   "PA",   "PA",   "VDD",  "VDD"),
    ("M21A", "pfet", "m21",   "GA",   "PA",   "VDD",  "VDD"),
    ("MKA",  "nfet", "mk",    "GA",   "IB",   "VSS",  "VSS"),
    ("M17B", "nfet", "m17",   "NB",   "NB",   "VSS",  "VSS"),
    ("M19B", "nfet", "m19",   "PB",   "NB",   "VSS",  "VSS"),
    ("M20B", "pfet", "m20",   "PB",   "PB",   "VDD",  "VDD"),
    ("M21B", "pfet", "m21",   "GB",   "PB",   "VDD",  "VDD"),
    ("MKB",  "nfet", "mk",    "GB",   "IB",   "VSS",  "VSS"),
    ("M22A", "nfet", "m22",   "DA",   "DA",   "VSS",  "VSS"),
    ("M22B", "nfet", "m22",   "DB",   "DB",   "VSS",  "VSS"),
    ("M23A", "nfet", "m23",   "DA",   "DB",   "VSS",  "VSS"),
    ("M23B", "nfet", "m23",   "DB",   "DA",   "VSS",  "VSS"),
    ("M18A", "nfet", "m18",   "OA",   "DA",   "VSS",  "VSS"),
    ("M18B", "nfet", "m18",   "OB",   "DB",   "VSS",  "VSS"),
    ("MUA",  "pfet", "mu",    "OA",   "GA",   "VDD",  "VDD"),
    ("MUB",  "pfet", "mu",    "OB",   "GB",   "VDD",  "VDD"),
    ("MNA",  "nfet", "inv_n", "OUTN", "OA",   "VSS",  "VSS"),
    ("MPA",  "pfet", "inv_p", "OUTN", "OA",   "VDD",  "VDD"),
    ("MNB",  "nfet", "inv_n", "OUTP", "OB",   "VSS",  "VSS"),
    ("MPB",  "pfet", "inv_p", "OUTP", "OB",   "VDD",  "VDD"),
]

# Every device takes its gate strap on the source side of its diffusion, so
# that no gate runs under or beside its drain strap. The long gates of M15,
# M16 and MU would otherwise couple GA and GB to DA, DB, NA, NB, OA and OB,
# and the short ones of M23, M18 and the inverters DA to DB, DA to OA and OA
# to OUTN. The other devices follow them because a row that mixes both sides
# grows by a track pitch.
COMPARATOR_GATE_SIDE = "source"

# Matched pairs drawn as two-row common-centroid arrays, side A first
COMPARATOR_PAIRS = {"M15": ("M15A", "M15B"), "M16": ("M16A", "M16B")}

# Rows from the bottom. (pair, k) stands for row k of a pair's array. Each
# row meets the cell's centre line at AXIS, or at its middle, with side A on
# the left. The load and the output stage sit at the centre line, where the
# drains of both input arrays meet, and the servo devices of each side
# beyond them.
COMPARATOR_ROWS = [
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
COMPARATOR_FLIPPED = [2, 3]

# Nets that never run on neighbouring tracks or columns
COMPARATOR_APART = [("DA", "DB"), ("DA", "GB"), ("DB", "GA"), ("DA", "GA"), ("DB", "GB")]

# Nets that take their met2 columns first, the load nodes and the outputs
# before the slower nodes
COMPARATOR_FIRST = ["DA", "DB", "OA", "OB", "OUTN", "OUTP", "GA", "GB", "NA", "NB", "PA", "PB"]


# ----------------------------------------------------------------------------
# Device lists
# ----------------------------------------------------------------------------

def _size(sizes, key, name):
    if key not in sizes:
        raise LayoutError(f"{name}: the design table has no comparator size {key}")
    entry = sizes[key]
    if not isinstance(entry, dict):
        raise LayoutError(f"{name}: comparator size {key} is not a table")
    for field in ("w", "l", "nf"):
        if field not in entry:
            raise LayoutError(f"{name}: comparator size {key} has no {field}")
    parts = entry.get("parts", 1)
    if isinstance(parts, bool) or not isinstance(parts, int) or parts < 1:
        raise LayoutError(f"{name}: comparator size {key} has parts = {parts!r}")
    return entry, parts


def part_names(name, parts):
    """Names of a device's parts as the schematic template writes them."""
    if parts == 1:
        return [name]
    return [f"{name}_{index + 1}" for index in range(parts)]


def centroid_rows(side_a, side_b):
    """Parts of two matched devices in two rows, A B over B A, repeated along each row."""
    if len(side_a) != len(side_b) or len(side_a) % 2:
        raise LayoutError(f"a common centroid needs an even and equal number of parts on each side, "
                          f"not {len(side_a)} and {len(side_b)}")
    first, second = [], []
    for index in range(0, len(side_a), 2):
        first += [side_a[index], side_b[index]]
        second += [side_b[index + 1], side_a[index + 1]]
    return [first, second]


def comparator_parts(design):
    """{device name: its drawn parts}, in the schematic's order.

    A pfet whose well is not the supply is bulk-driven. Each of its parts
    gets a well of its own in a p+ ring and a dummy finger at each end, tied
    to the well so that the dummies draw no junction current. The inner
    parts of an array take dummies as its end parts do, so that both sides
    see the same diffusion and well edges. The other pfets share one supply
    well.
    """
    try:
        sizes = design["comparator"]["sizes"]
    except (KeyError, TypeError):
        raise LayoutError("the design table has no [comparator.sizes]") from None
    if not isinstance(sizes, dict):
        raise LayoutError("[comparator.sizes] is not a table")
    found = {}
    for name, kind, key, drain, gate, source, bulk in COMPARATOR_CIRCUIT:
        entry, parts = _size(sizes, key, name)
        found[name] = []
        for part in part_names(name, parts):
            device = {"name": part, "kind": kind, "w": entry["w"], "l": entry["l"],
                      "nf": entry["nf"], "d": drain, "g": gate, "s": source, "b": bulk,
                      "gate_side": COMPARATOR_GATE_SIDE}
            if kind == "pfet" and bulk != SUPPLY:
                device.update(dummies=1, ring=True)
            elif kind == "pfet":
                device["well"] = "supply"
            found[name].append(device)
    return found


def comparator_plan(design):
    """Devices, rows and the ring and dummy declaration of the comparator."""
    parts = comparator_parts(design)
    names = {name: [device["name"] for device in devices] for name, devices in parts.items()}
    arrays = {pair: centroid_rows(names[side_a], names[side_b])
              for pair, (side_a, side_b) in COMPARATOR_PAIRS.items()}
    rows = []
    for row in COMPARATOR_ROWS:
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


# ----------------------------------------------------------------------------
# Generators
# ----------------------------------------------------------------------------

def comparator(design):
    """The comparator drawn from the design table's sizes."""
    devices, rows, declared = comparator_plan(design)
    cell = assemble("adsm_comparator", devices, rows, COMPARATOR_PORTS, SUPPLY, GROUND,
                    apart=COMPARATOR_APART, first=COMPARATOR_FIRST, flip=COMPARATOR_FLIPPED)
    cell.params[DECLARATION] = declared
    return cell


GENERATORS = {"adsm_comparator": comparator}

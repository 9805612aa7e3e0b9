# ============================================================================
# parts.py    drawn parts of a cell from its device table
# ============================================================================

from .technology import LayoutError

SUPPLY = "VDD"
GROUND = "VSS"


# ----------------------------------------------------------------------------
# Parts
# ----------------------------------------------------------------------------

def _size(sizes, key, name, block):
    if key not in sizes:
        raise LayoutError(f"{name}: the design table has no {block} size {key}")
    entry = sizes[key]
    if not isinstance(entry, dict):
        raise LayoutError(f"{name}: {block} size {key} is not a table")
    for field in ("w", "l", "nf"):
        if field not in entry:
            raise LayoutError(f"{name}: {block} size {key} has no {field}")
    parts = entry.get("parts", 1)
    if isinstance(parts, bool) or not isinstance(parts, int) or parts < 1:
        raise LayoutError(f"{name}: {block} size {key} has parts = {parts!r}")
    return entry, parts


def part_names(name, parts):
    """Names of a device's parts as the schematic template writes them."""
    if parts == 1:
        return [name]
    return [f"{name}_{index + 1}" for index in range(parts)]


def common_centroid(devices, rows=1):
    """Rows of part names, bottom first, in which every device shares the array's centre.

    devices is a list of (device, its part names), in the order their parts
    take turns along a row. Each row holds an equal share of every device's
    parts, and the second half of the rows is the first half turned through
    half a circle, so each device's parts balance about the centre across
    and up. One device may have an odd count of parts on a single row, and
    its middle part then sits at the centre.
    """
    devices = [(name, list(parts)) for name, parts in devices]
    if rows < 1 or (rows > 1 and rows % 2):
        raise LayoutError(f"a common-centroid array takes one row or an even number of rows, not {rows}")
    if len(devices) < 2:
        raise LayoutError("a common-centroid array needs two devices or more")
    odd = [name for name, parts in devices if len(parts) % (2 if rows == 1 else rows)]
    if (rows > 1 and odd) or len(odd) > 1:
        raise LayoutError(f"the parts of {', '.join(odd)} do not share out evenly over {rows} row(s) "
                          f"about one centre")

    # first half of the array by turns, then its point reflection
    halves = max(rows, 2)
    first = [_turns(devices, share, halves, False) for share in range(halves // 2)]
    second = [_turns(devices, share, halves, True)[::-1] for share in range(halves // 2)]
    if rows == 1:
        middle = [parts[len(parts) // 2] for name, parts in devices if name in odd]
        return [first[0] + middle + second[0]]
    return first + second[::-1]


def _turns(devices, share, halves, from_end):
    """One row of the first or reflected half: each device's next part in turn."""
    row = []
    for turn in range(max(len(parts) for _, parts in devices)):
        for _, parts in devices:
            count = len(parts) // halves
            if turn < count:
                index = share * count + turn
                row.append(parts[len(parts) - 1 - index] if from_end else parts[index])
    return row


def dummy_border(rows, dummy_of):
    """The array's rows inside a border of dummy parts: one at each row end, and a row of them below and above.

    dummy_of(index) names the index-th dummy part, which the caller then
    draws with every terminal on a rail.
    """
    if not rows or any(not row for row in rows):
        raise LayoutError("a dummy border needs an array with parts in every row")
    width = max(len(row) for row in rows) + 2
    names = iter(dummy_of(index) for index in range(2 * width + 2 * len(rows)))
    bordered = [[next(names) for _ in range(width)]]
    for row in rows:
        bordered.append([next(names), *row, next(names)])
    bordered.append([next(names) for _ in range(width)])
    return bordered


def drawn_parts(design, table, block, gate_side):
    """{device name: its drawn parts}, in the cell table's order.

    A pfet whose well is not the supply is bulk-driven. Each of its parts
    gets a well of its own in a p+ ring and a dummy finger at each end, tied
    to the well so that the dummies draw no junction current. The inner
    parts of an array take dummies as its end parts do, so that both sides
    see the same diffusion and well edges. The other pfets share one supply
    well.
    """
    try:
        sizes = design[block]["sizes"]
    except (KeyError, TypeError):
        raise LayoutError(f"the design table has no [{block}.sizes]") from None
    if not isinstance(sizes, dict):
        raise LayoutError(f"[{block}.sizes] is not a table")
    found = {}
    for row in table["devices"]:
        name, kind = row["name"], row["kind"]
        entry, parts = _size(sizes, row["size"], name, block)
        found[name] = []
        for part in part_names(name, parts):
            device = {"name": part, "kind": kind, "w": entry["w"], "l": entry["l"], "nf": entry["nf"],
                      "d": row["drain"], "g": row["gate"], "s": row["source"], "b": row["bulk"],
                      "gate_side": gate_side}
            if kind == "pfet" and row["bulk"] != SUPPLY:
                device.update(dummies=1, ring=True)
            elif kind == "pfet":
                device["well"] = "supply"
            found[name].append(device)
    return found


# ----------------------------------------------------------------------------
# Plan of a cell
# ----------------------------------------------------------------------------

def plan_cell(design, table, block, gate_side, arrays, layout_rows):
    """Devices, rows and the ring and dummy declaration of a cell.

    arrays maps each matched array to its devices, in the order their parts
    take turns, and its count of rows. Each of layout_rows lists, from the
    left, (array, k) for row k of an array, a device's name for all its
    parts, or a marker that the assembler reads, which passes through.
    """
    parts = drawn_parts(design, table, block, gate_side)
    names = {name: [device["name"] for device in devices] for name, devices in parts.items()}
    drawn = {array: common_centroid([(device, names[device]) for device in members], rows)
             for array, (members, rows) in arrays.items()}
    rows = []
    for row in layout_rows:
        placed = []
        for entry in row:
            if isinstance(entry, tuple):
                placed += drawn[entry[0]][entry[1]]
            else:
                placed += names.get(entry, [entry])
        rows.append(placed)
    devices = [device for devices in parts.values() for device in devices]

    # every part of a matched array ends in a dummy finger on each side
    matched = {name for array in drawn.values() for row in array for name in row}
    for device in devices:
        if device["name"] in matched:
            device["dummies"] = 1

    declared = {
        "supply":      SUPPLY,
        "bulk_driven": [device["name"] for device in devices if device.get("ring")],
        "arrays":      list(drawn.values()),
    }
    return devices, rows, declared

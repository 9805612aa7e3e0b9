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

# ============================================================================
# assemble.py    row placer and channel router for transistor lists
# ============================================================================

from dataclasses import dataclass, fields
from itertools import combinations

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect

from . import primitives
from . import technology as tech
from .technology import METAL, WELL, LayoutError


class AssemblyError(LayoutError):
    """A device list, placement or port list that cannot be built."""


@dataclass(frozen=True)
class Device:
    """One transistor of a cell, with its size in um and its nets."""
    name:      str
    kind:      str
    w:         float
    l:         float
    nf:        int
    d:         str
    g:         str
    s:         str
    b:         str
    dummies:   int = 0
    dummy:     str = None     # net of the dummy fingers, by default the bulk net
    well:      str = None     # well group of a pfet, by default a well of its own
    ring:      bool = False   # p+ guard ring around the pfet's well group
    gate_side: str = "drain"  # side of the diffusion that holds the gate strap

    @classmethod
    def of(cls, value):
        if isinstance(value, cls):
            return value
        known = {field.name for field in fields(cls)}
        unknown = set(value) - known
        if unknown:
            raise AssemblyError(f"device {value.get('name', '?')}: unknown keys {sorted(unknown)}")
        try:
            return cls(**value)
        except TypeError as error:
            raise AssemblyError(f"device {value.get('name', '?')}: {error}") from None


# Each pin needs its own met2 column, and two spare columns give the router
# room for stubs that cross the device.
SPARE_COLUMNS = 2
VIA1_REACH = METAL.via_size // 2 + METAL.met1_via_end
STUB_PAST_VIA1 = METAL.via_size // 2 + METAL.met2_via_end
STUB_PAST_VIA2 = METAL.via2_size // 2 + METAL.met2_via2_end
STUB_HALF = tech.STUB_WIDTH // 2
WELL_GAP_COLUMNS = -(-WELL.space // tech.COLUMN_PITCH)
RING_MARGIN = primitives.RING_CLEARANCE + primitives.RING_WIDTH + tech.IMPLANT.enclose_diff
# Rows keep two track pitches apart even where no track runs between them,
# which covers nwell.2a and every implant space.
INNER_CHANNEL = 2 * tech.TRACK_PITCH

# Marks the place in a row where it meets the cell's centre line
AXIS = "|"


# ----------------------------------------------------------------------------
# Checks on the input
# ----------------------------------------------------------------------------

def _split(row):
    """A row's device names, and how many of them lie left of the axis (None without one)."""
    marks = [index for index, name in enumerate(row) if name == AXIS]
    if len(marks) > 1:
        raise AssemblyError(f"row {list(row)} marks the axis {len(marks)} times")
    names = [name for name in row if name != AXIS]
    return names, (marks[0] if marks else None)


def _check(devices, rows, ports, supply, ground, apart, first, flip):
    names = [device.name for device in devices]
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise AssemblyError(f"devices named twice: {duplicates}")
    by_name = {device.name: device for device in devices}
    rows = [_split(row)[0] for row in rows]
    placed = [name for row in rows for name in row]
    missing = sorted(set(names) - set(placed))
    if missing:
        raise AssemblyError(f"devices in no row: {missing}")
    unknown = sorted(set(placed) - set(names))
    if unknown:
        raise AssemblyError(f"rows name unknown devices: {unknown}")
    twice = sorted({name for name in placed if placed.count(name) > 1})
    if twice:
        raise AssemblyError(f"devices placed twice: {twice}")
    if any(len(row) == 0 for row in rows):
        raise AssemblyError("a row is empty")

    nets = set()
    for device in devices:
        try:
            primitives.kind_of(device.kind)
        except LayoutError as error:
            raise AssemblyError(f"{device.name}: {error}") from None
        nets.update({device.d, device.g, device.s, device.b, device.dummy or device.b})
    for row in rows:
        kinds = {primitives.kind_of(by_name[name].kind) for name in row}
        if len(kinds) > 1:
            raise AssemblyError(f"row {list(row)} mixes nfets and pfets")

    groups = {}
    for device in devices:
        kind = primitives.kind_of(device.kind)
        if kind == "nfet":
            if device.b != ground:
                raise AssemblyError(f"{device.name}: an nfet's bulk is the substrate, "
                                    f"net {ground}, not {device.b}")
            if device.well or device.ring:
                raise AssemblyError(f"{device.name}: wells and guard rings belong to pfets")
        else:
            group = device.well or f"__{device.name}"
            groups.setdefault(group, []).append(device)
    for group, members in groups.items():
        bulks = {member.b for member in members}
        if len(bulks) > 1:
            raise AssemblyError(f"well group {group} holds bulk nets {sorted(bulks)}")

    for net in (supply, ground):
        if net not in nets:
            raise AssemblyError(f"supply or ground net {net} reaches no device")
    for port in ports:
        if port not in nets and port not in (supply, ground):
            raise AssemblyError(f"port {port} is on no device")
    if len(set(ports)) != len(ports):
        raise AssemblyError("a port is listed twice")
    for pair in apart:
        if len(pair) != 2 or len(set(pair)) != 2:
            raise AssemblyError(f"nets to keep apart come in pairs of two, not {list(pair)}")
        for net in pair:
            if net not in nets:
                raise AssemblyError(f"net {net}, to be kept apart, is on no device")
    for net in first:
        if net not in nets:
            raise AssemblyError(f"net {net}, to be routed first, is on no device")
    if len(set(first)) != len(first):
        raise AssemblyError("a net is listed twice to be routed first")
    outside = sorted(str(index) for index in flip if index not in range(len(rows)))
    if outside:
        raise AssemblyError(f"rows to flip {outside} are not rows of the cell")
    return by_name


# ----------------------------------------------------------------------------
# Blocks and rows
# ----------------------------------------------------------------------------

class Block:
    """Devices that abut in a row: one nfet, or the run of one pfet well group."""

    def __init__(self, kind, devices, dummy_strap, source_gate_strap=False, flipped=False):
        self.kind = kind
        self.devices = devices
        self.flipped = flipped
        self.group = None
        if kind == "pfet":
            self.group = devices[0].well or f"__{devices[0].name}"
        self.well_net = devices[0].b if kind == "pfet" else None
        self.ring = kind == "pfet" and any(device.ring for device in devices)
        self.shared = kind == "pfet" and len(devices) > 1
        self.instances = []
        self.geometries = []
        for device in devices:
            params = _template_params(device, "shared" if self.shared else "own", dummy_strap,
                                      source_gate_strap)
            template = primitives.TEMPLATES[f"{kind}_01v8_lvt"]
            try:
                self.instances.append(template.generate(name=device.name, params=params,
                                                        transform="MX" if flipped else "R0"))
            except LayoutError as error:
                raise AssemblyError(f"{device.name}: {error}") from None
            self.geometries.append(primitives.MosGeometry(kind, params))
        self.width = sum(geometry.cell_width for geometry in self.geometries)
        self.height = max(geometry.cell_height for geometry in self.geometries)
        if self.ring:
            self.offset = (tech.snap_up(RING_MARGIN, tech.PLACEMENT_PITCH[0]),
                           tech.snap_up(RING_MARGIN, tech.PLACEMENT_PITCH[1]))
            self.footprint = (self.width + 2 * self.offset[0], self.offset[1] + self.height + RING_MARGIN)
        else:
            self.offset = (0, 0)
            self.footprint = (self.width, self.height)
        self.x = 0

    def origin(self, bottom, height):
        """y of the devices' origin in a row of the given bottom and height.

        A flipped block hangs from the row's top, mirrored, so that the
        straps on the drain side of its diffusion face the channel below.
        """
        if self.flipped:
            return bottom + height - self.offset[1]
        return bottom + self.offset[1]

    def span(self, bottom, height):
        """Lowest and highest y of the devices."""
        y = self.origin(bottom, height)
        return (y - self.height, y) if self.flipped else (y, y + self.height)


def _template_params(device, well, dummy_strap, source_gate_strap=False):
    straps = 4 + (1 if device.dummies else 0)
    params = {"w": device.w, "l": device.l, "nf": device.nf, "dummies": device.dummies,
              "d": device.d, "g": device.g, "s": device.s, "b": device.b,
              "dummy": device.dummy or device.b, "dummy_strap": dummy_strap,
              "gate_side": device.gate_side, "source_gate_strap": source_gate_strap,
              "min_width": (straps + SPARE_COLUMNS) * tech.COLUMN_PITCH / 1000}
    if primitives.kind_of(device.kind) == "pfet":
        params["well"] = well
    return params


def _blocks(row, by_name, flipped=False):
    dummy_strap = any(by_name[name].dummies for name in row)
    source_gate_strap = any(by_name[name].gate_side == "source" for name in row)
    blocks = []
    for name in row:
        device = by_name[name]
        kind = primitives.kind_of(device.kind)
        group = (device.well or f"__{device.name}") if kind == "pfet" else None
        if blocks and kind == "pfet" and blocks[-1][1] == group:
            blocks[-1][2].append(device)
        else:
            blocks.append((kind, group, [device]))
    return [Block(kind, members, dummy_strap, source_gate_strap, flipped) for kind, _, members in blocks]


def _gap_columns(left, right):
    """Empty met2 columns between two blocks of a row.

    A ringed block keeps 300 nm of its footprint clear outside the ring's
    psdm, so one column keeps psdm.1 and nwell.2a to any neighbour.
    """
    if left.kind == "nfet":
        return 0
    if left.ring or right.ring:
        return 1
    if left.well_net == right.well_net:
        return 0
    return WELL_GAP_COLUMNS


# ----------------------------------------------------------------------------
# Channel routing
# ----------------------------------------------------------------------------

@dataclass
class Access:
    """A met1 strap that a net must reach, with alternatives where any one will do."""
    net:      str
    owner:    str
    choices:  list      # of (x0, x1, y), absolute


def _stack(row_heights, channel_heights):
    """Bottom of each channel and each row."""
    channels, rows = [], []
    y = 0
    for index, height in enumerate(channel_heights):
        channels.append(y)
        y += height
        if index < len(row_heights):
            rows.append(y)
            y += row_heights[index]
    return channels, rows, y


def _channel_heights(counts):
    last = len(counts) - 1
    heights = []
    for index, count in enumerate(counts):
        if count:
            heights.append((count + 1) * tech.TRACK_PITCH)
        else:
            heights.append(0 if index in (0, last) else INNER_CHANNEL)
    return heights


def _reach(choice):
    """The x span along a strap where a via1 fits."""
    x0, x1, _ = choice
    return x0 + VIA1_REACH, x1 - VIA1_REACH


def _columns_of(choice):
    low, high = _reach(choice)
    return range(-(-low // tech.COLUMN_PITCH), high // tech.COLUMN_PITCH + 1)


def _targets(accesses):
    """The x of each net that is nearest, summed over its straps, to every strap.

    The summed distance is flat between two strap ends where as many straps
    lie on either side; the middle of that flat is taken, so that mirrored
    nets get mirrored targets.
    """
    spans = {}
    for access in accesses:
        spans.setdefault(access.net, []).append([_reach(choice) for choice in access.choices])
    targets = {}
    for net, found in spans.items():
        ends = sorted({end for choices in found for span in choices for end in span})

        def cost(x):
            return sum(min(max(low - x, 0, x - high) for low, high in choices) for choices in found)

        costs = [cost(x) for x in ends]
        best = [x for x, value in zip(ends, costs) if value == min(costs)]
        targets[net] = (best[0] + best[-1]) / 2
    return targets


def _estimates(accesses, targets):
    """The columns that each net's track should span, each strap reached nearest its net's target."""
    pitch = tech.COLUMN_PITCH
    found = {}
    for access in accesses:
        target = targets[access.net]
        nearest = min(((abs(m * pitch - target), m) for choice in access.choices for m in _columns_of(choice)),
                      default=None)
        if nearest is None:
            continue
        first, last = found.get(access.net, (nearest[1], nearest[1]))
        found[access.net] = (min(first, nearest[1]), max(last, nearest[1]))
    return found


class Columns:
    """The met2 stubs drawn so far, column by column."""

    def __init__(self, apart):
        self.taken = {}
        self.apart = {frozenset(pair) for pair in apart}

    def free(self, m, low, high, net):
        """True where a stub of net from low to high fits in column m.

        A stub may overlap one of its own net, which it then joins. A net kept
        apart from another never runs beside it in the next column.
        """
        space = METAL.met2_space
        for other_low, other_high, other in self.taken.get(m, []):
            if other == net and high >= other_low and other_high >= low:
                continue
            if not (high + space <= other_low or other_high + space <= low):
                return False
        for side in (m - 1, m + 1):
            for other_low, other_high, other in self.taken.get(side, []):
                if frozenset((net, other)) in self.apart and high > other_low and other_high > low:
                    return False
        return True

    def added(self, m, low, high, net):
        """Length of met2 that a stub adds to what its net has in column m."""
        covered = 0
        edge = low
        for other_low, other_high in sorted((a, b) for a, b, other in self.taken.get(m, []) if other == net):
            start, end = max(other_low, edge), min(other_high, high)
            if end > start:
                covered += end - start
                edge = end
        return high - low - covered

    def take(self, m, low, high, net):
        self.taken.setdefault(m, []).append((low, high, net))


def _stub(y, track):
    """Bottom and top of a stub from a strap at y to a track."""
    low = min(y, track) - (STUB_PAST_VIA1 if y < track else STUB_PAST_VIA2)
    high = max(y, track) + (STUB_PAST_VIA2 if y < track else STUB_PAST_VIA1)
    return low, high


def _route(accesses, track_y, targets, apart, first):
    """Pick a met2 column for each access, the nets of first in their order,
    then the rest with fewest choices first.

    Each access takes the free column that adds least met2 and met3 to its
    net, nearest the net's target where several add the same. Returns
    {access index: (column, strap y, stub bottom, stub top)}.
    """
    pitch = tech.COLUMN_PITCH
    columns = Columns(apart)
    chosen = {}
    spans = {}

    rank = {net: index for index, net in enumerate(first)}
    counts = [sum(len(_columns_of(choice)) for choice in access.choices) for access in accesses]
    order = sorted(range(len(accesses)), key=lambda k: (rank.get(accesses[k].net, len(rank)),
                                                        counts[k], accesses[k].owner, k))
    for k in order:
        access = accesses[k]
        track = track_y[access.net]
        span = spans.get(access.net)
        best = None
        for choice in access.choices:
            low, high = _stub(choice[2], track)
            for m in _columns_of(choice):
                if not columns.free(m, low, high, access.net):
                    continue
                longer = 0 if span is None else max(0, span[0] - m, m - span[1]) * pitch
                cost = (columns.added(m, low, high, access.net) + longer,
                        abs(m * pitch - targets[access.net]), m)
                if best is None or cost < best[0]:
                    best = (cost, m, choice[2], low, high)
        if best is None:
            if counts[k] == 0:
                raise AssemblyError(f"{access.owner}: the {access.net} strap is too short for a via")
            raise AssemblyError(f"{access.owner}: no free met2 column reaches the {access.net} strap")
        _, m, y, low, high = best
        columns.take(m, low, high, access.net)
        chosen[k] = (m, y, low, high)
        spans[access.net] = (m, m) if span is None else (min(span[0], m), max(span[1], m))
    return chosen


def _spans(accesses, chosen):
    found = {}
    for k, access in enumerate(accesses):
        m = chosen[k][0]
        first, last = found.get(access.net, (m, m))
        found[access.net] = (min(first, m), max(last, m))
    return found


# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------

def _pull(accesses, centres):
    """How many more of each net's straps lie above than below each channel's centre."""
    pull = {}
    for access in accesses:
        for index, centre in enumerate(centres):
            y = min((choice[2] for choice in access.choices), key=lambda y: abs(y - centre))
            key = (access.net, index)
            pull[key] = pull.get(key, 0) + (1 if y > centre else -1)
    return pull


def _height_key(pull, first, net):
    """Sort key of a net among the tracks of its channel, lowest first.

    A net pulled up goes high and one pulled down goes low, and the nets of
    first take the outermost rows on their side, the earliest farthest out,
    so that the stubs of the nets routed first cross fewest other tracks.
    """
    side = (pull > 0) - (pull < 0)
    if net in first:
        rank = first.index(net)
        return (side, 1 if side > 0 else 0, -rank if side > 0 else rank, net)
    return (side, 0 if side > 0 else 1, pull, net)


def _overlap(a, b, gap):
    """True where two column spans come closer than gap columns."""
    return a[0] - gap < b[1] and b[0] - gap < a[1]


def _pack(members, spans, apart, gap):
    """Track rows of one channel from the bottom, each a list of nets.

    members come in order, those pulled down first. Each net takes the lowest
    row, no lower than the net before it, where it clears every net of that
    row by gap columns. Two nets kept apart never take neighbouring rows
    unless they clear each other so. A net without a span, and every net
    where spans is None, takes a row of its own.
    """
    def meet(a, b):
        if spans is None or a not in spans or b not in spans:
            return True
        return _overlap(spans[a], spans[b], gap)

    rows = []
    floor = 0
    for net in members:
        row = floor
        while True:
            if row == len(rows):
                rows.append([])
            clear = not any(meet(net, other) for other in rows[row])
            for side in (row - 1, row + 1):
                if clear and 0 <= side < len(rows):
                    clear = not any(frozenset((net, other)) in apart and meet(net, other) for other in rows[side])
            if clear:
                rows[row].append(net)
                floor = row
                break
            row += 1
    return rows


def _fits(channels, spans, apart, gap):
    """True where the packed rows hold with the spans that routing drew."""
    for rows in channels:
        for index, row in enumerate(rows):
            for a, b in combinations(row, 2):
                if _overlap(spans[a], spans[b], gap):
                    return False
            if index + 1 < len(rows):
                for a in row:
                    for b in rows[index + 1]:
                        if frozenset((a, b)) in apart and _overlap(spans[a], spans[b], gap):
                            return False
    return True


# ----------------------------------------------------------------------------
# Assembly
# ----------------------------------------------------------------------------

def _axis_of(blocks, left):
    """x of a row's axis: after its first left devices, or the row's middle."""
    pitch = tech.COLUMN_PITCH
    right_edge = blocks[-1].x + blocks[-1].footprint[0]
    if left is None:
        return tech.snap_down(right_edge / 2, pitch)
    edges = []
    for block in blocks:
        x = block.x + block.offset[0]
        for geometry in block.geometries:
            edges.append((x, block))
            x += geometry.cell_width
    if left == 0:
        return 0
    if left == len(edges):
        return right_edge
    x, block = edges[left]
    index = blocks.index(block)
    if x != block.x + block.offset[0] or index == 0:
        return x
    before = blocks[index - 1]
    return tech.snap_down((before.x + before.footprint[0] + block.x) / 2, pitch)


def _lay_rows(row_blocks, axes):
    """x of each block with every row's axis on one line, and the height of each row."""
    heights, positions = [], []
    for blocks, left in zip(row_blocks, axes):
        x = 0
        for index, block in enumerate(blocks):
            if index:
                x += _gap_columns(blocks[index - 1], block) * tech.COLUMN_PITCH
            block.x = x
            x += block.footprint[0]
        heights.append(tech.snap_up(max(block.footprint[1] for block in blocks), tech.TRACK_PITCH))
        positions.append(_axis_of(blocks, left))
    line = max(positions)
    for blocks, position in zip(row_blocks, positions):
        for block in blocks:
            block.x += line - position
    low = min(blocks[0].x for blocks in row_blocks)
    for blocks in row_blocks:
        for block in blocks:
            block.x -= low
    return heights


def _ring_origin(block, bottom, height):
    return (block.x + block.offset[0] - primitives.RING_CLEARANCE,
            block.span(bottom, height)[0] - primitives.RING_CLEARANCE)


def _ring_params(block, ground):
    clearance = 2 * primitives.RING_CLEARANCE
    return {"width": (block.width + clearance) / 1000, "height": (block.height + clearance) / 1000,
            "net": ground}


def _accesses(row_blocks, row_bottoms, row_heights, ground):
    """Every strap to reach, with the rows at the given heights."""
    found = []
    for blocks, bottom, height in zip(row_blocks, row_bottoms, row_heights):
        for block in blocks:
            x = block.x + block.offset[0]
            y = block.origin(bottom, height)
            for instance, geometry in zip(block.instances, block.geometries):
                for pin in instance.pins.values():
                    relative = np.asarray(pin.xy) - np.asarray(instance.xy)
                    (x0, y0), (x1, y1) = np.sort(relative, axis=0)
                    found.append(Access(pin.netname, instance.name, [(x + x0, x + x1, y + (y0 + y1) // 2)]))
                x += geometry.cell_width
            if block.ring:
                origin = _ring_origin(block, bottom, height)
                choices = []
                for pin in primitives.guard_ring.pins(_ring_params(block, ground)).values():
                    (x0, y0), (x1, y1) = np.sort(pin.xy, axis=0)
                    choices.append((origin[0] + x0, origin[0] + x1, origin[1] + (y0 + y1) // 2))
                found.append(Access(ground, f"ring of {block.group}", choices))
    return found


def _channels(accesses, centres, first):
    """The channel of each net, the one nearest its straps.

    Where several channels are as near, the net takes the one that holds
    fewest nets so far, so that a net whose straps lie far above and below
    leaves the channels of the nets of first, which choose before it.
    """
    rank = {net: index for index, net in enumerate(first)}
    channel_of = {}
    load = [0] * len(centres)
    for net in sorted({access.net for access in accesses}, key=lambda net: (rank.get(net, len(rank)), net)):
        mine = [access for access in accesses if access.net == net]
        costs = [(sum(min(abs(choice[2] - centre) for choice in access.choices) for access in mine),
                  load[index], index) for index, centre in enumerate(centres)]
        channel_of[net] = min(costs)[2]
        load[channel_of[net]] += 1
    return channel_of


def _place(design, row_blocks, row_bottoms, row_heights, ground):
    placement = tech.placement_grid()
    for row, (blocks, bottom, height) in enumerate(zip(row_blocks, row_bottoms, row_heights)):
        for position, block in enumerate(blocks):
            x = block.x + block.offset[0]
            y = block.origin(bottom, height)
            for instance, geometry in zip(block.instances, block.geometries):
                design.place(instance, grid=placement,
                             mn=[x // tech.PLACEMENT_PITCH[0], y // tech.PLACEMENT_PITCH[1]])
                x += geometry.cell_width
            if block.shared:
                y0 = min(geometry.well_box[1] for geometry in block.geometries)
                y1 = max(geometry.well_box[3] for geometry in block.geometries)
                if block.flipped:
                    y0, y1 = -y1, -y0
                x0 = block.x + block.offset[0]
                design.append(Rect(xy=[[x0, y + y0], [x0 + block.width, y + y1]],
                                   layer=["nwell", "drawing"], netname=block.well_net,
                                   name=f"well_{row}_{position}"))
            if block.ring:
                ring = primitives.guard_ring.generate(name=f"ring_{row}_{position}",
                                                      params=_ring_params(block, ground))
                ring.xy = np.array(_ring_origin(block, bottom, height))
                design.append(ring)


def _wire(design, accesses, chosen, track_y, ports):
    """Stubs, vias and tracks; returns what was drawn for each net."""
    grid = tech.routing_grid_23()
    record = {net: {"track": None, "stubs": []} for net in track_y}
    columns_of = {net: [] for net in track_y}
    for k, access in enumerate(accesses):
        m, y, low, high = chosen[k]
        x = m * tech.COLUMN_PITCH
        via = tech.VIA1.generate(name=f"via1_{k}")
        via.xy = np.array([x, y])
        design.append(via)
        design.append(Rect(xy=[[x - STUB_HALF, low], [x + STUB_HALF, high]], layer=["met2", "drawing"],
                           netname=access.net, name=f"stub_{k}"))
        if m not in columns_of[access.net]:
            design.append(grid.via(mn=[m, track_y[access.net] // tech.TRACK_PITCH]))
            columns_of[access.net].append(m)
        record[access.net]["stubs"].append({"owner": access.owner, "x": x, "low": low, "high": high})

    for net, y in track_y.items():
        row = y // tech.TRACK_PITCH
        first, last = min(columns_of[net]), max(columns_of[net])
        track = grid.route(mn=[[first, row], [last, row]], direction="horizontal")
        track.netname = net
        track.name = f"track_{net}"
        design.append(track)
        extension = grid.hextension[0]
        box = [[first * tech.COLUMN_PITCH - extension, y - tech.TRACK_WIDTH // 2],
               [last * tech.COLUMN_PITCH + extension, y + tech.TRACK_WIDTH // 2]]
        record[net]["track"] = {"y": y, "x0": box[0][0], "x1": box[1][0]}
        if net in ports:
            design.append(Pin(xy=np.array(box), layer=["met3", "pin"], netname=net, name=net))
    return record


def assemble(cell, devices, rows, ports, supply, ground, apart=(), first=(), flip=()):
    """Place devices in rows, bottom to top, and route every net.

    devices are Device objects or mappings of their fields; rows list device
    names, bottom row first and left to right. A row may hold AXIS once, where
    it meets the cell's centre line; a row without it is centred on that line.
    Each device sits on the placement grid. Each net gets one met3 track in
    the channel nearest its straps, and each strap a met2 stub to that track
    in the free column that adds least wire. Tracks that do not meet share a
    row of their channel. apart lists pairs of nets that never take
    neighbouring track rows or columns; the nets of first pick their columns
    before all others, in that order. The rows numbered in flip are drawn
    upside down, drain side lowest. Ports are labelled on their tracks.
    design.params["routing"] records the tracks and stubs of each net.
    """
    devices = [Device.of(device) for device in devices]
    rows = [list(row) for row in rows]
    ports = list(ports)
    apart = [tuple(pair) for pair in apart]
    first = list(first)
    flip = set(flip)
    by_name = _check(devices, rows, ports, supply, ground, apart, first, flip)
    apart = {frozenset(pair) for pair in apart}
    split = [_split(row) for row in rows]
    row_blocks = [_blocks(names, by_name, index in flip) for index, (names, _) in enumerate(split)]
    row_heights = _lay_rows(row_blocks, [left for _, left in split])

    # Channels, with the rows stacked tight
    empty = _channel_heights([0] * (len(rows) + 1))
    bottoms, row_bottoms, _ = _stack(row_heights, empty)
    centres = [bottom + height / 2 for bottom, height in zip(bottoms, empty)]
    accesses = _accesses(row_blocks, row_bottoms, row_heights, ground)
    targets = _targets(accesses)
    channel_of = _channels(accesses, centres, first)
    pull = _pull(accesses, centres)
    members = [sorted((net for net in channel_of if channel_of[net] == index),
                      key=lambda net: _height_key(pull[net, index], first, net))
               for index in range(len(rows) + 1)]

    # Tracks packed on the spans that the straps promise, then on the spans
    # that routing drew, and one row a net where those do not settle
    gap = -(-(2 * tech.TRACK_OVERRUN + METAL.met3_space) // tech.COLUMN_PITCH)
    spans = _estimates(accesses, targets)
    attempts = len(channel_of) + 1
    for attempt in range(attempts + 1):
        if attempt == attempts:
            spans = None
        channels = [_pack(names, spans, apart, gap) for names in members]
        channel_bottoms, row_bottoms, height = _stack(row_heights, _channel_heights([len(c) for c in channels]))
        track_y = {net: bottom + (index + 1) * tech.TRACK_PITCH
                   for bottom, packed in zip(channel_bottoms, channels)
                   for index, row in enumerate(packed) for net in row}
        accesses = _accesses(row_blocks, row_bottoms, row_heights, ground)
        chosen = _route(accesses, track_y, targets, apart, first)
        drawn = _spans(accesses, chosen)
        if spans is None or _fits(channels, drawn, apart, gap):
            break
        spans = {net: (min(span[0], drawn[net][0]), max(span[1], drawn[net][1])) for net, span in spans.items()}

    # Drawing
    design = Design(name=cell, libname=tech.LIBRARY)
    _place(design, row_blocks, row_bottoms, row_heights, ground)
    record = _wire(design, accesses, chosen, track_y, ports)
    design.params = {"routing": record, "height": height}
    return design

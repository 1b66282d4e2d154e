"""Rows of generator transistors, common-centroid orders, buses, taps and trunks"""

from dataclasses import dataclass, field

from .drawing import MCON, MOS_COLUMN_HALF, WIRE, Instance, LayoutError, Mos, via1

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
MODELS = {"nfet": NFET, "pfet": PFET}

BUS_PITCH = WIRE + 0.3
ROW_GAP = 0.6
DEVICE_GAP = {"nfet": 0.5, "pfet": 0.3}
TAP = 0.5
STRIP = 0.41
STRIP_DIFF = 0.3
STRIP_GAP = 0.4
STRIP_END = 0.7
NWELL_ENCLOSURE = 0.2
SUPPLY = {"nfet": "avss", "pfet": "avdd"}


@dataclass
class Unit:
    """One generator device of a row; a dummy ties every terminal to its supply"""

    name: str
    kind: str
    w: float
    l: float
    nf: int
    drain: str = ""
    gate: str = ""
    source: str = ""
    dummy: bool = False
    drain_first: bool = False

    def columns(self):
        """Net of each source or drain column, left to right"""
        if self.dummy:
            return [SUPPLY[self.kind]] * (self.nf + 1)
        ends = (self.drain, self.source) if self.drain_first else (self.source, self.drain)
        return [ends[k % 2] for k in range(self.nf + 1)]


def centroid_order(counts, dummies=1):
    """One row's order of group letters, each group's centroid at the row's centre

    Every group must have an even count; the left half is interleaved and the right half
    mirrors it, and dummy letters D stand at both ends.
    """
    if not counts:
        raise LayoutError("a common-centroid row needs at least one group")
    for letter, count in counts.items():
        if letter == "D" or len(letter) != 1:
            raise LayoutError(f"group names are single letters other than D, not {letter!r}")
        if count < 2 or count % 2:
            raise LayoutError(f"group {letter} has {count} devices; a mirrored row needs an even count")
    left = {letter: count // 2 for letter, count in counts.items()}
    total = sum(left.values())
    placed = {letter: 0 for letter in left}
    half = []
    for k in range(total):
        # The group furthest behind its even share goes next
        letter = min(left, key=lambda g: ((placed[g] + 0.5) / left[g], sorted(left).index(g)))
        placed[letter] += 1
        half.append(letter)
    return ["D"] * dummies + half + half[::-1] + ["D"] * dummies


def centroid(order, letter, pitch=1.0):
    """Mean position of a letter in an order, in pitches from the row's centre"""
    places = [k for k, item in enumerate(order) if item == letter]
    if not places:
        raise LayoutError(f"no {letter} in the order")
    return (sum(places) / len(places) - (len(order) - 1) / 2) * pitch


@dataclass
class Row:
    """A placed row: the devices, its extent and the y of each bus"""

    units: list
    mos: list
    y0: float
    y1: float
    buses: dict = field(default_factory=dict)


def row_width(units, gap=None):
    kinds = {unit.kind for unit in units}
    if len(kinds) != 1:
        raise LayoutError(f"a row holds one kind of device, not {sorted(kinds)}")
    kind = kinds.pop()
    gap = DEVICE_GAP[kind] if gap is None else gap
    shapes = [Mos(0, 0, unit.w, unit.l, unit.nf, True, unit.kind) for unit in units]
    return sum(mos.width for mos in shapes) + gap * (len(units) - 1)


def place_row(drawing, units, x0, y0, gate_top, sd_nets, gate_nets, x_span, gap=None):
    """Place units left to right from (x0, y0) and wire them to met2 buses

    The gate buses lie on the gate side and the source and drain buses on the other, in the
    order given, nearest first. Buses run over x_span, so that trunks beside the row reach them.
    A tap strip on li runs between the devices and their source and drain buses, joined to the
    supply bus at both ends, and a pfet row gets an n-well over it all.
    Returns the Row with its extent and bus positions.
    """
    kind = units[0].kind
    row_width(units, gap)
    gap = DEVICE_GAP[kind] if gap is None else gap
    supply = SUPPLY[kind]
    if supply not in sd_nets:
        raise LayoutError(f"{drawing.cell}: a {kind} row needs a bus for {supply}")
    for unit in units:
        for net in unit.columns():
            if net not in sd_nets:
                raise LayoutError(f"{drawing.cell}: {unit.name} needs a bus for {net}")
        if not unit.dummy and unit.gate not in gate_nets:
            raise LayoutError(f"{drawing.cell}: {unit.name} needs a gate bus for {unit.gate}")
    shapes = [Mos(0, 0, unit.w, unit.l, unit.nf, gate_top, kind) for unit in units]
    height = max(mos.height for mos in shapes)
    width = row_width(units, gap)
    shape = shapes[0].shape

    # Vertical plan, bottom up: buses, tap strip, devices, buses (gate on top), or the mirror
    below, above = (sd_nets, gate_nets) if gate_top else (gate_nets, sd_nets)
    buses = {}
    y = y0 + WIRE / 2
    for net in reversed(below):
        buses[net] = y
        y += BUS_PITCH
    y = y - BUS_PITCH + WIRE / 2 + STRIP_GAP if below else y0
    if gate_top:
        strip = (y, y + STRIP)
        y_dev = strip[1] + STRIP_DIFF - shape["dy_top"]
        y_top = y_dev + height
    else:
        y_dev = y
        diff_top = y_dev + shape["dy_bottom"] + max(unit.w for unit in units)
        strip = (diff_top + STRIP_DIFF, diff_top + STRIP_DIFF + STRIP)
        y_top = max(y_dev + height, strip[1])
    y = y_top + STRIP_GAP + WIRE / 2
    for net in above:
        buses[net] = y
        y += BUS_PITCH
    y1 = y - BUS_PITCH + WIRE / 2 if above else y_top

    placed = []
    x = x0
    for unit, mos in zip(units, shapes):
        mos = Mos(x, y_dev, unit.w, unit.l, unit.nf, gate_top, kind)
        placed.append(mos)
        drawing.instances.append(Instance(unit.name, MODELS[kind], mos.x, mos.y, dict(
            w=unit.w, l=unit.l, nf=unit.nf, topc=int(gate_top), botc=int(not gate_top))))
        wire_unit(drawing, unit, mos, buses, gate_top)
        x += mos.width + gap

    # Tap strip, joined to the supply bus beyond both ends of the row
    tap_kind, contact = ("nsd", "nsc") if kind == "pfet" else ("psd", "psc")
    sx0, sx1 = x0 - STRIP_END, x0 + width + STRIP_END
    drawing.add(tap_kind, sx0, strip[0], sx1, strip[1], supply)
    inset = (STRIP - MCON) / 2
    drawing.add(contact, sx0 + inset, strip[0] + inset, sx1 - inset, strip[1] - inset, supply)
    drawing.add("locali", sx0 + inset - 0.08, strip[0] + inset - 0.08, sx1 - inset + 0.08, strip[1] - inset + 0.08,
                supply)
    for xc in (sx0 + STRIP / 2, sx1 - STRIP / 2):
        drawing.add("mcon", xc - MCON / 2, strip[0] + inset, xc + MCON / 2, strip[1] - inset, supply)
        y_bus = buses[supply]
        drawing.add("metal1", xc - WIRE / 2, min(y_bus - WIRE / 2, strip[0]), xc + WIRE / 2,
                    max(y_bus + WIRE / 2, strip[1]), supply)
        via1(drawing, xc, y_bus, supply)
    if kind == "pfet":
        drawing.add("nwell", sx0 - NWELL_ENCLOSURE, min(strip[0], y_dev) - NWELL_ENCLOSURE,
                    sx1 + NWELL_ENCLOSURE, max(strip[1], y_top) + NWELL_ENCLOSURE, supply)

    for net, y in buses.items():
        drawing.add("metal2", x_span[0], y - WIRE / 2, x_span[1], y + WIRE / 2, net)
    return Row(units, placed, y0, y1, buses)


def wire_unit(drawing, unit, mos, buses, gate_top):
    d0, d1 = mos.diff_y
    first, last = mos.gate_pad(0), mos.gate_pad(unit.nf - 1)
    nets = unit.columns()

    # Columns to their buses on the side away from the gate
    for k, net in enumerate(nets):
        x = mos.column_x(k)
        y_bus = buses[net]
        if gate_top:
            drawing.add("metal1", x - MOS_COLUMN_HALF, y_bus - WIRE / 2, x + MOS_COLUMN_HALF, d0, net)
        else:
            drawing.add("metal1", x - MOS_COLUMN_HALF, d1, x + MOS_COLUMN_HALF, y_bus + WIRE / 2, net)
        via1(drawing, x, y_bus, net)

    # Gate pads joined; a dummy's gate joins its outer columns
    if unit.dummy:
        net = nets[0]
        if gate_top:
            drawing.add("metal1", mos.column_x(0) - MOS_COLUMN_HALF, d0, mos.column_x(unit.nf) + MOS_COLUMN_HALF,
                        first[3], net)
        else:
            drawing.add("metal1", mos.column_x(0) - MOS_COLUMN_HALF, first[1],
                        mos.column_x(unit.nf) + MOS_COLUMN_HALF, d1, net)
        return
    drawing.add("metal1", first[0], first[1], last[2], first[3], unit.gate)
    x = (first[0] + last[2]) / 2
    drop = min(last[2] - first[0], 2 * WIRE) / 2
    y_bus = buses[unit.gate]
    if gate_top:
        drawing.add("metal1", x - drop, first[1], x + drop, y_bus + WIRE / 2, unit.gate)
    else:
        drawing.add("metal1", x - drop, y_bus - WIRE / 2, x + drop, first[3], unit.gate)
    via1(drawing, x, y_bus, unit.gate)


def trunk(drawing, net, x, rows, width=WIRE):
    """A met1 trunk at x joining the net's buses in the rows given"""
    ys = [row.buses[net] for row in rows if net in row.buses]
    if len(ys) < 2:
        raise LayoutError(f"{drawing.cell}: a trunk of {net} needs buses in two rows, found {len(ys)}")
    drawing.add("metal1", x - width / 2, min(ys) - WIRE / 2, x + width / 2, max(ys) + WIRE / 2, net)
    for y in ys:
        via1(drawing, x, y, net)


def tap_strip(drawing, x0, y0, x1, y1, net, kind="psd"):
    """A substrate (psd) or n-well (nsd) tap with li, mcon and met1 over it"""
    contact = {"psd": "psc", "nsd": "nsc"}[kind]
    inset = (min(x1 - x0, y1 - y0) - MCON) / 2
    li = (min(x1 - x0, y1 - y0) - 0.34) / 2
    drawing.add(kind, x0, y0, x1, y1, net)
    drawing.add(contact, x0 + inset, y0 + inset, x1 - inset, y1 - inset, net)
    drawing.add("locali", x0 + li, y0 + li, x1 - li, y1 - li, net)
    drawing.add("mcon", x0 + inset, y0 + inset, x1 - inset, y1 - inset, net)
    return drawing.add("metal1", x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05, net)


def tap_ring(drawing, x0, y0, x1, y1, net="avss", width=TAP):
    """A closed substrate tap ring; returns its bottom side's met1"""
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
             (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]
    metal = [tap_strip(drawing, *side, net) for side in sides]
    return metal[0]


def centre_order(counts, dummies=1):
    """One row's mirrored order in which one group may have an odd count and takes the centre

    The odd group leads each half, so that it alternates with the others across the centre,
    as in D K B K B K D.
    """
    odd = [letter for letter, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise LayoutError(f"a mirrored row holds at most one group of odd count, not {', '.join(sorted(odd))}")
    if not odd:
        return centroid_order(counts, dummies)
    centre = odd[0]
    for letter, count in counts.items():
        if letter == "D" or len(letter) != 1:
            raise LayoutError(f"group names are single letters other than D, not {letter!r}")
        if count < 1 or (letter != centre and count < 2):
            raise LayoutError(f"group {letter} has {count} devices; too few for a mirrored row")
    left = {letter: count // 2 for letter, count in counts.items() if count // 2}
    placed = {letter: 0 for letter in left}
    rank = sorted(left, key=lambda g: (g != centre, g))
    half = []
    for _ in range(sum(left.values())):
        letter = min(left, key=lambda g: ((placed[g] + 0.5) / left[g], rank.index(g)))
        placed[letter] += 1
        half.append(letter)
    return ["D"] * dummies + half + [centre] + half[::-1] + ["D"] * dummies


def centroid_rows(groups, rows, dummies=1):
    """Orders of several mirrored rows that each hold every group equally

    groups maps each letter to its count over all rows. Each row is mirrored about its centre,
    and the groups' order in the half row turns by one place from row to row, so that every
    group takes every place equally often and its centroid is the block's centre.
    """
    if rows < 1:
        raise LayoutError(f"a block needs at least one row, not {rows}")
    for letter, count in groups.items():
        if letter == "D" or len(letter) != 1:
            raise LayoutError(f"group names are single letters other than D, not {letter!r}")
        if count < 2 * rows or count % (2 * rows):
            raise LayoutError(f"group {letter} has {count} devices; {rows} mirrored rows need a multiple of {2 * rows}")
    base = centroid_order({letter: count // rows for letter, count in groups.items()}, dummies=0)
    half = base[:len(base) // 2]
    orders = []
    for r in range(rows):
        turned = half[r % len(half):] + half[:r % len(half)]
        orders.append(["D"] * dummies + turned + turned[::-1] + ["D"] * dummies)
    return orders

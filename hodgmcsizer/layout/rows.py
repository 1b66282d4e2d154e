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


SWAP = {"A": "B", "B": "A"}
# Slots that a symmetric row may move its A and B pairs in all, away from an even interleave
MAX_SHIFT = 8


def mirror_swap(order):
    """The order seen in a mirror about its centre with the sides A and B exchanged"""
    return [SWAP.get(letter, letter) for letter in reversed(order)]


def preferred_signs(count):
    """Preferred signs from the centre out: A B B A repeating, which balances every four"""
    return [(1, -1, -1, 1)[k % 4] for k in range(count)]


def signs_to_zero(distances, prefer):
    """Signs for the distances whose signed sum is zero, the preferred sign wherever one is left

    Distances are whole numbers; returns None when no choice of signs sums to zero.
    """
    reach = [{0}]
    for d in reversed(distances):
        reach.append({total + s * d for total in reach[-1] for s in (1, -1)})
    reach.reverse()
    if 0 not in reach[0]:
        return None
    signs, total = [], 0
    for k, (d, first) in enumerate(zip(distances, prefer)):
        for sign in (first, -first):
            if -(total + sign * d) in reach[k + 1]:
                signs.append(sign)
                total += sign * d
                break
    return signs


def side_signs(count, centre):
    """Signs of the A device at each distance from the centre, nearest first, so that A's centroid is the centre

    Without a centre slot the distances are 1, 3, 5 half pitches, with one they are 2, 4, 6;
    the preference is A B B A from the centre out, so that A and B interleave.
    """
    distances = [2 * (k + 1) if centre else 2 * k + 1 for k in range(count)]
    return signs_to_zero(distances, preferred_signs(count))


def one_row(count, centre=None):
    """One row of count A and count B, mirror-and-swap symmetric, with A's centroid at the centre

    An odd count needs a centre slot, filled with the letter centre (a device that is its own
    mirror image, or a dummy).
    """
    if count < 1:
        raise LayoutError(f"a mirrored row needs at least one device a side, not {count}")
    if count % 2 and centre is None:
        raise LayoutError(f"{count} devices a side need a centre slot in one row")
    signs = side_signs(count, count % 2 == 1)
    if signs is None:
        raise LayoutError(f"no mirrored row of {count} devices a side has each side's centroid at its centre")
    right = ["A" if sign > 0 else "B" for sign in signs]
    middle = [centre] if count % 2 else []
    return mirror_swap(right) + middle + right


def mirrored_order(count, rows=1, dummies=1, centre=None):
    """Rows of count A and count B devices, each row mirror-and-swap symmetric about the centre

    Mirroring a row about its centre and exchanging A and B gives the same row, so the two sides
    of a node are mirror images; each side's centroid lies at the centre of the array. One row
    takes an even count of 4 or more (A B B A B A A B for 4), or an odd count whose distances
    balance around a centre slot (3: A B B C A A B, with C the letter centre). Several rows
    share the count evenly: rows that can each hold their share this way alternate with their
    exchange; otherwise an even number of rows alternates A B A B over B A B A. Dummy letters D
    stand at both ends of every row. A count that cannot be placed so is refused.
    """
    if not isinstance(count, int) or count < 1:
        raise LayoutError(f"a mirrored order needs a whole count of at least 1 a side, not {count!r}")
    if not isinstance(rows, int) or rows < 1:
        raise LayoutError(f"a mirrored order needs at least one row, not {rows!r}")
    if count % rows:
        raise LayoutError(f"{count} devices a side do not share evenly over {rows} rows")
    share = count // rows
    ends = ["D"] * dummies
    if rows == 1:
        return [ends + one_row(share, centre) + ends]
    if share % 2 == 0 and side_signs(share, False) is not None:
        row = one_row(share)
        return [ends + (row if r % 2 == 0 else [SWAP[x] for x in row]) + ends for r in range(rows)]
    if rows % 2 == 0:
        return [ends + [("A", "B")[(k + r) % 2] for k in range(2 * share)] + ends for r in range(rows)]
    raise LayoutError(f"{count} devices a side over {rows} rows: {share} a row fit no mirrored row, and an odd "
                      f"number of rows cannot pair them")


def symmetric_row(count, groups, dummies=1, balanced=True):
    """One row of count A and count B devices with groups that are their own mirror images

    The A and B devices are placed as mirrored_order does; every other group (letter to count)
    lies in mirror pairs, so that its centroid is the centre. A group of odd count puts its odd
    device in the centre slot, or, when two groups are odd, the two odd devices share the pair of
    slots nearest the centre. A slot left over takes a dummy D. Groups interleave from the centre
    out. One or two devices a side cannot have their centroid at the centre: they are refused,
    or with balanced false placed as mirror images nearest the centre.
    """
    for letter in groups:
        if letter in ("A", "B", "D") or len(letter) != 1:
            raise LayoutError(f"group names are single letters other than A, B and D, not {letter!r}")
    if count in (1, 2) and balanced:
        raise LayoutError(f"no symmetric row of {count} devices a side has each side's centroid at its centre")
    odd = [letter for letter in sorted(groups) if groups[letter] % 2]
    centre_slot = count % 2 == 1 or len(odd) % 2 == 1
    centre = odd.pop(0) if centre_slot and odd else ("D" if centre_slot else None)
    if len(odd) % 2:
        odd.append("D")
    broken = [(odd[k], odd[k + 1]) for k in range(0, len(odd), 2)]
    pairs = {letter: n // 2 for letter, n in groups.items() if n // 2}
    shares = {"": count, **pairs}

    # The pairs nearest the centre hold the odd devices; then the groups interleave, each going
    # next when it is furthest behind its even share
    def interleave(shares):
        placed = {key: 0 for key in shares}
        sequence = []
        for k in range(sum(shares.values())):
            key = min((key for key in shares if placed[key] < shares[key]),
                      key=lambda g: ((placed[g] + 0.5) / shares[g], list(shares).index(g)))
            placed[key] += 1
            sequence.append(key)
        return sequence

    first = len(broken)
    size = first + count + sum(pairs.values())
    ideal = [first + k for k, key in enumerate(interleave({"": count, **pairs})) if key == ""]
    others = interleave(pairs) if pairs else []

    def signs_at(slots):
        distances = [2 * (k + 1) if centre_slot else 2 * k + 1 for k in slots]
        return signs_to_zero(distances, preferred_signs(len(slots)))

    # The A and B pairs where the interleave puts them, or moved as little as balancing needs
    def shifted(k, budget):
        if k == count:
            yield []
            return
        for delta in sorted(range(-budget, budget + 1), key=abs):
            for rest in shifted(k + 1, budget - abs(delta)):
                yield [ideal[k] + delta] + rest

    found = None if count > 2 else (ideal, preferred_signs(count))
    for budget in range(MAX_SHIFT + 1 if found is None else 0):
        for slots in shifted(0, budget):
            if len(set(slots)) < count or min(slots, default=first) < first or max(slots, default=0) >= size:
                continue
            signs = signs_at(sorted(slots))
            if signs is not None:
                found = sorted(slots), signs
                break
        if found:
            break
    if not found:
        raise LayoutError(f"no symmetric row of {count} devices a side among {groups} has each side's centroid "
                          f"at its centre")
    slots, signs = found
    rest = iter(others)
    sequence = [None] * first + [("" if k in slots else next(rest)) for k in range(first, size)]
    right, left = [], []
    sign = iter(signs)
    for k, key in enumerate(sequence):
        if key is None:
            left.append(broken[k][0])
            right.append(broken[k][1])
        elif key == "":
            letter = "A" if next(sign) > 0 else "B"
            right.append(letter)
            left.append(SWAP[letter])
        else:
            right.append(key)
            left.append(key)
    middle = [centre] if centre_slot else []
    ends = ["D"] * dummies
    return ends + left[::-1] + middle + right + ends


@dataclass
class Row:
    """A placed row: the devices, its extent and the y of each bus"""

    units: list
    mos: list
    y0: float
    y1: float
    buses: dict = field(default_factory=dict)
    sd_buses: dict = field(default_factory=dict)
    gate_buses: dict = field(default_factory=dict)

    def bus_ys(self, net):
        """Every bus of the net in this row: one on each side for a net that is both a gate and a column"""
        return sorted({y for side in (self.sd_buses, self.gate_buses, self.buses) for key, y in side.items()
                       if key == net})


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
    side_buses = ({}, {})
    y = y0 + WIRE / 2
    for net in reversed(below):
        buses[net] = y
        side_buses[0][net] = y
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
        side_buses[1][net] = y
        y += BUS_PITCH
    y1 = y - BUS_PITCH + WIRE / 2 if above else y_top
    sd_buses, gate_buses = (side_buses[0], side_buses[1]) if gate_top else (side_buses[1], side_buses[0])

    placed = []
    x = x0
    for unit, mos in zip(units, shapes):
        mos = Mos(x, y_dev, unit.w, unit.l, unit.nf, gate_top, kind)
        placed.append(mos)
        drawing.instances.append(Instance(unit.name, MODELS[kind], mos.x, mos.y, dict(
            w=unit.w, l=unit.l, nf=unit.nf, topc=int(gate_top), botc=int(not gate_top))))
        wire_unit(drawing, unit, mos, buses, gate_top, sd_buses, gate_buses)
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
        y_bus = sd_buses[supply]
        drawing.add("metal1", xc - WIRE / 2, min(y_bus - WIRE / 2, strip[0]), xc + WIRE / 2,
                    max(y_bus + WIRE / 2, strip[1]), supply)
        via1(drawing, xc, y_bus, supply)
    if kind == "pfet":
        drawing.add("nwell", sx0 - NWELL_ENCLOSURE, min(strip[0], y_dev) - NWELL_ENCLOSURE,
                    sx1 + NWELL_ENCLOSURE, max(strip[1], y_top) + NWELL_ENCLOSURE, supply)

    for net, y in [*side_buses[0].items(), *side_buses[1].items()]:
        drawing.add("metal2", x_span[0], y - WIRE / 2, x_span[1], y + WIRE / 2, net)
    return Row(units, placed, y0, y1, buses, sd_buses, gate_buses)


def wire_unit(drawing, unit, mos, buses, gate_top, sd_buses=None, gate_buses=None):
    """Columns to the source and drain buses and the gate to its bus; a net in both takes the bus of its side"""
    sd_buses = buses if sd_buses is None else sd_buses
    gate_buses = buses if gate_buses is None else gate_buses
    d0, d1 = mos.diff_y
    first, last = mos.gate_pad(0), mos.gate_pad(unit.nf - 1)
    nets = unit.columns()

    # Columns to their buses on the side away from the gate
    for k, net in enumerate(nets):
        x = mos.column_x(k)
        y_bus = sd_buses[net]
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
    y_bus = gate_buses[unit.gate]
    if gate_top:
        drawing.add("metal1", x - drop, first[1], x + drop, y_bus + WIRE / 2, unit.gate)
    else:
        drawing.add("metal1", x - drop, y_bus - WIRE / 2, x + drop, first[3], unit.gate)
    via1(drawing, x, y_bus, unit.gate)


def trunk(drawing, net, x, rows, width=WIRE):
    """A met1 trunk at x joining the net's buses in the rows given, both of a row that has one on each side"""
    ys = [y for row in rows for y in row.bus_ys(net)]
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

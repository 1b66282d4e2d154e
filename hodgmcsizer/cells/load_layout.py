"""Load cell layouts: rxlpf_load1 to rxlpf_load3 from one placer"""

from dataclasses import dataclass

from .. import kit
from ..layout import rows
from ..layout.drawing import WIRE, Drawing, LayoutError, check_wires, via1
from .load import LoadSizes

PORTS = ("outp", "outn", "vcm", "cmo", "vsteer", "vbp", "vbn", "avdd", "avss")
SIDE = {"A": "p", "B": "n"}
SENSE = ["Vp", "Ap", "An", "Vn"]
OTHER = {"outp": "outn", "outn": "outp", "tp": "tn", "tn": "tp"}
# Source and drain buses nearest the devices first, and gate buses, in the order a row takes those it needs
SD_ORDER = ("avdd", "avss", "tp", "tn", "na", "cmo", "outp", "outn")
GATE_ORDER = ("vbn", "vcm", "outp", "outn", "na", "cmo", "vsteer", "vbp")
# Trunks on the left, from the rows outwards; the right side has the mirror image with p and n exchanged
TRUNKS = ("avdd", "avss", "vbp", "vbn", "na", "cmo", "outp", "outn", "tp", "tn")
GUTTER = 0.6
RING_GAP = 0.6
NFET_TO_PFET = 1.0
# Amplifier groups in the symmetric row: the letters stand for these devices
AMP = {"N": "XN", "M": "XM", "K": "XD"}
FINGER_CHOICES = (1, 2, 4)
SQUARE_SLACK = 1.05


@dataclass
class Band:
    """One row to place: its units, orientation and buses"""

    units: list
    gate_top: bool
    sd_nets: list
    gate_nets: list

    @property
    def kind(self):
        return self.units[0].kind

    @property
    def width(self):
        return rows.row_width(self.units)


@dataclass(frozen=True)
class Plan:
    """Fingers of each fixed unit and the rows they take"""

    fixed_nf: int
    fixed_rows: int


class Namer:
    def __init__(self):
        self.counts = {}

    def __call__(self, prefix):
        n = self.counts.get(prefix, 0)
        self.counts[prefix] = n + 1
        return f"{prefix}{n}"


def nets_in(units, gate):
    found = set()
    for unit in units:
        if unit.dummy:
            found.add(rows.SUPPLY[unit.kind])
        elif gate:
            found.add(unit.gate)
        else:
            found.update(unit.columns())
    return found


def band(units, gate_top, sd_first=(), gate_first=()):
    """A row with the buses its units need, those named first nearest the devices"""
    supply = rows.SUPPLY[units[0].kind]
    sd = nets_in(units, False) | {supply}
    order = [net for net in dict.fromkeys((*sd_first, supply)) if net in sd]
    order += [net for net in SD_ORDER if net in sd and net not in order]
    gates = nets_in(units, True) - {supply}
    gate_order = [net for net in gate_first if net in gates]
    gate_order += [net for net in GATE_ORDER if net in gates and net not in gate_order]
    return Band(units, gate_top, order, gate_order)


def units_of(letters, make, dummy):
    """Units of an order, left to right; a unit right of the axis with an odd finger count is mirrored"""
    units = []
    middle = (len(letters) - 1) / 2
    for k, letter in enumerate(letters):
        unit = dummy() if letter == "D" else make(letter)
        unit.drain_first = k > middle and unit.nf % 2 == 1
        units.append(unit)
    return units


def fixed_bands(sizes, plan, name):
    per_side = sizes.fixed_fingers // plan.fixed_nf
    first_row = rows.mirrored_order(per_side, plan.fixed_rows)[0]
    bands = []
    for r in range(plan.fixed_rows):
        # Rows that share their source and drain buses hold the same order, so that their columns
        # meet; the pairs alternate with the exchange
        letters = first_row if r // 2 % 2 == 0 else [rows.SWAP.get(x, x) for x in first_row]

        def make(letter):
            side = SIDE[letter]
            return rows.Unit(name(f"XF{side}"), "pfet", sizes.fixed_w, sizes.fixed_l, plan.fixed_nf,
                             drain=f"out{side}", gate="vbp", source="avdd")

        def dummy():
            return rows.Unit(name("XDUMF"), "pfet", sizes.fixed_w, sizes.fixed_l, 1, dummy=True)

        # Rows face each other in turn and share their buses. The avdd bus shields the two sides'
        # buses from each other, and each side's bus has the same neighbours: avdd and the space
        # over a tap strip
        first = ("outp", "avdd", "outn") if r % 2 == 0 else ("outn", "avdd", "outp")
        bands.append(band(units_of(letters, make, dummy), r % 2 == 1, first))
    return bands


def amp_band(sizes, name):
    groups = {"N": sizes.amp_fingers, "M": sizes.mirror_fingers, "K": sizes.diode_fingers}
    # One or two steered pfets a side cannot be centred; they stay mirrored
    letters = rows.symmetric_row(sizes.steered_fingers, {k: v for k, v in groups.items() if v},
                                 balanced=sizes.steered_fingers > 2)

    def make(letter):
        if letter in SIDE:
            side = SIDE[letter]
            return rows.Unit(name(f"XS{side}"), "pfet", sizes.steered_w, sizes.steered_l, 1,
                             drain=f"out{side}", gate="vsteer", source="avdd")
        drain, gate = {"N": ("na", "na"), "M": ("cmo", "na"), "K": ("cmo", "cmo")}[letter]
        return rows.Unit(name(AMP[letter]), "pfet", sizes.steered_w, sizes.steered_l, 1,
                         drain=drain, gate=gate, source="avdd")

    def dummy():
        return rows.Unit(name("XDUMS"), "pfet", sizes.steered_w, sizes.steered_l, 1, dummy=True)

    return band(units_of(letters, make, dummy), True, ("na", "outp", "avdd", "outn", "cmo"))


def tail_orders(count):
    """The tails of the two sides: mirrored rows, two when the count allows each side's centroid on the axis"""
    for n_rows in (2, 1, 4):
        try:
            return rows.mirrored_order(count, n_rows)
        except LayoutError:
            continue
    # Too few to centre: the two sides side by side, still mirror images
    half = ["A" if k % 2 == 0 else "B" for k in range(2 * count)]
    return [["D"] + half + ["D"]]


def nfet_bands(sizes, name):
    """The tails' mirrored rows, the sense quad Vp Ap An Vn in the middle of the top one

    The quad centres the node-side pair and the vcm-side pair alike; the other tail rows hold
    dummies of the sense devices' size there, so that the tails stand in the same columns.
    """
    bands = []
    for r, letters in enumerate(tail_orders(sizes.sense_tail_fingers)):
        inner = letters[1:-1]
        half = len(inner) // 2
        middle = SENSE if r == 0 else ["d"] * len(SENSE)

        def make(letter):
            if letter in SIDE:
                side = SIDE[letter]
                return rows.Unit(name(f"XT{side}"), "nfet", sizes.tail_w, sizes.tail_l, 1,
                                 drain=f"t{side}", gate="vbn", source="avss")
            if letter == "d":
                return rows.Unit(name("XDUMV"), "nfet", sizes.sense_w, sizes.sense_l, 1, dummy=True)
            pair, side = letter
            drain, gate = ("na", f"out{side}") if pair == "A" else ("cmo", "vcm")
            return rows.Unit(f"X{pair}{side}", "nfet", sizes.sense_w, sizes.sense_l, 1,
                             drain=drain, gate=gate, source=f"t{side}")

        def dummy():
            return rows.Unit(name("XDUMT"), "nfet", sizes.tail_w, sizes.tail_l, 1, dummy=True)

        order = ["D"] + inner[:half] + middle + inner[half:] + ["D"]
        # The sense row's gate buses have quiet neighbours: vcm by outp, vbn by outn, and below
        # outn the avss bus of the tail row under it
        if r == 0:
            first = ("avss", "tp", "tn")
        else:
            first = ("tn", "tp", "avss") if r % 2 else ("tp", "tn", "avss")
        bands.append(band(units_of(order, make, dummy), False, first, ("outp", "vcm", "vbn", "outn")))
    return bands[::-1]


def bands_of(sizes, plan):
    """Every row, bottom up, each centred on the axis x = 0 with a dummy at both ends

    The sense-tail nfets lie in mirrored rows, with the sense quad in the middle of the top one.
    Above them the steered pfets of the two sides share one row with the amplifier's pfets, all of
    one size: the steered pfets mirrored and centred, XN, XM and XD in mirror pairs between them.
    The fixed pfets fill the rows on top, each row mirrored and centred. The p side (A) and the
    n side (B) of every node are mirror images about the axis.
    """
    name = Namer()
    return nfet_bands(sizes, name) + [amp_band(sizes, name)] + fixed_bands(sizes, plan, name)


def plans(sizes):
    """Every way of cutting the fixed pfets into units and rows that keeps each row mirrored and centred"""
    found = []
    for nf in FINGER_CHOICES:
        if sizes.fixed_fingers % nf:
            continue
        per_side = sizes.fixed_fingers // nf
        for n_rows in range(1, per_side + 1):
            if per_side % n_rows:
                continue
            try:
                rows.mirrored_order(per_side, n_rows)
            except LayoutError:
                continue
            found.append(Plan(nf, n_rows))
    if not found:
        raise LayoutError(f"{sizes.cell}: no mirrored rows hold {sizes.fixed_fingers} fixed pfets a side")
    return found


def facing(band):
    """Nets of a band's buses below and above its devices, bottom up"""
    below, above = (band.sd_nets, band.gate_nets) if band.gate_top else (band.gate_nets, band.sd_nets)
    return list(reversed(below)), list(above)


def can_share(lower, upper):
    """Whether upper may take lower's top buses as its bottom ones

    The nets must match in order, and where there are several, the wires that reach them from
    both rows must meet in the same columns on the same nets.
    """
    shared = facing(lower)[1]
    if upper.kind != lower.kind or not shared or facing(upper)[0] != shared:
        return False
    if len(shared) == 1:
        return True

    def wires(b, sd):
        return [(u.w, u.l, u.nf, tuple(u.columns()) if sd or u.dummy else u.gate) for u in b.units]

    sd = not lower.gate_top
    return wires(lower, sd) == wires(upper, sd)


def place_rows(drawing, bands, span):
    """Rows bottom up above the ring, each centred on the axis; a row shares the buses it can"""
    placed = []
    y = rows.TAP + RING_GAP
    for k, b in enumerate(bands):
        if k:
            previous = bands[k - 1]
            shared = facing(previous)[1]
            if can_share(previous, b):
                y = placed[-1].bus_ys(shared[0])[-1] - WIRE / 2
            else:
                y = placed[-1].y1 + (NFET_TO_PFET if b.kind != previous.kind else rows.ROW_GAP)
        placed.append(rows.place_row(drawing, b.units, -b.width / 2, y, b.gate_top, b.sd_nets, b.gate_nets, span))

    # One n-well over the pfet rows, which lie closer than the well spacing where they share buses
    wells = [rect for rect in drawing.rects if rect.layer == "nwell"]
    if len(wells) > 1:
        drawing.add("nwell", min(r.x0 for r in wells), min(r.y0 for r in wells), max(r.x1 for r in wells),
                    max(r.y1 for r in wells), "avdd")
    return placed


def trunk_columns(placed):
    """Gutter column of each net that needs a trunk, from the rows out; trunks apart in y share one"""
    columns, where = [], {}
    for net in TRUNKS:
        ys = [y for row in placed for y in row.bus_ys(net)]
        if len(ys) < 2:
            continue
        lo, hi = min(ys), max(ys)
        for k, taken in enumerate(columns):
            if all(hi + rows.BUS_PITCH <= a or b + rows.BUS_PITCH <= lo for a, b in taken):
                taken.append((lo, hi))
                where[net] = k
                break
        else:
            columns.append([(lo, hi)])
            where[net] = len(columns) - 1
    return where, len(columns)


def draw(sizes: LoadSizes, plan: Plan, cell):
    bands = bands_of(sizes, plan)
    where, count = trunk_columns(place_rows(Drawing(cell), bands, (-1.0, 1.0)))
    drawing = Drawing(cell)
    half = max(b.width for b in bands) / 2 + rows.STRIP_END + rows.NWELL_ENCLOSURE
    trunk_x = [half + GUTTER + k * rows.BUS_PITCH for k in range(count)]
    inner = trunk_x[-1] + WIRE / 2
    ring_x = inner + RING_GAP
    edge = ring_x + rows.TAP
    placed = place_rows(drawing, bands, (-inner, inner))
    top = placed[-1].y1 + RING_GAP + rows.TAP

    # Trunks on both sides of the rows, the right side's the mirror image with p and n exchanged
    for net, k in where.items():
        rows.trunk(drawing, net, -trunk_x[k], placed)
        rows.trunk(drawing, OTHER.get(net, net), trunk_x[k], placed)

    # Ports: one bus of each runs on over the ring to the cell's edges and carries the label
    for port in PORTS:
        row = next((row for row in reversed(placed) if row.bus_ys(port)), None)
        if row is None:
            raise LayoutError(f"{cell}: no bus of port {port}")
        y = row.bus_ys(port)[0]
        drawing.label(port, drawing.add("metal2", -edge, y - WIRE / 2, edge, y + WIRE / 2, port))
        if port == "avss":
            for x in (-ring_x - rows.TAP / 2, ring_x + rows.TAP / 2):
                via1(drawing, x, y, port)
    rows.tap_ring(drawing, -edge, 0.0, edge, top, "avss")
    return drawing


def extent(drawing):
    rects = drawing.rects
    return (min(r.x0 for r in rects), min(r.y0 for r in rects), max(r.x1 for r in rects), max(r.y1 for r in rects))


def choose(sizes: LoadSizes, cell):
    """The plan nearest a square; within 5% of it the finest interleave, then the least area"""
    scored = []
    for plan in plans(sizes):
        x0, y0, x1, y1 = extent(draw(sizes, plan, cell))
        scored.append((max(x1 - x0, y1 - y0), (x1 - x0) * (y1 - y0), plan))
    best = min(side for side, _, _ in scored)
    near = [item for item in scored if item[0] <= SQUARE_SLACK * best]
    return min(near, key=lambda item: (item[2].fixed_nf, item[1]))[2]


def place(sizes: LoadSizes, kit_name="sky130", cell=None, plan=None):
    """Place and wire one load cell, its two sides mirrored about x = 0"""
    kit.check_kit(kit_name)
    sizes.check()
    cell = cell or sizes.cell
    if cell != sizes.cell:
        raise LayoutError(f"the sizes of {sizes.cell} do not draw {cell}")
    plan = plan or choose(sizes, cell)
    drawing = draw(sizes, plan, cell)
    check_wires(drawing)
    return drawing

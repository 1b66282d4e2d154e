"""rxlpf_bias placement"""

from .. import kit
from ..layout import rows
from ..layout.drawing import WIRE, Drawing, Instance, LayoutError, Res, check_wires, via1
from .bias import RES_HIGH, RES_XHIGH, BiasSizes, string

CAP = "sky130_fd_pr__cap_mim_m3_1"
PORTS = ("vbn", "vcm", "avdd", "avss")
NAMED = ("rs", "pg", "ng")

# A diode's drain bus and its gate bus are apart in a row until a trunk joins them, so the
# drain side goes by its own name while the row is placed
DRAIN = "~d"

# Trunks beside the rows, nearest the devices first
LEFT = ("vcm", "vbn", "rs", "rg")
RIGHT = ("avdd", "pg", "ng", "x")
TRUNK_CLEAR = 1.2
RING = rows.TAP
RING_GAP = 0.3
RES_GAP = 0.8
STRING_GAP = 2.0
MIRROR_ROWS = (4, 2, 1)

# The MIM generator's output from its box origin, measured on w 30 l 30 and w 12 l 20: the
# met3 bottom plate reaches 1.86 um past the cap's side in x, where its via3 strip lies, the
# mimcap layer starts 0.2 um in and the met4 over the contact 0.4 um in
MIM_M3_RIGHT = 1.86
MIM_CAP = 0.2
MIM_TOP = 0.4

# Unrelated met3 keeps 1.34 um from the mimcap (capm.11); the pad of the top plate keeps more
MIM_PAD_SPACE = 1.74
MIM_PAD = 1.2
MIM_GAP = 0.6
MIM_LEAD = 1.0
VIA2 = 0.28
VIA3 = 0.32
CUT_PITCH = 1.0


def base(net):
    return net.removesuffix(DRAIN)


def mirrored_units(order, make, count=None):
    """Units of a mirrored row from its order, each turned towards the row's centre

    count holds the next index of each letter, so that rows that share it number on.
    """
    count = {} if count is None else count
    units = []
    for position, letter in enumerate(order):
        index = count.get(letter, 0)
        count[letter] = index + 1
        unit = make(letter, index)
        unit.drain_first = position >= len(order) / 2
        units.append(unit)
    return units


def join(drawing, net, x, ys):
    """A met1 trunk at x with a via to the met2 bus at each y"""
    drawing.add("metal1", x - WIRE / 2, min(ys) - WIRE / 2, x + WIRE / 2, max(ys) + WIRE / 2, net)
    for y in ys:
        via1(drawing, x, y, net)


def cut(drawing, layer, size, x, y, net):
    drawing.add(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)


def place(sizes: BiasSizes, kit_name="sky130", cell="rxlpf_bias"):
    """Place and wire the bias cell about x = 0 from its bottom edge at y = 0"""
    kit.check_kit(kit_name)
    sizes.check()
    drawing = Drawing(cell)
    s = sizes

    # Multiplier row: the diode A against the ratioed B, start-up sense and injector outside
    def multiplier(letter, index):
        if letter == "D":
            return rows.Unit(f"XDM{index}", "nfet", s.pair_w, s.pair_l, 1, dummy=True)
        if letter == "A":
            return rows.Unit(f"XM1_{index}", "nfet", s.pair_w, s.pair_l, 1, "ng" + DRAIN, "ng", "avss")
        return rows.Unit(f"XM2_{index}", "nfet", s.pair_w, s.pair_l, 1, "pg", "ng", "rs")

    order_m = rows.centroid_order({"A": s.pair_fingers, "B": s.pair_fingers * s.ratio})
    sense = rows.Unit("XS", "nfet", s.sense_w, s.sense_l, 1, "x", "ng", "avss")
    inject = rows.Unit("XI", "nfet", s.inject_w, s.inject_l, 1, "pg", "x" + DRAIN, "avss", drain_first=True)
    pair_m = mirrored_units(order_m, multiplier)
    units_m = [sense] + pair_m + [inject]
    x_m = -rows.row_width(pair_m) / 2 - rows.row_width([sense]) - rows.DEVICE_GAP["nfet"]

    # Reference and tail copies interdigitated, the replica's pair devices beside them
    def reference(letter, index):
        if letter == "D":
            return rows.Unit(f"XDK{index}", "nfet", s.tail_w, s.tail_l, 1, dummy=True)
        if letter == "B":
            return rows.Unit(f"XB{index}", "nfet", s.tail_w, s.tail_l, 1, "vbn" + DRAIN, "vbn", "avss")
        return rows.Unit(f"XK{index}", "nfet", s.tail_w, s.tail_l, 1, "rc", "vbn", "avss")

    order_k = rows.centre_order({"K": s.copy_fingers, "B": s.reference_fingers})
    pair = [rows.Unit(f"XQ{i}", "nfet", s.pair_w, s.pair_l, 1, "rg" + DRAIN, "rg", "rc") for i in range(s.pair_fingers)]
    half = len(pair) // 2
    units_k = pair[:half] + mirrored_units(order_k, reference) + pair[half:]
    for unit in pair[half:]:
        unit.drain_first = True

    # Mirror block: the four outputs in every row, turned from row to row
    groups = {"1": "ng", "2": "pg" + DRAIN, "3": "vbn", "4": "vcm"}

    def mirror(letter, index):
        if letter == "D":
            return rows.Unit(f"XDP{index}", "pfet", s.mirror_w, s.mirror_l, 1, dummy=True)
        return rows.Unit(f"XP{letter}_{index}", "pfet", s.mirror_w, s.mirror_l, 1, groups[letter], "pg", "avdd")

    count_p = next((r for r in MIRROR_ROWS if s.mirror_fingers % (2 * r) == 0), None)
    if count_p is None:
        raise LayoutError(f"{cell}: {s.mirror_fingers} mirror fingers do not fill mirrored rows")
    orders_p = rows.centroid_rows({letter: s.mirror_fingers for letter in groups}, count_p)
    count = {}
    units_p = [mirrored_units(order, mirror, count) for order in orders_p]

    # Start-up pull-ups in series from avdd to x, gates at avss
    chain = ["avdd"] + [f"u{i + 1}" for i in range(s.pullup_count - 1)] + ["x"]
    units_u = [rows.Unit(f"XU{i}", "pfet", s.pullup_w, s.pullup_l, 1, chain[i + 1], "avss", chain[i])
               for i in range(s.pullup_count)]

    # Resistor strings
    strings = [string("XR", "rs", "avss", s.r_high_l, s.r_xhigh_l),
               string("XO", "vcm", "rg", s.off_high_l, s.off_xhigh_l)]
    widths = {RES_HIGH: 0.69, RES_XHIGH: 1.41}
    string_width = [sum(widths[bar.model] for bar in bars) + RES_GAP * (len(bars) - 1) for bars in strings]

    # Widths and the trunk columns beside the widest row
    x_k = -rows.row_width(units_k) / 2
    width = max([2 * max(-x_m, x_m + rows.row_width(units_m))]
                + [rows.row_width(units) for units in [units_k, units_u] + units_p])
    x_strings = -width / 2
    if x_strings + sum(string_width) + 2 * STRING_GAP > x_k - rows.STRIP_END:
        raise LayoutError(f"{cell}: the resistor strings and the reference row do not fit beside each other")
    trunk_x = {}
    for side, nets in ((-1, LEFT), (1, RIGHT)):
        for k, net in enumerate(nets):
            trunk_x[net] = side * (width / 2 + TRUNK_CLEAR + k * rows.BUS_PITCH)
    span_half = width / 2 + TRUNK_CLEAR + (max(len(LEFT), len(RIGHT)) - 1) * rows.BUS_PITCH + RING_GAP
    span = (-span_half, span_half)
    ring_in = span_half + RING_GAP
    ring_out = ring_in + RING
    ring_mid = ring_in + RING / 2

    # Ports on met2 across the whole cell, just above the ring's bottom side
    y = RING + 0.5
    ports = rows.Row([], [], y, 0, {})
    for net in PORTS:
        ports.buses[net] = y + WIRE / 2
        rect = drawing.add("metal2", -ring_out, y, ring_out, y + WIRE, net)
        drawing.label(net, rect)
        y += rows.BUS_PITCH
    ports.y1 = y - rows.BUS_PITCH + WIRE

    # Rows of nfets; the reference row's buses also take the strings' ends
    row_m = rows.place_row(drawing, units_m, x_m, ports.y1 + rows.ROW_GAP, True,
                           ["avss", "rs", "pg", "ng" + DRAIN, "x"], ["ng", "x" + DRAIN], span)
    row_k = rows.place_row(drawing, units_k, x_k, row_m.y1 + rows.ROW_GAP, True,
                           ["avss", "rc", "vbn" + DRAIN, "rg" + DRAIN, "rs", "vcm"], ["vbn", "rg"], span)

    # Resistor strings left of the reference row, over its buses
    ends = {"rs": "rs", "vcm": "vcm", "rg": "rg" + DRAIN, "avss": "avss"}
    x_res = x_strings
    y_res = max(row_k.buses[net] for net in ends.values()) + WIRE / 2 + rows.ROW_GAP
    top_res = y_res
    for bars in strings:
        placed = []
        for bar in bars:
            res = Res(x_res, y_res, widths[bar.model], bar.l)
            placed.append(res)
            drawing.instances.append(Instance(bar.name, bar.model, res.x, res.y, dict(w=res.w, l=res.l)))
            x_res += res.w + RES_GAP
            top_res = max(top_res, res.y + res.height)
        x_res += STRING_GAP - RES_GAP

        # Links alternate top and bottom with the bottoms aligned; both ends are at the bottom
        for i in range(len(placed) - 1):
            top = i % 2 == 0
            a, b = placed[i].pad(top), placed[i + 1].pad(top)
            y0, y1 = (a[3] - WIRE, a[3]) if top else (a[1], a[1] + WIRE)
            drawing.add("metal1", a[0], y0, b[2], y1, bars[i].b)
        for res, net in ((placed[0], bars[0].a), (placed[-1], bars[-1].b)):
            pad = res.pad(False)
            y_bus = row_k.buses[ends[net]]
            drawing.add("metal1", pad[0], y_bus - WIRE / 2, pad[2], pad[1] + WIRE, net)
            via1(drawing, (pad[0] + pad[2]) / 2, y_bus, net)

    # Start-up pull-ups at the right, near the trunks of avdd and x
    row_u = rows.place_row(drawing, units_u, width / 2 - rows.row_width(units_u), row_k.y1 + rows.ROW_GAP, True,
                           chain, ["avss"], span)

    # Mirror rows
    row_p = []
    y = max(top_res, row_u.y1) + rows.ROW_GAP
    for units in units_p:
        row = rows.place_row(drawing, units, -rows.row_width(units) / 2, y, True,
                             ["avdd", "pg" + DRAIN, "ng", "vbn", "vcm"], ["pg"], span)
        row_p.append(row)
        y = row.y1 + rows.ROW_GAP

    # Trunks: each joins every bus of its net, a diode's drain side included
    for net, x in trunk_x.items():
        ys = [row.buses[key] for row in [ports, row_m, row_k, row_u] + row_p
              for key in row.buses if base(key) == net]
        join(drawing, net, x, ys)

    # The avss buses reach the ring on both sides
    for y in (ports.buses["avss"], row_m.buses["avss"], row_k.buses["avss"], row_u.buses["avss"]):
        drawing.add("metal2", -ring_mid - WIRE / 2, y - WIRE / 2, ring_mid + WIRE / 2, y + WIRE / 2, "avss")
        for x in (-ring_mid, ring_mid):
            via1(drawing, x, y, "avss")

    # Ring
    y_top = row_p[-1].y1 + rows.ROW_GAP + RING
    rows.tap_ring(drawing, -ring_out, 0.0, ring_out, y_top, "avss")

    # Decoupling MIM over the nfet rows, its cap centred on the axis
    side = s.decap_side
    y_avss, y_vcm = ports.buses["avss"], ports.buses["vcm"]
    x_mim = -(side / 2 + MIM_CAP)
    y_mim = y_avss + MIM_GAP
    drawing.instances.append(Instance("XC", CAP, x_mim, y_mim, dict(w=side, l=side)))

    # Bottom plate: a met3 apron down over the avss port, with via2 along it
    m3_right = x_mim + side + MIM_M3_RIGHT
    drawing.add("metal3", x_mim, y_avss - VIA2 / 2 - 0.05, m3_right, y_mim + 0.1, "avss")
    for k in range(int((m3_right - x_mim - CUT_PITCH) / CUT_PITCH) + 1):
        cut(drawing, "via2", VIA2, x_mim + CUT_PITCH / 2 + k * CUT_PITCH, y_avss, "avss")

    # Top plate: a met4 lead out to the left, down through a met3 pad to the vcm port
    x_pad = x_mim - MIM_PAD_SPACE - MIM_PAD / 2
    y_via3 = y_vcm + MIM_PAD - 0.1
    drawing.add("metal3", x_pad - MIM_PAD / 2, y_vcm - VIA2 / 2 - 0.05, x_pad + MIM_PAD / 2, y_via3 + 0.5, "vcm")
    cut(drawing, "via2", VIA2, x_pad, y_vcm, "vcm")
    cut(drawing, "via3", VIA3, x_pad, y_via3, "vcm")
    y_lead = y_mim + 2 * MIM_LEAD
    drawing.add("metal4", x_pad - MIM_PAD / 2, y_via3 - 0.4, x_pad + MIM_PAD / 2, y_lead + MIM_LEAD / 2, "vcm")
    drawing.add("metal4", x_pad - MIM_PAD / 2, y_lead - MIM_LEAD / 2, x_mim + MIM_TOP + 0.3, y_lead + MIM_LEAD / 2,
                "vcm")

    # Diodes' drain buses take their net's name back
    for rect in drawing.rects:
        rect.net = base(rect.net)

    # Named nets for the benches, on the multiplier row's buses
    for net in NAMED:
        y = row_m.buses[net]
        rect = next(r for r in drawing.rects if r.layer == "metal2" and r.net == net
                    and abs(r.y0 - (y - WIRE / 2)) < 1e-6 and r.x1 - r.x0 > width)
        drawing.label(net, rect, port=False)

    check_wires(drawing)
    return drawing

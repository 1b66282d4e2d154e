"""rxlpf_replica: placement"""

from dataclasses import dataclass

from .. import kit
from ..layout import rows
from ..layout.drawing import GRID, WIRE, Drawing, Instance, LayoutError, Res, Use, check_wires, snap, via1
from . import gm
from .replica import ReplicaSizes, replica_from_dict

PORTS = ("vcm", "vbp", "vbn", "avdd", "avss")
RES_XHIGH = "sky130_fd_pr__res_xhigh_po_1p41"
RES_W = 1.41

TRUNK_PITCH = WIRE + 0.3
RES_GAP = 1.0
RING = 0.5

# Trunks beside the rows, innermost first, and between the steered row and the unit
LEFT = ("r", "vbp", "avdd")
RIGHT = ("r", "vcm", "vbn")
MIDDLE = ("sg", "ma")

# The unit's buses and the nets of the replica that they join
UNIT_NETS = {"inp": "vcm", "inn": "vcm", "outp": "r", "outn": "r", "vbn": "vbn"}


@dataclass(frozen=True)
class ReplicaLayoutSizes:
    """The replica's sizes and those of the unit it holds"""

    replica: ReplicaSizes
    unit: gm.GmSizes


def layout_from_dict(data, where="rxlpf_replica"):
    if not isinstance(data, dict) or set(data) != {"replica", "unit"}:
        raise LayoutError(f"{where}: expected a table with replica and unit, found {data!r:.80}")
    return ReplicaLayoutSizes(replica_from_dict(data["replica"], f"{where}: replica"),
                              gm.gm_from_dict(data["unit"], f"{where}: unit"))


def spread_order(counts):
    """Order of group letters, each group spread evenly along the row"""
    if not counts or any(not isinstance(count, int) or count < 1 for count in counts.values()):
        raise LayoutError(f"a spread row needs groups of at least one device, not {counts}")
    placed = {letter: 0 for letter in counts}
    order = []
    for _ in range(sum(counts.values())):
        # The group furthest behind its even share goes next
        letter = min(counts, key=lambda g: ((placed[g] + 0.5) / counts[g], sorted(counts).index(g)))
        placed[letter] += 1
        order.append(letter)
    return order


def named(groups, order):
    """Units for an order of letters, each letter taking its group's next unit"""
    taken = {letter: iter(units) for letter, units in groups.items()}
    return [next(taken[letter]) for letter in order]


def part(device, k):
    """Name of the k-th drawn part of a schematic device"""
    return f"{device}_{k}"


def device_of(name):
    """Schematic device of a drawn instance or part"""
    return name.split("_")[0]


def gate_alias(net):
    # place_row keeps one bus a net, so a diode's gate bus carries a name of its own until it is placed
    return net + ".g"


def rename(drawing, start, alias, net):
    for rect in drawing.rects[start:]:
        if rect.net == alias:
            rect.net = net


def join(drawing, net, x, ys):
    """A met1 trunk at x with a via1 at each bus height"""
    drawing.add("metal1", x - WIRE / 2, min(ys) - WIRE / 2, x + WIRE / 2, max(ys) + WIRE / 2, net)
    for y in ys:
        via1(drawing, x, y, net)


def place(sizes: ReplicaLayoutSizes, kit_name="sky130", cell="rxlpf_replica"):
    """Place and wire the replica around a use of rxlpf_gm, centred on x = 0"""
    kit.check_kit(kit_name)
    if not isinstance(sizes, ReplicaLayoutSizes):
        raise LayoutError(f"{cell}: expected ReplicaLayoutSizes, found {type(sizes).__name__}")
    s = sizes.replica.check()
    unit = gm.place(sizes.unit.check(), kit_name, "rxlpf_gm")
    drawing = Drawing(cell)
    if s.r_bars % 2:
        raise LayoutError(f"{cell}: {s.r_bars} bars in series leave one end at the bottom, under the amplifier's buses")

    # Fixed loads: rows of eight between dummies
    per_row = 8
    if s.fixed_fingers % per_row:
        raise LayoutError(f"{cell}: {s.fixed_fingers} fixed fingers do not fill rows of {per_row}")
    fixed_rows = []
    for k in range(s.fixed_fingers // per_row):
        units = [rows.Unit(f"XFD{2 * k}", "pfet", s.fixed_w, s.fixed_l, 1, dummy=True)]
        units += [rows.Unit(f"XF{k * per_row + i}", "pfet", s.fixed_w, s.fixed_l, 1, drain="r", gate="vbp",
                            source="avdd") for i in range(per_row)]
        units.append(rows.Unit(f"XFD{2 * k + 1}", "pfet", s.fixed_w, s.fixed_l, 1, dummy=True))
        fixed_rows.append(units)

    # Stand-ins with their diode spread along one row, then the mirror in common centroid
    sg_gate, ma_gate = gate_alias("sg"), gate_alias("ma")
    steered = dict(w=s.steered_w, l=s.steered_l, nf=1)
    groups = {
        "S": [rows.Unit(f"XS{i}", "pfet", **steered, drain="r", gate=sg_gate, source="avdd")
              for i in range(s.standin_fingers)],
        "G": [rows.Unit(f"XD{i}", "pfet", **steered, drain="sg", gate=sg_gate, source="avdd")
              for i in range(s.standin_diode)],
        "N": [rows.Unit(f"XN{i}", "pfet", **steered, drain="ma", gate=ma_gate, source="avdd")
              for i in range(s.mirror_fingers)],
        "M": [rows.Unit(f"XM{i}", "pfet", **steered, drain="vbp", gate=ma_gate, source="avdd")
              for i in range(s.mirror_fingers)],
    }
    mirror = rows.centroid_order({"N": s.mirror_fingers, "M": s.mirror_fingers}, dummies=0)
    order = spread_order({"S": s.standin_fingers, "G": s.standin_diode}) + mirror
    steered_units = ([rows.Unit("XSD0", "pfet", **steered, dummy=True)] + named(groups, order)
                     + [rows.Unit("XSD1", "pfet", **steered, dummy=True)])

    # Amplifier pair in halves, mirrored about the row's centre between the sense device and the tails.
    # The schematic gives XA and XV one finger each; LVS merges the halves again.
    sense = dict(w=s.sense_w, l=s.sense_l, nf=1)
    half = dict(w=s.sense_w / 2, l=s.sense_l, nf=1)
    if abs(snap(half["w"]) - half["w"]) > 1e-9:
        raise LayoutError(f"{cell}: half of sense_w = {s.sense_w} um is off the {GRID} um grid")
    kit.check_device(rows.NFET, half["w"], half["l"])
    tail = dict(w=s.tail_w, l=s.tail_l, nf=1)
    nfet_units = [
        rows.Unit("XND0", "nfet", **tail, dummy=True),
        rows.Unit("XK", "nfet", **tail, drain="tc", gate="vbn", source="avss"),
        rows.Unit("XC", "nfet", **sense, drain="sg", gate="vcm", source="tc"),
        rows.Unit(part("XA", 1), "nfet", **half, drain="ma", gate="r", source="ta", drain_first=True),
        rows.Unit(part("XV", 1), "nfet", **half, drain="vbp", gate="vcm", source="ta"),
        rows.Unit(part("XV", 2), "nfet", **half, drain="vbp", gate="vcm", source="ta", drain_first=True),
        rows.Unit(part("XA", 2), "nfet", **half, drain="ma", gate="r", source="ta"),
        rows.Unit("XND1", "nfet", **sense, dummy=True),
        rows.Unit("XT", "nfet", **tail, drain="ta", gate="vbn", source="avss"),
        rows.Unit("XND2", "nfet", **tail, dummy=True),
    ]

    # Plan across the cell
    edge = rows.STRIP_END + rows.NWELL_ENCLOSURE
    side = RING + 0.4 + WIRE / 2 + 0.3 + (len(LEFT) - 1) * TRUNK_PITCH + WIRE / 2 + 0.6
    fixed_width = max(rows.row_width(units) for units in fixed_rows) + 2 * edge
    group_width = max(rows.row_width(units) for units in (steered_units, nfet_units)) + 2 * edge
    unit_box = extent(unit)
    bar = Res(0, 0, RES_W, s.r_l)
    x_left = -(2 * side + fixed_width) / 2
    x_in = x_left + side
    x_mid = [x_in + group_width + 0.6 + WIRE / 2 + k * TRUNK_PITCH for k in range(len(MIDDLE))]
    group_span = (x_left + RING + 0.4, x_mid[-1] + WIRE / 2 + 0.3)
    x_unit = group_span[1] + 0.6 - unit_box[0]
    x_bars = x_unit + unit_box[2] + RES_GAP
    bars_right = x_bars + s.r_bars * RES_W + (s.r_bars - 1) * RES_GAP
    if bars_right > x_in + fixed_width:
        raise LayoutError(f"{cell}: the unit and its bars run {bars_right - x_in - fixed_width:.2f} um past the "
                          f"fixed rows")
    x_trunk = {("left", net): x_in - 0.6 - WIRE / 2 - k * TRUNK_PITCH for k, net in enumerate(LEFT)}
    x_trunk.update({("right", net): -x_trunk[("left", LEFT[k])] for k, net in enumerate(RIGHT)})
    x_trunk.update({("middle", net): x for net, x in zip(MIDDLE, x_mid)})
    x_ring = -x_left
    span = (x_left + RING + 0.4, x_ring - RING - 0.4)

    # Amplifier row, its gate buses below and out under the unit
    y = RING + 0.8
    nfet_x0 = x_in + (group_width - rows.row_width(nfet_units)) / 2
    nfet_row = rows.place_row(drawing, nfet_units, nfet_x0, y, False,
                              ["avss", "tc", "ta", "sg", "ma", "vbp"], ["r", "vcm", "vbn"], group_span)
    for net in ("r", "vcm", "vbn"):
        y = nfet_row.buses[net]
        drawing.add("metal2", group_span[1] - WIRE, y - WIRE / 2, x_trunk[("right", net)] + WIRE / 2, y + WIRE / 2,
                    net)

    # Steered row above it
    start = len(drawing.rects)
    steered_x0 = x_in + (group_width - rows.row_width(steered_units)) / 2
    steered_row = rows.place_row(drawing, steered_units, steered_x0, nfet_row.y1 + rows.ROW_GAP, True,
                                 ["avdd", "r", "sg", "ma", "vbp"], [sg_gate, ma_gate], group_span)
    rename(drawing, start, sg_gate, "sg")
    rename(drawing, start, ma_gate, "ma")

    # Unit clear of the amplifier's buses, bars from the bottom of the amplifier row
    y_unit = nfet_row.buses["r"] + WIRE / 2 + 0.6
    drawing.uses.append(Use("xunit", "rxlpf_gm", x_unit, y_unit))
    bars = []
    x = x_bars
    for i in range(s.r_bars):
        res = Res(x, RING + 1.0, RES_W, s.r_l)
        bars.append(res)
        drawing.instances.append(Instance(f"XR{i}", RES_XHIGH, res.x, res.y, dict(w=RES_W, l=s.r_l)))
        x += RES_W + RES_GAP
    band_top = max(steered_row.y1, y_unit + unit_box[3], bars[0].y + bar.height)

    # Bars in series, bottom and top in turn; the ends reach r and vcm on the right
    for i in range(s.r_bars - 1):
        top = i % 2 == 1
        a, b = bars[i].pad(top), bars[i + 1].pad(top)
        y0, y1 = (a[3] - WIRE, a[3]) if top else (a[1], a[1] + WIRE)
        drawing.add("metal1", a[0], y0, b[2], y1, f"rr{i + 1}")
    ends = {}
    for res, net, drop in ((bars[0], "r", 0.6), (bars[-1], "vcm", 1.5)):
        pad = res.pad(True)
        x = (pad[0] + pad[2]) / 2
        y = pad[3] - drop
        via1(drawing, x, y, net)
        drawing.add("metal2", x, y - WIRE / 2, x_trunk[("right", net)], y + WIRE / 2, net)
        ends[net] = [y]

    # Unit's buses out over its ring to the trunks, and its avss to the ring
    for label in unit.labels:
        if label.name not in UNIT_NETS:
            continue
        net = UNIT_NETS[label.name]
        y = y_unit + (label.rect.y0 + label.rect.y1) / 2
        drawing.add("metal2", x_unit + label.rect.x1 - 0.3, y - WIRE / 2, x_trunk[("right", net)], y + WIRE / 2, net)
        ends.setdefault(net, []).append(y)
    unit_avss = max((rect for rect in unit.rects if rect.layer == "metal2" and rect.net == "avss"),
                    key=lambda rect: rect.x1)
    y = y_unit + (unit_avss.y0 + unit_avss.y1) / 2
    drawing.add("metal2", x_unit + unit_avss.x1 - 0.3, y - WIRE / 2, x_ring - RING / 2, y + WIRE / 2, "avss")
    via1(drawing, x_ring - RING / 2, y, "avss")

    # Amplifier row's avss to the ring
    y = nfet_row.buses["avss"]
    drawing.add("metal2", -x_ring + RING / 2, y - WIRE / 2, group_span[0] + WIRE, y + WIRE / 2, "avss")
    via1(drawing, -x_ring + RING / 2, y, "avss")

    # Fixed rows on top
    placed = []
    y = band_top + rows.ROW_GAP
    for units in fixed_rows:
        row = rows.place_row(drawing, units, x_in + edge, y, True, ["r", "avdd"], ["vbp"], span)
        placed.append(row)
        y = row.y1 + rows.ROW_GAP

    # Trunks
    join(drawing, "r", x_trunk[("left", "r")], [nfet_row.buses["r"], steered_row.buses["r"]]
         + [row.buses["r"] for row in placed])
    join(drawing, "vbp", x_trunk[("left", "vbp")], [nfet_row.buses["vbp"], steered_row.buses["vbp"]]
         + [row.buses["vbp"] for row in placed])
    join(drawing, "avdd", x_trunk[("left", "avdd")], [steered_row.buses["avdd"]]
         + [row.buses["avdd"] for row in placed])
    for net in MIDDLE:
        join(drawing, net, x_trunk[("middle", net)], [nfet_row.buses[net], steered_row.buses[net],
                                                      steered_row.buses[gate_alias(net)]])
    join(drawing, "r", x_trunk[("right", "r")], [nfet_row.buses["r"]] + ends["r"]
         + [row.buses["r"] for row in placed])
    join(drawing, "vcm", x_trunk[("right", "vcm")], [nfet_row.buses["vcm"]] + ends["vcm"])
    join(drawing, "vbn", x_trunk[("right", "vbn")], [nfet_row.buses["vbn"]] + ends["vbn"])

    # Substrate tap ring
    y_top = placed[-1].y1 + 0.8 + RING
    ring = rows.tap_ring(drawing, -x_ring, 0, x_ring, y_top, "avss")

    # Ports across the cell to the ring's outer edges, in the schematic's order; avss on the ring's bottom side
    port_rows = {"vcm": nfet_row, "vbp": placed[-1], "vbn": nfet_row, "avdd": placed[-1]}
    for net in PORTS:
        y = port_rows[net].buses[net] if net in port_rows else (ring.y0 + ring.y1) / 2
        drawing.label(net, drawing.add("metal2", -x_ring, y - WIRE / 2, x_ring, y + WIRE / 2, net))
    for x in (-x_ring + RING / 2, x_ring - RING / 2):
        via1(drawing, x, (ring.y0 + ring.y1) / 2, "avss")

    # Label the internal net r on the amplifier row's gate bus
    y = nfet_row.buses["r"]
    x = (group_span[0] + group_span[1]) / 2
    drawing.label("r", drawing.add("metal2", x - 1.0, y - WIRE / 2, x + 1.0, y + WIRE / 2, "r"), port=False)

    check_wires(drawing)
    return drawing


def extent(drawing):
    """Bounding box of a drawing's rectangles: x0, y0, x1, y1"""
    return (min(r.x0 for r in drawing.rects), min(r.y0 for r in drawing.rects),
            max(r.x1 for r in drawing.rects), max(r.y1 for r in drawing.rects))

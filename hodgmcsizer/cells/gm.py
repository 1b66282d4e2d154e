"""rxlpf_gm: sizes, schematic and placement"""

import math
from dataclasses import dataclass, fields

from .. import kit
from ..layout import rows
from ..layout.drawing import GRID, MOS_COLUMN_HALF, WIRE, Drawing, Instance, Mos, Res, check_wires, via1
from ..render import SUFFIXES, render

NFET = "sky130_fd_pr__nfet_01v8_lvt"
RES_HIGH = "sky130_fd_pr__res_high_po_0p69"
RES_XHIGH = "sky130_fd_pr__res_xhigh_po_1p41"
MAX_COUNT = len(SUFFIXES)


class SizeError(ValueError):
    pass


@dataclass(frozen=True)
class GmSizes:
    """Sizes of rxlpf_gm in um, per finger where a device has fingers"""

    pair_w: float
    pair_l: float
    pair_units: int
    tail_w: float
    tail_l: float
    tail_nf: int
    rhigh_l: float
    rxhigh_l: float

    def check(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if field.type in ("int", int):
                if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                    raise SizeError(f"{field.name} must be a whole number of at least 1, not {value!r}")
            else:
                if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
                    raise SizeError(f"{field.name} must be a positive length in um, not {value!r}")
                if abs(round(value / GRID) * GRID - value) > 1e-9:
                    raise SizeError(f"{field.name} = {value} um is off the {GRID} um grid")
        if self.pair_units % 2:
            raise SizeError(f"pair_units must be even, so that each half of the pair row holds as many M1 as M2 "
                            f"units, not {self.pair_units}")
        if self.tail_nf % 2:
            raise SizeError(f"tail_nf must be even so that both ends of a tail are sources, not {self.tail_nf}")
        for name in ("pair_units", "tail_nf"):
            if getattr(self, name) > MAX_COUNT:
                raise SizeError(f"{name} = {getattr(self, name)} is more than the {MAX_COUNT} that the netlist names")
        kit.check_device(NFET, self.pair_w, self.pair_l)
        kit.check_device(NFET, self.tail_w, self.tail_l)
        kit.check_device(RES_HIGH, 0.69, self.rhigh_l)
        kit.check_device(RES_XHIGH, 1.41, self.rxhigh_l)
        return self


def gm_from_dict(data, where="sizes"):
    if not isinstance(data, dict):
        raise SizeError(f"{where}: expected a table of sizes, found {type(data).__name__}")
    names = [field.name for field in fields(GmSizes)]
    missing = [name for name in names if name not in data]
    if missing:
        raise SizeError(f"{where}: missing {', '.join(missing)}")
    unknown = sorted(set(data) - set(names))
    if unknown:
        raise SizeError(f"{where}: unknown {', '.join(unknown)}")
    return GmSizes(**{name: data[name] for name in names}).check()


def gm_schematic(sizes: GmSizes, cell="rxlpf_gm"):
    sizes.check()
    return render("rxlpf_gm.spice.j2", s=sizes, cell=cell)


PORTS = ("inp", "inn", "outp", "outn", "vbn", "avss")


def place(sizes: GmSizes, kit_name="sky130", cell="rxlpf_gm"):
    """Place and wire one unit transconductor, mirrored about x = 0"""
    kit.check_kit(kit_name)
    sizes.check()
    drawing = Drawing(cell)
    unit_gap = 0.5
    res_gap = 0.8
    row_gap = 0.6
    margin = 0.7

    # Pair row order, left to right: dummy, then A and B units mirrored about the centre
    half = ["A" if i % 2 == 0 else "B" for i in range(sizes.pair_units)]
    order = ["D"] + half + half[::-1] + ["D"]
    unit = Mos(0, 0, sizes.pair_w, sizes.pair_l, 1, True)
    pair_width = len(order) * unit.width + (len(order) - 1) * unit_gap

    # Bottom row: tail 1, resistor string, tail 2
    tail = Mos(0, 0, sizes.tail_w, sizes.tail_l, sizes.tail_nf, False)
    bars = [(RES_HIGH, 0.69, sizes.rhigh_l)] * 2 + [(RES_XHIGH, 1.41, sizes.rxhigh_l)] * 2 \
        + [(RES_HIGH, 0.69, sizes.rhigh_l)] * 2
    string_width = sum(bar[1] for bar in bars) + (len(bars) - 1) * res_gap
    bottom_width = 2 * tail.width + 2 * res_gap + string_width
    bar_height = max(Res(0, 0, bar[1], bar[2]).height for bar in bars)
    bottom_height = max(bar_height, tail.height)

    # Vertical plan, bottom up
    ring = 0.5
    y_ring = 0.0
    y_vbn = y_ring + ring + margin + WIRE / 2
    y_bottom_top = y_vbn + WIRE / 2 + row_gap + bottom_height
    buses = ["avss", "sb", "sa", "outp", "outn"]
    bus_pitch = WIRE + 0.3
    y_bus = {net: y_bottom_top + row_gap + WIRE / 2 + i * bus_pitch for i, net in enumerate(buses)}
    y_pair = y_bus["outn"] + WIRE / 2 + row_gap
    y_inn = y_pair + unit.height + row_gap + WIRE / 2
    y_inp = y_inn + bus_pitch
    y_top = y_inp + WIRE / 2 + margin + ring

    inner_width = max(pair_width, bottom_width) + 2 * margin
    x_left = -inner_width / 2 - ring
    x_right = inner_width / 2 + ring
    x_bus0 = -inner_width / 2 + 0.2
    x_bus1 = inner_width / 2 - 0.2

    def stub(x, y_from, y_to, width, net):
        drawing.add("metal1", x - width / 2, y_from, x + width / 2, y_to, net)
        via1(drawing, x, y_bus[net], net)

    # Pair row
    x = -pair_width / 2
    units = []
    for kind in order:
        mos = Mos(x, y_pair, sizes.pair_w, sizes.pair_l, 1, True)
        units.append((kind, mos))
        x += mos.width + unit_gap
    count = {"A": 0, "B": 0, "D": 0}
    for position, (kind, mos) in enumerate(units):
        count[kind] += 1
        name = {"A": "XM1", "B": "XM2", "D": "XMD"}[kind] + SUFFIXES[count[kind] - 1]
        drawing.instances.append(Instance(name, NFET, mos.x, mos.y, dict(
            w=sizes.pair_w, l=sizes.pair_l, nf=1, topc=1, botc=0)))
        d0 = mos.diff_y[0]
        pad = mos.gate_pad(0)
        if kind == "D":
            drawing.add("metal1", mos.column_x(0) - MOS_COLUMN_HALF, d0, mos.column_x(1) + MOS_COLUMN_HALF,
                        pad[3], "avss")
            outer = 0 if position == 0 else 1
            stub(mos.column_x(outer), y_bus["avss"], d0, 2 * MOS_COLUMN_HALF, "avss")
            continue
        gate_net, source, drain = ("inp", "sa", "outn") if kind == "A" else ("inn", "sb", "outp")
        left_half = mos.x + mos.width / 2 < 0
        columns = (source, drain) if left_half else (drain, source)
        for k, net in enumerate(columns):
            stub(mos.column_x(k), y_bus[net] - WIRE / 2, d0, 2 * MOS_COLUMN_HALF, net)
        gate_x = (pad[0] + pad[2]) / 2
        y_gate = y_inp if gate_net == "inp" else y_inn
        drawing.add("metal1", pad[0], pad[1], pad[2], y_gate + WIRE / 2, gate_net)
        via1(drawing, gate_x, y_gate, gate_net)

    # Tails and resistor string
    y_row_top = y_bottom_top
    tail_y = y_row_top - tail.height
    t1 = Mos(-bottom_width / 2, tail_y, sizes.tail_w, sizes.tail_l, sizes.tail_nf, False)
    t2 = Mos(bottom_width / 2 - tail.width, tail_y, sizes.tail_w, sizes.tail_l, sizes.tail_nf, False)
    for name, mos, drain in (("XT1", t1, "sa"), ("XT2", t2, "sb")):
        drawing.instances.append(Instance(name, NFET, mos.x, mos.y, dict(
            w=sizes.tail_w, l=sizes.tail_l, nf=sizes.tail_nf, topc=0, botc=1)))
        d0, d1 = mos.diff_y
        for k in range(sizes.tail_nf + 1):
            net = "avss" if k % 2 == 0 else drain
            stub(mos.column_x(k), d1, y_bus[net] + WIRE / 2, 2 * MOS_COLUMN_HALF, net)
        first = mos.gate_pad(0)
        last = mos.gate_pad(sizes.tail_nf - 1)
        drawing.add("metal1", first[0], first[1], last[2], first[3], "vbn")
        gate_x = (first[0] + first[2]) / 2
        # The drop to the vbn bus stays narrow: a long tail's pad would make it large metal1
        drop = min(first[2] - first[0], 2 * WIRE) / 2
        drawing.add("metal1", gate_x - drop, y_vbn - WIRE / 2, gate_x + drop, first[3], "vbn")
        via1(drawing, gate_x, y_vbn, "vbn")

    x = t1.x + t1.width + res_gap
    resistors = []
    for index, (model, width, length) in enumerate(bars):
        res = Res(x, y_row_top - Res(0, 0, width, length).height, width, length)
        resistors.append(res)
        drawing.instances.append(Instance(f"XR{index + 1}", model, res.x, res.y, dict(w=width, l=length)))
        x += width + res_gap

    # Series links: bottom, top, bottom, top, bottom; the outer ends reach sa and sb
    for index in range(len(resistors) - 1):
        top = index % 2 == 1
        a = resistors[index].pad(top)
        b = resistors[index + 1].pad(top)
        net = f"r{index + 1}"
        y0, y1 = (a[3] - WIRE, a[3]) if top else (a[1], a[1] + WIRE)
        drawing.add("metal1", a[0], y0, b[2], y1, net)
    for res, net in ((resistors[0], "sa"), (resistors[-1], "sb")):
        pad = res.pad(True)
        xc = (pad[0] + pad[2]) / 2
        stub(xc, pad[1], y_bus[net] + WIRE / 2, pad[2] - pad[0], net)

    # Buses on met2
    for net, y in y_bus.items():
        x0, x1 = (x_left + 0.05, x_right - 0.05) if net == "avss" else (x_bus0, x_bus1)
        rect = drawing.add("metal2", x0, y - WIRE / 2, x1, y + WIRE / 2, net)
        if net in ("outp", "outn"):
            drawing.label(net, rect)
    for net, y in (("inp", y_inp), ("inn", y_inn), ("vbn", y_vbn)):
        rect = drawing.add("metal2", x_bus0, y - WIRE / 2, x_bus1, y + WIRE / 2, net)
        drawing.label(net, rect)
    for x_end in (x_left + ring / 2, x_right - ring / 2):
        via1(drawing, x_end, y_bus["avss"], "avss")

    # Substrate tap ring
    drawing.label("avss", rows.tap_ring(drawing, x_left, y_ring, x_right, y_top, "avss", ring))

    drawing.labels.sort(key=lambda label: PORTS.index(label.name))
    check_wires(drawing)
    return drawing

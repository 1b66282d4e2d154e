"""rxlpf_core: placement and routing of the units, the load cells and the replica"""

from dataclasses import dataclass

from .. import kit, ladder
from ..layout.drawing import SPACE, WIRE, Drawing, LayoutError, Rect, Use, check_wires, snap, via1
from ..sim import subckt_instances
from .core import GATE_LINE, amplifier_output

CELL = "rxlpf_core"
PITCH = 0.7
CHANNEL_MARGIN = 1.0
TIER_GAP = 2.0
JOG_MARGIN = 0.8
BIN = 10.0


@dataclass
class CoreParts:
    """The netlist text holding rxlpf_core and its cells, and each cell's sizes"""

    netlist: str
    sizes: dict


def parts_from_dict(data, where="rxlpf_core"):
    from ..layout import magic

    if not isinstance(data, dict) or not isinstance(data.get("netlist"), str) or not isinstance(data.get("sizes"), dict):
        raise LayoutError(f"{where}: expected a table with the netlist text and the cells' sizes")
    sizes = {}
    for cell, value in data["sizes"].items():
        if cell not in magic.PLACERS:
            raise LayoutError(f"{where}: no placer for cell {cell}")
        sizes[cell] = magic.PLACERS[cell][0](value) if isinstance(value, dict) else value
    return CoreParts(data["netlist"], sizes)


def subckt_ports(text, cell):
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell:
            return words[2:]
    raise LayoutError(f"no subcircuit {cell} in the netlist")


def pairs(order):
    """Node net pairs, P side first: the input, then every node"""
    return [ladder.nets(k) for k in range(order + 1)]


def internal_nets(order):
    """Nets inside the core that the benches read by name"""
    return [GATE_LINE] + [amplifier_output(k) for k in range(1, order + 1)]


@dataclass
class Placed:
    """One placed sub-cell: its use, drawing, and core net of each local port"""

    use: Use
    drawing: Drawing
    nets: dict

    def x(self, x):
        return self.use.x - x if self.use.flip else self.use.x + x

    def span(self, rect):
        a, b = self.x(rect.x0), self.x(rect.x1)
        return min(a, b), max(a, b)

    def buses(self):
        """Each port's met2 bus in core coordinates: net, y, x0, x1"""
        found = []
        for port, net in self.nets.items():
            rect = port_rect(self.drawing, port)
            x0, x1 = self.span(rect)
            found.append((net, self.use.y + (rect.y0 + rect.y1) / 2, x0, x1))
        return found


def port_rect(drawing, port):
    """A port's met2 bus: its label's rect, or the longest met2 rect of the net"""
    labelled = [label.rect for label in drawing.labels if label.name == port and label.layer == "metal2"]
    if len(labelled) > 1:
        raise LayoutError(f"{drawing.cell}: port {port} is labelled {len(labelled)} times on metal2")
    if labelled:
        return labelled[0]
    metal = [rect for rect in drawing.rects if rect.layer == "metal2" and rect.net == port]
    if not metal:
        raise LayoutError(f"{drawing.cell}: port {port} has no met2 bus")
    return max(metal, key=lambda rect: rect.x1 - rect.x0)


def free_band(drawing):
    """The tallest y interval, in the cell's own y, that no met2 of the cell crosses"""
    spans = sorted((r.y0, r.y1) for r in drawing.rects if r.layer == "metal2")
    best = (0.0, 0.0)
    top = None
    for y0, y1 in spans:
        if top is not None and y0 - top > best[1] - best[0]:
            best = (top, y0)
        top = y1 if top is None else max(top, y1)
    return best


def tiers(instances, order):
    """Rows of instance names from the top down: each node's load, the units that land on it, and
    the forward unit beside its back unit"""
    units = {name: nets for name, cell, nets in instances if cell.startswith("rxlpf_gm")}
    by_cell = {name: cell for name, cell, nets in instances}

    def units_between(source, node):
        return [name for name, nets in units.items()
                if nets["inp"] in ladder.nets(source) and {nets["outp"], nets["outn"]} == set(ladder.nets(node))]

    rows = []
    for k in range(1, order + 1):
        rows += [[name] for name, cell, nets in instances if cell == f"rxlpf_load{k}"]
        inputs = units_between(0, k)
        if len(inputs) == 2 and units[inputs[0]] == units[inputs[1]]:
            rows.append(inputs)
        else:
            rows += [[name] for name in inputs]
        rows += [[name] for name in units_between(k, k)]
        forward, back = units_between(k, k + 1), units_between(k + 1, k)
        if len(forward) == 1 and len(back) == 1:
            rows.append(forward + back)
        else:
            rows += [[name] for name in forward + back]
    rows += [[name] for name, cell, nets in instances if cell == "rxlpf_replica"]

    placed = [name for row in rows for name in row]
    missing = sorted(set(by_cell) - set(placed))
    if missing or len(placed) != len(set(placed)):
        raise LayoutError(f"{CELL}: the floorplan places {', '.join(missing) or 'a cell twice'} wrongly")
    for row in rows:
        if len(row) == 2 and by_cell[row[0]] != by_cell[row[1]]:
            raise LayoutError(f"{CELL}: a mirrored pair holds one cell twice, not {by_cell[row[0]]} and "
                              f"{by_cell[row[1]]}")
    return rows


class Router:
    """Met1 trunks in a channel on each side, met2 from the cells' buses to them"""

    def __init__(self, drawing, order, shared):
        self.drawing = drawing
        self.sides = {}
        for p, n in pairs(order):
            self.sides[p] = ("left",)
            self.sides[n] = ("right",)
        for net in shared:
            self.sides.setdefault(net, ("left", "right"))
        self.tracks = {}
        self.points = {}

    def side_nets(self, order, shared):
        nodes = [net for k in list(range(1, order + 1)) + [0] for net in ladder.nets(k)]
        left = [net for net in nodes if self.sides[net] == ("left",)] + list(shared)
        right = [net for net in nodes if self.sides[net] == ("right",)] + list(shared)
        return left, right

    def plan(self, x_inner, order, shared, track_of=None):
        track_of = track_of or {}
        left, right = self.side_nets(order, shared)
        for side, nets, sign in (("left", left, -1), ("right", right, 1)):
            slot = 0
            taken = {}
            for net in nets:
                key = track_of.get(net, net)
                if key not in taken:
                    taken[key] = slot
                    slot += 1
                self.tracks[(side, net)] = sign * snap(x_inner + PITCH / 2 + taken[key] * PITCH)
        self.edge = snap(x_inner + (max(len(set(track_of.get(n, n) for n in left)),
                                        len(set(track_of.get(n, n) for n in right)))) * PITCH + PITCH)

    def reach(self, net, side, y, x_from):
        """Met2 from a bus end at x_from to the net's trunk on one side, with its via"""
        x = self.tracks[(side, net)]
        sign = -1 if side == "left" else 1
        rect = self.drawing.add("metal2", x_from - sign * WIRE, y - WIRE / 2, x + sign * WIRE / 2, y + WIRE / 2, net)
        via1(self.drawing, x, y, net)
        self.points.setdefault((side, net), []).append(y)
        return rect

    def trunks(self):
        """One met1 trunk a side for each net, as tall as its via where it has one"""
        self.trunk_rects = {}
        for (side, net), ys in self.points.items():
            x = self.tracks[(side, net)]
            self.trunk_rects[(side, net)] = self.drawing.add(
                "metal1", x - WIRE / 2, min(ys) - WIRE / 2, x + WIRE / 2, max(ys) + WIRE / 2, net)


def instances_of(netlist):
    """Name, cell and the core net of each local port, for every instance of rxlpf_core"""
    found = []
    for words in subckt_instances(netlist, CELL):
        cell = words[-1].lower()
        ports = subckt_ports(netlist, cell)
        if len(ports) != len(words) - 2:
            raise LayoutError(f"{words[0]} has {len(words) - 2} nets and {cell} {len(ports)} ports")
        found.append((words[0].lower(), cell, dict(zip(ports, words[1:-1]))))
    return found


def place(parts: CoreParts, kit_name="sky130", cell=CELL):
    """Stack the rows about x = 0 and route each net to the trunks beside them"""
    from ..layout import magic

    kit.check_kit(kit_name)
    ports = subckt_ports(parts.netlist, cell)
    instances = instances_of(parts.netlist)
    order = 0
    while all(net in ports for net in ladder.nets(order + 1)):
        order += 1
    drawings = {}
    for name, sub, nets in instances:
        if sub not in drawings:
            if sub not in magic.PLACERS or sub not in parts.sizes:
                raise LayoutError(f"{cell}: no placer or no sizes for {sub}")
            read, place_cell = magic.PLACERS[sub]
            cell_sizes = parts.sizes[sub]
            drawings[sub] = place_cell(read(cell_sizes) if isinstance(cell_sizes, dict) else cell_sizes, kit_name, sub)
    by_name = {name: (sub, nets) for name, sub, nets in instances}
    rows = tiers(instances, order)
    drawing = Drawing(cell)

    # Rows from the top down, each cell's bottom edge at y = 0 of its own
    placed = {}
    widths = []
    gaps = []
    for row in rows:
        sub = by_name[row[0]][0]
        sub_drawing = drawings[sub]
        x0 = min(r.x0 for r in sub_drawing.rects)
        x1 = max(r.x1 for r in sub_drawing.rects)
        if abs(x0 + x1) > 1e-6:
            raise LayoutError(f"{sub} is not drawn about x = 0 ({x0:.3f} to {x1:.3f})")
        if len(row) == 2:
            crossings = crossing_count(by_name[row[0]][1], by_name[row[1]][1], order)
            gap = snap(2 * (JOG_MARGIN + crossings * PITCH))
            gaps.append(gap)
            widths.append(2 * x1 + gap / 2)
        else:
            gaps.append(0.0)
            widths.append(x1)
    y = 0.0
    for row, gap in zip(reversed(rows), reversed(gaps)):
        sub = by_name[row[0]][0]
        sub_drawing = drawings[sub]
        y_low = min(r.y0 for r in sub_drawing.rects)
        y_base = snap(y - y_low)
        half = max(r.x1 for r in sub_drawing.rects)
        if len(row) == 1:
            uses = [Use(row[0], sub, 0.0, y_base)]
        else:
            uses = [Use(row[0], sub, -snap(gap / 2 + half), y_base),
                    Use(row[1], sub, snap(gap / 2 + half), y_base, True)]
        for use in uses:
            drawing.uses.append(use)
            placed[use.name] = Placed(use, sub_drawing, by_name[use.name][1])
        y = snap(y_base + max(r.y1 for r in sub_drawing.rects) + TIER_GAP)
    drawing.uses.sort(key=lambda use: [name for name, sub, nets in instances].index(use.name))

    # Channels beside the widest row; cm1 to cm3 share one track a side
    shared = [net for net in ports if net not in {n for pair in pairs(order) for n in pair}]
    used = {net for name, sub, nets in instances for net in nets.values()}
    internal = [net for net in internal_nets(order) if net in used and net not in ports]
    shared += internal
    router = Router(drawing, order, shared)
    cm_nets = {amplifier_output(k): "cm" for k in range(1, order + 1)}
    router.plan(snap(max(widths) + CHANNEL_MARGIN), order, shared, cm_nets)

    # Route each row
    for row in rows:
        cells = [placed[name] for name in row]
        if len(cells) == 1:
            route_single(router, cells[0])
        else:
            route_pair(router, *cells)
    router.trunks()
    match_lengths(router, order)
    label_nets(router, ports, internal)

    check_wires(drawing)
    check_against(drawing, placed.values())
    return drawing


def crossing_count(nets_a, nets_b, order):
    """Most buses of one cell of a pair whose net must cross to the far side"""
    left = {p for p, n in pairs(order)}
    right = {n for p, n in pairs(order)}
    a = sum(1 for port, net in nets_a.items() if net in right and nets_b.get(port) != net)
    b = sum(1 for port, net in nets_b.items() if net in left and nets_a.get(port) != net)
    return max(a, b, 1)


def route_single(router, cell):
    for net, y, x0, x1 in cell.buses():
        for side in router.sides[net]:
            router.reach(net, side, y, x0 if side == "left" else x1)


def route_pair(router, a, b):
    """A left and B right, B flipped: a net joins across the gap where both buses carry it, and
    otherwise one that belongs to the far side crosses the partner on met2 in its free band"""
    drawing = router.drawing
    buses_a = {round(y, 3): (net, x0, x1) for net, y, x0, x1 in a.buses()}
    buses_b = {round(y, 3): (net, x0, x1) for net, y, x0, x1 in b.buses()}
    if set(buses_a) != set(buses_b):
        raise LayoutError(f"{a.use.name} and {b.use.name} have buses at different heights")
    band0, band1 = free_band(a.drawing)
    y_band = a.use.y + band0 + SPACE + WIRE / 2
    jog = {"a": 0, "b": 0}
    for y in sorted(buses_a):
        net_a, ax0, ax1 = buses_a[y]
        net_b, bx0, bx1 = buses_b[y]
        if net_a == net_b:
            drawing.add("metal2", ax1 - WIRE, y - WIRE / 2, bx0 + WIRE, y + WIRE / 2, net_a)
            for side in router.sides[net_a]:
                router.reach(net_a, side, y, ax0 if side == "left" else bx1)
            continue
        for net, key, x_inner, x_outer, near, far, sign in (
                (net_a, "a", ax1, ax0, "left", "right", -1), (net_b, "b", bx0, bx1, "right", "left", 1)):
            if near in router.sides[net]:
                router.reach(net, near, y, x_outer)
                continue
            x_jog = sign * snap(PITCH / 2 + jog[key] * PITCH)
            jog[key] += 1
            if y_band + WIRE / 2 + SPACE > a.use.y + band1:
                raise LayoutError(f"{a.use.name} and {b.use.name}: no room left in the free band for {net}")
            drawing.add("metal2", x_inner + sign * WIRE, y - WIRE / 2, x_jog, y + WIRE / 2, net)
            via1(drawing, x_jog, y, net)
            drawing.add("metal1", x_jog - WIRE / 2, min(y, y_band) - WIRE / 2, x_jog + WIRE / 2,
                        max(y, y_band) + WIRE / 2, net)
            via1(drawing, x_jog, y_band, net)
            router.reach(net, far, y_band, x_jog)
            y_band += PITCH


def wire_length(drawing, net):
    """Drawn length of a net: the long side of each of its met1 and met2 rects"""
    return sum(max(r.x1 - r.x0, r.y1 - r.y0) for r in drawing.rects
               if r.net == net and r.layer in ("metal1", "metal2"))


def match_lengths(router, order):
    """Lengthen the shorter trunk of each node pair downwards by the difference"""
    drawing = router.drawing
    for p, n in pairs(order):
        lengths = {p: wire_length(drawing, p), n: wire_length(drawing, n)}
        short = min(lengths, key=lengths.get)
        extra = snap(abs(lengths[p] - lengths[n]))
        if extra > 0:
            trunk = router.trunk_rects[(router.sides[short][0], short)]
            trunk.y0 = snap(trunk.y0 - extra)


def label_nets(router, ports, internal):
    """A met2 stub from the trunk to the core's edge for each port, and a label on each net once"""
    drawing = router.drawing
    for net in ports + internal:
        sides = [side for side in router.sides[net] if (side, net) in router.points]
        if not sides:
            raise LayoutError(f"{CELL}: net {net} reaches no trunk")
        rect = None
        for side in sides:
            y = max(router.points[(side, net)])
            x = router.tracks[(side, net)]
            sign = -1 if side == "left" else 1
            if net in ports:
                stub = drawing.add("metal2", x, y - WIRE / 2, sign * router.edge, y + WIRE / 2, net)
            else:
                stub = drawing.add("metal2", x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2, net)
            rect = rect or stub
        drawing.label(net, rect, net in ports)


def check_against(drawing, cells):
    """Refuse core metal that comes closer than the spacing rule to a cell's metal of another net"""
    bins = {}
    for rect in drawing.rects:
        if rect.layer not in ("metal1", "metal2"):
            continue
        for key in bin_keys(rect):
            bins.setdefault(key, []).append(rect)
    for cell in cells:
        for rect in cell.drawing.rects:
            if rect.layer not in ("metal1", "metal2"):
                continue
            x0, x1 = cell.span(rect)
            net = cell.nets.get(rect.net, f"{cell.use.name}/{rect.net}")
            moved = Rect(rect.layer, x0, cell.use.y + rect.y0, x1, cell.use.y + rect.y1, net)
            for key in bin_keys(moved):
                for other in bins.get(key, ()):
                    if other.layer == moved.layer and other.net != net and other.near(moved, SPACE - 1e-6):
                        raise LayoutError(f"{drawing.cell}: {other.layer} of {other.net} comes within {SPACE} um "
                                          f"of {net} in {cell.use.name} near ({moved.x0:.3f}, {moved.y0:.3f})")


def bin_keys(rect):
    i0, i1 = int((rect.x0 - 1) // BIN), int((rect.x1 + 1) // BIN)
    j0, j1 = int((rect.y0 - 1) // BIN), int((rect.y1 + 1) // BIN)
    return [(i, j) for i in range(i0, i1 + 1) for j in range(j0, j1 + 1)]

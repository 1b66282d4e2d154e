"""rxlpf_core: placement and routing of the units, the load cells and the replica"""

from dataclasses import dataclass, field

from .. import kit, ladder, sim
from ..layout.drawing import GRID, SPACE, WIRE, Drawing, LayoutError, Rect, Use, check_wires, snap, via1
from .core import GATE_LINE, amplifier_output

CELL = "rxlpf_core"
PITCH = 0.7
CHANNEL_MARGIN = 1.0
CELL_GAP = 2.0
STREET_MARGIN = 1.0
BIN = 10.0
SHIFT_SPAN = 5.0
SIDES = ("left", "right")


@dataclass
class CoreParts:
    """The netlist text holding rxlpf_core and its cells, and each cell's sizes"""

    netlist: str
    sizes: dict


def parts_from_dict(data, where=CELL):
    if not isinstance(data, dict) or not isinstance(data.get("netlist"), str) \
            or not isinstance(data.get("sizes"), dict):
        raise LayoutError(f"{where}: expected a table with the netlist text and the cells' sizes")
    return CoreParts(data["netlist"], dict(data["sizes"]))


def subckt_ports(text, cell):
    try:
        return sim.subckt_ports(text, cell)
    except sim.SimError as error:
        raise LayoutError(str(error)) from error


def instances_of(netlist):
    """Name, cell and the core net of each local port, for every instance of rxlpf_core"""
    found = []
    for words in sim.subckt_instances(netlist, CELL):
        cell = words[-1].lower()
        ports = subckt_ports(netlist, cell)
        if len(ports) != len(words) - 2:
            raise LayoutError(f"{words[0]} has {len(words) - 2} nets and {cell} {len(ports)} ports")
        found.append((words[0].lower(), cell, dict(zip(ports, words[1:-1]))))
    return found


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


def outline(drawing):
    """Half width and height of a cell drawn about x = 0 from y = 0"""
    x0 = min(r.x0 for r in drawing.rects)
    x1 = max(r.x1 for r in drawing.rects)
    if abs(x0 + x1) > 1e-6:
        raise LayoutError(f"{drawing.cell} is not drawn about x = 0 ({x0:.3f} to {x1:.3f})")
    if abs(min(r.y0 for r in drawing.rects)) > 1e-6:
        raise LayoutError(f"{drawing.cell} does not start at y = 0")
    return x1, max(r.y1 for r in drawing.rects)


@dataclass
class Row:
    """Cells on the axis, stacked from the bottom, and mirrored pairs beside them, outside the channels"""

    center: list
    sides: list = field(default_factory=list)


def floorplan(instances, order):
    """Rows from the top down: the other loads in mirrored pairs beside the replica and the later
    terminations, then the units in mirrored pairs beside the first load and its termination"""
    units = {name: nets for name, cell, nets in instances if cell.startswith("rxlpf_gm")}
    by_cell = {name: cell for name, cell, nets in instances}

    def units_between(source, node):
        return [name for name, nets in units.items()
                if nets["inp"] in ladder.nets(source) and {nets["outp"], nets["outn"]} == set(ladder.nets(node))]

    def one(cell):
        found = [name for name, kind, nets in instances if kind == cell]
        if len(found) != 1:
            raise LayoutError(f"{CELL}: expected one {cell}, found {len(found)}")
        return found[0]

    loads = [one(f"rxlpf_load{k}") for k in range(1, order + 1)]
    top = Row([one("rxlpf_replica")] + [name for k in range(2, order + 1) for name in units_between(k, k)])
    top.sides = [(loads[k], loads[k + 1]) for k in range(1, len(loads) - 1, 2)]
    if len(loads) % 2 == 0:
        top.center.append(loads[-1])
    bottom = Row([loads[0]] + units_between(1, 1))
    inputs = units_between(0, 1)
    if len(inputs) != 2:
        raise LayoutError(f"{CELL}: expected two input units, found {', '.join(inputs) or 'none'}")
    bottom.sides.append(tuple(inputs))
    for k in range(1, order):
        forward, back = units_between(k, k + 1), units_between(k + 1, k)
        if len(forward) != 1 or len(back) != 1:
            raise LayoutError(f"{CELL}: expected one forward and one back unit between nodes {k} and {k + 1}")
        bottom.sides.append((forward[0], back[0]))
    rows = [top, bottom]

    placed = [name for row in rows for name in row.center + [n for pair in row.sides for n in pair]]
    missing = sorted(set(by_cell) - set(placed))
    if missing or len(placed) != len(set(placed)):
        raise LayoutError(f"{CELL}: the floorplan places {', '.join(missing) or 'a cell twice'} wrongly")
    for row in rows:
        for left, right in row.sides:
            if by_cell[left] != by_cell[right] and not (by_cell[left].startswith("rxlpf_load")
                                                        and by_cell[right].startswith("rxlpf_load")):
                raise LayoutError(f"{CELL}: {left} and {right} are no mirrored pair")
    return rows


class Plan:
    """Geometry of one row: where its cells sit above the row's base, its channel tracks and extent"""

    def __init__(self, row, drawings, by_name, track_order, partner):
        self.row = row
        self.partner = partner

        def size(name):
            return outline(drawings[by_name[name][0]])

        def buses(name):
            cell = Placed(Use(name, by_name[name][0], 0.0, 0.0), drawings[by_name[name][0]], by_name[name][1])
            return [(net, y) for net, y, x0, x1 in cell.buses()]

        # Stacks from the bottom: the centre's cells, and the side pairs
        center, y = {}, 0.0
        for name in row.center:
            center[name] = y
            y = snap(y + size(name)[1] + CELL_GAP)
        center_height = y - CELL_GAP
        sides, y = [], 0.0
        for pair in row.sides:
            if size(pair[0]) != size(pair[1]):
                raise LayoutError(f"{CELL}: {pair[0]} and {pair[1]} differ in outline, so they cannot mirror "
                                  f"each other")
            sides.append(y)
            y = snap(y + max(size(name)[1] for name in pair) + CELL_GAP)
        side_height = max(y - CELL_GAP, 0.0)

        # Offset the shorter stack so that no two nets' buses meet in a channel at one height
        center_buses = [(net, y0 + y) for name, y0 in center.items() for net, y in buses(name)]
        side_buses = {side: [(net, y0 + y) for (pair, y0) in zip(row.sides, sides) for net, y in buses(pair[index])]
                      for index, side in enumerate(SIDES)}
        move_center = center_height <= side_height
        shift = clear_shift(center_buses, side_buses, move_center, abs(center_height - side_height))
        self.center_y = {name: snap(y + (shift if move_center else 0.0)) for name, y in center.items()}
        self.side_y = [snap(y + (0.0 if move_center else shift)) for y in sides]
        self.height = max(center_height + (shift if move_center else 0.0),
                          side_height + (0.0 if move_center else shift))

        # Nets each side's channel carries: the centre's on both sides, a side cell's on its own
        self.center_nets = {net for name in row.center for net in by_name[name][1].values()}
        self.present = {side: set(self.center_nets) for side in SIDES}
        for left, right in row.sides:
            self.present["left"] |= set(by_name[left][1].values())
            self.present["right"] |= set(by_name[right][1].values())
        used = self.present["left"] | self.present["right"]
        used |= {partner[net] for net in used if net in partner}
        # Tracks that both sides use come first, so that a node pair sees mirrored neighbours
        keys = []
        for net in track_order:
            key = track_order[net]
            if net in used and key not in keys:
                keys.append(key)
        both = {track_order[net] for net in self.present["left"]} & {track_order[net] for net in self.present["right"]}
        keys.sort(key=lambda key: key not in both)
        self.slot = {net: keys.index(track_order[net]) for net in used}
        self.center_half = max(size(name)[0] for name in row.center)
        self.side_half = max((size(name)[0] for pair in row.sides for name in pair), default=0.0)
        self.channel_in = snap(self.center_half + CHANNEL_MARGIN)
        self.channel_out = snap(self.channel_in + len(keys) * PITCH)
        self.side_x = snap(self.channel_out + CHANNEL_MARGIN + self.side_half) if row.sides else 0.0
        self.half = self.side_x + self.side_half if row.sides else self.channel_out

    def track(self, side, net):
        """A node net's right track is its partner's left one, so that each side of a pair sees the
        same neighbours on the far side as the other sees on the near side"""
        if side == "left":
            return -snap(self.channel_in + PITCH / 2 + self.slot[net] * PITCH)
        return snap(self.channel_in + PITCH / 2 + self.slot[self.partner.get(net, net)] * PITCH)


def clear_shift(center, sides, move_center, slack):
    """Least offset of one stack that keeps every bus of another net a wire and a space away in each channel"""
    gap = WIRE + SPACE + 2 * GRID
    steps = int(round((slack + SHIFT_SPAN) / GRID))
    for step in range(steps + 1):
        shift = step * GRID
        moved = [(net, y + (shift if move_center else 0.0)) for net, y in center]
        if all(abs(y_a - (y_b + (0.0 if move_center else shift))) >= gap - 1e-9
               for side in SIDES for net_a, y_a in moved for net_b, y_b in sides[side] if net_a != net_b):
            return shift
    raise LayoutError(f"{CELL}: no offset up to {slack + SHIFT_SPAN:.2f} um keeps the buses of a row apart")


def place(parts: CoreParts, kit_name="sky130", cell=CELL):
    """The drawing of rxlpf_core, for the table of placers"""
    return layout(parts, kit_name, cell)[0]


def layout(parts: CoreParts, kit_name="sky130", cell=CELL):
    """Two rows about x = 0, a met1 channel each side of each row's centre, and streets between;
    returns the drawing and the placed cells by name"""
    # Imported here because magic.py imports this module for its table of placers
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
    node_nets = [net for pair in pairs(order) for net in pair]
    used = {net for name, sub, nets in instances for net in nets.values()}
    internal = [net for net in internal_nets(order) if net in used and net not in ports]
    unknown = sorted(used - set(ports) - set(internal))
    if unknown:
        raise LayoutError(f"{cell}: nets {', '.join(unknown)} are neither ports nor known internal nets")

    # Track order, the same mirrored on both sides; the amplifier outputs share one track
    track_order = {net: net for net in node_nets + [net for net in ports if net not in node_nets] + [GATE_LINE]}
    track_order.update({amplifier_output(k): "cm" for k in range(1, order + 1)})
    rows = floorplan(instances, order)
    partner = {net: other for p, n in pairs(order) for net, other in ((p, n), (n, p))}
    plans = [Plan(row, drawings, by_name, track_order, partner) for row in rows]

    # Jumps between rows on each side, then bridges across the centre where a net is still split
    jumps = [sorted({net for side in SIDES for net in upper.present[side] & lower.present[side]},
                    key=list(track_order).index) for upper, lower in zip(plans, plans[1:])]
    bottom = len(plans) - 1
    bridges = split_nets(plans, jumps, sorted(used, key=list(track_order).index), {(bottom, net) for net in ports})
    streets = [len(j) + len(b) for j, b in zip(jumps, bridges)]

    # Rows from the bottom up, above the street of the port stubs
    lines = port_lines(ports, order)
    y = snap(STREET_MARGIN + len(lines) * PITCH + STREET_MARGIN)
    bases = [0.0] * len(plans)
    street_y = [0.0] * len(jumps)
    for index in reversed(range(len(plans))):
        bases[index] = y
        y = snap(y + plans[index].height)
        if index > 0:
            street_y[index - 1] = snap(y + STREET_MARGIN)
            y = snap(y + 2 * STREET_MARGIN + streets[index - 1] * PITCH)

    drawing = Drawing(cell)
    placed = {}
    for plan, base in zip(plans, bases):
        for name, y in plan.center_y.items():
            sub = by_name[name][0]
            placed[name] = Placed(Use(name, sub, 0.0, snap(base + y)), drawings[sub], by_name[name][1])
        for (left, right), y in zip(plan.row.sides, plan.side_y):
            for name, x, flip in ((left, -plan.side_x, False), (right, plan.side_x, True)):
                sub = by_name[name][0]
                placed[name] = Placed(Use(name, sub, x, snap(base + y), flip), drawings[sub], by_name[name][1])
    order_of = [name for name, sub, nets in instances]
    drawing.uses = sorted((cell.use for cell in placed.values()), key=lambda use: order_of.index(use.name))
    edge = snap(max(plan.half for plan in plans) + CHANNEL_MARGIN)

    # Buses to the channel each end faces
    points = {}

    def reach(index, side, net, y, x_from):
        x = plans[index].track(side, net)
        ahead = 1 if x > x_from else -1
        drawing.add("metal2", x_from - ahead * WIRE, y - WIRE / 2, x + ahead * WIRE / 2, y + WIRE / 2, net)
        via1(drawing, x, y, net)
        points.setdefault((index, side, net), []).append(y)

    for index, plan in enumerate(plans):
        for name in plan.row.center:
            for net, y, x0, x1 in placed[name].buses():
                reach(index, "left", net, y, x0)
                reach(index, "right", net, y, x1)
        for left, right in plan.row.sides:
            for net, y, x0, x1 in placed[left].buses():
                reach(index, "left", net, y, x1)
            for net, y, x0, x1 in placed[right].buses():
                reach(index, "right", net, y, x0)

    # Streets: jumps between the rows' tracks, bridges across the centre
    def join(net, a, b, y):
        xa, xb = plans[a[0]].track(a[1], net), plans[b[0]].track(b[1], net)
        drawing.add("metal2", min(xa, xb) - WIRE / 2, y - WIRE / 2, max(xa, xb) + WIRE / 2, y + WIRE / 2, net)
        for index, side, x in ((a[0], a[1], xa), (b[0], b[1], xb)):
            via1(drawing, x, y, net)
            points.setdefault((index, side, net), []).append(y)

    for index, (nets, crossing) in enumerate(zip(jumps, bridges)):
        y = street_y[index]
        for net in nets:
            for side in SIDES:
                if net in plans[index].present[side] and net in plans[index + 1].present[side]:
                    join(net, (index, side), (index + 1, side), y)
            y = snap(y + PITCH)
        for net, row in crossing:
            join(net, (row, "left"), (row, "right"), y)
            y = snap(y + PITCH)

    # Ports: a met2 bus across the whole core under the bottom row, on each side's trunk; a shield
    # stops short of the edges, where only ports may reach
    stubs = {}
    for k, (net, port) in enumerate(lines):
        y = snap(STREET_MARGIN + PITCH / 2 + k * PITCH)
        sides = [side for side in SIDES if net in plans[bottom].present[side]]
        if not sides:
            raise LayoutError(f"{cell}: port {net} has no track in the bottom row")
        reach = edge if port else snap(edge - CHANNEL_MARGIN)
        rect = drawing.add("metal2", -reach, y - WIRE / 2, reach, y + WIRE / 2, net)
        if port:
            stubs[net] = rect
        for side in sides:
            via1(drawing, plans[bottom].track(side, net), y, net)
            points.setdefault((bottom, side, net), []).append(y)

    # Trunks, then the shorter net of each pair lengthened at its lowest end
    trunks = {}
    for (index, side, net), ys in points.items():
        x = plans[index].track(side, net)
        trunks[(index, side, net)] = drawing.add("metal1", x - WIRE / 2, min(ys) - WIRE / 2, x + WIRE / 2,
                                                 max(ys) + WIRE / 2, net)
    for p, n in pairs(order):
        lengths = {p: wire_length(drawing, p), n: wire_length(drawing, n)}
        short = min(lengths, key=lengths.get)
        extra = snap(abs(lengths[p] - lengths[n]))
        if extra > 0:
            lowest = min((key for key in trunks if key[2] == short), key=lambda key: (-key[0], trunks[key].y0))
            trunks[lowest].y0 = snap(trunks[lowest].y0 - extra)

    # Labels: each port on its stub, each internal net on a via of its trunk
    for net in ports:
        drawing.label(net, stubs[net])
    for net in internal:
        index, side, _ = min(key for key in points if key[2] == net)
        x, y = plans[index].track(side, net), max(points[(index, side, net)])
        drawing.label(net, drawing.add("metal2", x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2, net), port=False)

    # Bottom edge at y = 0, where a lengthened trunk may have gone below the port stubs
    low = min([rect.y0 for rect in drawing.rects] + [cell.use.y for cell in placed.values()])
    for rect in drawing.rects:
        rect.y0, rect.y1 = snap(rect.y0 - low), snap(rect.y1 - low)
    for cell in placed.values():
        cell.use.y = snap(cell.use.y - low)

    check_wires(drawing)
    check_against(drawing, placed.values(), drawings)
    return drawing, placed


def port_lines(ports, order):
    """Lines of the port street from the bottom up, as (net, is a port): each node pair between two
    other lines, P below N, so that both sides of a pair have one neighbour of their own kind; avss
    shields fill in where the other ports run short"""
    node_pairs = pairs(order)
    node_nets = {net for pair in node_pairs for net in pair}
    others = [(net, True) for net in ports if net not in node_nets]
    others += [("avss", False)] * max(0, len(node_pairs) + 1 - len(others))
    lines = []
    for k, (p, n) in enumerate(node_pairs):
        lines += [others[k], (p, True), (n, True)]
    return lines + others[len(node_pairs):]


def split_nets(plans, jumps, nets, joined=()):
    """Bridges (net, row) in each street that join what the centres, the jumps and the port buses,
    given as (row, net) in joined, leave apart"""
    parent = {}

    def find(node):
        while parent.setdefault(node, node) != node:
            node = parent[node]
        return node

    for index, plan in enumerate(plans):
        for side in SIDES:
            for net in plan.present[side]:
                find((index, side, net))
        for net in plan.center_nets | {net for row, net in joined if row == index}:
            parent[find((index, "left", net))] = find((index, "right", net))
    for index, nets_jumped in enumerate(jumps):
        for net in nets_jumped:
            for side in SIDES:
                if net in plans[index].present[side] and net in plans[index + 1].present[side]:
                    parent[find((index, side, net))] = find((index + 1, side, net))
    bridges = [[] for _ in jumps]
    for net in nets:
        for index, plan in enumerate(plans):
            if net not in plan.present["left"] or net not in plan.present["right"]:
                continue
            if find((index, "left", net)) != find((index, "right", net)):
                if not jumps:
                    raise LayoutError(f"{CELL}: {net} is split and there is no street to join it")
                street = min(index, len(jumps) - 1)
                bridges[street].append((net, index))
                parent[find((index, "left", net))] = find((index, "right", net))
        roots = {find(node) for node in list(parent) if node[2] == net}
        if len(roots) > 1:
            raise LayoutError(f"{CELL}: {net} stays split across the rows")
    return bridges


def wire_length(drawing, net):
    """Drawn length of a net: the long side of each of its met1 and met2 rects"""
    return sum(max(r.x1 - r.x0, r.y1 - r.y0) for r in drawing.rects
               if r.net == net and r.layer in ("metal1", "metal2"))


def check_against(drawing, cells, drawings=None):
    """Refuse core metal that comes closer than the spacing rule to a cell's metal of another net,
    the metal of the cells that a cell places itself included where their drawings are known"""
    bins = {}
    for rect in drawing.rects:
        if rect.layer not in ("metal1", "metal2"):
            continue
        for key in bin_keys(rect):
            bins.setdefault(key, []).append(rect)
    for cell in cells:
        for moved in cell_metal(cell, drawings or {}):
            for key in bin_keys(moved):
                for other in bins.get(key, ()):
                    if other.layer == moved.layer and other.net != moved.net and other.near(moved, SPACE - 1e-6):
                        raise LayoutError(f"{drawing.cell}: {other.layer} of {other.net} comes within {SPACE} um "
                                          f"of {moved.net} in {cell.use.name} near ({moved.x0:.3f}, {moved.y0:.3f})")


def cell_metal(cell, drawings):
    """A placed cell's met1 and met2 in core coordinates, named by core net or by path"""
    for rect in cell.drawing.rects:
        if rect.layer in ("metal1", "metal2"):
            x0, x1 = cell.span(rect)
            net = cell.nets.get(rect.net, f"{cell.use.name}/{rect.net}")
            yield Rect(rect.layer, x0, cell.use.y + rect.y0, x1, cell.use.y + rect.y1, net)
    for use in cell.drawing.uses:
        if use.cell not in drawings:
            raise LayoutError(f"{cell.use.name} places {use.cell}, whose drawing is not known")
        x = cell.x(use.x)
        inner = Placed(Use(f"{cell.use.name}/{use.name}", use.cell, x, cell.use.y + use.y, use.flip != cell.use.flip),
                       drawings[use.cell], {})
        yield from cell_metal(inner, drawings)


def bin_keys(rect):
    i0, i1 = int((rect.x0 - 1) // BIN), int((rect.x1 + 1) // BIN)
    j0, j1 = int((rect.y0 - 1) // BIN), int((rect.y1 + 1) // BIN)
    return [(i, j) for i in range(i0, i1 + 1) for j in range(j0, j1 + 1)]

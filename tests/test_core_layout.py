"""Placement, routing and labels of the rxlpf_core drawing"""

import pytest

from hodgmcsizer import cli, firstcut, ladder
from hodgmcsizer.cells import core as core_cells
from hodgmcsizer.cells import core_layout
from hodgmcsizer.cells import gm as unit_cell
from hodgmcsizer.layout import magic, rows
from hodgmcsizer.layout.drawing import WIRE, Drawing, LayoutError, Rect, Use, check_wires, via1

from conftest import ROOT

BUILT = ROOT / "build" / "rxlpf"
LOAD_PORTS = "outp outn vcm cmo vsteer vbp vbn avdd avss"
REPLICA_PORTS = "vcm vbp vbn avdd avss"
PORTS = ["inp", "inn", "n1p", "n1n", "n2p", "n2n", "n3p", "n3n", "vcm", "vbn", "avdd", "avss"]
INTERNAL = ["vbp", "cm1", "cm2", "cm3"]
PAIRS = [("inp", "inn"), ("n1p", "n1n"), ("n2p", "n2n"), ("n3p", "n3n")]
STAND_INS = {"rxlpf_load1": (LOAD_PORTS, 120.0, 90.0), "rxlpf_load2": (LOAD_PORTS, 120.0, 50.0),
             "rxlpf_load3": (LOAD_PORTS, 120.0, 50.0), "rxlpf_replica": (REPLICA_PORTS, 70.0, 40.0)}


def stand_in(ports, width, height, offset=0.0):
    """A cell of the port convention: a tap ring and one labelled met2 bus a port"""
    def place(sizes, kit_name, cell):
        drawing = Drawing(cell)
        rows.tap_ring(drawing, offset - width / 2, 0, offset + width / 2, height, "avss")
        for i, port in enumerate(ports.split()):
            y = 2 + i
            rect = drawing.add("metal2", offset - width / 2, y - WIRE / 2, offset + width / 2, y + WIRE / 2, port)
            drawing.label(port, rect)
        via1(drawing, offset - width / 2 + 0.25, 2 + ports.split().index("avss"), "avss")
        return drawing
    return place


def stand_in_netlist():
    gm = firstcut.first_cut().sizes
    text = unit_cell.gm_schematic(gm) + unit_cell.gm_schematic(gm, "rxlpf_gmt")
    for cell, (ports, width, height) in STAND_INS.items():
        text += f".subckt {cell} {ports}\n.ends\n"
    return text + core_cells.core_schematic(ladder.mapping(3), 3), {"rxlpf_gm": gm, "rxlpf_gmt": gm}


@pytest.fixture
def stand_ins():
    with pytest.MonkeyPatch.context() as patch:
        for cell, (ports, width, height) in STAND_INS.items():
            patch.setitem(magic.PLACERS, cell, (dict, stand_in(ports, width, height)))
        yield


@pytest.fixture(scope="module")
def stand_in_core():
    netlist, cell_sizes = stand_in_netlist()
    with pytest.MonkeyPatch.context() as patch:
        for cell, (ports, width, height) in STAND_INS.items():
            patch.setitem(magic.PLACERS, cell, (dict, stand_in(ports, width, height)))
        parts = core_layout.CoreParts(netlist, {**cell_sizes, **dict.fromkeys(STAND_INS)})
        return (netlist, *core_layout.layout(parts))


@pytest.fixture(scope="module")
def built_core():
    """The core from the build tree with every cell's own placer"""
    assert (BUILT / "ladder.json").is_file(), "run 'make rxlpf' first"
    parts = cli.layout_cells(BUILT)["rxlpf_core"]
    missing = [cell for cell in parts.sizes if cell not in magic.PLACERS]
    assert not missing, f"no placer for {', '.join(missing)}"
    return (parts.netlist, *core_layout.layout(parts))


@pytest.fixture(params=["stand_in_core", "built_core"])
def core(request):
    return request.getfixturevalue(request.param)


def test_every_instance_placed_once_by_name(core):
    netlist, drawing, cells = core
    expected = {name: cell for name, cell, nets in core_layout.instances_of(netlist)}
    names = [use.name for use in drawing.uses]
    print(f"uses: {', '.join(names)}")
    assert sorted(names) == sorted(expected)
    for use in drawing.uses:
        assert use.cell == expected[use.name]


def test_placement_mirrored_about_axis(core):
    """Each use on the axis, or mirrored by one of the same cell; the load cells of two nodes may pair
    when their outlines agree"""
    netlist, drawing, cells = core
    for use in drawing.uses:
        if use.x == 0:
            assert not use.flip, f"{use.name} on the axis is flipped"
            print(f"{use.name} on the axis at y {use.y:.3f}")
            continue
        partners = [other.name for other in drawing.uses
                    if other.y == use.y and other.x == -use.x and other.flip != use.flip
                    and core_layout.outline(cells[other.name].drawing) == core_layout.outline(cells[use.name].drawing)
                    and (other.cell == use.cell or {other.cell[:-1], use.cell[:-1]} == {"rxlpf_load"})]
        print(f"{use.name} at x {use.x:.3f} mirrors {partners}")
        assert len(partners) == 1
        assert use.flip == (use.x > 0), f"{use.name}: the right cell of a pair is the flipped one"


def test_node_pairs_matched(core):
    netlist, drawing, cells = core
    for p, n in PAIRS:
        a, b = core_layout.wire_length(drawing, p), core_layout.wire_length(drawing, n)
        print(f"{p} {a:.3f} um, {n} {b:.3f} um")
        assert a > 0 and b > 0
        assert abs(a - b) <= 0.01 * max(a, b)


def test_labels_once_on_metal2(core):
    netlist, drawing, cells = core
    names = [label.name for label in drawing.labels]
    print(f"labels: {', '.join(names)}")
    ports = [label.name for label in drawing.labels if label.port]
    assert ports == PORTS
    assert sorted(label.name for label in drawing.labels if not label.port) == sorted(INTERNAL)
    for label in drawing.labels:
        assert label.layer == "metal2"
        assert label.rect.net == label.name
        assert label.rect in drawing.rects


def test_ports_cross_the_core(core):
    """Each port is a met2 bus from the core's left edge to its right edge, as the cells' ports are"""
    netlist, drawing, cells = core
    edge = max(rect.x1 for rect in drawing.rects)
    for cell in cells.values():
        assert max(x for rect in cell.drawing.rects for x in cell.span(rect)) < edge
    assert min(rect.x0 for rect in drawing.rects) == -edge
    for label in drawing.labels:
        if label.port:
            assert (label.rect.x0, label.rect.x1) == (-edge, edge), label.name
    crossing = [rect.net for rect in drawing.rects if rect.layer == "metal2" and rect.x1 - rect.x0 >= 2 * edge]
    assert sorted(crossing) == sorted(PORTS)


def test_wires_clear(core):
    netlist, drawing, cells = core
    check_wires(drawing)
    layers = {rect.layer for rect in drawing.rects}
    print(f"layers: {', '.join(sorted(layers))}")
    assert layers <= {"metal1", "metal2", "via1"}


def test_tcl_names_every_use(core, tmp_path):
    netlist, drawing, cells = core
    lines = magic.tcl(drawing, tmp_path / "rxlpf_core.gds").splitlines()
    for use in drawing.uses:
        getcell = f"getcell {use.cell}{' h' if use.flip else ''} child 0 0"
        at = lines.index(f"identify {use.name}")
        assert lines[at - 1] == getcell


@pytest.mark.parametrize("gap, clash", [(0.135, True), (0.14, False)])
def test_core_metal_against_cell_metal(gap, clash):
    drawing = Drawing("rxlpf_core")
    drawing.add("metal2", 0, 0, 5, WIRE, "n1p")
    cell = Drawing("cell")
    cell.add("metal2", -2, WIRE + gap, 2, 2 * WIRE + gap, "outp")
    placed = core_layout.Placed(Use("x1", "cell", 2.5, 0.0), cell, {"outp": "n1n"})
    if clash:
        with pytest.raises(LayoutError, match="n1p"):
            core_layout.check_against(drawing, [placed])
    else:
        core_layout.check_against(drawing, [placed])
    placed.nets["outp"] = "n1p"
    core_layout.check_against(drawing, [placed])


def test_flipped_cell_metal_is_mirrored():
    drawing = Drawing("rxlpf_core")
    drawing.add("metal1", 3.0, 0, 3.32, 5, "n1p")
    cell = Drawing("cell")
    cell.add("metal1", -3.5, 0, -3.2, 5, "sa")
    core_layout.check_against(drawing, [core_layout.Placed(Use("x1", "cell", 0.0, 0.0), cell, {})])
    with pytest.raises(LayoutError, match="x1/sa"):
        core_layout.check_against(drawing, [core_layout.Placed(Use("x1", "cell", 0.0, 0.0, True), cell, {})])


def test_wire_length_counts_long_sides():
    drawing = Drawing("rxlpf_core")
    drawing.add("metal2", 0, 0, 10, WIRE, "n1p")
    drawing.add("metal1", 0, 0, WIRE, 4, "n1p")
    drawing.add("via1", 0, 0, 0.26, 0.26, "n1p")
    drawing.add("metal2", 0, 5, 10, 5 + WIRE, "n1n")
    assert core_layout.wire_length(drawing, "n1p") == pytest.approx(14)
    assert core_layout.wire_length(drawing, "n2p") == 0


def test_refuses_a_cell_without_placer(stand_ins):
    netlist, cell_sizes = stand_in_netlist()
    with pytest.raises(LayoutError, match="rxlpf_load1"):
        core_layout.place(core_layout.CoreParts(netlist, cell_sizes))


def test_refuses_a_garbled_instance(stand_ins):
    netlist, cell_sizes = stand_in_netlist()
    netlist = netlist.replace("xt1 n1p n1n n1n n1p vbn avss rxlpf_gm", "xt1 n1p n1n n1n vbn avss rxlpf_gm")
    with pytest.raises(LayoutError, match="xt1 has 5 nets"):
        core_layout.place(core_layout.CoreParts(netlist, {**cell_sizes, **dict.fromkeys(STAND_INS)}))


def test_refuses_a_netlist_without_the_core():
    with pytest.raises(LayoutError, match="no subcircuit rxlpf_core"):
        core_layout.place(core_layout.CoreParts(".subckt other a b\n.ends\n", {}))


def test_refuses_a_cell_off_the_axis():
    netlist, cell_sizes = stand_in_netlist()
    with pytest.MonkeyPatch.context() as patch:
        for cell, (ports, width, height) in STAND_INS.items():
            patch.setitem(magic.PLACERS, cell, (dict, stand_in(ports, width, height, 0.5 if cell == "rxlpf_load2"
                                                                 else 0.0)))
        with pytest.raises(LayoutError, match="rxlpf_load2 is not drawn about x = 0"):
            core_layout.place(core_layout.CoreParts(netlist, {**cell_sizes, **dict.fromkeys(STAND_INS)}))


def test_refuses_a_pair_of_two_cells():
    netlist, cell_sizes = stand_in_netlist()
    instances = core_layout.instances_of(netlist.replace("xin2 inp inn n1p n1n vbn avss rxlpf_gm",
                                                         "xin2 inp inn n1p n1n vbn avss rxlpf_gmt"))
    with pytest.raises(LayoutError, match="xin1 and xin2 are no mirrored pair"):
        core_layout.floorplan(instances, 3)


def test_refuses_a_unit_off_the_ladder():
    netlist, cell_sizes = stand_in_netlist()
    instances = core_layout.instances_of(netlist.replace("xt1 n1p n1n n1n n1p", "xt1 n1p n1n n3n n3p"))
    with pytest.raises(LayoutError, match="xt1"):
        core_layout.floorplan(instances, 3)


def test_every_bus_reached(core):
    """Each port bus of each use meets core met2 of its net"""
    netlist, drawing, cells = core
    metal = [rect for rect in drawing.rects if rect.layer == "metal2"]
    for cell in cells.values():
        for net, y, x0, x1 in cell.buses():
            bus = Rect("metal2", x0, y - WIRE / 2, x1, y + WIRE / 2, net)
            assert any(rect.net == net and rect.overlaps(bus) for rect in metal), f"{cell.use.name}: {net} at {y:.3f}"


def test_refuses_loads_of_two_outlines():
    netlist, cell_sizes = stand_in_netlist()
    with pytest.MonkeyPatch.context() as patch:
        for cell, (ports, width, height) in STAND_INS.items():
            patch.setitem(magic.PLACERS, cell, (dict, stand_in(ports, width + (1 if cell == "rxlpf_load3" else 0),
                                                               height)))
        with pytest.raises(LayoutError, match="xload2 and xload3 differ in outline"):
            core_layout.place(core_layout.CoreParts(netlist, {**cell_sizes, **dict.fromkeys(STAND_INS)}))


@pytest.mark.parametrize("y_side, moved", [(1.47, False), (1.465, True), (0.53, False), (0.535, True)])
def test_buses_of_two_nets_kept_apart(y_side, moved):
    shift = core_layout.clear_shift([("a", 1.0)], {"left": [("b", y_side)], "right": []}, True, 0.0)
    print(f"side bus at {y_side}: centre moved {shift:.3f} um")
    assert (shift > 0) == moved
    assert abs(1.0 + shift - y_side) >= 0.47 - 1e-9


def test_buses_of_one_net_may_meet():
    assert core_layout.clear_shift([("a", 1.0)], {"left": [("a", 1.0)], "right": []}, True, 0.0) == 0.0


def test_side_stack_moves_when_the_centre_is_taller():
    shift = core_layout.clear_shift([("a", 1.0)], {"left": [], "right": [("b", 1.2)]}, False, 3.0)
    assert abs(1.0 - (1.2 + shift)) >= 0.47 - 1e-9


def test_refuses_buses_that_cannot_part():
    crowded = [("b", 0.1 * k) for k in range(120)]
    with pytest.raises(LayoutError, match="keeps the buses of a row apart"):
        core_layout.clear_shift([("a", 1.0)], {"left": crowded, "right": []}, True, 0.0)


def test_layout_stage_builds_the_core_last():
    assert (BUILT / "ladder.json").is_file(), "run 'make rxlpf' first"
    assert list(cli.layout_cells(BUILT))[-1] == "rxlpf_core"


@pytest.mark.tool
def test_magic_writes_the_core(tmp_path, say):
    assert (BUILT / "ladder.json").is_file(), "run 'make rxlpf' first"
    for cell, cell_sizes in cli.layout_cells(BUILT).items():
        say(f"running magic on {cell} in {tmp_path}")
        magic.write(cell_sizes, "sky130", tmp_path, cell=cell)

    # Uses by instance name, then labels: "rlabel layer x0 y0 x1 y1 position name", a port line after a port
    lines = (tmp_path / "rxlpf_core.mag").read_text().splitlines()
    uses = {line.split()[2]: line.split()[1] for line in lines if line.startswith("use ")}
    say(f"uses in rxlpf_core.mag: {', '.join(sorted(uses))}")
    netlist = cli.layout_cells(BUILT)["rxlpf_core"].netlist
    assert uses == {name: cell for name, cell, nets in core_layout.instances_of(netlist)}
    labels, indices = {}, {}
    for i, line in enumerate(lines):
        tokens = line.split()
        if tokens and tokens[0] in ("rlabel", "flabel"):
            assert tokens[1] == "metal2", line
            assert tokens[-1] not in labels, f"{tokens[-1]} labelled twice"
            labels[tokens[-1]] = lines[i + 1].startswith("port ")
            if labels[tokens[-1]]:
                indices[tokens[-1]] = int(lines[i + 1].split()[1])
    assert sorted(indices, key=indices.get) == PORTS
    say(f"labels: {', '.join(name + (' (port)' if port else '') for name, port in labels.items())}")
    assert labels == {**dict.fromkeys(PORTS, True), **dict.fromkeys(INTERNAL, False)}


@pytest.mark.parametrize("data", ["rxlpf_core", {"netlist": 3, "sizes": {}}, {"netlist": ""}])
def test_refuses_garbled_parts(data):
    with pytest.raises(LayoutError, match="netlist text"):
        core_layout.parts_from_dict(data)


def test_refuses_an_unknown_net():
    netlist, cell_sizes = stand_in_netlist()
    netlist = netlist.replace("xload2 n2p n2n vcm cm2 cm2", "xload2 n2p n2n vcm cm2 stray")
    with pytest.MonkeyPatch.context() as patch:
        for cell, (ports, width, height) in STAND_INS.items():
            patch.setitem(magic.PLACERS, cell, (dict, stand_in(ports, width, height)))
        with pytest.raises(LayoutError, match="stray"):
            core_layout.place(core_layout.CoreParts(netlist, {**cell_sizes, **dict.fromkeys(STAND_INS)}))


@pytest.mark.parametrize("flip, clash", [(False, False), (True, True)])
def test_metal_of_a_cell_inside_a_cell(flip, clash):
    drawing = Drawing("rxlpf_core")
    drawing.add("metal2", 3.6, 0, 5.0, WIRE, "n1p")
    inner = Drawing("inner")
    inner.add("metal2", -1.0, 0, 0.5, WIRE, "a")
    outer = Drawing("outer")
    outer.uses.append(Use("xunit", "inner", -3.0, 0.0, True))
    placed = core_layout.Placed(Use("xreplica", "outer", 0.0, 0.0, flip), outer, {})
    if clash:
        with pytest.raises(LayoutError, match="xreplica/xunit/a"):
            core_layout.check_against(drawing, [placed], {"inner": inner})
    else:
        core_layout.check_against(drawing, [placed], {"inner": inner})
    with pytest.raises(LayoutError, match="inner, whose drawing is not known"):
        core_layout.check_against(drawing, [placed], {})

"""Mirrored orders and the drawings of the load cells"""

import json
import shutil
from collections import Counter
from dataclasses import asdict

import pytest

from hodgmcsizer.cells import load as load_cells
from hodgmcsizer.cells import load_layout
from hodgmcsizer.cells.load import LoadSizes
from hodgmcsizer.layout import magic, rows
from hodgmcsizer.layout.drawing import LayoutError, Mos, check_wires
from hodgmcsizer.layout.magic import tcl

from conftest import ROOT

LADDER = ROOT / "build" / "rxlpf" / "ladder.json"
SIDED = {"XFp": "XFn", "XSp": "XSn", "XAp": "XAn", "XVp": "XVn", "XTp": "XTn"}
SIDED.update({n: p for p, n in SIDED.items()})
SELF = ("XN", "XM", "XD", "XDUM")


def load(node, **values):
    """The loads of the ladder record at the time of writing"""
    base = dict(node=node, units=4, fixed_w=8.0, fixed_l=8.0, fixed_fingers=64, steered_w=6.0, steered_l=2.0,
                steered_fingers=6, amp_fingers=10, mirror_fingers=1, sense_w=8.0, sense_l=2.0,
                sense_tail_fingers=2, tail_w=8.0, tail_l=4.0)
    if node > 1:
        base.update(units=2, fixed_fingers=32, steered_fingers=3, mirror_fingers={2: 7, 3: 4}[node])
    base.update(values)
    return LoadSizes(**base).check()


LOADS = {f"rxlpf_load{node}": load(node) for node in (1, 2, 3)}


@pytest.fixture(scope="module", params=sorted(LOADS))
def cell(request):
    sizes = LOADS[request.param]
    plan = load_layout.choose(sizes, sizes.cell)
    drawing = load_layout.draw(sizes, plan, sizes.cell)
    units = [unit for band in load_layout.bands_of(sizes, plan) for unit in band.units]
    return sizes, plan, drawing, units


def group(name):
    return next((key for key in sorted(SIDED, key=len, reverse=True) if name.startswith(key)),
                next((key for key in SELF[::-1] if name.startswith(key)), name))


def mos(inst):
    p = inst.params
    kind = "pfet" if inst.device == rows.PFET else "nfet"
    return Mos(inst.x, inst.y, p["w"], p["l"], p["nf"], bool(p["topc"]), kind)


def centre(inst):
    return inst.x + mos(inst).width / 2


def extent(drawing):
    return load_layout.extent(drawing)


# Orders

MIRRORED = [(4, 1, None), (6, 1, None), (8, 1, None), (16, 1, None), (3, 1, "C"), (7, 1, "C"), (2, 2, None),
            (6, 2, None), (16, 4, None), (32, 8, None), (12, 3, None)]


@pytest.mark.parametrize("count, n_rows, middle", MIRRORED,
                         ids=[f"{c}x{r}" for c, r, _ in MIRRORED])
def test_mirrored_order(count, n_rows, middle):
    order = rows.mirrored_order(count, n_rows, centre=middle)
    print(f"{count} a side over {n_rows} rows: {[''.join(row) for row in order]}")
    assert len(order) == n_rows
    for row in order:
        assert rows.mirror_swap(row) == row
        assert row[0] == row[-1] == "D"
        assert row.count("A") == row.count("B")

    # Each side's centroid on the axis, in x and in y
    xs = {"A": [], "B": []}
    ys = {"A": [], "B": []}
    for r, row in enumerate(order):
        for k, letter in enumerate(row):
            if letter in xs:
                xs[letter].append(k - (len(row) - 1) / 2)
                ys[letter].append(r)
    assert len(xs["A"]) == len(xs["B"]) == count
    for letter in "AB":
        assert sum(xs[letter]) == pytest.approx(0.0, abs=1e-9)
    assert sum(ys["A"]) == sum(ys["B"])


def test_mirrored_order_example():
    assert rows.mirrored_order(4) == [list("DBAABABBAD")]
    assert rows.mirrored_order(2, 2) == [list("DABD"), list("DBAD")]


@pytest.mark.parametrize("count, n_rows, middle, message", [
    (1, 1, None, "centre slot"),
    (2, 1, None, "centroid"),
    (3, 1, None, "centre slot"),
    (5, 1, "C", "centroid"),
    (1, 1, "C", "centroid"),
    (3, 2, None, "evenly"),
    (3, 3, None, "odd number of rows"),
    (0, 1, None, "at least 1"),
    (4, 0, None, "at least one row"),
], ids=["one", "two", "three_no_centre", "five", "one_with_centre", "three_over_two", "three_over_three", "none",
        "no_rows"])
def test_mirrored_order_refused(count, n_rows, middle, message):
    with pytest.raises(LayoutError, match=message):
        rows.mirrored_order(count, n_rows, centre=middle)


def test_signs_to_zero():
    assert rows.signs_to_zero([1, 3, 5, 7], [1, -1, -1, 1]) == [1, -1, -1, 1]
    assert rows.signs_to_zero([1, 3], [1, 1]) is None
    signs = rows.signs_to_zero([2, 4, 6], [1, 1, 1])
    assert sum(s * d for s, d in zip(signs, [2, 4, 6])) == 0


SYMMETRIC = [(6, {"N": 10, "M": 1, "K": 9}), (3, {"N": 10, "M": 7, "K": 3}), (3, {"N": 10, "M": 4, "K": 6}),
             (4, {"N": 2}), (5, {"N": 3}), (0, {"N": 3, "M": 2})]


@pytest.mark.parametrize("count, groups", SYMMETRIC, ids=[f"{c}_{'_'.join(f'{k}{v}' for k, v in g.items())}"
                                                          for c, g in SYMMETRIC])
def test_symmetric_row(count, groups):
    row = rows.symmetric_row(count, groups)
    print(f"{count} a side with {groups}: {''.join(row)}")
    assert row[0] == row[-1] == "D"
    assert row.count("A") == row.count("B") == count
    for letter, n in groups.items():
        assert row.count(letter) == n

    # A and B mirrored and exchanged, each centred; the others mirrored but for their odd devices
    mirror = rows.mirror_swap(row)
    for k, letter in enumerate(row):
        if letter in "AB":
            assert mirror[k] == letter
    if count:
        assert rows.centroid(row, "A") == pytest.approx(0.0, abs=1e-9)
        assert rows.centroid(row, "B") == pytest.approx(0.0, abs=1e-9)
    broken = [k for k, letter in enumerate(row) if mirror[k] != letter]
    assert len(broken) <= 2
    for letter in groups:
        assert abs(rows.centroid(row, letter)) <= 0.5


def test_symmetric_row_unbalanced():
    row = rows.symmetric_row(2, {"N": 4}, balanced=False)
    print(f"two a side, unbalanced: {''.join(row)}")
    mirror = rows.mirror_swap(row)
    assert row.count("A") == row.count("B") == 2
    assert all(mirror[k] == letter for k, letter in enumerate(row) if letter in "AB")


@pytest.mark.parametrize("count, groups, message", [
    (2, {"N": 4}, "centroid"),
    (1, {"N": 4}, "centroid"),
    (4, {"A": 2}, "single letters"),
    (4, {"NN": 2}, "single letters"),
])
def test_symmetric_row_refused(count, groups, message):
    with pytest.raises(LayoutError, match=message):
        rows.symmetric_row(count, groups)


# Drawings of the three load cells

def schematic_devices(sizes):
    """Name, model, nets and size of every device of the schematic the netlist stage writes"""
    devices = {}
    for line in load_cells.schematic(sizes).splitlines():
        if line.startswith("X"):
            name, drain, gate, source, _, model, w, l, _ = line.split()
            devices[name] = (model, drain, gate, source, float(w[2:]), float(l[2:]))
    return devices


def test_every_schematic_device_once(cell):
    sizes, plan, drawing, units = cell
    devices = schematic_devices(sizes)
    print(f"{sizes.cell}: {len(devices)} devices, fixed units of {plan.fixed_nf} fingers in {plan.fixed_rows} rows")
    assert [inst.name for inst in drawing.instances] == [unit.name for unit in units]
    assert len({inst.name for inst in drawing.instances}) == len(drawing.instances)

    # Fingers of each model, nets and size, and the name of each single-finger device
    drawn = Counter()
    for unit in units:
        if unit.dummy:
            continue
        key = (rows.MODELS[unit.kind], unit.drain, unit.gate, unit.source, unit.w, unit.l)
        drawn[key] += unit.nf
        if unit.nf == 1:
            assert devices[unit.name] == key, unit.name
    assert drawn == Counter(devices.values())


def test_mirror_and_swap(cell):
    sizes, _, drawing, _ = cell
    by_place = {(round(centre(inst), 4), round(inst.y, 4)): inst for inst in drawing.instances}
    odd = []
    for inst in drawing.instances:
        partner = by_place.get((round(-centre(inst), 4), round(inst.y, 4)))
        assert partner is not None, f"{inst.name} has no mirror image"
        assert partner.params["w"] == inst.params["w"] and partner.params["l"] == inst.params["l"]
        assert partner.params["nf"] == inst.params["nf"]
        mine = group(inst.name)
        if mine in SIDED:
            assert group(partner.name) == SIDED[mine], f"{inst.name} mirrors {partner.name}"
        elif group(partner.name) != mine:
            odd.append(inst.name)
    print(f"{sizes.cell}: amplifier devices off their mirror group: {odd}")
    assert len(odd) <= 2
    x0, y0, x1, y1 = extent(drawing)
    assert x0 == pytest.approx(-x1) and y0 == pytest.approx(0.0)


def test_centroids(cell):
    sizes, _, drawing, _ = cell
    places = {}
    for inst in drawing.instances:
        places.setdefault(group(inst.name), []).append((centre(inst), inst.y, inst.params["nf"]))

    def mean(group_names, axis):
        items = [item for name in group_names for item in places[name]]
        return sum(item[axis] * item[2] for item in items) / sum(item[2] for item in items)

    # Every side of fixed, steered and tail devices on the axis, and both sides at one height
    for p in ("XFp", "XSp", "XTp"):
        n = SIDED[p]
        print(f"{sizes.cell}: {p} at x {mean([p], 0):.4f}, {n} at x {mean([n], 0):.4f}")
        assert mean([p], 0) == pytest.approx(0.0, abs=1e-6)
        assert mean([n], 0) == pytest.approx(0.0, abs=1e-6)
        assert mean([p], 1) == pytest.approx(mean([n], 1), abs=1e-6)

    # The node-side pair and the vcm-side pair centred; the amplifier's pfets within half a pitch
    assert mean(["XAp", "XAn"], 0) == pytest.approx(0.0, abs=1e-6)
    assert mean(["XVp", "XVn"], 0) == pytest.approx(0.0, abs=1e-6)
    pitch = mos(next(inst for inst in drawing.instances if inst.name.startswith("XN"))).width
    for name in ("XN", "XM", "XD"):
        if name in places:
            print(f"{sizes.cell}: {name} at x {mean([name], 0):.3f}")
            assert abs(mean([name], 0)) <= pitch / 2 + rows.DEVICE_GAP["pfet"]


def test_ports_cross_the_cell(cell):
    sizes, _, drawing, _ = cell
    x0, _, x1, _ = extent(drawing)
    assert [label.name for label in drawing.labels] == list(load_layout.PORTS)
    for label in drawing.labels:
        assert label.layer == "metal2" and label.rect.net == label.name
        assert label.rect.x0 == pytest.approx(x0) and label.rect.x1 == pytest.approx(x1), label.name

    # No other met2 reaches an edge
    reaching = [rect for rect in drawing.rects if rect.layer == "metal2"
                and (rect.x0 <= x0 + 1e-6 or rect.x1 >= x1 - 1e-6)]
    assert sorted(rect.net for rect in reaching) == sorted(load_layout.PORTS)
    print(f"{sizes.cell}: {x1 - x0:.2f} x {extent(drawing)[3]:.2f} um, {len(drawing.instances)} devices")


def test_check_wires(cell):
    check_wires(cell[2])


def test_one_gencell_per_instance(cell, tmp_path):
    sizes, _, drawing, _ = cell
    text = tcl(drawing, tmp_path / f"{sizes.cell}.gds")
    lines = [line.split() for line in text.splitlines() if line.startswith("magic::gencell")]
    assert [tokens[2] for tokens in lines] == [inst.name for inst in drawing.instances]


def test_shared_buses_need_meeting_columns():
    def fixed_row(letters, gate_top, first):
        units = [rows.Unit(f"X{k}", "pfet", 8.0, 8.0, 1, drain=f"out{load_layout.SIDE[x]}", gate="vbp",
                           source="avdd") for k, x in enumerate(letters)]
        return load_layout.band(units, gate_top, first)

    # Rows sharing source and drain buses: the same order shares, the exchange must not
    lower = fixed_row("ABBA", False, ("outp", "avdd", "outn"))
    same = fixed_row("ABBA", True, ("outn", "avdd", "outp"))
    exchanged = fixed_row("BAAB", True, ("outn", "avdd", "outp"))
    assert load_layout.can_share(lower, same)
    assert not load_layout.can_share(lower, exchanged)

    # A single gate bus is shared whatever the order; buses in another order are not
    above = fixed_row("BAAB", False, ("outp", "avdd", "outn"))
    assert load_layout.can_share(same, above)
    assert not load_layout.can_share(lower, fixed_row("ABBA", True, ("outp", "avdd", "outn")))


def test_registered_placer(tmp_path):
    sizes = LOADS["rxlpf_load2"]
    script, gds = magic.write(asdict(sizes), "sky130", tmp_path, cell="rxlpf_load2", run=False)
    assert script.read_text() == tcl(load_layout.place(sizes), gds.resolve())


def test_other_cell_refused():
    with pytest.raises(LayoutError, match="rxlpf_load1"):
        load_layout.place(LOADS["rxlpf_load2"], "sky130", "rxlpf_load1")


def test_unknown_kit_refused():
    with pytest.raises(ValueError, match="nokit"):
        load_layout.place(LOADS["rxlpf_load2"], "nokit")


@pytest.mark.parametrize("values", [dict(sense_tail_fingers=1), dict(sense_tail_fingers=4),
                                    dict(steered_fingers=5, mirror_fingers=0), dict(steered_fingers=2),
                                    dict(fixed_fingers=24)],
                         ids=["one_tail", "four_tails", "five_steered", "two_steered", "24_fixed"])
def test_other_counts(values):
    sizes = load(2, **values)
    drawing = load_layout.place(sizes)
    names = Counter(group(inst.name) for inst in drawing.instances)
    print(f"{values}: {dict(names)}")
    assert names["XTp"] == names["XTn"] == sizes.sense_tail_fingers
    assert names["XSp"] == names["XSn"] == sizes.steered_fingers


def test_ladder_loads_drawn():
    if not LADDER.is_file():
        pytest.skip("run 'make rxlpf' first")
    record = json.loads(LADDER.read_text())
    for node, data in record["loads"].items():
        sizes = load_cells.load_from_dict(data)
        drawing = load_layout.place(sizes)
        x0, y0, x1, y1 = extent(drawing)
        print(f"{sizes.cell}: {x1 - x0:.2f} x {y1 - y0:.2f} um = {(x1 - x0) * (y1 - y0):.0f} um2, "
              f"{len(drawing.instances)} drawn devices")
        fingers = sum(inst.params["nf"] for inst in drawing.instances if not inst.name.startswith("XDUM"))
        assert fingers == len(schematic_devices(sizes))


@pytest.mark.tool
def test_magic_writes_load(tmp_path, say):
    assert shutil.which("magic"), "magic is not on PATH"
    say(f"running magic on rxlpf_load2 in {tmp_path}")
    script, gds = magic.write(LOADS["rxlpf_load2"], "sky130", tmp_path, cell="rxlpf_load2")
    say(f"wrote {script.name} and {gds.name}, {gds.stat().st_size} bytes")
    lines = (tmp_path / "rxlpf_load2.mag").read_text().splitlines()
    labels = [line.split()[-1] for line in lines if line.startswith(("rlabel", "flabel"))]
    assert sorted(labels) == sorted(load_layout.PORTS)

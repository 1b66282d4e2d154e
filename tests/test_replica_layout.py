"""Placement of rxlpf_replica"""

import shutil
from dataclasses import asdict, replace

import pytest

from hodgmcsizer import firstcut
from hodgmcsizer.cells import gm as unit_cell
from hodgmcsizer.cells import replica_layout
from hodgmcsizer.cells.load import LoadError
from hodgmcsizer.cells.replica import ReplicaSizes, replica_schematic
from hodgmcsizer.kit import KitError
from hodgmcsizer.layout import magic, rows
from hodgmcsizer.layout.drawing import LayoutError, Rect, check_wires
from hodgmcsizer.layout.magic import tcl

PORTS = ["vcm", "vbp", "vbn", "avdd", "avss"]
REPLICA = ReplicaSizes(fixed_w=8.0, fixed_l=8.0, fixed_fingers=32, steered_w=6.0, steered_l=2.0, standin_fingers=3,
                       standin_diode=5, sense_w=8.0, sense_l=2.0, tail_w=8.0, tail_l=4.0, mirror_fingers=2, r_bars=2,
                       r_l=33.82)
UNIT = unit_cell.GmSizes(pair_w=4.0, pair_l=2.0, pair_units=2, tail_w=8.0, tail_l=4.0, tail_nf=2, rhigh_l=11.37,
                         rxhigh_l=1.61)
SIZES = replica_layout.ReplicaLayoutSizes(REPLICA, UNIT)
DUMMIES = ("XFD", "XSD", "XND")


@pytest.fixture(scope="module")
def drawing():
    return replica_layout.place(SIZES)


def schematic_devices(sizes):
    """Name, model and parameters of each device line of the schematic"""
    devices = {}
    for line in replica_schematic(sizes).splitlines():
        if line.startswith("X"):
            tokens = line.split()
            model = next(token for token in tokens if token.startswith("sky130_fd_pr__"))
            params = dict(token.split("=") for token in tokens if "=" in token)
            devices[tokens[0]] = (model, {key: float(value) for key, value in params.items()})
    return devices


def edges(drawing):
    return replica_layout.extent(drawing)


def test_every_schematic_device_once(drawing):
    devices = schematic_devices(REPLICA)
    drawn = {}
    for inst in drawing.instances:
        if not inst.name.startswith(DUMMIES):
            drawn.setdefault(replica_layout.device_of(inst.name), []).append(inst)
    print(f"{len(devices)} schematic devices, drawn in {sum(len(parts) for parts in drawn.values())} instances")
    assert sorted(drawn) == sorted(devices)

    # A device drawn in parts: its model and length, and widths that add up to its own
    for name, parts in drawn.items():
        model, params = devices[name]
        names = [inst.name for inst in parts]
        assert names == [name] or names == [replica_layout.part(name, k + 1) for k in range(len(parts))], names
        for inst in parts:
            assert inst.device == model, inst.name
            assert {key: inst.params[key] for key in params if key != "w"} == \
                {key: value for key, value in params.items() if key != "w"}, inst.name
        if "w" in params:
            assert sum(inst.params["w"] * inst.params["nf"] for inst in parts) == pytest.approx(params["w"])


def test_unit_is_one_use_named_xunit(drawing):
    print(f"uses: {drawing.uses}")
    assert [(use.name, use.cell) for use in drawing.uses] == [("xunit", "rxlpf_gm")]
    assert "xunit vcm vcm r r vbn avss rxlpf_gm" in replica_schematic(REPLICA)


def test_tcl_reads_the_unit_and_names_its_use(drawing, tmp_path):
    text = tcl(drawing, tmp_path / "rxlpf_replica.gds")
    lines = text.splitlines()
    index = lines.index("getcell rxlpf_gm child 0 0")
    assert lines[index + 1] == "identify xunit"
    assert len([line for line in lines if line.startswith("magic::gencell")]) == len(drawing.instances)


def test_ports_run_across_the_cell_on_met2(drawing):
    x0, y0, x1, y1 = edges(drawing)
    print(f"cell {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
    assert x0 == pytest.approx(-x1) and y0 == pytest.approx(0.0)
    ports = [label for label in drawing.labels if label.name in PORTS]
    assert [label.name for label in ports] == PORTS
    for label in ports:
        print(f"{label.name} on {label.layer} at y {label.rect.y0:.3f}")
        assert label.layer == "metal2" and label.rect.net == label.name
        assert (label.rect.x0, label.rect.x1) == (pytest.approx(x0), pytest.approx(x1))


def test_nothing_else_on_met2_reaches_an_edge(drawing):
    x0, _, x1, _ = edges(drawing)
    ports = [id(label.rect) for label in drawing.labels if label.name in PORTS]
    for rect in drawing.rects:
        if rect.layer == "metal2" and id(rect) not in ports:
            assert x0 + 1e-6 < rect.x0 and rect.x1 < x1 - 1e-6, rect
    assert not [rect for rect in drawing.rects if rect.layer in ("metal3", "metal4", "metal5")]


def test_internal_net_r_labelled_once(drawing):
    labels = [label for label in drawing.labels if label.name == "r"]
    assert len(labels) == 1 and labels[0].layer == "metal2" and labels[0].rect.net == "r" and not labels[0].port


def test_wires_apart(drawing):
    check_wires(drawing)


def test_wires_apart_from_the_unit(drawing):
    # The unit's metal in the replica's place, its ports under the replica's nets
    unit = unit_cell.place(UNIT)
    use = drawing.uses[0]
    nets = {**replica_layout.UNIT_NETS, "avss": "avss"}
    sketch = replace(drawing, rects=list(drawing.rects))
    for rect in unit.rects:
        sketch.rects.append(Rect(rect.layer, rect.x0 + use.x, rect.y0 + use.y, rect.x1 + use.x, rect.y1 + use.y,
                                 nets.get(rect.net, "xunit/" + rect.net)))
    check_wires(sketch)


def test_unit_buses_reached_from_outside(drawing):
    unit = unit_cell.place(UNIT)
    use = drawing.uses[0]
    unit_right = replica_layout.extent(unit)[2] + use.x
    for label in unit.labels:
        if label.name not in replica_layout.UNIT_NETS:
            continue
        net = replica_layout.UNIT_NETS[label.name]
        end = Rect("metal2", label.rect.x1 + use.x - 0.01, label.rect.y0 + use.y, label.rect.x1 + use.x,
                   label.rect.y1 + use.y)
        stubs = [rect for rect in drawing.rects if rect.layer == "metal2" and rect.net == net and rect.overlaps(end)
                 and rect.x1 > unit_right]
        print(f"unit {label.name} joins {net} by {len(stubs)} met2 stub")
        assert stubs, f"no met2 of {net} reaches the unit's {label.name}"


def rows_of(drawing):
    """Instances grouped by row height, bottom up"""
    found = {}
    for inst in drawing.instances:
        if inst.device.startswith("sky130_fd_pr__res"):
            continue
        found.setdefault(round(inst.y, 3), []).append(inst)
    return [sorted(found[y], key=lambda inst: inst.x) for y in sorted(found)]


def test_rows_end_in_dummies(drawing):
    for row in rows_of(drawing):
        names = [inst.name for inst in row]
        print(" ".join(names))
        assert names[0].startswith(DUMMIES) and names[-1].startswith(DUMMIES)
        assert not [name for name in names[1:-1] if name.startswith(("XFD", "XSD"))]


def centre(drawing, group):
    """Mean centre of the devices named group, of its parts, or of group followed by a number"""
    boxes = [inst for inst in drawing.instances
             if group in (inst.name, inst.name.rstrip("0123456789"), replica_layout.device_of(inst.name))]
    widths = [rows.Unit(inst.name, "pfet" if "pfet" in inst.device else "nfet", inst.params["w"], inst.params["l"],
                        inst.params["nf"]) for inst in boxes]
    return sum(inst.x + rows.row_width([unit]) / 2 for inst, unit in zip(boxes, widths)) / len(boxes)


def test_mirror_shares_its_centroid_and_interleaves(drawing):
    assert centre(drawing, "XN") == pytest.approx(centre(drawing, "XM"), abs=1e-6)
    steered = next(row for row in rows_of(drawing) if any(inst.name == "XN0" for inst in row))
    letters = "".join(inst.name[1] for inst in steered if inst.name[:2] in ("XN", "XM"))
    assert letters in ("NMMN", "MNNM")


def test_amplifier_pair_in_common_centroid_at_the_row_centre(drawing):
    row = next(row for row in rows_of(drawing) if any(inst.name.startswith("XA") for inst in row))
    pair = [inst.name for inst in row if inst.name.startswith(("XA", "XV"))]
    print(" ".join(inst.name for inst in row))
    assert pair == ["XA_1", "XV_1", "XV_2", "XA_2"]
    middle = (centre(drawing, "XND0") + centre(drawing, "XND2")) / 2
    assert centre(drawing, "XA") == pytest.approx(middle, abs=1e-6)
    assert centre(drawing, "XV") == pytest.approx(middle, abs=1e-6)


@pytest.mark.parametrize("sense_w, error", [(0.84, None), (0.83, KitError), (8.005, LayoutError)],
                         ids=["least", "under_the_least", "off_grid"])
def test_pair_halves_within_the_kit_and_grid(sense_w, error):
    sizes = replica_layout.ReplicaLayoutSizes(replace(REPLICA, sense_w=sense_w), UNIT)
    if error is None:
        drawn = replica_layout.place(sizes)
        assert [inst.params["w"] for inst in drawn.instances if inst.name.startswith("XA")] == [0.42, 0.42]
    else:
        with pytest.raises(error):
            replica_layout.place(sizes)


def test_standins_spread_through_their_diode(drawing):
    row = next(row for row in rows_of(drawing) if any(inst.name == "XS0" for inst in row))
    letters = "".join(inst.name[1] for inst in row if inst.name[:2] in ("XS", "XD")
                      and not inst.name.startswith(DUMMIES))
    print(letters)
    assert letters.count("S") == REPLICA.standin_fingers and "SS" not in letters


@pytest.mark.parametrize("counts, expected", [
    ({"S": 3, "G": 5}, "GSGGSGSG"),
    ({"G": 5, "S": 3}, "GSGGSGSG"),
    ({"A": 1, "B": 1}, "AB"),
])
def test_spread_order(counts, expected):
    assert "".join(replica_layout.spread_order(counts)) == expected


@pytest.mark.parametrize("counts", [{}, {"S": 3, "G": 0}, {"S": 1.5}])
def test_spread_order_refuses_empty_groups(counts):
    with pytest.raises(LayoutError, match="spread row"):
        replica_layout.spread_order(counts)


def test_unit_from_the_first_cut_fits(drawing):
    sketch = replica_layout.place(replica_layout.ReplicaLayoutSizes(REPLICA, firstcut.first_cut().sizes))
    check_wires(sketch)


@pytest.mark.parametrize("fingers, fits", [(32, True), (24, True), (28, False)])
def test_fixed_fingers_fill_rows_of_eight(fingers, fits):
    sizes = replica_layout.ReplicaLayoutSizes(replace(REPLICA, fixed_fingers=fingers), UNIT)
    if fits:
        drawn = replica_layout.place(sizes)
        assert len([inst for inst in drawn.instances if inst.name.startswith("XF")
                    and not inst.name.startswith("XFD")]) == fingers
    else:
        with pytest.raises(LayoutError, match="rows of 8"):
            replica_layout.place(sizes)


@pytest.mark.parametrize("bars", [1, 3])
def test_odd_bar_count_refused(bars):
    with pytest.raises(LayoutError, match="bars in series"):
        replica_layout.place(replica_layout.ReplicaLayoutSizes(replace(REPLICA, r_bars=bars), UNIT))


# Each tail of the unit adds two fingers' length to its width: at 6.115 um the bars leave the fixed rows' span
@pytest.mark.parametrize("tail_l, fits", [(6.11, True), (6.115, False)])
def test_unit_too_wide_for_the_fixed_rows_refused(tail_l, fits):
    sizes = replica_layout.ReplicaLayoutSizes(REPLICA, replace(UNIT, tail_l=tail_l))
    if fits:
        check_wires(replica_layout.place(sizes))
    else:
        with pytest.raises(LayoutError, match="past the fixed rows"):
            replica_layout.place(sizes)


def test_wrong_kit_refused():
    with pytest.raises(KitError):
        replica_layout.place(SIZES, "nokit")


def test_writes_tcl_from_a_table(tmp_path):
    data = {"replica": asdict(REPLICA), "unit": asdict(UNIT)}
    script, gds = magic.write(data, "sky130", tmp_path, cell="rxlpf_replica", run=False)
    assert script.read_text() == tcl(replica_layout.place(SIZES), gds.resolve())


@pytest.mark.parametrize("data, error", [
    ({"replica": asdict(REPLICA)}, LayoutError),
    ({"replica": asdict(REPLICA), "unit": asdict(UNIT), "extra": 1}, LayoutError),
    ({"replica": {**asdict(REPLICA), "fixed_w": "8"}, "unit": asdict(UNIT)}, LoadError),
    ({"replica": asdict(REPLICA), "unit": {**asdict(UNIT), "pair_w": -4.0}}, unit_cell.SizeError),
], ids=["no_unit", "unknown_key", "garbled_replica", "garbled_unit"])
def test_garbled_sizes_refused(tmp_path, data, error):
    with pytest.raises(error):
        magic.write(data, "sky130", tmp_path / "out", cell="rxlpf_replica", run=False)
    assert not (tmp_path / "out").exists()


def test_sizes_that_are_not_a_table_refused():
    with pytest.raises(LayoutError, match="replica and unit"):
        replica_layout.layout_from_dict([asdict(REPLICA), asdict(UNIT)])
    with pytest.raises(LayoutError, match="ReplicaLayoutSizes"):
        replica_layout.place(REPLICA)


@pytest.mark.tool
def test_magic_writes_the_replica_around_the_unit(tmp_path, say):
    assert shutil.which("magic"), "magic is not on PATH"

    say(f"running magic on rxlpf_gm in {tmp_path}")
    magic.write(UNIT, "sky130", tmp_path, cell="rxlpf_gm")
    say("running magic on rxlpf_replica")
    script, gds = magic.write(SIZES, "sky130", tmp_path, cell="rxlpf_replica")
    say(f"wrote {script.name} and {gds.name}, {gds.stat().st_size} bytes")

    # The unit's use and the port labels in the saved cell
    lines = (tmp_path / "rxlpf_replica.mag").read_text().splitlines()
    assert "use rxlpf_gm  xunit" in lines
    labels = [line.split()[-1] for line in lines if line.startswith(("rlabel", "flabel"))]
    say(f"labels in rxlpf_replica.mag: {', '.join(labels)}")
    assert labels == PORTS + ["r"]


def test_magic_refused_without_the_unit(tmp_path):
    with pytest.raises(LayoutError, match="rxlpf_gm, which has no .mag"):
        magic.write(SIZES, "sky130", tmp_path, cell="rxlpf_replica")
    assert not (tmp_path / "rxlpf_gm.mag").exists()

"""Placement, matching, ports and named nets of the rxlpf_bias drawing"""

import json
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from hodgmcsizer import kit
from hodgmcsizer.kit import KitError
from hodgmcsizer.cells import bias, bias_layout
from hodgmcsizer.layout import magic, rows
from hodgmcsizer.layout.drawing import Drawing, LayoutError, Mos, Res, check_wires

ROOT = Path(__file__).resolve().parents[1]
KINDS = {bias.NFET: "nfet", bias.PFET: "pfet"}


@pytest.fixture(scope="module")
def sizes():
    path = ROOT / "build" / "rxlpf" / "bias.json"
    assert path.is_file(), "run 'make rxlpf' first"
    return bias.from_dict(json.loads(path.read_text())["sizes"])


@pytest.fixture(scope="module")
def drawing(sizes):
    return bias_layout.place(sizes)


def schematic_devices(sizes):
    """Name, model and sizes of every instance line of the schematic"""
    found = {}
    for line in bias.schematic(sizes).splitlines():
        tokens = line.split()
        if not tokens or not tokens[0].startswith("X"):
            continue
        params = {key: float(value) for key, value in (token.split("=") for token in tokens if "=" in token)}
        model = next(token for token in tokens if token.startswith("sky130_fd_pr__"))
        found[tokens[0]] = (model, params)
    return found


def centre(inst):
    """x and y of a device's middle"""
    p = inst.params
    if inst.device in KINDS:
        mos = Mos(inst.x, inst.y, p["w"], p["l"], p["nf"], True, KINDS[inst.device])
        return inst.x + mos.width / 2, inst.y + mos.height / 2
    if inst.device == bias_layout.CAP:
        return inst.x + p["w"] / 2, inst.y + p["l"] / 2
    res = Res(inst.x, inst.y, p["w"], p["l"])
    return inst.x + res.w / 2, inst.y + res.height / 2


def named(drawing, prefix):
    return [inst for inst in drawing.instances if inst.name.startswith(prefix)]


def row_of(drawing, inst):
    """Devices whose box origin lies on the same y, left to right"""
    return sorted((other for other in drawing.instances if abs(other.y - inst.y) < 1e-6), key=lambda i: i.x)


def mean(values):
    values = list(values)
    return sum(values) / len(values)


def test_every_schematic_device_once(sizes, drawing):
    wanted = schematic_devices(sizes)
    drawn = [inst for inst in drawing.instances if not inst.name.startswith("XD")]
    names = [inst.name for inst in drawn]
    print(f"{len(wanted)} schematic devices, {len(drawn)} drawn besides dummies")
    assert sorted(names) == sorted(wanted)
    for inst in drawn:
        model, params = wanted[inst.name]
        assert inst.device == model, inst.name
        assert inst.params["l"] == pytest.approx(params["l"]), inst.name
        if "w" in params:
            assert inst.params["w"] == pytest.approx(params["w"]), inst.name
        if "nf" in params:
            assert inst.params["nf"] == params["nf"], inst.name


def test_dummies_tie_no_schematic_net(drawing):
    dummies = [inst for inst in drawing.instances if inst.name.startswith("XD")]
    print(f"{len(dummies)} dummies: {', '.join(inst.name for inst in dummies)}")
    assert dummies
    assert all(inst.device in KINDS for inst in dummies)


def test_multiplier_pair_in_common_centroid(sizes, drawing):
    diode, ratioed = named(drawing, "XM1_"), named(drawing, "XM2_")
    assert len(diode) == sizes.pair_fingers and len(ratioed) == sizes.pair_fingers * sizes.ratio
    line = row_of(drawing, diode[0])
    assert all(inst in line for inst in ratioed)
    x_diode, x_ratioed = mean(centre(i)[0] for i in diode), mean(centre(i)[0] for i in ratioed)
    print(f"centroids: XM1 at x {x_diode:.3f}, XM2 at x {x_ratioed:.3f}")
    assert x_diode == pytest.approx(0, abs=1e-3) and x_ratioed == pytest.approx(0, abs=1e-3)

    # Dummies at both ends of the pair's devices, the start-up devices beyond them
    pair = [inst for inst in line if inst.params["w"] == sizes.pair_w and inst.params["l"] == sizes.pair_l]
    assert pair[0].name.startswith("XD") and pair[-1].name.startswith("XD")
    assert {inst.name for inst in line} - {inst.name for inst in pair} == {"XS", "XI"}


def test_mirror_outputs_interdigitated_in_common_centroid(sizes, drawing):
    groups = {k: named(drawing, f"XP{k}_") for k in range(1, 5)}
    centres = {k: (mean(centre(i)[0] for i in group), mean(centre(i)[1] for i in group))
               for k, group in groups.items()}
    for k, (x, y) in centres.items():
        print(f"XP{k}: {len(groups[k])} devices, centroid ({x:.3f}, {y:.3f})")
        assert len(groups[k]) == sizes.mirror_fingers
        assert x == pytest.approx(0, abs=1e-3)
        assert y == pytest.approx(centres[1][1], abs=1e-3)

    # Every row holds each output equally, with dummies at its ends
    origins = sorted({inst.y for group in groups.values() for inst in group})
    assert len(origins) > 1
    for y in origins:
        line = [inst for inst in drawing.instances if abs(inst.y - y) < 1e-6]
        line.sort(key=lambda inst: inst.x)
        letters = [inst.name[2] if inst.name.startswith("XP") else "D" for inst in line]
        print(f"row at y {y:.3f}: {' '.join(letters)}")
        assert letters[0] == letters[-1] == "D"
        assert letters[1:-1] == letters[1:-1][::-1]
        assert {letters.count(str(k)) for k in range(1, 5)} == {sizes.mirror_fingers // len(origins)}

    # Every output takes a different place in each row
    for k in range(1, 5):
        places = [sorted(inst.x for inst in drawing.instances if abs(inst.y - y) < 1e-6).index(inst.x)
                  for y in origins for inst in groups[k] if abs(inst.y - y) < 1e-6]
        assert len(set(places)) == len(places), f"XP{k} sits at the same place in two rows"


def test_reference_with_tail_copies_interdigitated(sizes, drawing):
    reference, copies = named(drawing, "XB"), named(drawing, "XK")
    assert len(reference) == sizes.reference_fingers and len(copies) == sizes.copy_fingers
    line = row_of(drawing, reference[0])
    letters = [inst.name[:2] if not inst.name.startswith("XD") else "D" for inst in line]
    print(f"reference row: {' '.join(letters)}")
    assert letters == ["XQ", "D", "XK", "XB", "XK", "XB", "XK", "D", "XQ"]
    assert mean(centre(i)[0] for i in reference) == pytest.approx(0, abs=1e-3)
    assert mean(centre(i)[0] for i in copies) == pytest.approx(0, abs=1e-3)
    assert mean(centre(i)[0] for i in named(drawing, "XQ")) == pytest.approx(0, abs=1e-3)


def test_ports_on_met2_across_the_cell(drawing):
    left = min(rect.x0 for rect in drawing.rects)
    right = max(rect.x1 for rect in drawing.rects)
    print(f"cell from x {left:.3f} to {right:.3f}")
    assert left == pytest.approx(-right)
    ports = [label for label in drawing.labels if label.port]
    assert [label.name for label in ports] == list(bias_layout.PORTS)
    for label in ports:
        assert label.layer == "metal2" and label.rect.net == label.name
        assert label.rect.x0 == pytest.approx(left) and label.rect.x1 == pytest.approx(right)

    # Nothing else on met2 reaches an edge
    edge = [rect for rect in drawing.rects if rect.layer == "metal2"
            and (rect.x0 <= left + 1e-6 or rect.x1 >= right - 1e-6)]
    assert sorted(rect.net for rect in edge) == sorted(bias_layout.PORTS)


def test_named_nets_labelled_on_their_metal(drawing):
    names = {label.name: label for label in drawing.labels if not label.port}
    print(f"named nets: {', '.join(names)}")
    assert sorted(names) == sorted(bias_layout.NAMED)
    for name, label in names.items():
        assert label.layer == "metal2" and label.rect.net == name
    assert {"vbn", "vcm"} <= {label.name for label in drawing.labels}


def test_wires_clear(drawing):
    check_wires(drawing)


def test_mim_beside_its_pad(sizes, drawing):
    cap = named(drawing, "XC")
    assert len(cap) == 1 and cap[0].device == bias_layout.CAP
    assert cap[0].params == {"w": sizes.decap_side, "l": sizes.decap_side}
    upper = {rect.layer for rect in drawing.rects if rect.layer in ("metal3", "via3", "metal4")}
    assert upper == {"metal3", "via3", "metal4"}
    assert {rect.net for rect in drawing.rects if rect.layer in ("metal3", "metal4")} == {"vcm", "avss"}


def test_wrong_kit_refused(sizes):
    with pytest.raises(KitError, match="nokit"):
        bias_layout.place(sizes, "nokit")


@pytest.mark.parametrize("count, fits", [(3, True), (4, False)])
def test_strings_beside_the_reference_row(sizes, count, fits):
    wider = replace(sizes, copy_fingers=count)
    if fits:
        placed = bias_layout.place(wider)
        assert len(named(placed, "XK")) == count
    else:
        with pytest.raises(LayoutError, match="do not fit"):
            bias_layout.place(wider)


@pytest.mark.parametrize("fingers, rows_", [(8, 4), (4, 2), (2, 1)])
def test_mirror_rows_from_its_fingers(sizes, fingers, rows_):
    placed = bias_layout.place(replace(sizes, mirror_fingers=fingers))
    origins = {inst.y for inst in named(placed, "XP1_")}
    print(f"{fingers} fingers a mirror output in {len(origins)} rows")
    assert len(origins) == rows_


def test_mirror_of_odd_fingers_refused(sizes):
    with pytest.raises(LayoutError, match="do not fill"):
        bias_layout.place(replace(sizes, mirror_fingers=3))


# Orders of the rows

def test_centre_order_puts_the_odd_group_in_the_middle():
    order = rows.centre_order({"K": 3, "B": 2})
    assert order == ["D", "K", "B", "K", "B", "K", "D"]
    assert rows.centroid(order, "K") == rows.centroid(order, "B") == 0


def test_centre_order_of_even_groups_is_the_centroid_order():
    assert rows.centre_order({"A": 2, "B": 4}) == rows.centroid_order({"A": 2, "B": 4})


@pytest.mark.parametrize("counts, message", [
    ({"K": 3, "B": 1}, "at most one group"),
    ({"K": 3, "B": 0}, "too few"),
    ({"K": 1, "B": 1}, "at most one group"),
    ({"D": 3, "B": 2}, "other than D"),
])
def test_centre_order_refuses(counts, message):
    with pytest.raises(LayoutError, match=message):
        rows.centre_order(counts)


def test_centroid_rows_turn_and_keep_the_centre():
    orders = rows.centroid_rows({"1": 8, "2": 8, "3": 8, "4": 8}, 4)
    for order in orders:
        print(" ".join(order))
        assert order[0] == order[-1] == "D" and order == order[::-1]
    for letter in "1234":
        assert len({order.index(letter) for order in orders}) == 4


@pytest.mark.parametrize("count, rows_, ok", [(8, 4, True), (6, 4, False), (4, 4, False), (8, 0, False)])
def test_centroid_rows_counts(count, rows_, ok):
    groups = {"1": count, "2": count}
    if ok:
        assert len(rows.centroid_rows(groups, rows_)) == rows_
    else:
        with pytest.raises(LayoutError):
            rows.centroid_rows(groups, rows_)


def test_inner_label_makes_no_port(tmp_path):
    sketch = Drawing("names")
    rect = sketch.add("metal2", 0, 0, 1, 0.32, "rs")
    sketch.label("rs", rect, port=False)
    text = magic.tcl(sketch, tmp_path / "names.gds")
    assert "label rs c metal2" in text
    assert "port make" not in text


@pytest.mark.tool
def test_magic_writes_ports_and_named_nets(sizes, tmp_path, say):
    assert shutil.which("magic"), "magic is not on PATH"
    say(f"running magic on rxlpf_bias in {tmp_path} with {kit.magicrc()}")
    script, gds = magic.write(bias.as_dict(sizes), "sky130", tmp_path, cell="rxlpf_bias")
    say(f"wrote {script.name} and {gds.name}, {gds.stat().st_size} bytes")

    # Labels in the saved cell: "flabel layer ... name", a port's followed by "port index sides"
    lines = (tmp_path / "rxlpf_bias.mag").read_text().splitlines()
    labels = {}
    for i, line in enumerate(lines):
        tokens = line.split()
        if tokens and tokens[0] in ("rlabel", "flabel"):
            following = lines[i + 1] if i + 1 < len(lines) else ""
            labels[tokens[-1]] = (tokens[1], following.startswith("port "))
    say(f"labels: {', '.join(f'{name} on {layer}' for name, (layer, _) in labels.items())}")
    for port in bias_layout.PORTS:
        assert labels.get(port) == ("metal2", True), port
    for net in bias_layout.NAMED:
        assert labels.get(net) == ("metal2", False), net

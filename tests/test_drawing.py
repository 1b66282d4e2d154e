"""Placement, Tcl and wire spacing of the rxlpf_gm drawing"""

from dataclasses import replace

import pytest

from hodgmcsizer import firstcut
from hodgmcsizer.cells import gm as unit_cell
from hodgmcsizer.cells.gm import NFET, RES_HIGH, RES_XHIGH
from hodgmcsizer.layout.drawing import Drawing, LayoutError, Mos, Res, check_wires
from hodgmcsizer.layout.magic import tcl

DEVICES = {
    **{name: NFET for name in ("XMDa", "XMDb", "XM1a", "XM1b", "XM2a", "XM2b", "XT1", "XT2")},
    **{name: RES_HIGH for name in ("XR1", "XR2", "XR5", "XR6")},
    **{name: RES_XHIGH for name in ("XR3", "XR4")},
}


def width(inst):
    p = inst.params
    if inst.device == NFET:
        return Mos(inst.x, inst.y, p["w"], p["l"], p["nf"], True).width
    return Res(inst.x, inst.y, p["w"], p["l"]).w


@pytest.fixture(scope="module")
def drawing():
    return unit_cell.place(firstcut.first_cut().sizes)


def test_mirrored_about_axis(drawing):
    for inst in drawing.instances:
        x_mirror = -(inst.x + width(inst))
        partners = [other.name for other in drawing.instances
                    if other.device == inst.device and other.params == inst.params
                    and other.y == pytest.approx(inst.y, abs=1e-6)
                    and other.x == pytest.approx(x_mirror, abs=1e-6)]
        print(f"{inst.name} at x {inst.x:.3f} mirrors {partners}")
        assert partners, f"{inst.name} has no mirror image at x = {x_mirror:.3f}"


def test_one_gencell_per_instance(drawing, tmp_path):
    text = tcl(drawing, tmp_path / "rxlpf_gm.gds")
    lines = [line.split() for line in text.splitlines() if line.startswith("magic::gencell")]
    assert len(lines) == len(drawing.instances)

    # Device and parameters of each line
    found = {}
    for tokens in lines:
        assert tokens[1].startswith("sky130::")
        found[tokens[2]] = tokens[1].removeprefix("sky130::")
        inst = next(inst for inst in drawing.instances if inst.name == tokens[2])
        params = dict(zip(tokens[3::2], tokens[4::2]))
        assert {key: float(params[key]) for key in inst.params} == inst.params
    assert found == DEVICES


@pytest.mark.parametrize("gap, clash", [(0.135, True), (0.14, False)])
def test_wire_spacing(gap, clash):
    sketch = Drawing("spacing")
    sketch.add("metal1", 0.0, 0.0, 1.0, 1.0, "sa")
    sketch.add("metal1", 1.0 + gap, 0.0, 2.0, 1.0, "sb")
    if clash:
        with pytest.raises(LayoutError, match="sa and sb"):
            check_wires(sketch)
    else:
        check_wires(sketch)


@pytest.mark.parametrize("units", [1, 3])
def test_odd_unit_count_refused(units):
    sizes = replace(firstcut.first_cut().sizes, pair_units=units)
    with pytest.raises(ValueError, match="pair_units must be even"):
        unit_cell.place(sizes)


@pytest.mark.parametrize("units", [2, 4])
def test_units_each_side(units):
    sizes = replace(firstcut.first_cut().sizes, pair_units=units)
    names = [inst.name for inst in unit_cell.place(sizes).instances]
    assert len([name for name in names if name.startswith("XM1")]) == units
    assert len([name for name in names if name.startswith("XM2")]) == units

"""Drawn area of the cells against the budget"""

import subprocess
from pathlib import Path

import pytest

from hodgmcsizer.layout import area
from hodgmcsizer.layout.drawing import LayoutError

CASES = Path(__file__).parent / "cases"
SCHEMATIC = """* area_test
.subckt area_test a b avdd avss
XN0 a b avss avss sky130_fd_pr__nfet_01v8_lvt w=8.0 l=4.0 nf=1
XN1 a b avss avss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=2.0 nf=2
XP0 a b avdd avdd sky130_fd_pr__pfet_01v8_lvt w=6.0 l=2.0 nf=1
XR0 a b avss sky130_fd_pr__res_high_po_0p69 l=4.96
xsub a b avss rxlpf_gm
.ends
"""


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("area") / "area_test.gds"
    print(f"writing {path} with klayout")
    subprocess.run(["klayout", "-b", "-r", str(CASES / "area_cell.py"), "-rd", f"out={path}"], check=True,
                   capture_output=True, timeout=120)
    return path


def cell(name, size, gate=0.0, drawn=0.0, uses=None):
    return area.CellArea(name, size[0], size[1], {"nfet": 1}, gate, drawn, uses or {})


def test_schematic_devices_against_hand_count():
    devices, gate, uses = area.schematic_devices(SCHEMATIC, "area_test")
    print(devices, gate, uses)
    assert devices == {"nfet": 2, "pfet": 1, "res": 1}
    # 8 x 4 + 4 x 2 x 2 + 6 x 2
    assert gate == pytest.approx(60.0)
    assert uses == {"rxlpf_gm": 1}


def test_schematic_without_the_cell_or_sizes_fails():
    with pytest.raises(LayoutError, match="no subcircuit"):
        area.schematic_devices(SCHEMATIC, "other")
    with pytest.raises(LayoutError, match="no w and l"):
        area.schematic_devices(SCHEMATIC.replace("w=6.0 ", ""), "area_test")


def test_boxes_of_a_known_gds_against_hand(gds):
    found = area.cell_area("area_test", gds, SCHEMATIC)
    print(found)
    assert (found.width, found.height) == pytest.approx((40.0, 20.0))
    assert found.area == pytest.approx(800.0)
    # two nfet boxes of 2 x 3 and one pfet box of 4 x 5; the resistor box is no transistor
    assert found.drawn_transistor_um2 == pytest.approx(32.0)


def test_wrong_top_cell_fails(gds):
    with pytest.raises(LayoutError, match="top cell area_test"):
        area.cell_area("rxlpf_gm", gds, SCHEMATIC)


def test_missing_or_garbled_gds_fails(tmp_path):
    with pytest.raises(LayoutError, match="no GDS"):
        area.gds_boxes(tmp_path / "none.gds")
    junk = tmp_path / "junk.gds"
    junk.write_text("not a stream\n")
    with pytest.raises(LayoutError, match="cannot read"):
        area.gds_boxes(junk)


def test_budget_just_past_each_side():
    under = area.describe([cell("a", (100, 299.99))], ["a"], 30000, 50000, "test")
    over = area.describe([cell("a", (100, 300.01))], ["a"], 30000, 50000, "test")
    assert "fit under it" in under and "exceed it by 1 um2" in over
    inside = area.describe([cell("a", (100, 499.99))], ["a"], 30000, 50000, "test")
    outside = area.describe([cell("a", (100, 500.01))], ["a"], 30000, 50000, "test")
    assert "inside it" in inside and "1 um2 over it" in outside


def test_block_sums_cells_in_either_order():
    cells = [cell("a", (100, 100)), cell("b", (100, 250))]
    first = area.describe(cells, ["a", "b"], 30000, 50000, "test")
    second = area.describe(cells[::-1], ["b", "a"], 30000, 50000, "test")
    for text in (first, second):
        assert "take 35000 um2 of drawn area" in text
        assert "exceed it by 5000 um2" in text


def test_gate_area_counts_each_use():
    leaf = cell("leaf", (10, 10), gate=160.0)
    top = cell("top", (50, 50), gate=40.0, uses={"leaf": 3})
    text = area.describe([leaf, top], ["top"], 30000, 50000, "test")
    assert "the gate area is 520 um2" in text
    with pytest.raises(LayoutError, match="not read"):
        area.describe([top], ["top"], 30000, 50000, "test")


def test_missing_cell_fails():
    with pytest.raises(LayoutError, match="no drawn area of b"):
        area.describe([cell("a", (1, 1))], ["a", "b"], 30000, 50000, "test")


def test_array_budget_is_read_and_refused(tmp_path):
    assert area.array_budget("specs/rxlpf.toml") == 30000
    bad = tmp_path / "bad.toml"
    bad.write_text("[area]\narray_um2 = -1\n")
    with pytest.raises(LayoutError, match="positive area"):
        area.array_budget(bad)
    bad.write_text("[area\n")
    with pytest.raises(LayoutError, match="no readable"):
        area.array_budget(bad)


def test_section_goes_before_the_anchor_and_replaces_an_earlier_one():
    report = "Sizing\nbody\n\nCommon mode at rest\nrows\n"
    once = area.insert(report, area.TITLE + "\nfirst", "Common mode at rest")
    twice = area.insert(once, area.TITLE + "\nsecond", "Common mode at rest")
    assert twice == "Sizing\nbody\n\n" + area.TITLE + "\nsecond\n\nCommon mode at rest\nrows\n"
    assert area.insert("Sizing\n", area.TITLE + "\nx", "Common mode at rest") == "Sizing\n\n" + area.TITLE + "\nx\n"


def test_picture_of_a_known_gds(gds, tmp_path):
    png = area.picture(gds, tmp_path / "area_test.png", width=300)
    print(f"wrote {png}")
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    with pytest.raises(LayoutError, match="no GDS"):
        area.picture(tmp_path / "none.gds", tmp_path / "none.png")

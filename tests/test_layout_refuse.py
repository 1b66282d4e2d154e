"""Refusals of the layout Tcl writer"""

from dataclasses import asdict

import pytest

from hodgmcsizer import firstcut
from hodgmcsizer.cells import gm as unit_cell
from hodgmcsizer.cells.gm import SizeError
from hodgmcsizer.kit import KitError
from hodgmcsizer.layout import magic
from hodgmcsizer.layout.drawing import LayoutError
from hodgmcsizer.layout.magic import tcl

SIZES = firstcut.first_cut().sizes


def test_writes_tcl_without_magic(tmp_path):
    script, gds = magic.write(asdict(SIZES), "sky130", tmp_path, run=False)
    assert script.read_text() == tcl(unit_cell.place(SIZES), gds.resolve())
    assert not gds.exists()


def test_missing_parameter(tmp_path):
    data = asdict(SIZES)
    del data["pair_w"]
    with pytest.raises(SizeError, match="pair_w"):
        magic.write(data, "sky130", tmp_path / "out", run=False)
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("key, value, message", [
    ("pair_w", "1.4", "pair_w"),
    ("pair_w", -1.4, "pair_w"),
    ("pair_w", 1.402, "grid"),
    ("tail_nf", 3, "tail_nf"),
    ("pair_m", 2, "pair_m"),
], ids=["string", "negative", "off_grid", "odd_tail_nf", "unknown_key"])
def test_garbled_parameter(tmp_path, key, value, message):
    data = {**asdict(SIZES), key: value}
    with pytest.raises(SizeError, match=message):
        magic.write(data, "sky130", tmp_path / "out", run=False)
    assert not (tmp_path / "out").exists()


def test_unknown_kit(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        magic.write(SIZES, "nokit", tmp_path / "out", run=False)
    with pytest.raises(KitError, match="nokit"):
        unit_cell.place(SIZES, "nokit")
    assert not (tmp_path / "out").exists()


def test_unknown_cell(tmp_path):
    with pytest.raises(LayoutError, match="no placer for cell rxlpf_nocell"):
        magic.write(SIZES, "sky130", tmp_path / "out", cell="rxlpf_nocell", run=False)
    assert not (tmp_path / "out").exists()

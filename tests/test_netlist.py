"""Schematic template of rxlpf_gm"""

import re
from dataclasses import replace

import pytest

from hodgmcsizer import firstcut
from hodgmcsizer.cells import gm as unit_cell
from hodgmcsizer.cells.gm import NFET, RES_HIGH, RES_XHIGH, GmSizes

SECOND = GmSizes(pair_w=2.5, pair_l=0.5, pair_units=4, tail_w=3.0, tail_l=1.5, tail_nf=4,
                 rhigh_l=5.2, rxhigh_l=2.35)


def instances(text):
    found = {}
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        tokens = line.split()
        model = next(token for token in tokens if token.startswith("sky130_fd_pr__"))
        params = dict(token.split("=") for token in tokens if "=" in token)
        found[tokens[0]] = (model, {key: float(value) for key, value in params.items()})
    return found


@pytest.mark.parametrize("sizes", [firstcut.first_cut().sizes, SECOND], ids=["first_cut", "second"])
def test_devices_and_sizes(sizes):
    text = unit_cell.gm_schematic(sizes)
    found = instances(text)
    print(f"{len(found)} instances for {sizes}")

    # Pair and tails
    groups = [("XM1", sizes.pair_units, sizes.pair_w, sizes.pair_l),
              ("XM2", sizes.pair_units, sizes.pair_w, sizes.pair_l),
              ("XT1", sizes.tail_nf, sizes.tail_w, sizes.tail_l),
              ("XT2", sizes.tail_nf, sizes.tail_w, sizes.tail_l)]
    for prefix, count, w, l in groups:
        names = [name for name in found if name.startswith(prefix)]
        assert names == [prefix + "abcdefgh"[i] for i in range(count)]
        for name in names:
            model, params = found[name]
            assert model == NFET
            assert params["w"] == pytest.approx(w)
            assert params["l"] == pytest.approx(l)

    # Resistor string
    bars = {name: value for name, value in found.items() if name.startswith("XR")}
    assert sorted(bars) == [f"XR{i}" for i in range(1, 7)]
    for name in ("XR1", "XR2", "XR5", "XR6"):
        assert bars[name] == (RES_HIGH, {"l": pytest.approx(sizes.rhigh_l)})
    for name in ("XR3", "XR4"):
        assert bars[name] == (RES_XHIGH, {"l": pytest.approx(sizes.rxhigh_l)})


def test_ports_and_no_multiplier():
    text = unit_cell.gm_schematic(SECOND)
    assert ".subckt rxlpf_gm inp inn outp outn vbn avss" in text.splitlines()
    for line in text.splitlines():
        if line.startswith("X"):
            assert not re.search(r"(?<![a-z_])m\s*=", line, re.IGNORECASE), line


@pytest.mark.parametrize("field, count", [("pair_units", 9), ("pair_units", 10), ("tail_nf", 10)])
def test_counts_past_the_names_refused(field, count):
    sizes = replace(SECOND, **{field: count})
    with pytest.raises(ValueError, match=field):
        unit_cell.gm_schematic(sizes)

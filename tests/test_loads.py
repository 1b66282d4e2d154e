"""Load cells: sizing rules, the schematic and the [load] section"""

import re

import pytest

from hodgmcsizer import loads
from hodgmcsizer.loads import LoadError, LoadSizes

from conftest import ROOT

BUILT = ROOT / "build" / "rxlpf"


def sizes(**values):
    base = dict(node=1, units=4, fixed_w=8.0, fixed_l=8.0, fixed_fingers=56, steered_w=6.0, steered_l=2.0,
                steered_fingers=6, diode_fingers=5, sense_w=2.0, sense_l=1.0, tail_w=8.0, tail_l=2.0)
    base.update(values)
    return LoadSizes(**base)


def test_diode_count_makes_whole_steered_fingers():
    # 15% of four and of two units at two tail fingers: 1.2 d and 0.6 d fingers
    assert loads.diode_count([4, 2, 2], 0.15, 2) == 5
    assert loads.diode_count([2], 0.25, 2) == 1
    assert loads.diode_count([4], 0.15, 2) == 5


def test_diode_count_that_never_comes_out_whole_fails():
    with pytest.raises(LoadError, match="diode count"):
        loads.diode_count([1], 0.0123, 1)


def test_schematic_has_the_fingers_and_no_averager():
    text = loads.schematic(sizes())
    assert ".subckt rxlpf_load1 outp outn vcm cmo vsteer vbp vbn avdd avss" in text
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    fixed = [d for d in devices if d[0].startswith("XF")]
    steered = [d for d in devices if d[0].startswith("XS")]
    assert len(fixed) == 2 * 56 and all(d[2] == "vbp" for d in fixed)
    assert len(steered) == 2 * 6 and all(d[2] == "vsteer" for d in steered)
    assert len([d for d in devices if d[0].startswith("XD")]) == 5
    # The node sides reach only transistor gates and drains, never a resistor
    assert not re.search(r"^R|res_", text, re.M)
    assert " m=" not in text


def test_amplifier_sense_pairs_against_vcm():
    text = loads.schematic(sizes())
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}
    assert lines["XAp"][1:4] == ["avdd", "outp", "tp"]
    assert lines["XVp"][1:4] == ["cmo", "vcm", "tp"]
    assert lines["XAn"][1:4] == ["avdd", "outn", "tn"]
    assert lines["XVn"][1:4] == ["cmo", "vcm", "tn"]
    assert lines["XD0"][1:3] == ["cmo", "cmo"]


@pytest.mark.parametrize("field, value", [("fixed_fingers", 0), ("steered_fingers", 1.5), ("fixed_l", 0.3),
                                          ("sense_w", -1.0), ("units", True)])
def test_bad_sizes_fail(field, value):
    with pytest.raises(LoadError):
        sizes(**{field: value}).check()


def test_missing_size_fails():
    data = loads.as_dict(sizes())
    del data["diode_fingers"]
    with pytest.raises(LoadError, match="diode_fingers"):
        loads.load_from_dict(data)


def test_load_section_is_read(spec_path):
    targets = loads.load_targets(spec_path)
    assert targets.fixed_share == pytest.approx(0.85)
    assert targets.fixed_l == (4.0, 8.0)


@pytest.mark.parametrize("text, key", [
    ("fixed_share = 1.2", "fixed_share"),
    ("fixed_l = []", "fixed_l"),
    ("fixed_share = \"a\"", "fixed_share"),
    ("", "fixed_share"),
])
def test_bad_load_section_fails(tmp_path, text, key):
    path = tmp_path / "probe.toml"
    full = ("fixed_share = 0.85\nfixed_w = 8.0\nfixed_l = [8.0]\nfixed_gm_over_id = 12.0\nsteered_l = 2.0\n"
            "steered_gm_over_id = 14.0\nsense_l = 1.0\nsense_gm_over_id = 18.0\nwiring_f = 2e-14\n")
    body = "\n".join(line for line in full.splitlines() if not line.startswith(key + " ")) + "\n" + text
    path.write_text("[load]\n" + body + "\n")
    with pytest.raises(LoadError, match=key):
        loads.load_targets(path)


def test_no_load_section_fails(tmp_path):
    path = tmp_path / "probe.toml"
    path.write_text('name = "probe"\n')
    with pytest.raises(LoadError, match=r"\[load\]"):
        loads.load_targets(path)

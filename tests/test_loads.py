"""Load cells: sizing rules, the schematic and the [load] section"""

import math
import re

import pytest

from hodgmcsizer.cells import load as load_cells
from hodgmcsizer.cells import replica as replica_cell
from hodgmcsizer.cells.load import LoadError, LoadSizes

from conftest import ROOT

BUILT = ROOT / "build" / "rxlpf"


def sizes(**values):
    base = dict(node=1, units=4, fixed_w=8.0, fixed_l=8.0, fixed_fingers=56, steered_w=6.0, steered_l=2.0,
                steered_fingers=6, amp_fingers=10, mirror_fingers=3, sense_w=6.0, sense_l=2.0,
                sense_tail_fingers=2, tail_w=8.0, tail_l=4.0)
    base.update(values)
    return LoadSizes(**base)


def test_diode_count_makes_whole_steered_fingers():
    # 15% of four and of two units at two tail fingers: 1.2 d and 0.6 d fingers
    assert load_cells.diode_count([4, 2, 2], 0.15, 2) == 5
    assert load_cells.diode_count([2], 0.25, 2) == 1
    assert load_cells.diode_count([4], 0.15, 2) == 5


def test_diode_count_that_never_comes_out_whole_fails():
    with pytest.raises(LoadError, match="diode count"):
        load_cells.diode_count([1], 0.0123, 1)


def test_schematic_has_the_fingers_and_no_averager():
    text = load_cells.schematic(sizes())
    assert ".subckt rxlpf_load1 outp outn vcm cmo vsteer vbp vbn avdd avss" in text
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    fixed = [d for d in devices if d[0].startswith("XF")]
    steered = [d for d in devices if d[0].startswith("XS")]
    assert len(fixed) == 2 * 56 and all(d[2] == "vbp" for d in fixed)
    assert len(steered) == 2 * 6 and all(d[2] == "vsteer" for d in steered)
    assert len([d for d in devices if d[0].startswith("XN")]) == 10
    assert len([d for d in devices if d[0].startswith("XM")]) == 3
    assert len([d for d in devices if d[0].startswith("XD")]) == 7
    assert len([d for d in devices if d[0].startswith("XT")]) == 2 * 2
    # The node sides reach only transistor gates and drains, never a resistor
    assert not re.search(r"^R|res_", text, re.M)
    assert " m=" not in text


def test_amplifier_sense_pairs_against_vcm():
    text = load_cells.schematic(sizes())
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}
    assert lines["XAp"][1:4] == ["na", "outp", "tp"]
    assert lines["XVp"][1:4] == ["cmo", "vcm", "tp"]
    assert lines["XAn"][1:4] == ["na", "outn", "tn"]
    assert lines["XVn"][1:4] == ["cmo", "vcm", "tn"]
    assert lines["XN0"][1:3] == ["na", "na"]
    assert lines["XM0"][1:3] == ["cmo", "na"]
    assert lines["XD0"][1:3] == ["cmo", "cmo"]


def test_mirror_share_and_diode_follow_the_counts():
    load = sizes()
    assert load.diode_fingers == 7
    assert load.mirror_share == pytest.approx(0.3)


def test_loop_transconductance_by_hand():
    # 50 uS of sense gm, 1.3 for the mirror, 6 steered fingers on 7 diode fingers
    assert load_cells.loop_transconductance(sizes(), 50e-6) == pytest.approx(50e-6 * 1.3 * 6 / 7)


@pytest.mark.parametrize("target, mirror", [(0.95e6, 0), (0.96e6, 1), (1.3e6, 2), (2.0e6, 4)])
def test_choose_mirror_takes_the_fewest_fingers(target, mirror):
    # On 5 pF: 0 fingers give 955 kHz, 1 gives 1.17 MHz, 2 gives 1.43 MHz, 3 gives 1.77 MHz, 4 gives 2.23 MHz
    chosen = load_cells.choose_mirror(sizes(mirror_fingers=0), 50e-6, 5e-12, target)
    assert chosen.mirror_fingers == mirror


def test_choose_mirror_past_reach_fails():
    with pytest.raises(LoadError, match="no mirror"):
        load_cells.choose_mirror(sizes(mirror_fingers=0), 50e-6, 5e-12, 50e6)


def test_second_pole_by_hand():
    # 7 diode fingers at 10 uS over 7 + 12 fingers of 80 fF
    expected = 7 * 10e-6 / (2 * math.pi * 19 * 80e-15)
    assert load_cells.second_pole(sizes(), 10e-6, 80e-15) == pytest.approx(expected)


def test_replica_carries_one_unit_and_its_steered_share():
    replica = replica_cell.replica(sizes(), 14, 0.15, 2, 5, 100e3, 1477.0, 48.0)
    assert replica.fixed_fingers == 28
    # Two sides of 15% of a unit at two tail fingers on a diode of 5: 3 fingers
    assert (replica.standin_fingers, replica.standin_diode) == (3, 5)
    assert 2 * (48.0 + 1477.0 * replica.r_l) == pytest.approx(100e3, rel=1e-4)
    text = replica_cell.replica_schematic(replica)
    assert ".subckt rxlpf_replica vcm vbp vbn avdd avss" in text
    assert "xunit vcm vcm r r vbn avss rxlpf_gm" in text
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}
    assert lines["XA"][1:4] == ["ma", "r", "ta"] and lines["XV"][1:4] == ["vbp", "vcm", "ta"]
    assert lines["XR0"][1] == "r" and lines[f"XR{replica.r_bars - 1}"][2] == "vcm"
    assert " m=" not in text


def test_replica_with_a_share_that_is_not_whole_fingers_fails():
    with pytest.raises(LoadError, match="not whole"):
        replica_cell.replica(sizes(), 14, 0.13, 2, 5, 100e3, 1477.0, 48.0)


def test_replica_shorter_than_its_contacts_fails():
    with pytest.raises(LoadError, match="shorter"):
        replica_cell.replica(sizes(), 14, 0.15, 2, 5, 50.0, 1477.0, 48.0)


@pytest.mark.parametrize("field, value", [("fixed_fingers", 0), ("steered_fingers", 1.5), ("fixed_l", 0.3),
                                          ("sense_w", -1.0), ("units", True), ("mirror_fingers", 10),
                                          ("mirror_fingers", -1), ("sense_tail_fingers", 0)])
def test_bad_sizes_fail(field, value):
    with pytest.raises(LoadError):
        sizes(**{field: value}).check()


def test_missing_size_fails():
    data = load_cells.as_dict(sizes())
    del data["mirror_fingers"]
    with pytest.raises(LoadError, match="mirror_fingers"):
        load_cells.load_from_dict(data)


def test_load_section_is_read(spec_path):
    targets = load_cells.load_targets(spec_path)
    assert targets.fixed_share == pytest.approx(0.85)
    assert targets.fixed_l == (4.0, 8.0)


@pytest.mark.parametrize("text, key", [
    ("fixed_share = 1.2", "fixed_share"),
    ("fixed_l = []", "fixed_l"),
    ("fixed_share = \"a\"", "fixed_share"),
    ("sense_tail_fingers = 1.5", "sense_tail_fingers"),
    ("sense_tail_fingers = 5", "sense_tail_fingers"),
    ("", "fixed_share"),
])
def test_bad_load_section_fails(tmp_path, text, key):
    path = tmp_path / "probe.toml"
    full = ("fixed_share = 0.85\nfixed_w = 8.0\nfixed_l = [8.0]\nfixed_gm_over_id = 12.0\nsteered_l = 2.0\n"
            "steered_gm_over_id = 14.0\nsense_l = 1.0\nsense_gm_over_id = 18.0\nsense_tail_fingers = 2\n"
            "loop_ugf_hz = 1.2e6\nreplica_r = 1e5\nwiring_f = 2e-14\n")
    body = "\n".join(line for line in full.splitlines() if not line.startswith(key + " ")) + "\n" + text
    path.write_text("[load]\n" + body + "\n")
    with pytest.raises(LoadError, match=key):
        load_cells.load_targets(path)


def test_no_load_section_fails(tmp_path):
    path = tmp_path / "probe.toml"
    path.write_text('name = "probe"\n')
    with pytest.raises(LoadError, match=r"\[load\]"):
        load_cells.load_targets(path)


def test_replica_with_a_short_pfet_fails():
    replica = replica_cell.replica(sizes(), 14, 0.15, 2, 5, 100e3, 1477.0, 48.0)
    data = load_cells.as_dict(replica)
    data["steered_l"] = 0.3
    with pytest.raises(LoadError, match="0.35"):
        replica_cell.replica_from_dict(data)


def test_replica_missing_a_size_fails():
    data = load_cells.as_dict(replica_cell.replica(sizes(), 14, 0.15, 2, 5, 100e3, 1477.0, 48.0))
    del data["r_l"]
    with pytest.raises(LoadError, match="the replica lacks 'r_l'"):
        replica_cell.replica_from_dict(data)

"""Ladder stage: plates, the termination cell, cost limits and the built report"""


import pytest

from hodgmcsizer import nodes, passives, sizing
from hodgmcsizer.nodes import CostLimits, NodeError
from hodgmcsizer.cells.gm import GmSizes

from conftest import ROOT, assert_committed

BUILT = ROOT / "build" / "rxlpf"
MIM = {"c_per_um2": 2.0e-15, "c_per_um": 0.15e-15}
LIMITS = CostLimits(0.02, 0.3, 1.0)


def test_plate_capacitance_by_hand():
    # A 30 um plate: 2 fF/um2 x 900 um2 + 0.15 fF/um x 120 um = 1818 fF
    assert nodes.plate_capacitance(30.0, MIM) == pytest.approx(1818e-15)


@pytest.mark.parametrize("target", [0.3e-12, 1.818e-12, 1.9e-12, 3.6e-12, 7.9e-12])
def test_plates_make_the_capacitance(target):
    count, side = nodes.plates(target, MIM)
    assert side <= passives.MIM_MAX_UM
    assert count == max(1, -(-target // nodes.plate_capacitance(passives.MIM_MAX_UM, MIM)))
    assert count * nodes.plate_capacitance(side, MIM) == pytest.approx(target, rel=2e-3)


def test_capacitance_under_the_smallest_plate_fails():
    with pytest.raises(NodeError, match="smallest plate"):
        nodes.plates(5e-15, MIM)


def test_termination_cell_gives_the_share():
    point = sizing.SmallSignal(gm=82e-6, gmb=13.7e-6, gds=0.5e-6, gds_tail=1.0e-6, gm_tail=100e-6, r=24.92e3,
                               temp=27.0)
    gm = GmSizes(pair_w=3.0, pair_l=2.0, pair_units=2, tail_w=8.0, tail_l=2.0, tail_nf=2, rhigh_l=9.85,
                 rxhigh_l=1.41)
    resistors = sizing.Resistors(high_per_um=471.0, high_ends=525.7, xhigh_per_um=1477.1, xhigh_ends=48.4)
    cell, drawn = nodes.termination_sizes(gm, point, 0.88, resistors)
    share = sizing.SmallSignal(**{**point.__dict__, "r": drawn}).transconductance / point.transconductance
    assert share == pytest.approx(0.88, abs=0.002)
    assert cell.rhigh_l > gm.rhigh_l and cell.rxhigh_l > gm.rxhigh_l
    assert (cell.pair_w, cell.pair_l, cell.tail_w, cell.tail_nf) == (gm.pair_w, gm.pair_l, gm.tail_w, gm.tail_nf)


@pytest.mark.parametrize("cost, expected", [
    ({"cutoff": 0.0199, "gain_db": 0.299, "attenuation_db": 0.999}, []),
    ({"cutoff": -0.0201, "gain_db": 0.0, "attenuation_db": 0.0}, ["cutoff"]),
    ({"cutoff": 0.0, "gain_db": -0.301, "attenuation_db": 0.0}, ["gain"]),
    ({"cutoff": 0.0, "gain_db": 0.0, "attenuation_db": 1.001}, ["attenuation"]),
])
def test_cost_limits_just_inside_and_past(cost, expected):
    assert nodes.over(cost, LIMITS) == expected


def test_nodes_past_names_each_node_once():
    fine = {"cutoff": 0.0, "gain_db": 0.0, "attenuation_db": 0.0}
    bad = {"cutoff": 0.05, "gain_db": 0.0, "attenuation_db": 0.0}
    chosen = {"corners": {"ss": {"node_cost": [bad, fine, fine]}, "ff": {"node_cost": [fine, fine, bad]},
                          "tt": {"node_cost": [bad, fine, fine]}}}
    assert nodes.nodes_past(chosen, LIMITS, 3) == {1: ["cutoff at ss", "cutoff at tt"], 3: ["cutoff at ff"]}


@pytest.mark.parametrize("text", ['name = "x"\n', "[ladder]\ncutoff_cost_max = 0.02\n",
                                  "[ladder]\ncutoff_cost_max = -1\ngain_cost_max_db = 0.3\n"
                                  "attenuation_cost_max_db = 1.0\n"])
def test_bad_cost_limits_fail(tmp_path, text):
    path = tmp_path / "probe.toml"
    path.write_text(text)
    with pytest.raises(NodeError):
        nodes.load_limits(path)


@pytest.mark.parametrize("text", ["", "{", "[]", '{"order": 3}'])
def test_garbled_ladder_record_fails(tmp_path, text):
    path = tmp_path / "ladder.json"
    path.write_text(text)
    with pytest.raises(NodeError):
        nodes.read(path)


def test_committed_report_is_current():
    assert_committed("ladder_report.txt", "rxlpf_ladder.txt", "ladder")


def test_built_ladder_keeps_its_limits_and_poles(spec_path):
    record = nodes.read(BUILT / "ladder.json")
    limits = nodes.load_limits(spec_path)
    for name, values in record["corners"].items():
        assert nodes.over(values["cost"], limits) == [], name
    tt = record["corners"]["tt"]["figures"]
    # Predistorted to the Butterworth poles: f3db is 3 dB under the 100 kHz gain, a little under fc
    assert tt["f3db_hz"] == pytest.approx(1.5e6, rel=0.002)
    assert abs(tt["gain_db"]) < 0.05


def test_input_capacitance_follows_the_source_swing():
    from hodgmcsizer.sizing import SmallSignal

    # gm R of 2 with n = 1.2: the source follows 1 / 2.2 of the gate, so 55% of Cgs remains
    point = SmallSignal(gm=80e-6, gmb=14e-6, gds=2e-6, gds_tail=0.0, gm_tail=0.0, r=25e3, temp=27.0)
    follow = 1.0 / (1 + point.n * 1.0)
    found = nodes.input_capacitance({"cgg": 60e-15, "cgd": 2e-15}, point)
    print(f"source follows {follow:.3f} of the gate: {found * 1e15:.2f} fF of 60 fF")
    assert found == pytest.approx(2e-15 + 58e-15 * (1 - follow), rel=1e-9)
    assert nodes.input_capacitance({"cgg": 60e-15, "cgd": 2e-15}, SmallSignal(80e-6, 14e-6, 2e-6, 0.0, 0.0, 1e-3, 27.0)) \
        == pytest.approx(60e-15, rel=1e-3)

"""Sizing of rxlpf_gm from the tables: predictions against ngspice and hand calculations"""

import json
import math

import numpy as np
import pytest

from hodgmcsizer import firstcut, sizes, sizing, spec
from hodgmcsizer.benches import gm as unit_bench
from hodgmcsizer.cells import gm as unit_cell
from hodgmcsizer.sizing import SizingError, SmallSignal
from hodgmcsizer.tables import TableError

from conftest import ROOT, assert_committed

BUILT = ROOT / "build" / "rxlpf"
FOUR_KT = 4 * 1.380649e-23 * 300.15


def built():
    path = BUILT / "sizing.json"
    assert path.is_file(), "run 'make rxlpf' first"
    return sizes.load(path), sizes.load_extra(path), sizes.load_prediction(path)


# Predictions against a transistor-level run of the cell

@pytest.mark.tool
def test_prediction_matches_ngspice(tmp_path, say):
    gm, extra, prediction = built()
    schematic = BUILT / "rxlpf_gm.spice"
    say(f"running the operating point, DC transfer and noise of {schematic} at tt")
    figures = unit_bench.gm_op(gm, schematic, tmp_path / "op", iref=extra["tail_reference_a"], vcm=extra["input_cm_v"])
    measured = unit_bench.gm_checks(gm, schematic, tmp_path / "checks", extra["tail_reference_a"], extra["input_cm_v"],
                                 figures)
    for line in unit_bench.describe_check(prediction, measured).splitlines():
        say(line)
    assert prediction["transconductance"] == pytest.approx(measured["transconductance"], rel=0.10)
    assert prediction["drain_current"] == pytest.approx(measured["drain_current"], rel=0.10)
    assert prediction["pair_loss"] == pytest.approx(measured["pair_loss"], rel=0.10)
    assert prediction["noise_density"] == pytest.approx(measured["noise_density"], rel=0.10)
    assert prediction["noise_density_10k"] == pytest.approx(measured["noise_density_10k"], rel=0.10)
    assert prediction["hd3_dbc"] == pytest.approx(measured["hd3_dbc"], abs=2.0)


def test_prediction_against_hand_calculation(spec_path):
    # The first cut uses six numbers read off single ngspice runs and the same Gm formula
    gm, extra, prediction = built()
    design = spec.load(spec_path)
    calc = firstcut.first_cut(design.unit_gm, prediction["gm_over_id_target"], prediction["gm_r_target"],
                              design.pair_units, design.tail_nf)
    print(f"pair ID {prediction['drain_current'] * 1e6:.3f} uA, hand {calc.id * 1e6:.3f} uA; "
          f"gm {prediction['pair_gm'] * 1e6:.2f} uS, hand {calc.gm * 1e6:.2f} uS; "
          f"R {prediction['r'] / 1e3:.2f} kOhm, hand {calc.r_total / 1e3:.2f} kOhm")
    assert prediction["drain_current"] == pytest.approx(calc.id, rel=0.10)
    assert prediction["pair_gm"] == pytest.approx(calc.gm, rel=0.10)
    assert prediction["r"] == pytest.approx(calc.r_total, rel=0.10)
    assert prediction["transconductance"] == pytest.approx(spec.load(spec_path).unit_gm, rel=0.01)


def test_committed_report_is_current():
    assert_committed("sizing_report.txt", "rxlpf_sizing.txt", "sizing")


# Small-signal model against hand formulas

def point(**values):
    base = dict(gm=80e-6, gmb=0.0, gds=0.0, gds_tail=0.0, gm_tail=0.0, r=25e3, temp=27.0)
    base.update(values)
    return SmallSignal(**base)


def test_transconductance_formula():
    p = point()
    assert p.transconductance == pytest.approx(80e-6 / (2 + 80e-6 * 25e3))
    p = point(gmb=12e-6, gds=1e-6, gds_tail=2e-6)
    r_eff = 1 / (1 / 25e3 + 1e-6)
    assert p.transconductance == pytest.approx(80e-6 / (2 + 93e-6 * r_eff))


def test_source_follows_half_the_gate_at_gm_r_two():
    # gm R = 2 with n = 1: each source moves gm R/2 / (1 + gm R/2) = 1/2 of its gate
    assert point(r=2 / 80e-6).source_gain() == pytest.approx(0.5)


def test_resistor_noise_refers_to_the_input_unchanged():
    # The degeneration sits in the gate-to-gate loop, so its noise is an input source of 4kTR
    assert sizing.noise_density(point(), 0.0, 0.0) == pytest.approx(math.sqrt(FOUR_KT * 25e3), rel=1e-6)


def test_pair_noise_refers_to_its_gates():
    # Each device's drain noise S refers to its gate as S/gm^2, two devices in a differential pair
    s = 1e-24
    expected = math.sqrt(FOUR_KT * 25e3 + 2 * s / 80e-6 ** 2)
    assert sizing.noise_density(point(), s, 0.0) == pytest.approx(expected, rel=1e-6)


def test_tail_noise_grows_with_the_tail():
    quiet = sizing.noise_density(point(), 0.0, 1e-24)
    loud = sizing.noise_density(point(), 0.0, 4e-24)
    assert quiet < loud


def test_hd3_of_a_known_cubic():
    # i = v - c v^3 at peak A: HD3 = (c A^3 / 4) / (A - 3 c A^3 / 4)
    c, amplitude = 2.0, 0.1
    vd = np.linspace(-0.2, 0.2, 81)
    expected = 20 * math.log10((c * amplitude ** 3 / 4) / (amplitude - 3 * c * amplitude ** 3 / 4))
    assert sizing.hd3_from_transfer(vd, vd - c * vd ** 3, amplitude)[0] == pytest.approx(expected, abs=0.01)


# Choices and limits

def test_candidates_keep_the_widths_that_serve():
    def point(w):
        if w > 1.5:
            raise TableError(f"w {w} is out of reach")
        return {"w": w}
    assert sizing.candidates("pair", [1.0, 2.0], point) == [{"w": 1.0}]
    with pytest.raises(SizingError, match="no table width serves the tail: w 2.0 is out of reach"):
        sizing.candidates("tail", [2.0, 3.0], point)


def test_closest_picks_either_order():
    a, b = {"w": 1.0, "gm_id": 13.0}, {"w": 2.0, "gm_id": 14.5}
    assert sizing.closest([a, b], "gm_id", 14.0) is b
    assert sizing.closest([b, a], "gm_id", 14.0) is b
    assert sizing.closest([a, b], "gm_id", 13.4) is a
    assert sizing.closest([b, a], "gm_id", 13.4) is a


class RatioTable:
    """A tail whose gds/ID falls as 1/VDS"""

    def __init__(self, scale):
        self.axes = {"vds": np.array([0.05, 0.1, 0.15, 0.2])}
        self.scale = scale

    def at(self, quantity, w, l, vgs, vds, vsb=0.0):
        return self.scale / np.asarray(vds)


def targets(**values):
    base = dict(gm_over_id=14.0, gm_r=2.0, pair_units=2, pair_loss_max=0.008, tail_nf=2, tail_l=2.0, tail_gm_over_id=18.0,
                tail_gds_id_max=1.0, input_cm_v=0.8, load_vsd_min=0.22, signal_peak_v=0.05, units_in_block=8)
    base.update(values)
    return sizing.Targets(**base)


def test_tail_floor_between_grid_points():
    # gds/ID = 0.12/VDS crosses 1 between 0.1 and 0.15 V
    floor = sizing.tail_vds_min(RatioTable(0.12), 1.0, targets(), 0.5)
    assert 0.1 < floor < 0.15


def test_tail_floor_never_reached_fails():
    with pytest.raises(SizingError, match="never falls"):
        sizing.tail_vds_min(RatioTable(1.0), 1.0, targets(), 0.5)


def window(width):
    return {"gm": 80e-6, "id": 6e-6, "gm_id": 13.3, "vgs": 0.62, "tail_vgs": 0.5, "tail_floor": 0.1,
            "source_swing": 0.023, "low": 0.8, "high": 0.8 + width, "width": width, "transconductance": 19e-6,
            "vdd": 1.2}


@pytest.mark.parametrize("width, empty", [(0.001, False), (-0.001, True), (0.0, True)], ids=["open", "shut", "zero"])
def test_report_names_an_empty_window(spec_path, width, empty):
    from hodgmcsizer import corners
    design = spec.load(spec_path)
    tt = corners.Corner("tt", "tt", 1.2, 27.0)
    gm = unit_cell.GmSizes(1.5, 1.0, 2, 8.0, 2.0, 2, 9.91, 1.42)
    prediction = {key: 1.0 for key in ("transconductance", "drain_current", "unit_current", "tail_reference",
                                        "tail_vgs", "tail_vds", "pair_vgs", "pair_gm", "pair_gmb", "pair_gm_id",
                                        "tail_gm_id", "r", "gm_r", "noise_density", "noise_density_10k",
                                        "hd3_dbc", "dc_transconductance", "block_noise_units")}
    lengths = [(1.0, {"w": 1.5, "gm_id": 14.0, "vgs": 0.6, "loss": 0.007, "cgg": 1e-14})]
    text, names = sizing.report(design, targets(), [tt], gm, prediction, {"tt": window(width)},
                                {"tt": {"pair": 1.0}}, "", 300.0, lengths)
    assert names == (["tt"] if empty else [])
    assert ("The window is EMPTY at tt." in text) == empty


def test_targets_missing_key_fails(tmp_path, spec_path):
    bad = tmp_path / "bad.toml"
    bad.write_text(spec_path.read_text().replace("load_vsd_min = 0.22\n", ""))
    with pytest.raises(SizingError, match="load_vsd_min"):
        sizing.load_targets(bad)


def test_targets_garbled_value_fails(tmp_path, spec_path):
    bad = tmp_path / "bad.toml"
    bad.write_text(spec_path.read_text().replace("tail_nf = 2\n", 'tail_nf = "two"\n'))
    with pytest.raises(SizingError, match="tail_nf"):
        sizing.load_targets(bad)


def test_compare_signs_and_missing():
    rows = unit_bench.compare({key: 2.0 for key, *_ in unit_bench.CHECKS}, {key: 1.0 for key, *_ in unit_bench.CHECKS})
    assert all(row[4] > 0 for row in rows)
    rows = unit_bench.compare({key: 1.0 for key, *_ in unit_bench.CHECKS}, {key: 2.0 for key, *_ in unit_bench.CHECKS})
    assert all(row[4] < 0 for row in rows)
    with pytest.raises(SizingError, match="no hd3_dbc"):
        unit_bench.compare({key: 1.0 for key, *_ in unit_bench.CHECKS[:-1]}, {key: 1.0 for key, *_ in unit_bench.CHECKS})
    with pytest.raises(SizingError, match="zero"):
        unit_bench.compare({key: 1.0 for key, *_ in unit_bench.CHECKS}, {key: 0.0 for key, *_ in unit_bench.CHECKS})


def test_prediction_garbled_fails(tmp_path):
    bad = tmp_path / "sizing.json"
    bad.write_text(json.dumps({"prediction": {"transconductance": "high"}}))
    with pytest.raises(unit_cell.SizeError, match="not a number"):
        sizes.load_prediction(bad)


@pytest.mark.tool
def test_window_floor_matches_ngspice(tmp_path, say):
    # At the lowest common mode of tt, the source of the side whose gate sits 50 mV low
    # should land on the tail's least VDS
    gm, extra, _ = built()
    window = sizes.load_figures(BUILT / "sizing.json", "windows.tt")
    say(f"running the DC transfer of the schematic at the window's lowest common mode, {window['low']:.3f} V")
    rows = unit_bench.gm_transfer(gm, BUILT / "rxlpf_gm.spice", tmp_path, extra["tail_reference_a"], window["low"])
    at = {round(row[0], 4): row for row in rows}
    drive = -2 * sizing.load_targets(ROOT / "specs" / "rxlpf.toml").signal_peak_v
    rest, low = at[0.0][3], at[round(drive, 4)][3]
    say(f"source at rest {rest:.4f} V, at the bottom of the swing {low:.4f} V; predicted floor "
        f"{window['tail_floor']:.4f} V and swing {window['source_swing'] * 1e3:.1f} mV")
    assert low == pytest.approx(window["tail_floor"], abs=0.010)
    assert rest - low == pytest.approx(window["source_swing"], rel=0.15)


class Lengths:
    """A table of four lengths, for the choice of the pair's length"""

    axes = {"l": np.array([0.5, 1.0, 2.0, 4.0])}


@pytest.mark.parametrize("losses, chosen", [
    ((0.010, 0.009, 0.007, 0.005), 2.0),
    ((0.010, 0.008, 0.007, 0.005), 1.0),
    ((0.010, 0.0081, 0.007, 0.005), 2.0),
    ((0.005, 0.009, 0.007, 0.010), 0.5),
    ((0.009, 0.010, 0.012, 0.007), 4.0),
], ids=["third", "at_the_limit", "just_past", "first", "last"])
def test_pair_length_is_the_shortest_within_the_loss(monkeypatch, spec_path, losses, chosen):
    loss = dict(zip(Lengths.axes["l"], losses))
    monkeypatch.setattr(sizing, "unit_at", lambda table, length, *rest: ("sizes", {"loss": loss[length], "l": length},
                                                                         "tail", "point"))
    found = sizing.size(spec.load(spec_path), targets(), Lengths(), None, 27.0)
    assert found[1]["l"] == chosen
    assert [length for length, _ in found[4]] == list(Lengths.axes["l"])


def test_pair_length_out_of_reach_fails(monkeypatch, spec_path):
    monkeypatch.setattr(sizing, "unit_at", lambda table, length, *rest: ("sizes", {"loss": 0.02}, "tail", "point"))
    with pytest.raises(SizingError, match="the least is 0.0200"):
        sizing.size(spec.load(spec_path), targets(), Lengths(), None, 27.0)


def test_output_conductance_formula():
    # With the drains driven apart the midpoint of R is at rest: gds / (1 + (gm + gmb + gds) R/2)
    p = point(gmb=10e-6, gds=1e-6)
    assert p.output_conductance() == pytest.approx(1e-6 / (1 + 91e-6 * 25e3 / 2), rel=1e-9)


# The HD3 search's choice

def trial(current, worst, gm_r=2.0, gm_over_id=14.0, repeated=False):
    return {"gm_over_id": gm_over_id, "gm_r": gm_r, "prediction": {"unit_current": current},
            "worst": ("ss_cold", worst), "repeated": repeated}


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "backward"])
def test_choose_takes_the_least_current_that_meets_the_aim(order):
    trials = [trial(13e-6, -47.6, 2.5), trial(12e-6, -47.4, 2.25), trial(14e-6, -50.0, 3.0)][::order]
    chosen, met = sizing.choose(trials, -47.5)
    assert met and chosen["gm_r"] == 2.5


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "backward"])
def test_choose_takes_the_lowest_worst_when_none_meets_the_aim(order):
    trials = [trial(12e-6, -46.0, 2.25), trial(13e-6, -47.0, 2.5)][::order]
    chosen, met = sizing.choose(trials, -47.5)
    assert not met and chosen["gm_r"] == 2.5


def test_choose_just_past_the_aim():
    assert sizing.choose([trial(12e-6, -47.49)], -47.5)[1] is False
    assert sizing.choose([trial(12e-6, -47.51)], -47.5)[1] is True


def test_choose_skips_repeats_and_refuses_no_candidate():
    chosen, _ = sizing.choose([trial(10e-6, -60.0, repeated=True), trial(12e-6, -48.0, 2.5)], -47.5)
    assert chosen["gm_r"] == 2.5
    with pytest.raises(SizingError, match="no candidate"):
        sizing.choose([{"gm_over_id": 14.0, "gm_r": 2.0, "error": "the tables end"}], -47.5)


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "backward"])
def test_worst_hd3_takes_the_highest_of_output_and_node_one(order):
    predicted = dict(list({"tt": {"output_dbc": -53.0, "node1_peak_dbc": -58.0},
                           "ss_cold": {"output_dbc": -49.0, "node1_peak_dbc": -48.5},
                           "ff": {"output_dbc": -48.8, "node1_peak_dbc": -55.0}}.items())[::order])
    assert sizing.worst_hd3(predicted) == ("ss_cold", -48.5)


@pytest.mark.parametrize("line, message", [
    ("gm_r_options = [2.0, 2.25, 2.5, 2.75, 3.0]\n", "gm_r_options"),
    ("hd3_margin_db = 6.0\n", "hd3_margin_db"),
])
def test_choices_refuse_a_missing_key(tmp_path, spec_path, line, message):
    bad = tmp_path / "bad.toml"
    bad.write_text(spec_path.read_text().replace(line, ""))
    with pytest.raises(SizingError, match=message):
        sizing.load_choices(bad)


def test_choices_refuse_a_garbled_list(tmp_path, spec_path):
    bad = tmp_path / "bad.toml"
    bad.write_text(spec_path.read_text().replace("gm_r_options = [2.0, 2.25", 'gm_r_options = ["2.0", 2.25'))
    with pytest.raises(SizingError, match="gm_r_options"):
        sizing.load_choices(bad)

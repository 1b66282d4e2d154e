"""rxlpf_bias: the multiplier, the offset by the worst corner and the cell's figures"""

import json
from dataclasses import replace
from pathlib import Path

import pytest

from hodgmcsizer.cells import bias
from hodgmcsizer.cells.bias import BiasError

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "rxlpf"


@pytest.fixture(scope="module")
def record():
    path = BUILT / "bias.json"
    assert path.is_file(), "run 'make rxlpf' first"
    return json.loads(path.read_text())


@pytest.fixture(scope="module")
def drawn(record):
    return bias.from_dict(record["sizes"])


# The offset by the worst case

def test_best_offset_of_two_crossing_edges_by_hand():
    # vcm = 0.7 + 1e-6 r at one corner, 0.6 + 2e-6 r at another; windows 0.78..0.84 and 0.75..0.80
    model = {"a": (0.7, 1e-6), "b": (0.6, 2e-6)}
    windows = {"a": [(0.78, 0.84)], "b": [(0.75, 0.80)]}
    r, least = bias.best_offset(model, windows)
    # The least distance is greatest where corner a's lower edge meets corner b's upper edge
    assert r == pytest.approx((0.80 - 0.6 + 0.78 - 0.7) / 3e-6)
    assert least == pytest.approx(0.7 + 1e-6 * r - 0.78)


@pytest.mark.parametrize("reverse", [False, True])
def test_best_offset_does_not_depend_on_the_corner_order(reverse):
    model = {"a": (0.7, 1e-6), "b": (0.6, 2e-6), "c": (0.65, 1.5e-6)}
    windows = {"a": [(0.78, 0.84)], "b": [(0.75, 0.80)], "c": [(0.70, 0.90), (0.76, 0.85)]}
    if reverse:
        model = dict(reversed(list(model.items())))
    r, least = bias.best_offset(model, windows)
    assert (r, least) == pytest.approx(bias.best_offset(dict(sorted(model.items())), windows))


def test_best_offset_reports_a_window_no_string_fits():
    model = {"a": (0.7, 1e-6), "b": (0.6, 1e-6)}
    windows = {"a": [(0.80, 0.82)], "b": [(0.80, 0.82)]}
    _, least = bias.best_offset(model, windows)
    assert least < 0


def test_best_offset_refuses_a_corner_without_a_window():
    with pytest.raises(BiasError, match="no window at b"):
        bias.best_offset({"a": (0.7, 1e-6), "b": (0.6, 1e-6)}, {"a": [(0.7, 0.9)]})


def test_best_offset_refuses_nothing():
    with pytest.raises(BiasError):
        bias.best_offset({}, {})


@pytest.mark.parametrize("vcm, outside", [(0.7799, True), (0.7801, False), (0.8401, True), (0.8399, False)])
def test_distances_just_past_each_edge(vcm, outside):
    low, high = bias.distances({"a": vcm}, {"a": [(0.78, 0.84)]})["a"][0]
    assert (min(low, high) < 0) == outside


def test_offset_model_takes_the_drop_off_the_run():
    runs = {"tt": {"vcm": 0.80, "feed_current": 6e-6}, "ss": {"vcm": 0.82, "feed_current": 5e-6}}
    model = bias.offset_model(runs, 20e3, {"tt": 1.0, "ss": 1.2})
    assert model["tt"] == pytest.approx((0.80 - 6e-6 * 20e3, 6e-6))
    assert model["ss"] == pytest.approx((0.82 - 5e-6 * 1.2 * 20e3, 6e-6))


# Sizes

def test_from_dict_refuses_a_missing_or_unknown_size(drawn):
    data = bias.as_dict(drawn)
    del data["ratio"]
    with pytest.raises(BiasError, match="missing ratio"):
        bias.from_dict(data)
    with pytest.raises(BiasError, match="unknown colour"):
        bias.from_dict({**bias.as_dict(drawn), "colour": 1})


@pytest.mark.parametrize("change, message", [
    ({"copy_fingers": 2}, "more fingers"),
    ({"mirror_l": 0.3}, "under the minimum"),
    ({"ratio": 0}, "whole number"),
    ({"decap_side": "30"}, "positive size"),
])
def test_check_refuses_a_bad_size(drawn, change, message):
    with pytest.raises(BiasError, match=message):
        replace(drawn, **change).check()


def test_string_scale_refuses_a_string_shorter_than_its_contacts():
    from hodgmcsizer.sizing import Resistors

    resistors = Resistors(471.0, 525.7, 1477.1, 48.4)
    gm = type("Gm", (), {"rhigh_l": 9.79, "rxhigh_l": 1.4})
    with pytest.raises(BiasError, match="contacts"):
        bias.string_scale(resistors, gm, 1000.0)
    assert bias.string_scale(resistors, gm, resistors.string(9.79, 1.4)) == pytest.approx(1.0)


# The drawn cell against a second simulation and hand calculations

def test_multiplier_current_of_the_tables_against_ngspice(record, say):
    tables, ngspice = record["multiplier"]["current"], record["runs"]["tt"]["multiplier_current"]
    say(f"multiplier at tt: {tables * 1e6:.3f} uA from the tables, {ngspice * 1e6:.3f} uA in ngspice")
    assert ngspice == pytest.approx(tables, rel=0.03)


def test_multiplier_gm_r_by_hand(record):
    # gm R of the diode from its own drop: the drop is VGS1 - VGS2 and R = drop / I
    m = record["multiplier"]
    assert m["r"] == pytest.approx(m["v_r"] / m["current"])
    assert m["v_r"] == pytest.approx(m["vgs1"] - m["vgs2"], abs=1e-4)


def test_drop_model_against_the_last_run(record, say):
    # The pass before the last predicts vcm from its replica part and its feed current times the string
    worst = max(record["runs"], key=lambda name: abs(record["predicted_vcm"][name] - record["runs"][name]["vcm"]))
    miss = record["predicted_vcm"][worst] - record["runs"][worst]["vcm"]
    say(f"vcm predicted by the drop model within {abs(miss) * 1e3:.2f} mV of the run (worst at {worst})")
    for name, run in record["runs"].items():
        assert record["predicted_vcm"][name] == pytest.approx(run["vcm"], abs=3e-3), name


def test_output_resistance_of_vcm_by_hand(record, drawn):
    # The offset string, the pair device's 1/gm and the tail copy's resistance in series
    from hodgmcsizer import passives, sizing

    results = {"tt": passives.parse(BUILT / "tables" / "passives_tt")}
    r_off = sizing.resistors_from(results).string(drawn.off_high_l, drawn.off_xhigh_l)
    tt = record["runs"]["tt"]
    hand = r_off + 1 / tt["replica_gm"] + 1 / tt["copy_gds"]
    assert tt["vcm_rout"] == pytest.approx(hand, rel=0.15)


def test_start_up_injector_is_off_at_every_corner(record):
    for name, run in record["runs"].items():
        assert abs(run["inject_current"]) < 1e-9, name
        assert run["x"] < 0.1, name


def test_tail_fingers_by_count():
    record = json.loads((BUILT / "ladder.json").read_text())
    from hodgmcsizer import sizes

    gm = sizes.load(BUILT / "sizing.json")
    # 8 units of 2 x 2 tail fingers, the replica's unit and its two tails, and 2 x 2 a node in the amplifiers
    assert bias.tail_fingers(record, gm) == 8 * 4 + 4 + 2 + 3 * 4


def test_committed_bias_report_is_current():
    from conftest import assert_committed

    assert_committed("bias_report.txt", "rxlpf_bias.txt", "bias")

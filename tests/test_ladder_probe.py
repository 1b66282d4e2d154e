"""Probes of the prototype, ladder, load and core stages"""

import json
import math
import re

import numpy as np
import pytest

from hodgmcsizer import corners, ladder, measure, nodes, prototype, sizes, tables
from hodgmcsizer.benches import core_ac, linear
from hodgmcsizer.cells import core as core_cells
from hodgmcsizer.cells import gm as unit_cell
from hodgmcsizer.cells import load as load_cells
from hodgmcsizer.cells.core import CoreError
from hodgmcsizer.cells.gm import SizeError
from hodgmcsizer.cells.load import LoadError
from hodgmcsizer.ladder import LadderError
from hodgmcsizer.measure import MeasureError
from hodgmcsizer.nodes import NodeError
from hodgmcsizer.prototype import PrototypeError

from conftest import ROOT

BUILT = ROOT / "build" / "rxlpf"
GM = 18.85e-6
WC = 2 * math.pi * 1.5e6
MIM = {"c_per_um2": 2.0e-15, "c_per_um": 0.15e-15}
TT = corners.Corner("tt", "tt", 1.2, 27.0)
STAGE_ERRORS = (NodeError, CoreError, LoadError, SizeError, LadderError, PrototypeError)


def built(name):
    path = BUILT / name
    assert path.is_file(), "run 'make rxlpf' first"
    return path


def predistorted_record(order, loss):
    """The tt values that the linear deck and lcapy read, for a predistorted ladder of any order"""
    c, share = ladder.predistort(ladder.mapping(order), order, loss)
    return {"order": order, "corners": {"tt": {"c_side": list(2 * c * GM / WC), "g_side": [2 * x * GM for x in loss],
                                               "gm": GM, "gmt": share * GM}}}


def lines_of(text, prefix):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith(prefix)}


# Mapping and wiring

@pytest.mark.parametrize("order", [2, 4])
def test_schematic_and_linear_deck_wire_the_mapping(order):
    units = ladder.mapping(order)
    schematic = core_cells.core_schematic(units, order)
    ports = " ".join(f"n{k}p n{k}n" for k in range(1, order + 1))
    assert f".subckt rxlpf_core inp inn {ports} vcm vbn avdd avss" in schematic
    cells = lines_of(schematic, "x")
    deck = lines_of(linear.linear_deck(units, order, predistorted_record(order, [0.03] * order)), "g")
    assert len(deck) == 2 * len(units)
    for unit in units:
        w = ladder.wires(unit)
        assert cells[unit.name][1:] == [w["inp"], w["inn"], w["outp"], w["outn"], "vbn", "avss", unit.cell]
        assert deck[f"g{unit.name}n"][1:5] == [w["outn"], "0", w["inp"], w["inn"]]
        assert deck[f"g{unit.name}p"][1:5] == [w["outp"], "0", w["inn"], w["inp"]]

    # Terminations feed each end node back onto itself, crossed
    assert cells["xt1"][1:5] == ["n1p", "n1n", "n1n", "n1p"]
    assert cells[f"xt{order}"][1:5] == [f"n{order}p", f"n{order}n", f"n{order}n", f"n{order}p"]
    assert cells[f"xt{order}"][-1] == ladder.TERMINATION
    assert [f"xload{k}" in cells for k in range(1, order + 1)] == [True] * order


def test_linear_deck_sinks_from_outn_as_the_cell_does():
    # ngspice's G element drives its current from n+ to n-, so n+ = outn sinks Gm (v(inp) - v(inn))
    cell = lines_of(unit_cell.gm_schematic(sizes.load(built("sizing.json"))), "XM1")
    assert cell and all(parts[1:3] == ["outn", "inp"] for parts in cell.values())
    unit = ladder.Unit("xf12", 1, 2, False)
    deck = lines_of(linear.linear_deck([unit], 2, predistorted_record(2, [0.03, 0.03])), "g")
    assert deck["gxf12n"][1:5] == ["n2n", "0", "n1p", "n1n"]
    assert float(deck["gxf12n"][5]) > 0


@pytest.mark.tool
@pytest.mark.parametrize("order, loss", [(2, [0.05, 0.03]), (4, [0.06, 0.03, 0.03, 0.03])])
def test_linear_network_of_even_orders_matches_lcapy(order, loss, tmp_path, say):
    record = predistorted_record(order, loss)
    say(f"running ngspice: the linear gm-C network of order {order}")
    result = linear.linear_check(record, prototype.values(order), tmp_path, units=ladder.mapping(order))
    say(linear.describe_linear(result))
    assert result["passed"]


# Predistortion

@pytest.mark.parametrize("order, loss", [
    (2, [0.0, 0.04]),
    (3, [0.12, 0.005, 0.0]),
    (4, [0.2, 0.001, 0.001, 0.001]),
    (6, [0.0, 0.03, 0.03, 0.03, 0.03, 0.03]),
])
def test_predistortion_puts_odd_losses_on_scipys_poles(order, loss):
    units = ladder.mapping(order)
    c, share = ladder.predistort(units, order, loss)
    assert np.all(c > 0)
    assert ladder.SHARE_LOW <= share <= ladder.SHARE_HIGH
    a, _ = ladder.matrices(units, order, c, loss, 1.0, share)
    found = np.linalg.eigvals(a)
    for pole in prototype.reference_poles(order):
        assert np.min(np.abs(found - pole)) < 1e-7, pole


@pytest.mark.parametrize("loss", [[0.03, 0.03], [0.03, 0.03, 0.03, 0.03], [float("nan"), 0.03, 0.03]])
def test_predistortion_of_a_garbled_loss_fails(loss):
    with pytest.raises(LadderError):
        ladder.predistort(ladder.mapping(3), 3, loss)


def test_lossless_model_figures_of_every_order_by_hand():
    for order in prototype.ORDERS:
        units = ladder.mapping(order)
        c = np.array(prototype.values(order)) * GM / WC
        figures = ladder.model_figures(lambda f: complex(ladder.response(units, order, c, [0] * order, GM, f)[0]))
        droop = 10 * math.log10(1 + (100e3 / 1.5e6) ** (2 * order))
        expected = 1.5e6 * (10 ** ((3 + droop) / 10) - 1) ** (1 / (2 * order))
        assert figures["f3db_hz"] == pytest.approx(expected, rel=1e-9), order
        assert figures["gain_db"] == pytest.approx(-droop, abs=1e-9), order


def test_model_figures_of_a_response_that_is_not_a_number_fails():
    with pytest.raises(LadderError):
        ladder.model_figures(lambda f: complex("nan"))


def lcapy_against_mapping(order, loss):
    units = ladder.mapping(order)
    g = prototype.values(order)
    c = np.array(g) * GM / WC * 1.1
    freq = ladder.check_frequencies()
    mapped = ladder.response(units, order, c, np.array(loss) * GM, GM, freq, 0.87 * GM)
    modelled = ladder.lcapy_response(g, c, np.array(loss) * GM, GM, 0.87 * GM)(freq)
    return np.max(np.abs(20 * np.log10(np.abs(mapped / modelled))))


@pytest.mark.parametrize("order", [6, 7])
def test_lcapy_ladder_of_the_highest_orders_equals_the_mapping(order):
    with np.errstate(all="ignore"):
        assert lcapy_against_mapping(order, np.linspace(0.02, 0.06, order)) < 1e-9


def test_lcapy_ladder_with_a_lossless_node_equals_the_mapping():
    with np.errstate(all="ignore"):
        assert lcapy_against_mapping(3, [0.0, 0.03, 0.03]) < 1e-9


# Cutoff of a sampled response

def test_cutoff_after_peaking_is_3_db_under_the_100_khz_gain():
    freq = [1e4, 1e5, 5e5, 1e6, 2e6, 4e6]
    gain = [0.0, 0.0, 3.0, 5.0, 0.0, -10.0]
    assert measure.cutoff(freq, gain) == pytest.approx(2e6 * 2 ** 0.3, rel=1e-12)


def test_crossing_on_a_middle_sample_is_that_sample():
    assert measure.cutoff([1e5, 1e6, 2e6], [0.0, -3.0, -6.0]) == pytest.approx(1e6, rel=1e-12)


def test_crossing_on_the_last_sample_is_that_sample():
    assert measure.cutoff([1e4, 1e5, 1e6, 2e6], [0.0, 0.0, -1.0, -3.0]) == pytest.approx(2e6, rel=1e-12)


def test_cutoff_of_few_points_interpolates_in_log_frequency():
    assert measure.cutoff([1e5, 1e6, 1e7], [0.0, -1.0, -21.0]) == pytest.approx(1e6 * 10 ** 0.1, rel=1e-12)

    # 100 kHz between two points 40 dB apart: the gain is already 20 dB down there
    with pytest.raises(MeasureError, match="already 3 dB down"):
        measure.cutoff([5e4, 2e5], [0.0, -40.0])


def test_response_already_3_db_down_at_100_khz_fails():
    freq = np.array([1e4, 3e4, 1e5, 1e6, 1e7])
    gain = -10 * np.log10(1 + (freq / 3e4) ** 2)
    with pytest.raises(MeasureError):
        measure.cutoff(freq, gain)


def test_binary_wrdata_fails(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_bytes(b"\xff\xfe\x00\x81\x00\x00")
    with pytest.raises(MeasureError, match="ac.txt"):
        measure.read_wrdata(path)


# Plates of cap_mim_m3_1

def test_exact_multiples_of_the_largest_plate():
    top = nodes.plate_capacitance(30.0, MIM)
    for count in range(2, 10):
        assert nodes.plates(count * top, MIM) == (count, 30.0), count


@pytest.mark.parametrize("c_per_um, count", [(0.09e-15, 3), (0.08e-15, 5)])
def test_exact_multiples_with_other_figures(c_per_um, count):
    figures = {"c_per_um2": 1.9e-15, "c_per_um": c_per_um}
    assert nodes.plates(count * nodes.plate_capacitance(30.0, figures), figures) == (count, 30.0)


def test_plates_just_inside_the_generators_limits():
    assert nodes.plates(1.001 * nodes.plate_capacitance(2.0, MIM), MIM) == (1, 2.0)
    assert nodes.plates(nodes.plate_capacitance(29.996, MIM), MIM) == (1, 30.0)
    count, side = nodes.plates(1.0001 * nodes.plate_capacitance(30.0, MIM), MIM)
    assert count == 2 and 2.0 <= side <= 30.0


def test_exactly_the_smallest_plate():
    assert nodes.plates(nodes.plate_capacitance(2.0, MIM), MIM) == (1, 2.0)


def test_plates_of_a_capacitance_that_is_not_a_number_fail():
    with pytest.raises(NodeError):
        nodes.plates(float("nan"), MIM)


# Load cells

@pytest.fixture(scope="module")
def pfet():
    return tables.Table.load(built(f"tables/pfet_tt/{tables.TABLE_FILE}"))


FIXED_CURRENT = 0.85 * 5.85e-6
VSD = 0.4


def test_fingers_for_at_its_limit_of_16(pfet):
    vsg = pfet.vgs_where("id", FIXED_CURRENT / load_cells.MAX_FINGERS, 8.0, 8.0, vds=VSD)
    target = pfet.at("gm_id", 8.0, 8.0, vsg, VSD)
    assert load_cells.fingers_for(pfet, 8.0, 8.0, FIXED_CURRENT, VSD, target) == load_cells.MAX_FINGERS
    with pytest.raises(LoadError, match="no count up to 16"):
        load_cells.fingers_for(pfet, 8.0, 8.0, FIXED_CURRENT, VSD, target * 1.001)


def test_fingers_for_a_width_off_the_table_names_the_width(pfet):
    with pytest.raises(LoadError, match="table width"):
        load_cells.fingers_for(pfet, 7.0, 8.0, FIXED_CURRENT, VSD, 12.0)


def test_nearest_width_is_a_table_width_nearest_the_target(pfet):
    current = 0.15 * 5.85e-6 / 2 / 5
    w = load_cells.nearest_width(pfet, 2.0, current, VSD, 14.0)
    assert w in set(pfet.widths.tolist())
    vsg = pfet.vgs_where("id", current, w, 2.0, vds=VSD)
    chosen = abs(pfet.at("gm_id", w, 2.0, vsg, VSD) - 14.0)
    for other in pfet.widths:
        try:
            vsg = pfet.vgs_where("id", current, float(other), 2.0, vds=VSD)
        except tables.TableError:
            continue
        assert chosen <= abs(pfet.at("gm_id", float(other), 2.0, vsg, VSD) - 14.0)
    with pytest.raises(LoadError, match="carries"):
        load_cells.nearest_width(pfet, 2.0, 1.0, VSD, 14.0)


def test_diode_count_at_its_limit_of_12():
    assert load_cells.diode_count([1], 1 / 12, 1) == load_cells.MAX_DIODE
    with pytest.raises(LoadError, match="diode count"):
        load_cells.diode_count([1], 1 / 13, 1)


LOAD = ("fixed_share = 0.85\nfixed_w = 8.0\nfixed_l = [4.0, 8.0]\nfixed_gm_over_id = 12.0\nsteered_l = 2.0\n"
        "steered_gm_over_id = 14.0\nsense_l = 1.0\nsense_gm_over_id = 18.0\nsense_tail_fingers = 2\n"
        "loop_ugf_hz = 1.2e6\nreplica_r = 1e5\nwiring_f = 2e-14\n")
LADDER = "cutoff_cost_max = 0.02\ngain_cost_max_db = 0.3\nattenuation_cost_max_db = 1.0\n"


def spec_with(tmp_path, section, body, line):
    key = line.split()[0]
    kept = "\n".join(row for row in body.splitlines() if not row.startswith(key + " "))
    path = tmp_path / "probe.toml"
    path.write_text(f'name = "probe"\n[{section}]\n{kept}\n{line}\n')
    return path


@pytest.mark.parametrize("section, body, line, read, error", [
    ("load", LOAD, "fixed_l = [4.0, true]", load_cells.load_targets, LoadError),
    ("ladder", LADDER, "gain_cost_max_db = true", nodes.load_limits, NodeError),
])
def test_section_key_of_the_wrong_type_fails(tmp_path, section, body, line, read, error):
    with pytest.raises(error, match=line.split()[0]):
        read(spec_with(tmp_path, section, body, line))


def test_fixed_lengths_out_of_order_are_refused_or_sorted(tmp_path):
    path = spec_with(tmp_path, "load", LOAD, "fixed_l = [8.0, 4.0]")
    try:
        targets = load_cells.load_targets(path)
    except LoadError:
        return
    assert targets.fixed_l == (4.0, 8.0)


# Garbled prototype.json

@pytest.mark.parametrize("record, key", [
    ({"order": 3, "type": "butterworth", "g": [1.0, 2.0]}, "'g'"),
    ({"type": "butterworth", "g": [1.0, 2.0, 1.0]}, "'order'"),
    ({"order": 3, "g": [1.0, 2.0, 1.0]}, "'type'"),
    ({"order": 3, "type": "butterworth", "g": [1.0, math.inf, 1.0]}, "'g'"),
])
def test_garbled_prototype_record_fails_on_reading(tmp_path, record, key):
    path = tmp_path / "prototype.json"
    path.write_text(json.dumps(record))
    with pytest.raises(PrototypeError, match=key):
        prototype.load(path)


# Garbled ladder.json

def use_record(path, work):
    """What the netlist, ladder and core stages make of a ladder record"""
    record = nodes.read(path)
    core_cells.schematics(record, work)
    linear.linear_deck(nodes.units_of(record), record["order"], record)
    core_ac.core_deck(TT, record, sizes.load(built("sizing.json")), [])


def unknown_cell(record):
    record["units"][0]["cell"] = "nokit_gm"


def no_tt(record):
    del record["corners"]["tt"]


def no_cell(record):
    del record["units"][0]["cell"]


def order_as_text(record):
    record["order"] = "3"


def order_past_the_units(record):
    record["order"] = 4


def no_units(record):
    record["units"] = []


def negative_capacitance(record):
    record["corners"]["tt"]["c_side"][0] = -1e-12


def capacitance_not_a_number(record):
    record["corners"]["tt"]["c_side"][0] = math.nan


def plate_without_side(record):
    del record["plates"][0]["side"]


def load_of_no_node(record):
    record["loads"]["first"] = record["loads"].pop("1")


def termination_without_its_string(record):
    del record["rxlpf_gmt"]["rhigh_l"]


@pytest.mark.parametrize("change, key", [
    (unknown_cell, "nokit_gm"),
    (no_tt, "tt"),
    (no_cell, "cell"),
    (order_as_text, "order"),
    (order_past_the_units, "order"),
    (no_units, "units"),
    (negative_capacitance, "c_side"),
    (capacitance_not_a_number, "c_side"),
    (plate_without_side, "side"),
    (load_of_no_node, "first"),
    (termination_without_its_string, "rhigh_l"),
])
def test_garbled_ladder_record_fails_with_the_stage_error(tmp_path, change, key):
    record = json.loads(built("ladder.json").read_text())
    change(record)
    path = tmp_path / "ladder.json"
    path.write_text(json.dumps(record))
    with pytest.raises(STAGE_ERRORS, match=re.escape(key)):
        use_record(path, tmp_path)

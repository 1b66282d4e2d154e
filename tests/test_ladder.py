"""Leapfrog mapping, the ladder model, predistortion and the lcapy checks"""

import json
import math
import shutil
import subprocess
import sys

import numpy as np
import pytest

from hodgmcsizer import ladder, measure, nodes, prototype
from hodgmcsizer.benches import linear
from hodgmcsizer.ladder import LadderError

from conftest import ROOT

BUILT = ROOT / "build" / "rxlpf"
GM = 18.85e-6
WC = 2 * math.pi * 1.5e6


def butterworth_denominator(order):
    return np.real(np.poly(prototype.reference_poles(order)))


# Mapping

def test_third_order_node_table():
    units = ladder.mapping(3)
    table = {(u.name, u.source, u.node, u.crossed, u.cell) for u in units}
    assert table == {
        ("xin1", 0, 1, False, "rxlpf_gm"), ("xin2", 0, 1, False, "rxlpf_gm"), ("xt1", 1, 1, True, "rxlpf_gm"),
        ("xf12", 1, 2, False, "rxlpf_gm"), ("xb21", 2, 1, True, "rxlpf_gm"),
        ("xf23", 2, 3, False, "rxlpf_gm"), ("xb32", 3, 2, True, "rxlpf_gm"),
        ("xt3", 3, 3, True, "rxlpf_gmt")}
    assert [len(ladder.landing(units, k)) for k in (1, 2, 3)] == [4, 2, 2]


@pytest.mark.parametrize("order", list(prototype.ORDERS))
def test_every_order_has_two_units_a_node_and_the_input(order):
    units = ladder.mapping(order)
    assert len(units) == 2 * order + 2
    assert len({u.name for u in units}) == len(units)
    assert sum(u.cell == ladder.TERMINATION for u in units) == 1


def test_crossed_unit_swaps_its_outputs():
    straight = ladder.wires(ladder.Unit("x", 1, 2, False))
    crossed = ladder.wires(ladder.Unit("x", 1, 2, True))
    assert straight == {"inp": "n1p", "inn": "n1n", "outp": "n2p", "outn": "n2n"}
    assert crossed == {"inp": "n1p", "inn": "n1n", "outp": "n2n", "outn": "n2p"}
    assert ladder.wires(ladder.Unit("x", 0, 1, False))["inp"] == "inp"


def test_lossless_mapping_has_the_prototypes_denominator():
    # Node equations by hand: DC gain 1 and denominator (s + 1)(s^2 + s + 1)
    units = ladder.mapping(3)
    a, b = ladder.matrices(units, 3, [1, 2, 1], [0, 0, 0], 1.0)
    assert np.real(np.poly(a)) == pytest.approx([1, 2, 2, 1])
    assert ladder.dc_gain(units, 3, [1, 2, 1], [0, 0, 0], 1.0) == pytest.approx(1.0)


# Model figures by hand

def test_ideal_ladder_figures_by_hand():
    units = ladder.mapping(3)
    c = np.array([1, 2, 1]) * GM / WC
    figures = ladder.model_figures(lambda f: complex(ladder.response(units, 3, c, [0, 0, 0], GM, f)[0]))
    droop = 10 * math.log10(1 + (100e3 / 1.5e6) ** 6)
    expected = 1.5e6 * (10 ** ((3 + droop) / 10) - 1) ** (1 / 6)
    assert figures["f3db_hz"] == pytest.approx(expected, rel=1e-9)
    assert figures["att_db"] == pytest.approx(10 * math.log10(1 + 3 ** 6) - droop, abs=1e-6)


# Predistortion

def test_lossless_predistortion_is_the_prototype():
    c, share = ladder.predistort(ladder.mapping(3), 3, [0, 0, 0])
    assert c == pytest.approx([1, 2, 1], abs=1e-6)
    assert share == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("loss", [[0.061, 0.031, 0.030], [0.12, 0.06, 0.06], [0.03, 0.01, 0.05]])
def test_predistortion_puts_the_poles_back(loss):
    units = ladder.mapping(3)
    c, share = ladder.predistort(units, 3, loss)
    a, _ = ladder.matrices(units, 3, c, loss, 1.0, share)
    assert np.real(np.poly(a)) == pytest.approx(butterworth_denominator(3), abs=1e-9)
    assert abs(20 * math.log10(ladder.dc_gain(units, 3, c, loss, 1.0, share))) < 0.01


def test_predistortion_with_symmetric_terminations_by_hand():
    # With no loss at node 2 and a share that makes both end conductances e, the solution is
    # C1 = C3 = e and C2 = 2 / e, for a DC gain of 1 / e
    a, b = 0.05, 0.02
    e = 1 + a
    units = ladder.mapping(3)
    c, share = ladder.predistort(units, 3, [a, 0.0, b], share=e - b, near=[e, 2 / e, e])
    assert c == pytest.approx([e, 2 / e, e], rel=1e-7)
    assert ladder.dc_gain(units, 3, c, [a, 0.0, b], 1.0, share) == pytest.approx(1 / e, rel=1e-9)


def test_second_order_predistortion():
    units = ladder.mapping(2)
    c, share = ladder.predistort(units, 2, [0.05, 0.03])
    a, _ = ladder.matrices(units, 2, c, [0.05, 0.03], 1.0, share)
    assert np.real(np.poly(a)) == pytest.approx(butterworth_denominator(2), abs=1e-9)


def test_loss_too_large_to_predistort_fails():
    with pytest.raises(LadderError, match="termination share"):
        ladder.predistort(ladder.mapping(3), 3, [0.6, 0.3, 0.3])


def test_capacitances_alone_cannot_take_back_a_loss():
    units = ladder.mapping(3)
    with pytest.raises(LadderError, match="no node capacitances"):
        ladder.predistort(units, 3, [0.01, 0.01, 0.01], share=1.0)


# lcapy against the model of the mapping

@pytest.mark.parametrize("order", [2, 3, 4, 5])
def test_lcapy_ladder_equals_the_mapping(order):
    units = ladder.mapping(order)
    g = prototype.values(order)
    c = np.array(g) * GM / WC * 1.1
    loss = np.linspace(0.02, 0.06, order) * GM
    freq = ladder.check_frequencies()
    mapped = ladder.response(units, order, c, loss, GM, freq, 0.87 * GM)
    modelled = ladder.lcapy_response(g, c, loss, GM, 0.87 * GM)(freq)
    assert np.max(np.abs(20 * np.log10(np.abs(mapped / modelled)))) < 1e-9


# The first check: lcapy against ngspice on the linear network

def built_record():
    path = BUILT / "ladder.json"
    assert path.is_file(), "run 'make rxlpf' first"
    return nodes.read(path)


@pytest.mark.tool
def test_lcapy_against_ngspice_on_the_linear_network(tmp_path, say):
    record = built_record()
    say("running ngspice: the linear gm-C network of the built ladder")
    result = linear.linear_check(record, [1.0, 2.0, 1.0], tmp_path)
    say(linear.describe_linear(result))
    assert result["worst_db"] < linear.LINEAR_DB
    assert abs(result["f3db_error"]) < linear.LINEAR_CUTOFF
    assert result["passed"]


def shifted(record, offset_db=0.0, scale=1.0):
    """The lcapy curve of the record as if ngspice had printed it, moved by an offset or in frequency"""
    c_diff, g_diff, gm, gmt = linear.model_at(record)
    model = ladder.lcapy_response([1.0, 2.0, 1.0], c_diff, g_diff, gm, gmt)
    freq = ladder.check_frequencies()
    return freq, 20 * np.log10(np.abs(model(freq / scale))) + offset_db


@pytest.mark.parametrize("offset, passed", [(0.049, True), (0.051, False), (-0.051, False)])
def test_linear_check_just_inside_and_past_its_db_limit(offset, passed):
    record = built_record()
    freq, gain = shifted(record)
    band = freq <= measure.STOPBAND_HZ
    gain = gain + np.where(band & (freq > 1e6), offset, 0.0)
    assert linear.compare_linear([1.0, 2.0, 1.0], record, freq, gain)["passed"] is passed


@pytest.mark.parametrize("scale, passed", [(1.0045, True), (1.0055, False), (0.9945, False)])
def test_linear_check_just_inside_and_past_its_cutoff_limit(scale, passed):
    record = built_record()
    freq, gain = shifted(record, scale=scale)
    result = linear.compare_linear([1.0, 2.0, 1.0], record, freq, gain)
    assert result["f3db_error"] == pytest.approx(scale - 1, abs=4e-4)
    assert (abs(result["f3db_error"]) <= linear.LINEAR_CUTOFF) is passed


@pytest.mark.parametrize("where", ["early", "late"])
def test_linear_check_finds_the_worst_point_either_side(where):
    record = built_record()
    freq, gain = shifted(record)
    k = 10 if where == "early" else int(np.searchsorted(freq, 4.4e6))
    gain[k] += 0.2
    gain[len(gain) // 3] += 0.1
    assert linear.compare_linear([1.0, 2.0, 1.0], record, freq, gain)["worst_db"] == pytest.approx(0.2, abs=1e-6)


@pytest.mark.tool
def test_dropped_inversion_fails_the_first_check(tmp_path, say):
    record = built_record()
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "hodgmcsizer", copy / "hodgmcsizer", ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / "drop_inversion.patch"
    say(f"applying {patch.name} to a copy of the package")
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    (tmp_path / "record.json").write_text(json.dumps(record))
    script = (
        "import json, sys\n"
        "from hodgmcsizer import ladder\n"
        "from hodgmcsizer.benches import linear\n"
        f"record = json.load(open({str(tmp_path / 'record.json')!r}))\n"
        "units = ladder.mapping(record['order'])\n"
        f"result = linear.linear_check(record, [1.0, 2.0, 1.0], {str(tmp_path / 'run')!r}, units=units)\n"
        "print(linear.describe_linear(result))\n"
        "sys.exit(0 if result['passed'] else 3)\n")
    say("running the linear check in the copy")
    ran = subprocess.run([sys.executable, "-c", script], cwd=copy, capture_output=True, text=True, timeout=300)
    say(ran.stdout.strip() or ran.stderr.strip()[-300:])
    assert ran.returncode == 3, ran.stdout + ran.stderr

"""Supply gain at DC predicted from mismatch: the model, its readers and copies, and 30 samples of the psrr bench"""

import json
import math
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import pytest

from hodgmcsizer import nodes, sim
from hodgmcsizer.benches import psrr, rejection, runs, state
from hodgmcsizer.benches.rejection import Group, RejectionError

from conftest import corner_named

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "rxlpf"
SEEDS = tuple(range(1, 31))
WORKERS = 5
# The prediction must lie within this factor of the samples' rms, either way
FACTOR = 2.0
# The supply gain at the psrr bench's lowest frequency, after its last line
SUPPLY_LINES = """  let supply_hz = real(frequency[0])
  let supply_dc = supply[0]
  echo "supply_hz = $&supply_hz"
  echo "supply_dc = $&supply_dc"
"""
PFET = "sky130_fd_pr__pfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8_lvt"
FIXED = Group("xload1", "rxlpf_load1", "fixed", ("XFp0", "XFp1"), ("XFn0", "XFn1"), "vbp", PFET, "w=8.0 l=8.0 nf=1")
TAIL = Group("xin1", "rxlpf_gm", "tail", ("XT1a", "XT1b"), ("XT2a", "XT2b"), "vbn", NFET, "w=8.0 l=4.0 nf=1")
POINTS = {"xload1_fixed": {"vgs": 0.58, "vds": 0.41, "vbs": -1e-5, "gm": 4e-6},
          "xin1_tail": {"vgs": 0.53, "vds": 0.2, "vbs": 0.0, "gm": 5e-5}}


def built():
    assert (BUILT / "ladder.json").is_file(), "run 'make rxlpf' first"
    return BUILT


# The model by hand

def test_prediction_of_a_hand_case():
    # 0.2 x 1 mV and 0.1 x 1.5 mV are 2e-4 and 1.5e-4, whose root sum of squares is 2.5e-4
    rms, shares = rejection.predict({"a": (0.2, 1e-3), "b": (-0.1, 1.5e-3)})
    assert rms == pytest.approx(2.5e-4)
    assert shares == pytest.approx({"a": 0.64, "b": 0.36})


def test_difference_sigma_by_hand():
    assert rejection.difference_sigma(2e-3, 2, 2) == pytest.approx(2e-3)
    assert rejection.difference_sigma(1.2e-3, 64, 64) == pytest.approx(1.2e-3 / math.sqrt(32))
    assert rejection.difference_sigma(1e-3, 1, 3) == pytest.approx(1e-3 * math.sqrt(4 / 3))


@pytest.mark.parametrize("rows, message", [
    ({}, "no groups"),
    ({"a": (0.2,)}, "not a sensitivity and a sigma"),
    ({"a": 0.2}, "not a sensitivity and a sigma"),
    ({"a": (float("nan"), 1e-3)}, "not a number"),
    ({"a": ("0.2", 1e-3)}, "not a number"),
    ({"a": (0.2, None)}, "not a number"),
    ({"a": (0.2, True)}, "not a number"),
    ({"a": (0.2, -1e-3)}, "negative"),
    ({"a": (0.0, 1e-3), "b": (0.3, 0.0)}, "every group's share is zero"),
])
def test_predict_refuses_a_missing_or_garbled_row(rows, message):
    with pytest.raises(RejectionError, match=message):
        rejection.predict(rows)


@pytest.mark.parametrize("finger, side, other", [(0.0, 2, 2), (float("nan"), 2, 2), (1e-3, 0, 2), (1e-3, 2, 0)])
def test_difference_sigma_refuses_what_gives_none(finger, side, other):
    with pytest.raises(RejectionError, match="no sigma"):
        rejection.difference_sigma(finger, side, other)


@pytest.mark.parametrize("shares, expected", [
    ({"a": 0.7, "b": 0.3}, "a"),
    ({"b": 0.3, "a": 0.7}, "a"),
    ({"a": 0.3, "b": 0.7}, "b"),
    ({"b": 0.7, "a": 0.3}, "b"),
    ({"b": 0.5, "a": 0.5}, "b"),
])
def test_largest_share_in_either_order(shares, expected):
    assert rejection.largest(shares) == expected


def test_largest_refuses_no_shares():
    with pytest.raises(RejectionError, match="no shares"):
        rejection.largest({})


# Readers of the runs

def sensitivity_output(drop=None, replace=None, base="1.0e-13"):
    lines = [f"base = {base}"]
    for key, sensitivity in (("xload1_fixed", -0.69), ("xin1_tail", 0.198)):
        lines.append(f"s_{key} = {sensitivity}")
        lines += [f"{name}_{key} = {value}" for name, value in POINTS[key].items()]
    lines = [line for line in lines if line.split()[0] != drop]
    if replace:
        lines = [replace[1] if line.split()[0] == replace[0] else line for line in lines]
    return "\n".join(lines + [rejection.SENSITIVITY_DONE]) + "\n"


def test_read_sensitivities_takes_every_group():
    found = rejection.read_sensitivities(sensitivity_output(), [FIXED, TAIL])
    assert found["xload1_fixed"] == pytest.approx({"sensitivity": -0.69, **POINTS["xload1_fixed"]})
    assert found["xin1_tail"]["sensitivity"] == pytest.approx(0.198)


@pytest.mark.parametrize("text, message", [
    (sensitivity_output(drop="s_xin1_tail"), "missing from the output: s_xin1_tail"),
    (sensitivity_output(drop="gm_xload1_fixed"), "missing from the output: gm_xload1_fixed"),
    (sensitivity_output(replace=("s_xin1_tail", "s_xin1_tail = 0.19x")), "not a number"),
    (sensitivity_output(replace=("s_xin1_tail", "s_xin1_tail = nan")), "not finite"),
    (sensitivity_output(replace=("gm_xin1_tail", "gm_xin1_tail = 0")), "gm is 0"),
    (sensitivity_output(base="2.0e-6"), "not zero"),
    (sensitivity_output().replace(rejection.SENSITIVITY_DONE, ""), "did not reach"),
    (sensitivity_output() + "s_xin1_tail = 0.2\n", "printed twice"),
])
def test_read_sensitivities_refuses_a_missing_or_garbled_line(text, message):
    with pytest.raises(RejectionError, match=message):
        rejection.read_sensitivities(text, [FIXED, TAIL])


def spread_output(currents):
    return "\n".join(f"vd_{key}_{k}#branch = {value}" for key, values in currents.items()
                     for k, value in enumerate(values)) + "\nv(g_xin1_tail) = 0.53\n"


def test_read_spread_by_hand():
    # Currents 1, 2 and 3 uA have a sample sigma of 1 uA, which over 5e-5 S is 20 mV
    currents = {"xload1_fixed": [-1e-9, -1.002e-9, -1.004e-9], "xin1_tail": [1e-6, 2e-6, 3e-6]}
    found = rejection.read_spread(spread_output(currents), [FIXED, TAIL], POINTS, fingers=3)
    assert found["xin1_tail"] == pytest.approx(0.02)
    assert found["xload1_fixed"] == pytest.approx(2e-12 / 4e-6)


@pytest.mark.parametrize("currents, message", [
    ({"xload1_fixed": [1e-9, 2e-9], "xin1_tail": [1e-6, 2e-6, 3e-6]}, "2 currents of xload1 fixed, expected 3"),
    ({"xload1_fixed": [1e-9, 2e-9, "1e-9x"], "xin1_tail": [1e-6, 2e-6, 3e-6]}, "not a number"),
    ({"xload1_fixed": [1e-9, 2e-9, "inf"], "xin1_tail": [1e-6, 2e-6, 3e-6]}, "not one finite current"),
    ({"xload1_fixed": [1e-9, 2e-9, 3e-9], "xin1_tail": [2e-6, 2e-6, 2e-6]}, "no mismatch was drawn"),
    ({"xload1_fixed": [1e-9, 2e-9, 3e-9, 4e-9], "xin1_tail": [1e-6, 2e-6, 3e-6]}, "unknown finger"),
    ({"xload1_fixed": [1e-9, 2e-9, 3e-9], "xin1_tail": [1e-6, 2e-6, 3e-6], "xin2_tail": [1e-6]}, "unknown finger"),
])
def test_read_spread_refuses_a_missing_or_garbled_finger(currents, message):
    with pytest.raises(RejectionError, match=message):
        rejection.read_spread(spread_output(currents), [FIXED, TAIL], POINTS, fingers=3)


def test_spread_deck_turns_a_pfet_point_to_its_own_signs():
    text = rejection.spread_deck([FIXED, TAIL], POINTS, corner_named("tt"), fingers=2)
    lines = text.splitlines()
    assert "vg_xload1_fixed g_xload1_fixed 0 dc -0.58" in lines
    assert "vd_xload1_fixed_1 d_xload1_fixed_1 0 dc -0.41" in lines
    assert "vg_xin1_tail g_xin1_tail 0 dc 0.53" in lines
    assert lines.count(runs.MISMATCH_ON) == 1 and f".option seed={rejection.SPREAD_SEED}" in lines


# Groups and study copies

CELL = """* two sides of a hand-made cell
.subckt pairs outp outn vb avdd
XFp0 outp vb avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8.0 l=8.0 nf=1
XFp1 outp vb avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8.0 l=8.0 nf=1
XFn0 outn vb avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8.0 l=8.0 nf=1
XFn1 outn vb avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8.0 l=8.0 nf=1
XR1 outp outn avdd sky130_fd_pr__res_high_po_0p69 l=10
.ends
"""


def test_matched_groups_of_a_hand_made_cell():
    devices = rejection.devices(CELL, "pairs", "CELL")
    assert sorted(devices) == ["XFn0", "XFn1", "XFp0", "XFp1"]
    groups = rejection.matched("xa", "pairs", {"fixed": (r"XFp\d+", r"XFn\d+")}, devices, "CELL")
    assert groups == [Group("xa", "pairs", "fixed", ("XFp0", "XFp1"), ("XFn0", "XFn1"), "vb", PFET,
                            "w=8.0 l=8.0 nf=1")]


@pytest.mark.parametrize("text, message", [
    (CELL.replace("XFn1 outn vb avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8.0 l=8.0 nf=1\n", ""),
     "2 and 1 devices a side"),
    (CELL.replace("XFn1 outn vb avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8.0 l=8.0", "XFn1 outn vb avdd avdd "
                  "sky130_fd_pr__pfet_01v8_lvt w=8.0 l=4.0"), "XFn1 does not match XFp0"),
    (CELL.replace("XFp1 outp vb", "XFp1 outp vx"), "do not share a gate"),
])
def test_matched_refuses_sides_that_do_not_match(text, message):
    with pytest.raises(RejectionError, match=message):
        rejection.matched("xa", "pairs", {"fixed": (r"XFp\d+", r"XFn\d+")},
                          rejection.devices(text, "pairs", "CELL"), "CELL")


def test_devices_refuses_a_line_with_three_nets():
    with pytest.raises(RejectionError, match="has 3 nets, expected 4"):
        rejection.devices(CELL.replace("XFp0 outp vb avdd avdd", "XFp0 outp vb avdd"), "pairs", "CELL")


def test_study_copy_moves_only_the_p_side_gates():
    group = Group("xa", "pairs", "fixed", ("XFp0", "XFp1"), ("XFn0", "XFn1"), "vb", PFET, "w=8.0 l=8.0 nf=1")
    copy = rejection.study_cell(CELL, "pairs", [group], "CELL")
    lines = copy.splitlines()
    assert "XFp0 outp ofs_fixed avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8.0 l=8.0 nf=1" in lines
    assert "XFn0 outn vb avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8.0 l=8.0 nf=1" in lines
    assert lines.index("vofs_fixed ofs_fixed vb dc 0") == lines.index(".ends") - 1
    assert sum("ofs_fixed" in line for line in lines) == 3


def test_study_copy_refuses_a_group_that_the_cell_lacks():
    group = Group("xa", "pairs", "fixed", ("XFp0", "XFp9"), ("XFn0", "XFn1"), "vb", PFET, "w=8.0 l=8.0 nf=1")
    with pytest.raises(RejectionError, match="1 gates moved to offset sources, expected 2"):
        rejection.study_cell(CELL, "pairs", [group], "CELL")


def test_groups_of_the_built_design_follow_the_ladder_record():
    record = nodes.read(built() / "ladder.json")
    groups = rejection.design_groups(BUILT)
    units = [unit["name"] for unit in record["units"]]
    assert [g.instance for g in groups if g.kind == "tail"] == units
    for node, load in record["loads"].items():
        found = {g.kind: g for g in groups if g.instance == f"xload{node}"}
        assert len(found["fixed"].side) == len(found["fixed"].other) == load["fixed_fingers"]
        assert len(found["steered"].side) == load["steered_fingers"]
        assert len(found["sense_tail"].side) == load["sense_tail_fingers"]
    assert len(groups) == len(units) * len(rejection.UNIT_GROUPS) + len(record["loads"]) * len(rejection.LOAD_GROUPS)


def block_state():
    record = nodes.read(built() / "ladder.json")
    bias = json.loads((BUILT / "bias.json").read_text())
    return state.bench_state(record, bias["runs"]["tt"], corner_named("tt").vdd)


def test_sensitivity_deck_checks_the_state_after_every_analysis():
    bench = (ROOT / psrr.BENCH).read_text()
    text = rejection.sensitivity_deck(bench, [FIXED, TAIL], block_state())
    assert state.expected_checks(text) == state.expected_checks(bench) + 1 + 2 * 2
    # Every analysis stands twice, the second for a state that fails its first solve
    assert text.count(f"ac lin 1 {psrr.START_HZ:g} {psrr.START_HZ:g}") == 2 * (1 + 2 * 2)
    assert "alter v.xdut.xcore.xload1.vofs_fixed dc = -0.001" in text
    assert "let s_xin1_tail = ($up - real(v(outp) - v(outn))) / 0.002" in text
    assert text.index(psrr.LAST_ECHO) < text.index("let base") < text.index(rejection.SENSITIVITY_DONE)


def test_sensitivity_deck_refuses_a_bench_without_its_last_line():
    text = (ROOT / psrr.BENCH).read_text().replace(psrr.LAST_ECHO, "")
    with pytest.raises(RejectionError, match="0 times, expected once"):
        rejection.sensitivity_deck(text, [FIXED], block_state())


def test_sizing_report_holds_the_prediction_of_the_record():
    predicted = rejection.read_record(built() / rejection.RECORD)
    text = (BUILT / "sizing_report.txt").read_text()
    assert text.count(rejection.TITLE) == 1, "run the rejection stage"
    total = [line.split() for line in text.split(rejection.TITLE)[1].splitlines() if line.startswith("total ")]
    assert len(total) == 1 and float(total[0][1]) == pytest.approx(predicted, rel=1e-3)


@pytest.mark.parametrize("content, message", [(None, "no rms supply gain"), ('{"rms_gain": -1e-3}', "not a positive"),
                                              ('{"rms": 1e-3}', "no rms supply gain"), ("{", "no rms supply gain")])
def test_read_record_refuses_a_missing_or_garbled_record(tmp_path, content, message):
    path = tmp_path / rejection.RECORD
    if content is not None:
        path.write_text(content)
    with pytest.raises(RejectionError, match=message):
        rejection.read_record(path)


# The prediction against the psrr bench over mismatch

@pytest.mark.tool
def test_prediction_against_30_mismatch_samples_at_tt(tmp_path, say):
    predicted = rejection.read_record(built() / rejection.RECORD)
    order = nodes.read(BUILT / "ladder.json")["order"]
    deck = (ROOT / psrr.BENCH).read_text()
    assert deck.count(psrr.LAST_ECHO) == 1, "the bench's last echo is not where the test expects it"
    deck = deck.replace(psrr.LAST_ECHO, psrr.LAST_ECHO + SUPPLY_LINES)

    def run(seed):
        text = runs.run(deck, corner_named("tt"), BUILT, tmp_path / f"seed{seed}", "psrr", order, seed=seed)
        return sim.parse_figures(text, ("supply_hz", "supply_dc"), "supply_dc =")

    say(f"running ngspice: {psrr.BENCH} at tt on mismatch seeds {SEEDS[0]} to {SEEDS[-1]}, {WORKERS} at once")
    gains = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {pool.submit(run, seed): seed for seed in SEEDS}
        for future in as_completed(futures):
            seed, found = futures[future], future.result()
            assert found["supply_hz"] == pytest.approx(psrr.START_HZ)
            gains[seed] = found["supply_dc"]
            say(f"seed {seed}: supply gain {gains[seed]:.3e} at {found['supply_hz']:g} Hz")
    measured = math.sqrt(sum(gain ** 2 for gain in gains.values()) / len(gains))
    say(f"rms supply gain at DC over {len(gains)} samples: {measured:.3e} by the bench, {predicted:.3e} predicted "
        f"(ratio {predicted / measured:.2f})")
    assert measured / FACTOR <= predicted <= measured * FACTOR

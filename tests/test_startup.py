"""Start-up benches: the post step's end and settling figures, and the block's state at the end"""

import tomllib
from pathlib import Path

import numpy as np
import pytest

from hodgmcsizer.benches import startup, state
from hodgmcsizer.benches.startup import StartupError

from conftest import MISSING_NODESET, passing_log

ROOT = Path(__file__).resolve().parents[1]
OP = 0.1
VCM_OP = 0.787
PAIRS = 3


def wave(time, avdd, reference):
    return np.asarray(time, float), np.asarray(avdd, float), np.asarray(reference, float)


def ramp(settle_at, end=1.0, length=400e-6):
    """avdd reaches 1.14 V at 10 us; the reference rises linearly to its end value at settle_at"""
    time = np.linspace(0, length, 4001)
    avdd = np.clip(time / 10e-6 * 1.2, 0, 1.2)
    reference = OP * end * np.clip(time / settle_at, 0, 1)
    return wave(time, avdd, reference)


def test_settle_of_a_ramp_by_hand():
    # The reference enters the 2% band at 0.98 of settle_at; avdd reaches 1.14 V at 9.5 us
    end, seconds = startup.settle(*ramp(100e-6), OP)
    assert end == pytest.approx(1.0)
    assert seconds == pytest.approx(98e-6 - 9.5e-6, abs=0.2e-6)


@pytest.mark.parametrize("end", [0.949, 1.051])
def test_end_just_past_the_row_has_no_settling_time(end):
    # A reference that ends outside the 2% band has not settled, so the post step prints nothing for it
    with pytest.raises(StartupError, match="outside the 2% band"):
        startup.settle(*ramp(100e-6, end=end), OP)


@pytest.mark.parametrize("end", [0.981, 1.019])
def test_end_just_inside_the_band_settles(end):
    ratio, _ = startup.settle(*ramp(100e-6, end=end), OP)
    assert ratio == pytest.approx(end)


def test_the_last_excursion_sets_the_settling_time():
    time, avdd, reference = ramp(20e-6)
    reference = reference.copy()
    late = (time > 150e-6) & (time < 160e-6)
    reference[late] = OP * 1.03
    _, seconds = startup.settle(time, avdd, reference, OP)
    assert seconds == pytest.approx(160e-6 - 9.5e-6, abs=0.2e-6)


def test_the_last_rise_of_avdd_starts_the_clock():
    # avdd dips to 0 between 50 and 100 us and is back at 1.2 V from 110 us
    time = np.linspace(0, 400e-6, 4001)
    avdd = np.interp(time, [0, 50e-6, 51e-6, 100e-6, 110e-6, 400e-6], [1.2, 1.2, 0, 0, 1.2, 1.2])
    reference = OP * np.interp(time, [0, 50e-6, 60e-6, 105e-6, 130e-6, 400e-6], [1, 1, 0, 0, 1, 1])
    _, seconds = startup.settle(time, avdd, reference, OP)
    # avdd passes 1.14 V at 109.5 us; the reference enters the band at 129.5 us
    assert seconds == pytest.approx(20e-6, abs=0.2e-6)


def test_a_reference_settled_before_avdd_has_zero_time():
    time = np.linspace(0, 100e-6, 1001)
    avdd = np.clip(time / 50e-6 * 1.2, 0, 1.2)
    reference = OP * np.clip(time / 10e-6, 0, 1)
    assert startup.settle(time, avdd, reference, OP)[1] == 0.0


def test_avdd_that_ends_low_is_refused():
    time, avdd, reference = ramp(20e-6)
    with pytest.raises(StartupError, match="under 1.14 V"):
        startup.settle(time, avdd * 0.9, reference, OP)


@pytest.mark.parametrize("text, message", [
    ("", "shape"),
    ("1 2 3\n4 5 6\n7 8 9\n", "shape"),
    ("0 1 0 1\n1 1 2 1\n2 1 2 1\n", "times disagree"),
    ("0 1 0 1\n1 1 1 nan\n2 1 2 1\n", "not finite"),
    ("0 1 0 1\n1 one 1 1\n2 1 2 1\n", "cannot read"),
])
def test_read_case_refuses_a_spoiled_file(tmp_path, text, message):
    path = tmp_path / "startup_fast.txt"
    path.write_text(text)
    with pytest.raises(StartupError, match=message):
        startup.read_case(path)


@pytest.mark.parametrize("value, refused", [(-0.31, True), (-0.29, False), (1.51, True), (1.49, False)])
def test_read_case_refuses_a_reference_past_the_rails(tmp_path, value, refused):
    # avdd reaches 1.2 V, so the reference may lie from -0.3 to 1.5 V
    path = tmp_path / "startup_fast.txt"
    path.write_text(f"0 0 0 0\n1e-6 1.2 1e-6 {value}\n2e-6 1.2 2e-6 0.1\n")
    if refused:
        with pytest.raises(StartupError, match="supply's range"):
            startup.read_case(path)
    else:
        startup.read_case(path)


def test_read_case_refuses_a_missing_file(tmp_path):
    with pytest.raises(StartupError, match="cannot read"):
        startup.read_case(tmp_path / "startup_fast.txt")


@pytest.mark.parametrize("text, message", [
    ("reference_op 0.1 vcm_op 0.787 extra", "expected"),
    ("reference_op 0.1", "expected"),
    ("reference_op x vcm_op 0.787", "not a number"),
    ("reference_op 0.1 vcm_op x", "not a number"),
    ("reference_op -0.1 vcm_op 0.787", "not a positive drop"),
    ("reference_op 0.1 vcm_op 0", "not a positive level"),
    ("level 0.1 vcm_op 0.787", "expected"),
])
def test_read_op_refuses_a_spoiled_file(tmp_path, text, message):
    path = tmp_path / startup.OP_FILE
    path.write_text(text)
    with pytest.raises(StartupError, match=message):
        startup.read_op(path)


def test_read_op_takes_both_levels(tmp_path):
    path = tmp_path / startup.OP_FILE
    path.write_text(f"reference_op {OP} vcm_op {VCM_OP}\n")
    assert startup.read_op(path) == (OP, VCM_OP)


def nodes_table(time, vcm_end=VCM_OP, errors=(0.0, 0.0, 0.0)):
    """vcm and three node pairs as wrdata writes them, vcm ramped to its end and each pair's common mode
    its error off vcm at the end, the pair split by 0.1 V"""
    vcm = VCM_OP + (vcm_end - VCM_OP) * time / time[-1]
    columns = [time, vcm]
    for error in errors:
        common = vcm + error * time / time[-1]
        columns += [time, common + 0.05, time, common - 0.05]
    return np.column_stack(columns)


def write_run(folder, names, vcm_end=VCM_OP, errors=(0.0, 0.0, 0.0), deck=ROOT / "benches" / "startup.sp"):
    (folder / startup.OP_FILE).write_text(f"reference_op {OP} vcm_op {VCM_OP}\n")
    (folder / state.RUN_LOG).write_text(passing_log(Path(deck).read_text()))
    time, avdd, reference = ramp(100e-6)
    for name in names:
        np.savetxt(folder / f"startup_{name}.txt", np.column_stack([time, avdd, time, reference]))
        np.savetxt(folder / f"startup_{name}_nodes.txt", nodes_table(time, vcm_end, errors))


def test_post_prints_every_case(tmp_path, capsys):
    write_run(tmp_path, ["fast", "slow", "dip"], vcm_end=VCM_OP * 1.01, errors=(0.002, -0.015, 0.004))
    assert startup.post([str(ROOT / "benches" / "startup.sp"), str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for name in ("fast", "slow", "dip"):
        assert {f"{name}_end", f"{name}_settle_us", f"{name}_vcm_end", f"{name}_cm_mv"} <= set(figures)
        assert float(figures[f"{name}_vcm_end"]) == pytest.approx(1.01)
        assert float(figures[f"{name}_cm_mv"]) == pytest.approx(-15.0)


def test_post_prints_the_forced_case(tmp_path, capsys):
    write_run(tmp_path, ["forced"], deck=ROOT / "benches" / "startup_forced.sp")
    assert startup.post([str(ROOT / "benches" / "startup_forced.sp"), str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(figures) == {"forced_end", "forced_settle_us", "forced_vcm_end", "forced_cm_mv"}


def test_post_fails_with_a_case_missing(tmp_path, capsys):
    write_run(tmp_path, ["fast", "dip"])
    assert startup.post([str(ROOT / "benches" / "startup.sp"), str(tmp_path)]) == 1
    assert "startup_slow.txt" in capsys.readouterr().err


@pytest.mark.parametrize("log, message", [
    (MISSING_NODESET + f"{state.OK}\n", "a net that does not exist"),
    (f"{state.FAILED} vcm=1.3\n", "not in its normal state: vcm at 1.3"),
    ("", "the run printed 0 state lines, but its deck makes 1 checks"),
    ("state: fine\n", "garbled state line"),
], ids=["missing_node", "failed", "missing_line", "garbled_line"])
def test_post_fails_on_the_runs_output(tmp_path, capsys, log, message):
    write_run(tmp_path, ["fast", "slow", "dip"])
    (tmp_path / state.RUN_LOG).write_text(log)
    assert startup.post([str(ROOT / "benches" / "startup.sp"), str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and message in captured.err


def test_post_fails_without_the_runs_output(tmp_path, capsys):
    write_run(tmp_path, ["fast", "slow", "dip"])
    (tmp_path / state.RUN_LOG).unlink()
    assert startup.post([str(ROOT / "benches" / "startup.sp"), str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_post_fails_without_its_folder(tmp_path, capsys):
    assert startup.post([str(ROOT / "benches" / "startup.sp"), str(tmp_path / "none")]) == 1
    assert "no run folder" in capsys.readouterr().err


def test_bench_cases_refuses_a_deck_without_its_shape():
    with pytest.raises(StartupError, match="no shape line"):
        startup.bench_cases("* startup\nvdd avdd 0 1.2\n")


@pytest.mark.parametrize("bench", startup.BENCHES)
def test_committed_start_up_benches_are_current(bench):
    built = ROOT / "build" / "rxlpf" / bench.name
    assert built.is_file(), "run 'make rxlpf' first"
    assert (ROOT / bench).read_text() == built.read_text(), f"{bench} differs from the benches stage's; copy it over"


# The block's state at the end of each case

def config_rows():
    found = tomllib.loads((ROOT / "signoff" / "rxlpf.toml").read_text())["spec"]
    return {row["name"]: row for row in found}


BOUNDS = startup.limits(config_rows())
TIME = np.linspace(0, 400e-6, 401)


def end_of(tmp_path, vcm_end=VCM_OP, errors=(0.0, 0.0, 0.0)):
    path = tmp_path / "startup_fast_nodes.txt"
    np.savetxt(path, nodes_table(TIME, vcm_end, errors))
    vcm_ratio, cm = startup.end_state(*startup.read_nodes(path, PAIRS, TIME), VCM_OP)
    return {"end": 1.0, "settle": 0.0, "vcm_end": vcm_ratio, "cm": cm}


@pytest.mark.parametrize("error_mv, past", [(21, True), (19, False), (-21, True), (-19, False)])
def test_common_mode_at_the_end_just_past_the_row(tmp_path, error_mv, past):
    case = end_of(tmp_path, errors=(0.0, error_mv * 1e-3, 0.0))
    assert case["cm"] * 1e3 == pytest.approx(error_mv)
    assert ("cm_mv" in startup.past_rows(case, BOUNDS)) == past


@pytest.mark.parametrize("ratio, past", [(1.021, True), (1.019, False), (0.979, True), (0.981, False)])
def test_vcm_at_the_end_just_past_the_row(tmp_path, ratio, past):
    case = end_of(tmp_path, vcm_end=VCM_OP * ratio)
    assert case["vcm_end"] == pytest.approx(ratio)
    assert ("vcm_end" in startup.past_rows(case, BOUNDS)) == past


@pytest.mark.parametrize("errors, worst", [
    ((0.003, -0.012, 0.008), -0.012),
    ((0.008, -0.012, 0.003), -0.012),
    ((-0.003, 0.012, -0.008), 0.012),
    ((-0.008, 0.012, -0.003), 0.012),
    ((0.012, 0.0, -0.005), 0.012),
    ((-0.005, 0.0, 0.012), 0.012),
])
def test_the_largest_common_mode_error_keeps_its_sign(tmp_path, errors, worst):
    assert end_of(tmp_path, errors=errors)["cm"] == pytest.approx(worst)


@pytest.mark.parametrize("spoil, message", [
    (lambda table: "", "expected 401 rows"),
    (lambda table: table[:-1], "expected 401 rows"),
    (lambda table: table[:, :-2], "expected 401 rows of 14 columns"),
    (lambda table: np.where(np.arange(table.shape[1]) == 3, np.nan, table), "not finite"),
    (lambda table: np.column_stack([table[:, :2], table[:, 2:3] * 1.01, table[:, 3:]]), "times disagree"),
    (lambda table: "0 x\n", "cannot read"),
], ids=["empty", "short", "columns", "nan", "times", "garbled"])
def test_read_nodes_refuses_a_spoiled_file(tmp_path, spoil, message):
    path = tmp_path / "startup_fast_nodes.txt"
    spoiled = spoil(nodes_table(TIME))
    if isinstance(spoiled, str):
        path.write_text(spoiled)
    else:
        np.savetxt(path, spoiled)
    with pytest.raises(StartupError, match=message):
        startup.read_nodes(path, PAIRS, TIME)


def test_read_nodes_refuses_a_missing_file(tmp_path):
    with pytest.raises(StartupError, match="cannot read"):
        startup.read_nodes(tmp_path / "startup_fast_nodes.txt", PAIRS, TIME)


def test_post_fails_without_a_cases_nodes(tmp_path, capsys):
    write_run(tmp_path, ["fast", "slow", "dip"])
    (tmp_path / "startup_dip_nodes.txt").unlink()
    assert startup.post([str(ROOT / "benches" / "startup.sp"), str(tmp_path)]) == 1
    assert "startup_dip_nodes.txt" in capsys.readouterr().err


@pytest.mark.parametrize("bench, names", [(startup.BENCHES[0], ["fast", "slow", "dip"]),
                                          (startup.BENCHES[1], ["forced"])])
def test_every_case_has_its_end_state_rows(bench, names):
    rows = config_rows()
    assert startup.bench_cases((ROOT / bench).read_text()) == names
    assert startup.bench_pairs((ROOT / bench).read_text()) == PAIRS
    for name in names:
        vcm, cm = rows[f"start_{name}_vcm"], rows[f"start_{name}_cm"]
        assert vcm["figure"] == f"{bench.stem}.{name}_vcm_end" and cm["figure"] == f"{bench.stem}.{name}_cm_mv"
        assert (vcm["min"], vcm["max"]) == BOUNDS["vcm_end"] and (cm["min"], cm["max"]) == BOUNDS["cm_mv"]


def test_every_end_state_row_is_pending_on_the_layout():
    pending = (ROOT / "signoff" / "pending").read_text().split()
    for name in ("fast", "slow", "dip", "forced"):
        for row in (f"start_{name}_vcm", f"start_{name}_cm"):
            assert f"rxlpf:spec:{row}" in pending


def test_crossing_report_names_a_case_past_a_row():
    good = {"end": 1.0, "settle": 1e-6, "vcm_end": 1.0, "cm": 0.002}
    found = {"tt": {"fast": good, "dip": {**good, "cm": -0.021}},
             "ss": {"fast": {**good, "vcm_end": 1.021}, "dip": good}}
    text, past = startup.describe(found, BOUNDS, "test")
    assert past == ["dip cm_mv at tt", "fast vcm_end at ss"]
    assert "Past a row: dip cm_mv at tt, fast vcm_end at ss." in text
    row = next(line for line in text.splitlines() if line.startswith("tt") and " dip " in line)
    assert row.split()[-2:] == ["1.0000", "-21.00"]

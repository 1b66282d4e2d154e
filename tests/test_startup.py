"""Start-up benches: the post step's end and settling figures"""

from pathlib import Path

import numpy as np
import pytest

from hodgmcsizer.benches import startup, state
from hodgmcsizer.benches.startup import StartupError

from conftest import MISSING_NODESET, passing_log

ROOT = Path(__file__).resolve().parents[1]
OP = 0.1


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
    ("reference_op 0.1 extra", "expected"),
    ("reference_op x", "not a number"),
    ("reference_op -0.1", "not a positive drop"),
    ("level 0.1", "expected"),
])
def test_read_reference_refuses_a_spoiled_file(tmp_path, text, message):
    path = tmp_path / startup.OP_FILE
    path.write_text(text)
    with pytest.raises(StartupError, match=message):
        startup.read_reference(path)


def write_run(folder, names):
    (folder / startup.OP_FILE).write_text(f"reference_op {OP}\n")
    (folder / state.RUN_LOG).write_text(passing_log((ROOT / "benches" / "startup.sp").read_text()))
    time, avdd, reference = ramp(100e-6)
    for name in names:
        np.savetxt(folder / f"startup_{name}.txt", np.column_stack([time, avdd, time, reference]))


def test_post_prints_every_case(tmp_path, capsys):
    write_run(tmp_path, ["fast", "slow", "dip"])
    assert startup.post([str(ROOT / "benches" / "startup.sp"), str(tmp_path)]) == 0
    printed = capsys.readouterr().out.split()
    for name in ("fast", "slow", "dip"):
        assert f"{name}_end" in printed and f"{name}_settle_us" in printed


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

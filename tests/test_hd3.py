"""hd3 bench: the post step's reader, FFT and settledness check, and the committed deck on a stand-in"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hodgmcsizer import sim
from hodgmcsizer.benches import ac, hd3, state
from hodgmcsizer.benches.hd3 import HarmonicError

from conftest import MISSING_NODESET, fourier_dbc, passing_log

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "rxlpf"
BENCH = ROOT / "benches" / "hd3.sp"
STANDIN = ROOT / "tests" / "cases" / "hd3_standin.spice"
SHAPE_LINE = next(line for line in BENCH.read_text().splitlines() if line.startswith("* shape:"))
# Stand-in: a cubic of -2 V^-2 gives -45.9 dBc at node 1 for 0.1 V, and the RC's cutoff lies near 1.5 MHz
STANDIN_VALUES = {"a1": 1.0, "a3": -2.0, "rs": 20e3, "cfix": 3.0e-12, "cstep": 0.45e-12, "tslow": 20e-6}
# The slow stand-in's gain still rises by about 0.9% between the last two windows
SLOW = 0.2


@pytest.fixture(scope="module")
def shape():
    return hd3.bench_shape(BENCH.read_text())


def shape_with(word, value):
    """The committed shape line with one word set to a value, or dropped for None"""
    line = re.sub(rf" {word}=\S*", "" if value is None else f" {word}={value}", SHAPE_LINE)
    assert line != SHAPE_LINE or value is not None
    return "* hd3: trim search and third harmonic of rxlpf\n" + line + "\nvdd avdd 0 {vdd}\n"


def rows(shape, periods):
    return periods * shape.points + 1


# Synthetic runs on the shape's grid

def tone(shape, first=None, third=None, late_first=None, late_third=None, length=None):
    """Time and a sine with its third harmonic, -40 dBc at the input's level unless given

    The last window of WINDOW_PERIODS periods may have amplitudes of its own.
    """
    first = shape.amplitude_v if first is None else first
    third = first / 100 if third is None else third
    periods = shape.periods if length is None else length
    index = np.arange(rows(shape, periods))
    time = index / shape.points / shape.tone_hz
    phase = 2 * np.pi * index / shape.points
    late = index >= (periods - hd3.WINDOW_PERIODS) * shape.points
    a1 = np.where(late, first if late_first is None else late_first, first)
    a3 = np.where(late, third if late_third is None else late_third, third)
    return time, a1 * np.sin(phase) + a3 * np.sin(3 * phase + 0.3)


def wave_text(time, vout, vnode1):
    """The rows as wrdata writes them"""
    return "".join(f" {t:.10e}  {a:.10e}  {t:.10e}  {b:.10e} \n" for t, a, b in zip(time, vout, vnode1))


# Node 1 of a synthetic run carries -50 dBc
NODE1_DBC = -50.0


def write_run(folder, shape, out=None):
    """A run folder: the committed deck and a wave file of the output at -40 dBc and node 1 at -50 dBc"""
    folder.mkdir(parents=True, exist_ok=True)
    time, vout = tone(shape, **(out or {}))
    _, vnode1 = tone(shape, third=shape.amplitude_v * by_db(NODE1_DBC))
    (folder / hd3.WAVE_FILE).write_text(wave_text(time, vout, vnode1))
    (folder / state.RUN_LOG).write_text(passing_log(BENCH.read_text()))
    deck = folder / "hd3.sp"
    deck.write_text(BENCH.read_text())
    return deck


def by_db(value_db):
    return 10 ** (value_db / 20)


# Shape line

def test_shape_of_the_committed_deck(shape):
    assert (shape.tone_hz, shape.amplitude_v) == (hd3.TONE_HZ, hd3.AMPLITUDE_V)
    assert (shape.periods, shape.settle, shape.points) == (hd3.PERIODS, hd3.SETTLE, hd3.POINTS)


@pytest.mark.parametrize("text, message", [
    ("* hd3\nvdd avdd 0 {vdd}\n", "no shape line"),
    (shape_with("tone_hz", "300k"), "unread"),
    (shape_with("points", None), "unread"),
    (shape_with("periods", ""), "unread"),
    (shape_with("settle", "ten"), "unread"),
    (shape_with("amplitude_v", "0"), "needs a positive tone"),
    (shape_with("tone_hz", "nan"), "needs a positive tone"),
])
def test_shape_refuses_a_missing_or_garbled_line(text, message):
    with pytest.raises(HarmonicError, match=message):
        hd3.bench_shape(text)


@pytest.mark.parametrize("points, refused", [(6, True), (7, False)])
def test_shape_needs_the_third_harmonic_under_nyquist(points, refused):
    text = shape_with("points", points)
    if refused:
        with pytest.raises(HarmonicError, match="Nyquist"):
            hd3.bench_shape(text)
    else:
        assert hd3.bench_shape(text).points == points


@pytest.mark.parametrize("after, refused", [(3, True), (4, False)])
def test_shape_needs_two_windows_after_the_settling(shape, after, refused):
    text = shape_with("periods", shape.settle + after)
    if refused:
        with pytest.raises(HarmonicError, match="fewer than the 4 that the FFT needs"):
            hd3.bench_shape(text)
    else:
        assert hd3.bench_shape(text).periods == shape.settle + after


# Wave file

def test_read_wave_takes_every_row(tmp_path, shape):
    write_run(tmp_path, shape)
    time, vout, vnode1 = hd3.read_wave(tmp_path / hd3.WAVE_FILE, shape)
    assert len(time) == len(vout) == len(vnode1) == rows(shape, shape.periods)
    assert time[-1] == pytest.approx(shape.periods / shape.tone_hz, rel=1e-9)


def spoil(text, how):
    lines = text.splitlines(keepends=True)
    if how == "empty":
        return ""
    if how == "garbled":
        lines[4] = lines[4].replace("e-", "x-", 1)
        return "".join(lines)
    if how == "three columns":
        lines[4] = " ".join(lines[4].split()[:3]) + "\n"
        return "".join(lines)
    if how == "truncated":
        return text[:len(text) // 2]
    if how == "not finite":
        words = lines[7].split()
        words[1] = "nan"
        lines[7] = " ".join(words) + "\n"
        return "".join(lines)
    if how == "times disagree":
        words = lines[9].split()
        words[2] = f"{float(words[2]) * 1.001:.10e}"
        lines[9] = " ".join(words) + "\n"
        return "".join(lines)
    raise ValueError(how)


@pytest.mark.parametrize("how, message", [
    ("empty", "is empty"),
    ("garbled", "line 5 is garbled"),
    ("three columns", "line 5 is garbled"),
    ("truncated", "is truncated"),
    ("not finite", "line 8: a value is not finite"),
    ("times disagree", "line 10: the time columns disagree"),
])
def test_read_wave_refuses_a_spoiled_file(tmp_path, shape, how, message):
    write_run(tmp_path, shape)
    path = tmp_path / hd3.WAVE_FILE
    path.write_text(spoil(path.read_text(), how))
    with pytest.raises(HarmonicError, match=message):
        hd3.read_wave(path, shape)


def test_read_wave_refuses_a_missing_file(tmp_path, shape):
    with pytest.raises(HarmonicError, match="cannot read"):
        hd3.read_wave(tmp_path / hd3.WAVE_FILE, shape)


def test_read_wave_refuses_a_record_short_of_the_settling_and_the_fft(tmp_path, shape):
    periods = shape.settle + 2 * hd3.WINDOW_PERIODS - 1
    time, vout = tone(shape, length=periods)
    path = tmp_path / hd3.WAVE_FILE
    path.write_text(wave_text(time, vout, vout))
    needed = rows(shape, shape.settle + 2 * hd3.WINDOW_PERIODS)
    with pytest.raises(HarmonicError, match=f"holds {rows(shape, periods)} rows, fewer than the {needed}"):
        hd3.read_wave(path, shape)


def test_read_wave_refuses_a_record_longer_than_its_shape(tmp_path, shape):
    time, vout = tone(shape, length=shape.periods + 1)
    path = tmp_path / hd3.WAVE_FILE
    path.write_text(wave_text(time, vout, vout))
    with pytest.raises(HarmonicError, match=f"not the {rows(shape, shape.periods)} of the shape's "
                                            f"{shape.periods} periods"):
        hd3.read_wave(path, shape)


def grid_run(tmp_path, shape, time):
    _, vout = tone(shape)
    path = tmp_path / hd3.WAVE_FILE
    path.write_text(wave_text(time, vout, vout))
    return path


# Shares of the limit, just past it and just inside it on both sides
PAST = [(1.1, True), (-1.1, True), (0.9, False), (-0.9, False)]


@pytest.mark.parametrize("share, refused", PAST)
def test_read_wave_just_past_a_uniform_step(tmp_path, shape, share, refused):
    # One sample off the grid by a share of the step moves both of its steps by that share
    time, _ = tone(shape)
    time[len(time) // 2] += share * hd3.STEP_SHARE * time[1]
    path = grid_run(tmp_path, shape, time)
    if refused:
        with pytest.raises(HarmonicError, match="not uniform"):
            hd3.read_wave(path, shape)
    else:
        hd3.read_wave(path, shape)


@pytest.mark.parametrize("share, refused", PAST)
def test_read_wave_just_past_a_step_of_the_period(tmp_path, shape, share, refused):
    time, _ = tone(shape)
    path = grid_run(tmp_path, shape, time * (1 + share * hd3.STEP_SHARE))
    if refused:
        with pytest.raises(HarmonicError, match=f"not 1/{shape.points} of a period"):
            hd3.read_wave(path, shape)
    else:
        hd3.read_wave(path, shape)


def test_read_wave_refuses_a_record_that_starts_late(tmp_path, shape):
    time, _ = tone(shape)
    path = grid_run(tmp_path, shape, time + time[1] / 2)
    with pytest.raises(HarmonicError, match="not at 0"):
        hd3.read_wave(path, shape)


# FFT of the settled periods

@pytest.mark.parametrize("ratio", [1e-2, 3e-4])
def test_hd3_of_known_harmonics(shape, ratio):
    _, wave = tone(shape, third=shape.amplitude_v * ratio)
    assert hd3.hd3(wave, shape, "the output") == pytest.approx(20 * math.log10(ratio), abs=1e-6)


def test_hd3_takes_only_the_periods_after_the_settling(shape):
    # A large third harmonic in the first settle periods leaves the figure alone
    _, wave = tone(shape)
    early = shape.settle * shape.points
    wave[:early] += 0.2 * shape.amplitude_v * np.sin(6 * np.pi * np.arange(early) / shape.points)
    assert hd3.hd3(wave, shape, "the output") == pytest.approx(-40.0, abs=1e-6)


@pytest.mark.parametrize("share, refused", PAST)
@pytest.mark.parametrize("name", ["the output", "node 1"])
def test_hd3_just_past_the_level_of_the_tone(shape, share, refused, name):
    level_db = share * hd3.LEVEL_DB
    _, wave = tone(shape, first=shape.amplitude_v * by_db(level_db), third=shape.amplitude_v * 1e-3)
    if refused:
        with pytest.raises(HarmonicError, match=f"{name}: the fundamental lies .* tone is missing or wrong"):
            hd3.hd3(wave, shape, name)
    else:
        assert hd3.hd3(wave, shape, name) == pytest.approx(-60.0 - level_db, abs=1e-6)


def test_hd3_refuses_a_run_without_signal(shape):
    with pytest.raises(HarmonicError, match="tone is missing or wrong"):
        hd3.hd3(np.zeros(rows(shape, shape.periods)), shape, "the output")


def test_dbc_of_no_third_harmonic_fails():
    with pytest.raises(HarmonicError, match="exactly zero"):
        hd3.dbc(0.1, 0.0)


# Settledness, just past each limit in both directions

@pytest.mark.parametrize("share, refused", PAST)
@pytest.mark.parametrize("name", ["the output", "node 1"])
def test_settledness_just_past_the_fundamental_share(shape, share, refused, name):
    drift = share * hd3.FUNDAMENTAL_SHARE
    # The harmonic follows the fundamental, so HD3 stays put
    a = shape.amplitude_v
    _, wave = tone(shape, first=a, third=a / 100, late_first=a * (1 + drift), late_third=a / 100 * (1 + drift))
    if refused:
        with pytest.raises(HarmonicError, match=f"{name}: the fundamental moves by .* not settled"):
            hd3.hd3(wave, shape, name)
    else:
        hd3.hd3(wave, shape, name)


@pytest.mark.parametrize("share, refused", PAST)
@pytest.mark.parametrize("name", ["the output", "node 1"])
def test_settledness_just_past_the_hd3_change(shape, share, refused, name):
    change_db = share * hd3.HD3_DB
    a = shape.amplitude_v
    _, wave = tone(shape, first=a, third=a / 100, late_third=a / 100 * by_db(change_db))
    if refused:
        with pytest.raises(HarmonicError, match=f"{name}: HD3 moves by .* not settled"):
            hd3.hd3(wave, shape, name)
    else:
        hd3.hd3(wave, shape, name)


def test_settledness_ignores_changes_under_the_floor(shape):
    # Both windows compare at the floor
    a = shape.amplitude_v
    _, wave = tone(shape, first=a, third=a * by_db(hd3.FLOOR_DBC - 10), late_third=a * by_db(hd3.FLOOR_DBC - 20))
    assert hd3.hd3(wave, shape, "the output") < hd3.FLOOR_DBC


@pytest.mark.parametrize("share, refused", [(1.1, True), (0.9, False)])
def test_settledness_just_past_the_floor(shape, share, refused):
    # The early window 5 dB under the floor compares at the floor
    a = shape.amplitude_v
    late_db = hd3.FLOOR_DBC + share * hd3.HD3_DB
    _, wave = tone(shape, first=a, third=a * by_db(hd3.FLOOR_DBC - 5), late_third=a * by_db(late_db))
    if refused:
        with pytest.raises(HarmonicError, match="HD3 moves by"):
            hd3.hd3(wave, shape, "the output")
    else:
        hd3.hd3(wave, shape, "the output")


def test_a_tone_that_still_grows_is_not_settled(tmp_path, shape, capsys):
    # The envelope rises by 1% a period to the end of the record
    time, vout = tone(shape)
    vout = vout * (1 + 0.01 * time * shape.tone_hz)
    (tmp_path / hd3.WAVE_FILE).write_text(wave_text(time, vout, tone(shape)[1]))
    (tmp_path / state.RUN_LOG).write_text(passing_log(BENCH.read_text()))
    assert hd3.post([str(BENCH), str(tmp_path)]) == 1
    assert "the output: the fundamental moves by" in capsys.readouterr().err


# Post step

def test_post_prints_both_figures_once(tmp_path, shape, capsys):
    write_run(tmp_path / "run", shape)
    assert hd3.post([str(BENCH), str(tmp_path / "run")]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines)
    assert len(lines) == 2 and set(figures) == {"hd3_dbc", "node1_hd3_dbc"}
    assert float(figures["hd3_dbc"]) == pytest.approx(-40.0, abs=1e-3)
    assert float(figures["node1_hd3_dbc"]) == pytest.approx(NODE1_DBC, abs=1e-3)


def test_post_as_signoff_runs_it(tmp_path, shape):
    write_run(tmp_path / "run", shape)
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path / "run")}
    result = subprocess.run([sys.executable, "-m", "hodgmcsizer.benches.hd3", "benches/hd3.sp"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert sorted(line.split(" = ")[0] for line in result.stdout.splitlines()) == ["hd3_dbc", "node1_hd3_dbc"]
    (tmp_path / "run" / hd3.WAVE_FILE).unlink()
    result = subprocess.run([sys.executable, "-m", "hodgmcsizer.benches.hd3", "benches/hd3.sp"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1 and "cannot read" in result.stderr


def spoil_run(folder, shape, how):
    """A run folder spoiled one way, and the deck to name"""
    # The last window's tone is 2% larger, its harmonic with it
    a = shape.amplitude_v
    out = {"late_first": a * 1.02, "late_third": a / 100 * 1.02} if how == "not settled" else None
    deck = write_run(folder, shape, out=out)
    wave = folder / hd3.WAVE_FILE
    if how == "short record":
        time, vout = tone(shape, length=shape.periods - 1)
        wave.write_text(wave_text(time, vout, vout))
    elif how == "garbled line":
        wave.write_text(spoil(wave.read_text(), "garbled"))
    elif how == "truncated file":
        wave.write_text(spoil(wave.read_text(), "truncated"))
    elif how == "missing file":
        wave.unlink()
    elif how == "missing shape":
        deck.write_text(BENCH.read_text().replace(SHAPE_LINE + "\n", ""))
    elif how == "garbled shape":
        deck.write_text(BENCH.read_text().replace(SHAPE_LINE, shape_with("settle", "ten").splitlines()[1]))
    elif how == "missing node":
        log = folder / state.RUN_LOG
        log.write_text(MISSING_NODESET + log.read_text())
    elif how == "failed state":
        (folder / state.RUN_LOG).write_text(f"{state.OK}\n{state.FAILED} xdut.n2n=-0.562266\n")
    elif how == "missing state line":
        log = folder / state.RUN_LOG
        log.write_text(log.read_text().replace(f"{state.OK}\n", "", 1))
    elif how == "garbled state line":
        log = folder / state.RUN_LOG
        log.write_text(log.read_text().replace(f"{state.OK}\n", "state: o\n", 1))
    elif how == "missing output":
        (folder / state.RUN_LOG).unlink()
    return deck


POST_FAILURES = [
    ("not settled", "the output: the fundamental moves by +2.000%"),
    ("short record", "rows, fewer than the"),
    ("garbled line", "line 5 is garbled"),
    ("truncated file", "is truncated"),
    ("missing file", "cannot read"),
    ("missing shape", "the bench has no shape line"),
    ("garbled shape", "the bench's shape line is unread"),
    ("missing node", "a net that does not exist"),
    ("failed state", "not in its normal state: xdut.n2n at -0.562266"),
    ("missing state line", "the run printed 8 state lines, but its deck makes 9 checks"),
    ("garbled state line", "garbled state line 'state: o'"),
    ("missing output", "run.log"),
]
NO_FOLDER = "no run folder '' (SIGNOFF_DIR)"


@pytest.mark.parametrize("how, message", POST_FAILURES)
def test_post_fails_with_its_own_reason(tmp_path, shape, capsys, how, message):
    deck = spoil_run(tmp_path / "run", shape, how)
    assert hd3.post([str(deck), str(tmp_path / "run")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("hd3: ") and len(captured.err.strip().splitlines()) == 1
    assert message in captured.err


def test_post_failures_have_distinct_reasons():
    reasons = {message for _, message in POST_FAILURES} | {NO_FOLDER}
    assert len(reasons) == len(POST_FAILURES) + 1


def test_post_fails_without_signoff_dir(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.chdir(tmp_path)
    assert hd3.post([str(BENCH)]) == 1
    assert NO_FOLDER in capsys.readouterr().err


def test_post_fails_without_a_deck(capsys):
    assert hd3.post([]) == 1
    assert "name the deck" in capsys.readouterr().err


def test_committed_bench_is_current():
    built = BUILT / BENCH.name
    assert built.is_file(), "run 'make rxlpf' first"
    assert BENCH.read_text() == built.read_text(), f"{BENCH.name} differs from the benches stage's; copy it over"


# The committed deck on a stand-in of a known cubic

def load_f():
    match = re.search(r"^clp outp avss (\S+)$", BENCH.read_text(), re.M)
    assert match, "the bench has no load on outp"
    return float(match.group(1))


def standin_run(folder, shape, slow=0.0):
    """One run of the committed deck on the stand-in, with ngspice's fourier of both vectors at the end"""
    folder.mkdir(parents=True, exist_ok=True)
    title, _, body = BENCH.read_text().partition("\n")
    values = {**STANDIN_VALUES, "slow": slow}
    header = [f".include {STANDIN}", ".param vdd=1.2 " + " ".join(f"{k}={v:g}" for k, v in values.items()),
              ".temp 27"]
    assert body.count("\n.endc\n") == 1
    body = body.replace("\n.endc\n", f"\nfourier {shape.tone_hz:g} vout vnode1\n.endc\n")
    deck = folder / "run.sp"
    deck.write_text(title + "\n" + "\n".join(header) + "\n" + body)
    return deck, sim.run_deck(deck, folder)


def cubic_harmonics(amplitude):
    """H1 and H3 of y = a1 v + a3 v^3 for v = A cos wt"""
    a1, a3 = STANDIN_VALUES["a1"], STANDIN_VALUES["a3"]
    return a1 * amplitude + 3 * a3 * amplitude ** 3 / 4, a3 * amplitude ** 3 / 4


def rc_gain(code, frequency):
    capacitance = STANDIN_VALUES["cfix"] + code * STANDIN_VALUES["cstep"] + load_f()
    return 1 / abs(1 + 2j * math.pi * frequency * STANDIN_VALUES["rs"] * capacitance)


@pytest.fixture(scope="module")
def settled_run(tmp_path_factory, shape):
    folder = tmp_path_factory.mktemp("hd3_standin")
    deck, text = standin_run(folder, shape)
    match = re.search(r"^code = (\d+)$", text, re.M)
    assert match and hd3.DONE in text, "the stand-in's run chose no code"
    return folder, deck, text, int(match.group(1))


def post_figures(deck, folder, capsys):
    assert hd3.post([str(deck), str(folder)]) == 0, capsys.readouterr().err
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


@pytest.mark.tool
def test_stand_in_chooses_the_code_of_its_hand_cutoffs(settled_run, say):
    _, _, _, code = settled_run
    cutoffs = {c: 1 / (2 * math.pi * STANDIN_VALUES["rs"] * (STANDIN_VALUES["cfix"] + c * STANDIN_VALUES["cstep"]
                                                              + load_f())) for c in range(8)}
    say(f"the deck chose code {code}, {cutoffs[code] / 1e6:.4f} MHz by hand")
    assert code == ac.closest(cutoffs, 1.5e6)


@pytest.mark.tool
def test_output_hd3_against_the_hand_figure_and_fourier(settled_run, shape, capsys, say):
    folder, deck, text, code = settled_run
    figures = post_figures(deck, folder, capsys)
    first, third = cubic_harmonics(shape.amplitude_v)
    hand = 20 * math.log10(abs(third) * rc_gain(code, 3 * shape.tone_hz) / (first * rc_gain(code, shape.tone_hz)))
    fourier = fourier_dbc(text, "vout")
    say(f"output at code {code}: {figures['hd3_dbc']:.3f} dBc from the post step, {hand:.3f} dBc by hand, "
        f"{fourier:.3f} dBc from fourier")
    assert figures["hd3_dbc"] == pytest.approx(hand, abs=0.5)
    assert figures["hd3_dbc"] == pytest.approx(fourier, abs=1.0)


@pytest.mark.tool
def test_node1_hd3_against_the_cubic_alone(settled_run, shape, capsys, say):
    folder, deck, text, _ = settled_run
    figures = post_figures(deck, folder, capsys)
    first, third = cubic_harmonics(shape.amplitude_v)
    hand = 20 * math.log10(abs(third) / first)
    fourier = fourier_dbc(text, "vnode1")
    say(f"node 1: {figures['node1_hd3_dbc']:.3f} dBc from the post step, {hand:.3f} dBc by hand, "
        f"{fourier:.3f} dBc from fourier")
    assert figures["node1_hd3_dbc"] == pytest.approx(hand, abs=0.5)
    assert figures["node1_hd3_dbc"] == pytest.approx(fourier, abs=1.0)


@pytest.mark.tool
def test_stand_in_with_a_slow_pole_is_not_settled(tmp_path, shape, capsys, say):
    deck, text = standin_run(tmp_path, shape, slow=SLOW)
    assert hd3.DONE in text
    assert hd3.post([str(deck), str(tmp_path)]) == 1
    error = capsys.readouterr().err
    say(error.strip())
    assert "the fundamental moves by" in error and "not settled" in error

"""Common-mode loops: the loop gain, its margins and the files of the loop-break bench"""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from hodgmcsizer import sim
from hodgmcsizer.benches import cmloop, rejection, runs, state
from hodgmcsizer.benches.cmloop import LoopError

from conftest import MISSING_NODESET, corner_named

LINEAR_DECK = Path(__file__).parent / "cases" / "linear_loop.sp"
LINEAR_DONE = "LINEAR LOOP DONE"

# Element values of tests/cases/linear_loop.sp
G1, RX, CX = 100e-6, 10e3, 1e-12
G2, RA, CA = 150e-6, 1e6, 2e-12
RB, CB = 2e6, 1e-12

FREQ = np.logspace(math.log10(cmloop.START_HZ), math.log10(cmloop.STOP_HZ), cmloop.ROWS)


def linear_gain(freq):
    s = 2j * np.pi * np.asarray(freq)
    return G1 * G2 / ((1 / RX + s * CX) * (1 / RA + 1 / RB + s * (CA + CB)))


def one_pole(dc, pole_hz=1e5):
    return dc / (1 + 1j * FREQ / pole_hz)


# Linear loop in ngspice

@pytest.fixture(scope="module")
def linear_run(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    work = tmp_path_factory.mktemp("linear_loop")
    shutil.copy(LINEAR_DECK, work / LINEAR_DECK.name)
    print("\n  running ngspice: both runs of the linear loop", end="", flush=True)
    text = sim.run_deck(work / LINEAR_DECK.name, work)
    assert LINEAR_DONE in text, f"ngspice did not reach '{LINEAR_DONE}'"
    freq_v, (v_a, v_b) = cmloop.read_run(work / "linear_loop_v.txt", 2)
    freq_i, (i_vz,) = cmloop.read_run(work / "linear_loop_i.txt", 1)
    assert np.array_equal(freq_v, freq_i)
    return freq_v, cmloop.loop_gain(v_a, v_b, i_vz)


@pytest.mark.tool
def test_loop_gain_of_a_linear_loop(linear_run, say):
    freq, gain = linear_run
    error = np.abs(gain / linear_gain(freq) - 1)
    say(f"worst error {error.max():.2e} of the analytic T at {freq[error.argmax()] / 1e6:.4g} MHz")
    assert error.max() <= 1e-6


@pytest.mark.tool
def test_margins_of_a_linear_loop(linear_run, say):
    freq, gain = linear_run
    ugf = brentq(lambda f: abs(linear_gain(f)) - 1, cmloop.START_HZ, cmloop.STOP_HZ, rtol=1e-12)
    pm = 180 + math.degrees(np.angle(linear_gain(ugf)))
    found = cmloop.margins(freq, gain)
    say(f"ugf {found['ugf_hz'] / 1e6:.4f} MHz, pm {found['pm_deg']:.3f} deg; "
        f"analytic {ugf / 1e6:.4f} MHz, {pm:.3f} deg")
    assert found["falls"] == 1
    assert found["ugf_hz"] == pytest.approx(ugf, rel=0.005)
    assert found["pm_deg"] == pytest.approx(pm, abs=0.3)


# Margins of synthetic loops

def test_margins_of_one_pole():
    found = cmloop.margins(FREQ, one_pole(100.0))
    ugf = 1e5 * math.sqrt(100.0 ** 2 - 1)
    assert found["falls"] == 1
    assert found["ugf_hz"] == pytest.approx(ugf, rel=1e-3)
    assert found["pm_deg"] == pytest.approx(180 - math.degrees(math.atan(ugf / 1e5)), abs=0.05)
    assert 89 < found["pm_deg"] < 91


@pytest.mark.parametrize("gain, message", [
    (np.ones(cmloop.ROWS, dtype=complex), "never above unity"),
    (one_pole(0.5), "never above unity"),
    (one_pole(1e9, pole_hz=1e3), "never falls through unity"),
], ids=["starts_at_unity", "starts_below_unity", "stays_above_unity"])
def test_margins_refuse_a_loop_without_a_margin(gain, message):
    with pytest.raises(LoopError, match=message):
        cmloop.margins(FREQ, gain)


@pytest.mark.parametrize("sign, inverted", [(1.0, False), (-1.0, True)], ids=["negative", "positive"])
def test_margins_give_a_positive_feedback_loop_no_margin(sign, inverted):
    # A loop inverted where it starts crosses unity as the other does, but has a margin of -180 deg
    found = cmloop.margins(FREQ, one_pole(100.0 * sign))
    print(f"sign {sign:+g}: UGF {found['ugf_hz'] / 1e3:.2f} kHz, margin {found['pm_deg']:.1f} deg")
    assert found["inverted"] is inverted
    assert (found["pm_deg"] == cmloop.INVERTED_PM_DEG) == inverted
    assert found["ugf_hz"] == pytest.approx(cmloop.margins(FREQ, one_pole(100.0))["ugf_hz"], rel=1e-9)


def test_margins_treat_a_start_just_past_ninety_degrees_as_positive_feedback():
    turned = one_pole(100.0)
    assert not cmloop.margins(FREQ, turned * np.exp(-1j * np.radians(89.9 - np.degrees(np.angle(turned[0])))))["inverted"]
    assert cmloop.margins(FREQ, turned * np.exp(-1j * np.radians(90.1 - np.degrees(np.angle(turned[0])))))["inverted"]


@pytest.mark.parametrize("phase_deg, least_pm", [([-5, -106, -124, -170], 56.0), ([-5, -134, -116, -170], 46.0)],
                         ids=["second_fall_worse", "first_fall_worse"])
def test_two_falls_give_the_least_margin_and_the_first_frequency(phase_deg, least_pm):
    # |T| falls through unity at 10^4.6 Hz, rises at 10^5.5 Hz and falls again at 10^6.4 Hz
    x = np.log10(FREQ)
    log_magnitude = np.interp(x, [3, 5, 6, 8, 9], [2, -0.5, 0.5, -2, -3])
    phase = np.interp(x, [3, 4.6, 6.4, 9], phase_deg)
    gain = 10 ** log_magnitude * np.exp(1j * np.radians(phase))
    found = cmloop.margins(FREQ, gain)
    assert found["falls"] == 2
    assert found["ugf_hz"] == pytest.approx(10 ** 4.6, rel=1e-6)
    assert found["pm_deg"] == pytest.approx(least_pm, abs=1e-6)


def test_margins_refuse_nan():
    gain = one_pole(100.0)
    gain[100] = complex("nan")
    with pytest.raises(LoopError, match="not finite"):
        cmloop.margins(FREQ, gain)


# Worst figures

@pytest.mark.parametrize("reverse", [False, True])
def test_worst_names_each_least_figure(reverse):
    items = [("1_0", {"pm_deg": 62.0, "ugf_hz": 3e6}), ("2_7", {"pm_deg": 48.0, "ugf_hz": 9e6}),
             ("3_0", {"pm_deg": 55.0, "ugf_hz": 5e6})]
    w = cmloop.worst(dict(reversed(items) if reverse else items))
    assert w["pm"] == ("2_7", 48.0)
    assert w["ugf"] == ("1_0", 3e6)


def test_worst_of_nothing_fails():
    with pytest.raises(LoopError):
        cmloop.worst({})


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_error_keeps_its_sign(reverse):
    items = [("1_0", -3e-3), ("2_7", 1e-3)]
    assert cmloop.worst_error(dict(reversed(items) if reverse else items)) == ("1_0", -3e-3)


def test_worst_error_of_nothing_fails():
    with pytest.raises(LoopError):
        cmloop.worst_error({})


# Files of the bench

def write_run(path, vectors):
    """A wrdata file: freq re im for each vector, one row a frequency"""
    rows = []
    for k, f in enumerate(FREQ):
        rows.append(" ".join(f"{word: .10e}" for v in vectors for word in (f, v[k].real, v[k].imag)) + " ")
    Path(path).write_text("\n".join(rows) + "\n")


def write_probe(folder, name, gain):
    # With Tv = Ti = t the loop gain is (t - 1) / 2
    t = 2 * gain + 1
    write_run(folder / f"cmloop_{name}_v.txt", [-t, np.ones_like(t)])
    write_run(folder / f"cmloop_{name}_i.txt", [-1 / (1 + t)])


PROBES = {"1_0": (100.0, 1.2e-3), "2_0": (80.0, -2.5e-3), "1_7": (120.0, 0.4e-3), "2_7": (90.0, 1.9e-3)}


def run_folder(folder):
    """A complete run of a bench of order 2 at codes 0 and 7, and its deck"""
    folder.mkdir()
    for name, (dc, _) in PROBES.items():
        write_probe(folder, name, one_pole(dc))
    (folder / cmloop.OP_FILE).write_text("".join(f"cm_error_n{name} = {error:.6e}\n"
                                                 for name, (_, error) in PROBES.items()))
    (folder / state.RUN_LOG).write_text("CMLOOP DONE\n")
    deck = folder.parent / "cmloop.sp"
    deck.write_text("* cmloop: loop-break AC\n* shape: order=2 codes=0,7\n")
    return deck


def test_synthetic_probe_gives_its_gain(tmp_path):
    write_probe(tmp_path, "1_0", one_pole(100.0))
    freq, (v_a, v_b) = cmloop.read_run(tmp_path / "cmloop_1_0_v.txt", 2)
    _, (i_vz,) = cmloop.read_run(tmp_path / "cmloop_1_0_i.txt", 1)
    assert freq == pytest.approx(FREQ, rel=1e-9)
    assert np.allclose(cmloop.loop_gain(v_a, v_b, i_vz), one_pole(100.0), rtol=1e-8)


def short(lines):
    return lines[:-1]


def few_columns(lines):
    return lines[:7] + [" ".join(lines[7].split()[:-1])] + lines[8:]


def word(lines, text, column=2):
    words = lines[7].split()
    words[column] = text
    return lines[:7] + [" ".join(words)] + lines[8:]


def swapped(lines):
    return lines[:7] + [lines[8], lines[7]] + lines[9:]


@pytest.mark.parametrize("spoil, message", [
    (short, "rows, expected"),
    (few_columns, "columns, expected"),
    (lambda lines: word(lines, "0.5e-3x"), "not a number"),
    (lambda lines: word(lines, "inf"), "not finite"),
    (lambda lines: word(lines, f"{FREQ[7] * 1.001:.10e}", column=3), "frequency columns disagree"),
    (swapped, "do not rise"),
], ids=["one_row_short", "wrong_columns", "not_a_number", "inf", "frequencies_disagree", "frequencies_fall"])
def test_read_run_refuses_a_spoiled_file(spoil, message, tmp_path):
    write_probe(tmp_path, "1_0", one_pole(100.0))
    path = tmp_path / "cmloop_1_0_v.txt"
    path.write_text("\n".join(spoil(path.read_text().splitlines())) + "\n")
    with pytest.raises(LoopError, match=message):
        cmloop.read_run(path, 2)


def test_read_run_refuses_a_missing_file(tmp_path):
    with pytest.raises(LoopError, match="cannot read"):
        cmloop.read_run(tmp_path / "cmloop_1_0_v.txt", 2)


@pytest.mark.parametrize("text, message", [
    ("cm_error_n1_0 = 1e-3\ncm_error_n2_0: 2e-3\n", "unread line"),
    ("cm_error_n1_0 = 1e-3\n", "expected"),
    ("cm_error_n1_0 = 1e-3\ncm_error_n2_0 = 2e-3\ncm_error_n1_0 = 1e-3\n", "given twice"),
], ids=["unread_line", "missing_probe", "probe_twice"])
def test_read_errors_refuses_a_spoiled_file(text, message, tmp_path):
    path = tmp_path / cmloop.OP_FILE
    path.write_text(text)
    with pytest.raises(LoopError, match=message):
        cmloop.read_errors(path, ["1_0", "2_0"])


def test_post_fails_without_its_folder(tmp_path, capsys):
    deck = run_folder(tmp_path / "run")
    assert cmloop.post([str(tmp_path / "missing"), str(deck)]) == 1
    assert "no run folder" in capsys.readouterr().err


def test_post_fails_with_a_file_missing(tmp_path, capsys):
    deck = run_folder(tmp_path / "run")
    (tmp_path / "run" / "cmloop_2_7_i.txt").unlink()
    assert cmloop.post([str(tmp_path / "run"), str(deck)]) == 1
    assert "cmloop_2_7_i.txt" in capsys.readouterr().err


def test_post_prints_every_figure(tmp_path, capsys):
    deck = run_folder(tmp_path / "run")
    assert cmloop.post([str(tmp_path / "run"), str(deck)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    names = {"pm_min_deg", "ugf_min_khz", "cm_error_worst_mv"}
    for name in PROBES:
        names |= {f"pm_n{name}_deg", f"ugf_n{name}_khz", f"cm_error_n{name}_mv"}
    assert set(figures) == names
    assert float(figures["cm_error_worst_mv"]) == pytest.approx(-2.5)
    assert float(figures["ugf_min_khz"]) == pytest.approx(1e2 * math.sqrt(80.0 ** 2 - 1), rel=1e-3)


# Faults that these cases found in cmloop.py, mended since

def test_post_fails_on_a_missing_node(tmp_path, capsys):
    deck = run_folder(tmp_path / "run")
    (tmp_path / "run" / state.RUN_LOG).write_text(MISSING_NODESET)
    assert cmloop.post([str(tmp_path / "run"), str(deck)]) == 1
    assert "does not exist" in capsys.readouterr().err


def test_post_fails_without_its_output(tmp_path, capsys):
    deck = run_folder(tmp_path / "run")
    (tmp_path / "run" / state.RUN_LOG).unlink()
    assert cmloop.post([str(tmp_path / "run"), str(deck)]) == 1
    assert "run.log" in capsys.readouterr().err


def test_post_fails_on_a_garbled_shape_line(tmp_path):
    deck = run_folder(tmp_path / "run")
    deck.write_text("* cmloop: loop-break AC\n* shape: order=2 codes\n")
    assert cmloop.post([str(tmp_path / "run"), str(deck)]) == 1


def test_post_fails_without_signoff_dir(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.chdir(tmp_path)
    assert cmloop.post([]) == 1
    assert "no run folder" in capsys.readouterr().err


# The bench at tt against a hand calculation and a second simulation

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "rxlpf"
BENCH = ROOT / "benches" / "cmloop.sp"
# Extra capacitance on one amplifier output, so that the margin is low enough to ring visibly
SLOW_PROBE = "2_0"
SLOW_CMO_F = 2e-12
STEP_V = 5e-3



@pytest.fixture(scope="module")
def tt_bench(tmp_path_factory):
    assert (BUILT / "ladder.json").is_file(), "run 'make rxlpf' first"
    return cmloop.run_bench(BENCH.read_text(), corner_named("tt"), BUILT, tmp_path_factory.mktemp("cmloop_tt"))


@pytest.mark.tool
def test_unity_gain_frequency_against_the_hand_figure(tt_bench, say):
    from hodgmcsizer import nodes

    record = nodes.read(BUILT / "ladder.json")
    results, _ = tt_bench
    for node, hand in sorted(record["loops"].items()):
        for (code, _), predicted in zip(cmloop.codes(3, (0.75, 1.30)), hand["ugf_ends"]):
            measured = results[cmloop.probe(int(node), code)]["ugf_hz"]
            say(f"node {node} code {code}: {measured / 1e3:.0f} kHz in ngspice, {predicted / 1e3:.0f} kHz by the hand formula "
                f"(G {hand['g_loop'] * 1e6:.1f} uS over C)")
            assert measured == pytest.approx(predicted, rel=0.20)


def overshoot_of(margin_deg):
    """Step overshoot of a loop with an integrator and one more pole, for its phase margin"""
    ratio = math.tan(math.radians(margin_deg))
    gain = math.sqrt(1 + 1 / ratio ** 2)
    zeta = 0.5 * math.sqrt(ratio / gain)
    if zeta >= 1:
        return 0.0
    return math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


def test_overshoot_of_known_margins():
    # 60 degrees rings by about 8.8%, 45 degrees by about 23%
    assert overshoot_of(60) == pytest.approx(0.088, abs=0.002)
    assert overshoot_of(45) == pytest.approx(0.23, abs=0.01)
    assert overshoot_of(80) == 0.0


def slowed(deck):
    head, _, tail = deck.partition("\n.control")
    return f"{head}\ncslow cmo{SLOW_PROBE} avss {SLOW_CMO_F:g}\n.control{tail}"


def step_deck(deck, vcm):
    """The slowed bench with its control replaced by a step of one load cell's vcm"""
    node, code = SLOW_PROBE.split("_")
    head, _, _ = slowed(deck).partition("\n.control")
    cell = f"xload{SLOW_PROBE} n{node}p_c{code} n{node}n_c{code} vcm "
    assert cell in head
    head = head.replace(cell, f"xload{SLOW_PROBE} n{node}p_c{code} n{node}n_c{code} vstep ")
    return (f"{head}\nvstepped vstep 0 pwl(0 {vcm} 2u {vcm} 2.001u {vcm + STEP_V})\n"
            ".control\nset num_threads=1\ntran 2n 8u\n"
            f"let common = (v(n{node}p_c{code}) + v(n{node}n_c{code})) / 2\n"
            "wrdata step.txt common\necho STEP DONE\n.endc\n.end\n")


@pytest.mark.tool
def test_overshoot_of_a_step_against_the_margin(tmp_path, say):
    from hodgmcsizer import nodes

    record = nodes.read(BUILT / "ladder.json")
    corner = corner_named("tt")
    deck = BENCH.read_text()
    say(f"running ngspice: the loop bench at tt with {SLOW_CMO_F * 1e12:g} pF more on cmo{SLOW_PROBE}")
    results, _ = cmloop.run_bench(slowed(deck), corner, BUILT, tmp_path / "ac")
    margin = results[SLOW_PROBE]["pm_deg"]

    say(f"running ngspice: a {STEP_V * 1e3:g} mV step of that load cell's vcm")
    work = tmp_path / "step"
    work.mkdir()
    title, _, body = step_deck(deck, record["input_cm_v"]).partition("\n")
    (work / "step.sp").write_text(title + "\n" + runs.header(corner, BUILT, record["order"]) + body)
    assert "STEP DONE" in sim.run_deck(work / "step.sp", work)
    data = np.loadtxt(work / "step.txt")
    time, common = data[:, 0], data[:, 1]
    before = common[time < 2e-6][-1]
    after = common[time > 2e-6]
    final = after[-1]
    overshoot = (after.max() - final) / (final - before)
    expected = overshoot_of(margin)
    say(f"phase margin {margin:.1f} deg, UGF {results[SLOW_PROBE]['ugf_hz'] / 1e3:.0f} kHz; overshoot "
        f"{overshoot * 100:.2f}% in the transient, {expected * 100:.2f}% for that margin")
    implied = brentq(lambda m: overshoot_of(m) - overshoot, 20, 75.9) if overshoot > 0 else 90.0
    say(f"the transient's overshoot stands for a margin of {implied:.1f} deg")
    assert 30 < margin < 70, "the slowed loop should ring visibly"
    assert implied == pytest.approx(margin, abs=5)


def test_committed_bench_is_current():
    built = BUILT / "cmloop.sp"
    assert built.is_file(), "run 'make rxlpf' first"
    assert BENCH.read_text() == built.read_text(), (
        "benches/cmloop.sp differs from the one the benches stage wrote; copy it over")


def test_sizing_report_holds_the_common_mode_at_rest():
    text = (BUILT / "sizing_report.txt").read_text()
    assert text.count(cmloop.REST_TITLE) == 1
    # The rejection stage's section follows this one
    section = text.split(cmloop.REST_TITLE)[1].split("\n\n" + rejection.TITLE)[0]
    rows = [line.split() for line in section.splitlines()
            if line[:1].isalpha() and len(line.split()) == 11 and not line.startswith("corner")]
    # Every corner and crossing, three nodes each
    assert len(rows) == 7 * 3


# Reports of the loops stage

def test_node_peaks_of_the_lossless_ladder_by_hand():
    from hodgmcsizer import nodes

    record = nodes.read(BUILT / "ladder.json")
    values = record["corners"]["tt"]
    wc = 2 * math.pi * 1.5e6
    # g of the prototype 1, 2, 1; C of a side is twice g Gm / wc
    values["c_side"] = [2 * g * values["gm"] / wc for g in (1.0, 2.0, 1.0)]
    values["g_side"] = [0.0, 0.0, 0.0]
    values["gmt"] = values["gm"]
    # Doubly terminated ladder: node 1 peaks at 1.5836, the inductor current at 1.1547, node 3 at 1
    assert cmloop.node_peaks(record) == pytest.approx([1.5836, 1.1547, 1.0], rel=2e-3)


WINDOW = {"vgs": 0.6, "tail_floor": 0.12, "source_swing": 0.02, "vdd": 1.2}


def rest_of(common, vsd_drop=0.0):
    probes = {"vbp_line": 0.62, "vcm_level": 0.8, "avdd_level": 1.2 - vsd_drop, "steered_n1": 3.5e-6,
              "node_p_n1": common, "node_n_n1": common}
    return {"tt": ({"1_0": common - 0.8}, probes)}


@pytest.mark.parametrize("peak, common, drop, finding", [
    (1.0, 0.80, 0.0, None),
    # The window is 0.72 + 0.02 p to 0.98 - 0.05 p, so it closes past p = 3.714
    (3.72, 0.80, 0.0, "closed"),
    (1.0, 0.739, 0.0, "outside"),
    (1.0, 0.931, 0.0, "outside"),
    (1.0, 0.80, 0.181, "short"),
])
def test_rest_rows_name_each_finding(peak, common, drop, finding):
    rows = cmloop.rest_rows(rest_of(common, drop), {"tt": WINDOW}, [peak], 0.05, 0.22)
    _, found = cmloop.describe_rest(rows, 0.22, "probe")
    assert {key for key, where in found.items() if where} == ({finding} if finding else set())


@pytest.mark.parametrize("pm, ugf, error, past", [
    (60.0, 750e3, 0.020, False), (59.99, 750e3, 0.0, True), (70.0, 749.9e3, 0.0, True),
    (70.0, 800e3, 0.02001, True), (70.0, 800e3, -0.02001, True)])
def test_describe_loops_names_what_is_past_a_row(pm, ugf, error, past):
    results = {"tt": ({"1_0": {"pm_deg": pm, "ugf_hz": ugf}}, {"1_0": error})}
    _, found = cmloop.describe_loops(results, (60, 750, 20), "probe")
    assert bool(found) == past


@pytest.mark.parametrize("text, message", [
    ("vbp_line = 0.6\n", "missing"),
    ("vbp_line = x\n", "unread"),
    ("vbp_line = 0.6\nvbp_line = 0.6\n", "unread"),
    ("colour = 1\n", "unread"),
])
def test_read_probes_refuses_a_spoiled_file(tmp_path, text, message):
    path = tmp_path / cmloop.PROBE_FILE
    path.write_text(text)
    with pytest.raises(LoopError, match=message):
        cmloop.read_probes(path, 1)


@pytest.mark.tool
def test_static_error_against_the_closed_core(tt_bench, say):
    from hodgmcsizer import nodes, sizes
    from hodgmcsizer.benches import core_ac

    record = nodes.read(BUILT / "ladder.json")
    say("running ngspice: rxlpf_core with its loops closed at tt")
    figures = core_ac.core_bench(corner_named("tt"), record, sizes.load(BUILT / "sizing.json"), BUILT,
                                 Path(BUILT / "core_tt"))
    _, errors = tt_bench
    for node in range(1, record["order"] + 1):
        bench, closed = errors[cmloop.probe(node, 0)], figures[f"cm_error_n{node}"]
        say(f"node {node}: {bench * 1e3:+.3f} mV in the loop bench, {closed * 1e3:+.3f} mV in the core")
        assert bench == pytest.approx(closed, abs=0.05e-3)

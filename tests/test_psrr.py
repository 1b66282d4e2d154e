"""psrr bench: its reader, the mismatch sample of the runner, stand-in runs and the cross-check at tt"""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from hodgmcsizer import nodes, sim
from hodgmcsizer.benches import ac, psrr, runs, state
from hodgmcsizer.benches.runs import RunError
from hodgmcsizer.sim import SimError

from conftest import corner_named

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "rxlpf"
BENCH = ROOT / psrr.BENCH
STANDIN = ROOT / "tests" / "cases" / "psrr_standin.spice"
FLOOR_DB = -20 * math.log10(psrr.FLOOR)
# Pole of the stand-in's low-passed coupling: 159154.943 Ohm and 1 nF
LOW_HZ = 1 / (2 * math.pi * 159154.943 * 1e-9)
SEED = 1
CURVE_FILE = "psrr_curve.txt"
TONE_FILE = "psrr_tone.txt"
TONE_V = 0.01
# 30 whole periods of the tone, of which the last 20 are judged in two windows of 10
PERIODS, WINDOW = 30, 10
POINTS = 64


def output(code="3", figure="62.5682", twice=()):
    lines = [f"f3db_c{c}             =  1.5e+06" for c in range(8)]
    lines += [f"code = {code}", f"psrr_db = {figure}"]
    lines += [f"{name} = 1" for name in twice]
    return "\n".join(lines) + "\nNote: Simulation executed from .control section\n"


def order():
    assert (BUILT / "ladder.json").is_file(), "run 'make rxlpf' first"
    return nodes.read(BUILT / "ladder.json")["order"]


# Reader

def test_read_takes_the_code_and_the_figure():
    assert psrr.read(output()) == {"code": 3, "psrr_db": pytest.approx(62.5682)}


def test_read_keeps_a_negative_figure():
    # A supply gain above the differential gain is a rejection under 0 dB, not a garbled figure
    assert psrr.read(output(figure="-11.1368"))["psrr_db"] == pytest.approx(-11.1368)


@pytest.mark.parametrize("drop, message", [("code", "missing from the output: code"),
                                           ("psrr_db", "did not reach")])
def test_read_refuses_a_missing_figure(drop, message):
    text = "\n".join(line for line in output().splitlines() if not line.startswith(drop + " "))
    with pytest.raises(SimError, match=message):
        psrr.read(text)


@pytest.mark.parametrize("name", ["code", "psrr_db"])
def test_read_refuses_a_repeated_figure(name):
    with pytest.raises(SimError, match="printed twice"):
        psrr.read(output(twice=[name]))


@pytest.mark.parametrize("code, figure, message", [
    ("3", "62.5dB", "not a number"),
    ("3", "inf", "not finite"),
    ("3", "nan", "not finite"),
    ("x", "62.5682", "not a number"),
    ("3.5", "62.5682", "not a trim code"),
    ("-1", "62.5682", "not a trim code"),
])
def test_read_refuses_a_garbled_figure(code, figure, message):
    with pytest.raises(SimError, match=message):
        psrr.read(output(code, figure))


# A mismatch sample of the runner

def test_header_without_a_seed_has_no_mismatch():
    text = runs.header(corner_named("tt"), BUILT, order())
    assert runs.MISMATCH_OFF in text.splitlines()
    assert runs.MISMATCH_ON not in text and ".option seed" not in text


def test_header_with_a_seed_switches_mismatch_on():
    lines = runs.header(corner_named("tt"), BUILT, order(), seed=7).splitlines()
    assert lines[0].endswith("mismatch seed 7")
    assert lines.count(".option seed=7") == 1 and lines.count(runs.MISMATCH_ON) == 1
    assert runs.MISMATCH_OFF not in lines


def test_header_takes_a_copy_in_place_of_a_cell(tmp_path):
    copy = tmp_path / "rxlpf_load1.spice"
    lines = runs.header(corner_named("tt"), BUILT, order(), cells={"rxlpf_load1": copy}).splitlines()
    assert f".include {copy.resolve()}" in lines
    assert not any(line.endswith("/build/rxlpf/rxlpf_load1.spice") for line in lines)
    assert f".include {(BUILT / 'rxlpf_load2.spice').resolve()}" in lines


def test_header_refuses_a_copy_of_a_cell_that_the_design_lacks(tmp_path):
    with pytest.raises(RunError, match="no schematic of rxlpf_load9 to replace"):
        runs.header(corner_named("tt"), BUILT, order(), cells={"rxlpf_load9": tmp_path / "rxlpf_load9.spice"})


@pytest.mark.parametrize("seed", [0, -3, 1.5, True, "7"])
def test_mismatch_refuses_a_seed_that_is_not_a_whole_number(seed):
    with pytest.raises(RunError, match="seed"):
        runs.mismatch(corner_named("tt").models(), seed)


@pytest.mark.parametrize("spoil", [lambda lines: [l for l in lines if l != runs.MISMATCH_OFF],
                                   lambda lines: lines + [runs.MISMATCH_OFF]])
def test_mismatch_refuses_models_without_exactly_one_switch(spoil):
    with pytest.raises(RunError, match="times, expected once"):
        runs.mismatch(spoil(corner_named("tt").models()), 1)


PAIR_DECK = """* two equal nfets, whose threshold voltages part only by mismatch
vd d 0 0.6
vg g 0 0.6
x1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
x2 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
.control
op
let vth1 = @m.x1.msky130_fd_pr__nfet_01v8_lvt[vth]
let vth2 = @m.x2.msky130_fd_pr__nfet_01v8_lvt[vth]
echo "vth1 = $&vth1"
echo "vth2 = $&vth2"
.endc
.end
"""


@pytest.mark.tool
def test_a_seed_fixes_the_draw(tmp_path, say):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    drawn = {}
    for name, seed in (("none", None), ("first", 1), ("again", 1), ("other", 2)):
        text = runs.run(PAIR_DECK, corner_named("tt"), BUILT, tmp_path / name, "pair", order(), seed=seed,
                        checked=False)
        found = sim.parse_figures(text, ("vth1", "vth2"), "vth2")
        drawn[name] = (found["vth1"], found["vth2"])
        say(f"{name:5} seed {seed}: vth {found['vth1'] * 1e3:.3f} and {found['vth2'] * 1e3:.3f} mV")
    assert drawn["none"][0] == drawn["none"][1]
    assert drawn["first"] == drawn["again"]
    assert drawn["first"][0] != drawn["first"][1]
    assert drawn["first"] != drawn["other"]


# The committed deck on a stand-in of known coupling

def standin_rejection(code, rs, cfix, cstep, kp, kn, kl):
    """The bench's least rejection by hand, on its own frequencies, and the frequency where it lies"""
    rows = round(psrr.POINTS_PER_DECADE * math.log10(psrr.STOP_HZ / psrr.START_HZ)) + 1
    frequency = 10 ** np.linspace(math.log10(psrr.START_HZ), math.log10(psrr.STOP_HZ), rows)
    fc = 1 / (2 * math.pi * rs * (cfix + code * cstep))
    signal = np.abs(1 / (1 + 1j * frequency / fc))
    supply = np.maximum(np.abs(kp - kn + kl / (1 + 1j * frequency / LOW_HZ)), psrr.FLOOR)
    rejection = 20 * np.log10(signal / supply)
    return rejection.min(), frequency[rejection.argmin()]


@pytest.mark.tool
@pytest.mark.parametrize("kp, kn, kl, least_at", [
    (0.01, 0, 0, psrr.STOP_HZ),
    (0, 0.01, 0, psrr.STOP_HZ),
    (0, 0, 0.01, psrr.START_HZ),
    (3, 0, 0, psrr.STOP_HZ),
    (1.1 * psrr.FLOOR, 0, 0, psrr.STOP_HZ),
    (0.9 * psrr.FLOOR, 0, 0, psrr.STOP_HZ),
    (0, 0, 0, psrr.STOP_HZ),
], ids=["outp", "outn", "low-passed", "over-unity", "over-floor", "under-floor", "none"])
def test_rejection_of_a_stand_in_by_hand(tmp_path, kp, kn, kl, least_at, say):
    # The flat couplings leave the least rejection where the signal's gain is least, at the top;
    # the low-passed one puts it at the bottom. Three times the supply reads negative, and a
    # coupling under the floor reads as the floor.
    rs, cfix, cstep = 20e3, 3.5e-12, 0.45e-12
    title, _, body = BENCH.read_text().partition("\n")
    header = [f".include {STANDIN}",
              f".param vdd=1.2 rs={rs:g} cfix={cfix:g} cstep={cstep:g} kp={kp:g} kn={kn:g} kl={kl:g}"]
    path = tmp_path / "psrr.sp"
    path.write_text(title + "\n" + "\n".join(header) + "\n" + body)
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    found = psrr.read(sim.run_deck(path, tmp_path))
    state.read_log(tmp_path / "psrr.log", BENCH.read_text())

    cutoffs = {code: 1 / (2 * math.pi * rs * (cfix + code * cstep)) for code in range(8)}
    assert found["code"] == ac.closest(cutoffs, 1.5e6)
    hand, where = standin_rejection(found["code"], rs, cfix, cstep, kp, kn, kl)
    say(f"kp {kp:g}, kn {kn:g}, kl {kl:g}: {found['psrr_db']:.4f} dB printed, {hand:.4f} dB by hand "
        f"at {where:g} Hz")
    assert where == pytest.approx(least_at)
    assert found["psrr_db"] == pytest.approx(hand, abs=0.01)


# The committed deck on rxlpf at tt, without mismatch and at one mismatch sample

@pytest.mark.tool
def test_without_mismatch_the_floor_gives_a_figure(tmp_path, say):
    # The supply path is an exact zero, so the figure is the floor's on a gain within 3 dB of 1
    found = psrr.read(runs.run(BENCH.read_text(), corner_named("tt"), BUILT, tmp_path, "psrr", order()))
    say(f"code {found['code']}: {found['psrr_db']:.3f} dB without mismatch, the floor's {FLOOR_DB:g} dB")
    assert found["psrr_db"] == pytest.approx(FLOOR_DB, abs=3)


def tone(time, values, hz, first, last):
    """Complex amplitude of one tone over whole periods first to last, from a resampled wave"""
    points = (last - first) * POINTS
    grid = (first + np.arange(points) / POINTS) / hz
    return 2 * np.mean(np.interp(grid, time, values) * np.exp(-2j * np.pi * hz * grid))


@pytest.fixture(scope="module")
def sample(tmp_path_factory):
    """The bench at one mismatch sample, then a supply tone in a transient in the same deck

    Both analyses follow one parse of the netlist, so the transient sees the bench's draw.
    """
    deck = BENCH.read_text()
    assert deck.count(psrr.LAST_ECHO) == 1, "the bench's last echo is not where the cross-check expects it"
    second = f"""
  * supply tone at the least rejection's frequency
  wrdata {CURVE_FILE} rejection {{$diffplot}}.gain_diff
  let worst_hz = vecmax(real(frequency) * (rejection eq psrr_db))
  echo "worst_hz = $&worst_hz"
  let step = 1 / worst_hz / {POINTS}
  let stop = {PERIODS} / worst_hz
  alter @vdd[sin] = [ $vdd_level {TONE_V} $&worst_hz ]
  option reltol=1e-4 vntol=1e-9
  tran $&step $&stop 0 $&step
  let out = v(outp) - v(outn)
  wrdata {TONE_FILE} out v(avdd)
"""
    work = tmp_path_factory.mktemp("psrr_sample")
    print(f"\n  running ngspice: {psrr.BENCH} on rxlpf at tt, mismatch seed {SEED}, then a supply tone",
          end="", flush=True)
    text = runs.run(deck.replace(psrr.LAST_ECHO, psrr.LAST_ECHO + second), corner_named("tt"), BUILT, work, "psrr",
                    order(), seed=SEED)
    found = psrr.read(text)
    worst_hz = sim.parse_figures(text, ("worst_hz",), "worst_hz")["worst_hz"]
    return work, found, worst_hz


@pytest.mark.tool
def test_rejection_against_a_supply_tone_at_one_mismatch_sample(sample, say):
    work, found, worst_hz = sample
    rows = round(psrr.POINTS_PER_DECADE * math.log10(psrr.STOP_HZ / psrr.START_HZ)) + 1
    curve = np.array(sim.read_columns(work / CURVE_FILE, rows, 4))
    k = int(curve[:, 1].argmin())
    # The deck prints the frequency to six or seven digits
    assert curve[k, 0] == pytest.approx(worst_hz, rel=1e-5)
    assert curve[k, 1] == pytest.approx(found["psrr_db"], abs=1e-3)
    # |H| at the tone comes from the bench's own AC sweep, the supply's gain from the transient alone
    signal = curve[k, 3]

    table = np.loadtxt(work / TONE_FILE)
    time, out, avdd = table[:, 0], table[:, 1], table[:, 3]
    assert time[-1] == pytest.approx(PERIODS / worst_hz, rel=1e-5)
    figures = []
    for first in (PERIODS - 2 * WINDOW, PERIODS - WINDOW):
        supply = abs(tone(time, out, worst_hz, first, first + WINDOW) / tone(time, avdd, worst_hz, first,
                                                                             first + WINDOW))
        figures.append(20 * math.log10(signal / supply))
    say(f"seed {SEED}, code {found['code']}: {found['psrr_db']:.3f} dB printed, least at {worst_hz / 1e3:g} kHz; "
        f"a {TONE_V * 1e3:g} mV tone gives {figures[0]:.3f} and {figures[1]:.3f} dB in periods "
        f"{PERIODS - 2 * WINDOW} to {PERIODS} on |H| {signal:.4f}")
    assert found["psrr_db"] < FLOOR_DB - 40, "the sample's supply path is near the floor, so mismatch is off"
    assert figures[0] == pytest.approx(figures[1], abs=0.1), "the tone has not settled"
    assert found["psrr_db"] == pytest.approx(figures[1], abs=1.0)


def test_committed_deck_equals_the_build():
    built = BUILT / psrr.BENCH.name
    assert built.is_file(), "run 'make rxlpf' first"
    assert BENCH.read_text() == built.read_text(), f"{psrr.BENCH} differs from the benches stage's; copy it over"

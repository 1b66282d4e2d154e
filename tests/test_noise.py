"""noise bench: its reader, the density's integral, stand-in runs and the cross-check at tt"""

import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from hodgmcsizer import nodes, sim
from hodgmcsizer.benches import ac, noise, runs, state
from hodgmcsizer.sim import SimError

from conftest import corner_named

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "rxlpf"
BENCH = ROOT / noise.BENCH
STANDIN = ROOT / "tests" / "cases" / "trim_standin.spice"
BOLTZMANN = 1.380649e-23
KELVIN = 300.15
GAIN_FILE = "noise_gain.txt"
# The bench's last line, after which the cross-check adds its own AC sweep
LAST_ECHO = '  echo "vnoise_uvrms = $&vnoise_uvrms"\n'


def output(code="3", figure="116.332", twice=()):
    lines = [f"f3db_c{c}             =  1.5e+06" for c in range(8)]
    lines += [f"code = {code}", f"vnoise_uvrms = {figure}"]
    lines += [f"{name} = 1" for name in twice]
    return "\n".join(lines) + "\nNote: Simulation executed from .control section\n"


def write_density(path, frequency, inoise, onoise):
    rows = [f" {f:.10e}  {i:.10e}  {f:.10e}  {o:.10e} " for f, i, o in zip(frequency, inoise, onoise)]
    path.write_text("\n".join(rows) + "\n")


def load_f(deck_text):
    return float(re.search(r"^clp outp avss (\S+)$", deck_text, re.M).group(1))


# Reader

def test_read_takes_the_code_and_the_figure():
    assert noise.read(output()) == {"code": 3, "vnoise_uvrms": pytest.approx(116.332)}


@pytest.mark.parametrize("drop, message", [("code", "missing from the output: code"),
                                           ("vnoise_uvrms", "did not reach")])
def test_read_refuses_a_missing_figure(drop, message):
    text = "\n".join(line for line in output().splitlines() if not line.startswith(drop + " "))
    with pytest.raises(SimError, match=message):
        noise.read(text)


def test_read_refuses_a_run_without_a_code_in_reach():
    with pytest.raises(SimError, match="did not reach"):
        noise.read("no code falls 3 dB below its gain at 100000.0 Hz inside the sweep\n")


@pytest.mark.parametrize("name", ["code", "vnoise_uvrms"])
def test_read_refuses_a_repeated_figure(name):
    with pytest.raises(SimError, match="printed twice"):
        noise.read(output(twice=[name]))


@pytest.mark.parametrize("code, figure, message", [
    ("3", "116.3uV", "not a number"),
    ("3", "nan", "not finite"),
    ("3", "0", "not a noise figure"),
    ("3", "-116.332", "not a noise figure"),
    ("three", "116.332", "not a number"),
    ("2.5", "116.332", "not a trim code"),
    ("-1", "116.332", "not a trim code"),
])
def test_read_refuses_a_garbled_figure(code, figure, message):
    with pytest.raises(SimError, match=message):
        noise.read(output(code, figure))


# The sweep's frequencies

def test_sweep_of_one_decade_ends_on_its_stop():
    frequency = noise.sweep(1e4, 1e5, 50)
    assert len(frequency) == 51
    assert frequency[-1] == pytest.approx(1e5, rel=1e-12)


@pytest.mark.parametrize("short, points", [(1e-4, 51), (1e-2, 50)])
def test_sweep_keeps_a_last_point_only_within_the_tolerance(short, points):
    # A stop a ten-thousandth under 100 kHz keeps it, as ngspice's reltol does; a hundredth drops it
    assert len(noise.sweep(1e4, 1e5 * (1 - short), 50)) == points


def test_the_bench_sweep_covers_its_stated_band():
    # From 10 kHz, 50 points a decade end at 1.4454 MHz, so the sweep starts a fraction of a step low
    frequency = noise.sweep()
    assert frequency[-1] == pytest.approx(noise.STOP_HZ, rel=1e-6)
    assert noise.START_HZ / 10 ** (1 / noise.POINTS_PER_DECADE) < frequency[0] <= noise.START_HZ
    assert noise.sweep(1e4)[-1] == pytest.approx(1.4454e6, rel=1e-4)


# Integral of a density

def test_integral_of_a_flat_density():
    frequency = noise.sweep()
    density = np.full(len(frequency), 20e-9)
    rms = noise.integrate(frequency, density, 2e4, 1e6)
    assert rms == pytest.approx(20e-9 * math.sqrt(1e6 - 2e4), rel=1e-12)


def test_integral_of_flicker_noise_between_grid_points():
    # A density squared of K / f integrates to K ln(stop / start), here from 12.3 kHz to 1.234 MHz
    frequency = noise.sweep()
    k = 1e-10
    rms = noise.integrate(frequency, np.sqrt(k / frequency), 12.3e3, 1.234e6)
    assert rms == pytest.approx(math.sqrt(k * math.log(1.234e6 / 12.3e3)), rel=1e-9)


def test_integral_of_a_one_pole_density():
    # S0^2 / (1 + (f / fc)^2) integrates to S0^2 fc (atan(f2 / fc) - atan(f1 / fc))
    frequency = noise.sweep()
    s0, fc = 100e-9, 300e3
    density = s0 / np.sqrt(1 + (frequency / fc) ** 2)
    start, stop = frequency[0], frequency[-1]
    hand = math.sqrt(s0 ** 2 * fc * (math.atan(stop / fc) - math.atan(start / fc)))
    assert noise.integrate(frequency, density, start, stop) == pytest.approx(hand, rel=1e-4)


def test_integral_grows_with_the_density_by_its_factor():
    frequency = noise.sweep()
    density = 1e-7 * (frequency / 1e5) ** 0.3
    one = noise.integrate(frequency, density, 2e4, 1e6)
    assert noise.integrate(frequency, 2 * density, 2e4, 1e6) == pytest.approx(2 * one, rel=1e-12)


@pytest.mark.parametrize("start, stop", [(9.9e3, 1e6), (1e4, 1.5015e6), (1e6, 1e6), (1e6, 1e5)])
def test_integral_refuses_a_band_the_density_does_not_cover(start, stop):
    # The sweep runs from 9910.4 Hz to 1.5 MHz
    frequency = noise.sweep()
    with pytest.raises(SimError, match="covers|not a band"):
        noise.integrate(frequency, np.full(len(frequency), 1e-7), start, stop)


@pytest.mark.parametrize("spoil, message", [
    (lambda f, d: (f[:1], d[:1]), "two points"),
    (lambda f, d: (f, d[:-1]), "two points"),
    (lambda f, d: (f[::-1], d), "rising"),
    (lambda f, d: (f, np.where(f > 1e5, 0.0, d)), "positive"),
    (lambda f, d: (f, np.where(f > 1e5, np.nan, d)), "not finite"),
])
def test_integral_refuses_a_spoiled_density(spoil, message):
    frequency = noise.sweep()
    with pytest.raises(SimError, match=message):
        noise.integrate(*spoil(frequency, np.full(len(frequency), 1e-7)), 2e4, 1e6)


# Reader of the density file

def test_read_density_gives_the_columns(tmp_path):
    frequency = noise.sweep()
    path = tmp_path / noise.DENSITY_FILE
    write_density(path, frequency, np.full(len(frequency), 1e-7), 1e-7 / (1 + frequency / 1e6))
    found, inoise, onoise = noise.read_density(path)
    assert found == pytest.approx(frequency, rel=1e-9)
    assert inoise == pytest.approx(1e-7) and onoise[-1] == pytest.approx(1e-7 / (1 + frequency[-1] / 1e6))


@pytest.mark.parametrize("spoil, message", [
    (lambda lines: lines[:-1], "rows, expected"),
    (lambda lines: lines[:-1] + [" ".join(lines[-1].split()[:2])], "columns, expected"),
    (lambda lines: lines[:5] + [lines[5].replace("e-07", "e-07x")] + lines[6:], "not a number"),
    (lambda lines: lines[:5] + [lines[5].replace("e-07", "e-07 1")] + lines[6:], "columns, expected"),
    (lambda lines: lines[:5] + [lines[5].replace("1.0000000000e-07", "nan", 1)] + lines[6:], "not finite"),
    (lambda lines: lines[:5] + [lines[5].replace("1.0000000000e-07", "0.0", 1)] + lines[6:], "not positive"),
    (lambda lines: [lines[0]] + [lines[2]] + [lines[1]] + lines[3:], "where the sweep has"),
    (lambda lines: [], "rows, expected"),
])
def test_read_density_refuses_a_garbled_or_truncated_file(tmp_path, spoil, message):
    frequency = noise.sweep()
    path = tmp_path / noise.DENSITY_FILE
    write_density(path, frequency, np.full(len(frequency), 1e-7), np.full(len(frequency), 1e-7))
    path.write_text("\n".join(spoil(path.read_text().splitlines())) + "\n")
    with pytest.raises(SimError, match=message):
        noise.read_density(path)


def test_read_density_refuses_a_missing_file(tmp_path):
    with pytest.raises(SimError, match="cannot read"):
        noise.read_density(tmp_path / noise.DENSITY_FILE)


# The committed deck on the RC stand-in of the trim search

@pytest.mark.tool
@pytest.mark.parametrize("rs", [20e3, 22e3])
def test_noise_of_the_rc_stand_in_by_hand(tmp_path, rs, say):
    # Each side's rs is its only noise, so the differential output carries 8 k T rs |H|^2 and the
    # input-referred density is the flat 8 k T rs
    cfix, cstep = 3.0e-12, 0.45e-12
    deck = BENCH.read_text()
    title, _, body = deck.partition("\n")
    header = [f".include {STANDIN}", f".param vdd=1.2 rs={rs:g} cfix={cfix:g} cstep={cstep:g}", ".temp 27"]
    path = tmp_path / "noise.sp"
    path.write_text(title + "\n" + "\n".join(header) + "\n" + body)
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    found = noise.read(sim.run_deck(path, tmp_path))
    state.read_log(tmp_path / "noise.log", deck)

    capacitance = {code: cfix + load_f(deck) + code * cstep for code in range(8)}
    cutoffs = {code: 1 / (2 * math.pi * rs * c) for code, c in capacitance.items()}
    assert found["code"] == ac.closest(cutoffs, 1.5e6)
    fc = cutoffs[found["code"]]
    frequency, inoise, onoise = noise.read_density(tmp_path / noise.DENSITY_FILE)
    flat = math.sqrt(8 * BOLTZMANN * KELVIN * rs)
    output_hand = flat / np.sqrt(1 + (frequency / fc) ** 2)
    start, stop = frequency[0], frequency[-1]
    input_rms = flat * math.sqrt(stop - start)
    output_rms = flat * math.sqrt(fc * (math.atan(stop / fc) - math.atan(start / fc)))
    say(f"rs {rs / 1e3:g} kOhm, code {found['code']}: {found['vnoise_uvrms']:.3f} uVrms printed, "
        f"{input_rms * 1e6:.3f} by hand from {start / 1e3:g} kHz to {stop / 1e6:.4f} MHz")

    assert inoise == pytest.approx(flat, rel=1e-3)
    assert onoise == pytest.approx(output_hand, rel=1e-3)
    assert noise.integrate(frequency, inoise, start, stop) == pytest.approx(input_rms, rel=1e-3)
    assert noise.integrate(frequency, onoise, start, stop) == pytest.approx(output_rms, rel=1e-3)
    # ngspice takes each piece's power from the output density, which reads 0.5% high here
    assert found["vnoise_uvrms"] * 1e-6 == pytest.approx(input_rms, rel=0.01)


# The committed deck on rxlpf at tt, and the cross-check against its own density

@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    assert (BUILT / "ladder.json").is_file(), "run 'make rxlpf' first"
    order = nodes.read(BUILT / "ladder.json")["order"]
    tt = corner_named("tt")
    deck = BENCH.read_text()
    assert deck.count(LAST_ECHO) == 1, "the bench's last echo is not where the cross-check expects it"
    # The differential gain at the chosen code, on the .noise sweep's frequencies, after every line of the bench
    gain = (f"  ac dec {noise.POINTS_PER_DECADE} {noise.sweep()[0] * 0.999:g} {noise.STOP_HZ:g}\n"
            f"  let gain = mag(v(outp) - v(outn))\n  wrdata {GAIN_FILE} gain\n")
    work = tmp_path_factory.mktemp("noise_tt")
    print(f"\n  running ngspice: {noise.BENCH} on rxlpf at tt, with an AC sweep after it", end="", flush=True)
    text = runs.run(deck.replace(LAST_ECHO, LAST_ECHO + gain), tt, BUILT, work, "noise", order)
    return work, noise.read(text)


@pytest.mark.tool
def test_noise_figure_against_the_integral_of_its_density(tt_run, say):
    work, found = tt_run
    frequency, inoise, _ = noise.read_density(work / noise.DENSITY_FILE)
    rms = noise.integrate(frequency, inoise, frequency[0], frequency[-1])
    say(f"code {found['code']}: {found['vnoise_uvrms']:.3f} uVrms printed, {rms * 1e6:.3f} uVrms from the density "
        f"between {frequency[0] / 1e3:g} kHz and {frequency[-1] / 1e6:.4f} MHz "
        f"({(found['vnoise_uvrms'] * 1e-6 / rms - 1) * 100:+.2f}%)")
    assert found["vnoise_uvrms"] * 1e-6 == pytest.approx(rms, rel=0.02)


@pytest.mark.tool
def test_output_density_over_the_gain_against_the_input_density(tt_run, say):
    # The gain comes from an AC sweep of its own, not from ngspice's referral inside .noise. ngspice
    # spreads an AC sweep's points to end on its stop, unlike .noise, so |H| is interpolated in log-log.
    work, _ = tt_run
    frequency, inoise, onoise = noise.read_density(work / noise.DENSITY_FILE)
    table = np.loadtxt(work / GAIN_FILE, ndmin=2)
    assert table.shape[1] == 2 and len(table) > 100, f"{GAIN_FILE}: {table.shape} values"
    assert table[0, 0] <= frequency[0] and table[-1, 0] >= frequency[-1]
    gain = np.exp(np.interp(np.log(frequency), np.log(table[:, 0]), np.log(table[:, 1])))
    referred = onoise / gain
    for f in (1e4, 1e5, 1e6, frequency[-1]):
        k = int(np.abs(frequency - f).argmin())
        say(f"{frequency[k] / 1e3:8.1f} kHz: |H| {gain[k]:.4f}, onoise / |H| {referred[k] * 1e9:.3f}, "
            f"inoise {inoise[k] * 1e9:.3f} nV/rtHz")
    say(f"worst part {np.abs(referred / inoise - 1).max() * 100:.3f}% over {len(frequency)} frequencies")
    assert referred == pytest.approx(inoise, rel=0.01)


def test_committed_deck_equals_the_build():
    built = BUILT / noise.BENCH.name
    assert built.is_file(), "run 'make rxlpf' first"
    assert BENCH.read_text() == built.read_text(), f"{noise.BENCH} differs from the benches stage's; copy it over"

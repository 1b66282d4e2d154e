"""rxlpf at tt: lcapy's ladder at the chosen trim code against the block's AC response"""

import math

import numpy as np
import pytest

from hodgmcsizer import ladder, measure, nodes, prototype, sim, spec
from hodgmcsizer.benches import ac, block_ac, core_ac, linear, runs
from hodgmcsizer.cells import caps

from conftest import ROOT, corner_named

BUILT = ROOT / "build" / "rxlpf"
CODE = 3


@pytest.fixture(scope="module")
def design():
    return spec.load(ROOT / "specs" / "rxlpf.toml")


@pytest.fixture(scope="module")
def record():
    assert (BUILT / "ladder.json").is_file(), "run 'make rxlpf' first"
    return nodes.read(BUILT / "ladder.json")


@pytest.fixture(scope="module")
def g_values():
    return prototype.load(BUILT / "prototype.json")["g"]


# Synthetic responses on the sweep of the response deck

def sweep():
    decades = math.log10(ac.STOP_HZ / ac.START_HZ)
    count = int(round(decades * ac.POINTS_PER_DECADE)) + 1
    return np.logspace(math.log10(ac.START_HZ), math.log10(ac.STOP_HZ), count)


@pytest.fixture(scope="module")
def model(g_values, record, design):
    """lcapy's ladder at CODE, its figures and its gain in dB on the sweep"""
    scaled = block_ac.trimmed_record(record, CODE, design.trim_bits, design.trim_span)
    gain = linear.lcapy_at(g_values, scaled)
    freq = sweep()
    return {"gain": gain, "figures": ladder.model_figures(lambda f: complex(gain(f))), "freq": freq,
            "db": 20 * np.log10(np.abs(gain(freq)))}


def run_of(freq, gain_db):
    return {"code": CODE, "figures": measure.figures(freq, gain_db), "freq": freq, "gain_db": gain_db}


def ramp(freq, low, high):
    """0 below low, 1 above high, linear in log frequency between"""
    return np.clip(np.log(freq / low) / math.log(high / low), 0.0, 1.0)


def compare(g_values, record, design, freq, gain_db):
    return block_ac.compare_block(g_values, record, run_of(freq, gain_db), design.trim_bits, design.trim_span)


# The tool run at tt

@pytest.fixture(scope="module")
def block_tt(record, design, tmp_path_factory):
    print("\n  running ngspice: benches/ac.sp and the response of rxlpf at its code, tt", end="", flush=True)
    return block_ac.block_bench(corner_named("tt"), record, design.trim_bits, BUILT, tmp_path_factory.mktemp("block_tt"),
                                bench=ROOT / ac.BENCH)


@pytest.mark.tool
def test_lcapy_against_the_block_at_tt(block_tt, g_values, record, design, say):
    result = block_ac.compare_block(g_values, record, block_tt, design.trim_bits, design.trim_span)
    search = block_tt["search"]
    say(f"benches/ac.sp chose code {search['code']}: {search['f3db_mhz']:.4f} MHz, {search['gain_db']:+.3f} dB "
        f"at 100 kHz, {search['att4m5_db']:.2f} dB at 4.5 MHz")
    for line in block_ac.describe_block(result).splitlines():
        say(line)
    assert abs(result["cutoff_error"]) <= core_ac.CORE_CUTOFF
    assert abs(result["att_error"]) <= core_ac.CORE_DB
    assert abs(result["worst_db"]) <= core_ac.CORE_DB
    assert result["passed"]


# Limits of the comparison

def test_the_model_at_a_code_is_the_record_over_its_factor(model, record, design):
    # Scaling every capacitance divides the cutoff by the same factor
    untrimmed = record["corners"]["tt"]["figures"]["f3db_hz"]
    expected = untrimmed / caps.factor(CODE, design.trim_bits, design.trim_span)
    assert model["figures"]["f3db_hz"] == pytest.approx(expected, rel=1e-6)


def test_the_model_against_itself_is_within_the_limits(model, g_values, record, design):
    result = compare(g_values, record, design, model["freq"], model["db"])
    assert abs(result["cutoff_error"]) < 1e-3 and abs(result["att_error"]) < 1e-3
    assert abs(result["worst_db"]) < 1e-9
    assert result["passed"]


@pytest.mark.parametrize("offset, passed", [(core_ac.CORE_DB - 0.01, True), (core_ac.CORE_DB + 0.01, False),
                                            (-core_ac.CORE_DB + 0.01, True), (-core_ac.CORE_DB - 0.01, False)])
def test_band_just_inside_and_past_its_limit(model, g_values, record, design, offset, passed):
    # A flat offset moves neither the cutoff nor the attenuation
    result = compare(g_values, record, design, model["freq"], model["db"] + offset)
    assert result["worst_db"] == pytest.approx(offset, abs=1e-9)
    assert abs(result["cutoff_error"]) < 1e-3 and abs(result["att_error"]) < 1e-3
    assert result["figures_passed"]
    assert result["band_passed"] is passed and result["passed"] is passed


@pytest.mark.parametrize("att, passed", [(core_ac.CORE_DB - 0.01, True), (core_ac.CORE_DB + 0.01, False),
                                         (-core_ac.CORE_DB + 0.01, True), (-core_ac.CORE_DB - 0.01, False)])
def test_attenuation_just_inside_and_past_its_limit(model, g_values, record, design, att, passed):
    # Half the change above the passband and half below it past the cutoff, so the band stays inside
    freq = model["freq"]
    shape = att / 2 - att * ramp(freq, 2.2e6, 4.0e6)
    result = compare(g_values, record, design, freq, model["db"] + shape)
    assert result["att_error"] == pytest.approx(att, abs=2e-3)
    assert abs(result["cutoff_error"]) < 1e-3
    assert result["band_passed"]
    assert result["figures_passed"] is passed and result["passed"] is passed


@pytest.mark.parametrize("error, passed", [(core_ac.CORE_CUTOFF - 1e-3, True), (core_ac.CORE_CUTOFF + 1e-3, False),
                                           (-core_ac.CORE_CUTOFF + 1e-3, True), (-core_ac.CORE_CUTOFF - 1e-3, False)])
def test_cutoff_just_inside_and_past_its_limit(model, g_values, record, design, error, passed):
    # A flat step around the cutoff, none at 100 kHz or 4.5 MHz, that puts the -3 dB point where asked
    f3db, reference = model["figures"]["f3db_hz"], model["figures"]["gain_db"]
    moved = f3db * (1 + error)
    step = reference - 3 - 20 * math.log10(abs(model["gain"](moved)))
    freq = model["freq"]
    shape = step * (ramp(freq, 0.4e6, 1.2e6) - ramp(freq, 2.0e6, 3.5e6))
    result = compare(g_values, record, design, freq, model["db"] + shape)
    assert result["cutoff_error"] == pytest.approx(error, abs=2e-4)
    assert abs(result["att_error"]) < 1e-3
    assert result["band_passed"]
    assert result["figures_passed"] is passed and result["passed"] is passed


@pytest.mark.parametrize("low, high", [(0.3, -0.4), (0.4, -0.3), (-0.4, 0.3), (-0.3, 0.4)])
def test_band_takes_the_larger_difference_in_both_orders(low, high):
    freq = sweep()
    first, second = int(np.searchsorted(freq, 2e5)), int(np.searchsorted(freq, 3e6))
    differences = np.zeros_like(freq)
    differences[first], differences[second] = low, high
    found = block_ac.compare_band(lambda f: np.ones_like(f), freq, differences)
    larger, where = (low, freq[first]) if abs(low) > abs(high) else (high, freq[second])
    assert found["worst_db"] == larger
    assert found["worst_hz"] == where


def test_band_ends_at_4_5_mhz():
    freq = sweep()
    beyond = np.where(freq > 1.01 * measure.STOPBAND_HZ, 3.0, 0.1)
    found = block_ac.compare_band(lambda f: np.ones_like(f), freq, beyond)
    assert found["worst_db"] == pytest.approx(0.1)
    assert found["passed"]


# Agreement of the response deck with the committed bench

SEARCH = {"code": CODE, "f3db_mhz": 1.5, "gain_db": 0.01, "att4m5_db": 28.0}


@pytest.mark.parametrize("cutoff, gain, att, agrees", [
    (0.9, 0.0, 0.0, True), (1.1, 0.0, 0.0, False), (-1.1, 0.0, 0.0, False),
    (0.0, 0.9, 0.0, True), (0.0, 1.1, 0.0, False), (0.0, -1.1, 0.0, False),
    (0.0, 0.0, 0.9, True), (0.0, 0.0, 1.1, False), (0.0, 0.0, -1.1, False),
])
def test_agreement_just_inside_and_past_its_limits(cutoff, gain, att, agrees):
    figures = {"f3db_hz": 1.5e6 * (1 + cutoff * block_ac.SAME_CUTOFF),
               "gain_db": 0.01 + gain * block_ac.SAME_DB, "att_db": 28.0 + att * block_ac.SAME_DB}
    if agrees:
        block_ac.agree(SEARCH, figures)
    else:
        with pytest.raises(block_ac.BlockError, match="disagree"):
            block_ac.agree(SEARCH, figures)


# The response file

def write_response(path, freq, gain_db, lines=None):
    rows = [f" {f:.10e}  {g:.10e} " for f, g in zip(freq, gain_db)]
    path.write_text("\n".join(rows if lines is None else lines(rows)) + "\n")
    return path


def test_a_whole_response_reads(tmp_path):
    freq = sweep()
    found, gain = block_ac.read_response(write_response(tmp_path / "r.txt", freq, -freq / 1e6))
    assert len(found) == len(freq)
    assert found[0] == pytest.approx(ac.START_HZ) and found[-1] == pytest.approx(ac.STOP_HZ)
    assert gain[-1] == pytest.approx(-20.0)


@pytest.mark.parametrize("cut, message", [
    (lambda rows: rows[:-40], "stops at"),
    (lambda rows: rows[5:], "starts at"),
    (lambda rows: rows[:-1] + [rows[-1].split()[0]], "columns"),
    (lambda rows: rows[:100] + rows[101:], "equal steps"),
    (lambda rows: rows[:100] + [rows[100].replace("e+", "x+", 1)] + rows[101:], "not a number"),
    (lambda rows: rows[:100] + [rows[100].split()[0] + " nan"] + rows[101:], "not finite"),
    (lambda rows: rows[:1], "fewer than two rows"),
    (lambda rows: [], "fewer than two rows"),
])
def test_a_garbled_or_truncated_response_fails(tmp_path, cut, message):
    freq = sweep()
    path = write_response(tmp_path / "r.txt", freq, -freq / 1e6, cut)
    with pytest.raises(block_ac.BlockError, match=message):
        block_ac.read_response(path)


def test_a_sweep_of_other_points_fails(tmp_path):
    freq = np.logspace(math.log10(ac.START_HZ), math.log10(ac.STOP_HZ), 67)
    with pytest.raises(block_ac.BlockError, match="points a decade"):
        block_ac.read_response(write_response(tmp_path / "r.txt", freq, -freq / 1e6))


def test_a_missing_response_fails(tmp_path):
    with pytest.raises(block_ac.BlockError, match="cannot read"):
        block_ac.read_response(tmp_path / "none.txt")


# The deck and the model's record

def test_deck_sets_the_trim_pins_of_the_code(design):
    text = block_ac.block_deck(5, design.trim_bits, 0.5e-12)
    assert "vtrim0 trim0 0 dc {vdd}" in text
    assert "vtrim1 trim1 0 dc 0" in text
    assert "vtrim2 trim2 0 dc {vdd}" in text
    assert f"wrdata {block_ac.DATA} gain" in text and f"echo {block_ac.BLOCK_DONE}" in text
    assert f"ac dec {ac.POINTS_PER_DECADE} {ac.START_HZ:g} {ac.STOP_HZ:g}" in text
    assert "xdut inp inn outp outn vcm trim0 trim1 trim2 avdd avss vsub rxlpf" in text


@pytest.mark.parametrize("code", [-1, 8])
def test_deck_refuses_a_code_out_of_range(code):
    with pytest.raises(block_ac.BlockError, match="not one of the 8 codes"):
        block_ac.block_deck(code, 3, 0.5e-12)


def test_trimmed_record_scales_only_the_capacitances(record, design):
    before = record["corners"]["tt"]
    scaled = block_ac.trimmed_record(record, 7, design.trim_bits, design.trim_span)
    after = scaled["corners"]["tt"]
    top = design.trim_span[1]
    assert after["c_side"] == pytest.approx([c * top for c in before["c_side"]])
    assert after["g_side"] == before["g_side"] and after["gm"] == before["gm"] and after["gmt"] == before["gmt"]
    assert record["corners"]["tt"]["c_side"] is before["c_side"] and before["c_side"] != after["c_side"]


# Runs that fail

def test_missing_netlists_fail(tmp_path, record, design):
    with pytest.raises(runs.RunError, match="run the"):
        block_ac.block_bench(corner_named("tt"), record, design.trim_bits, tmp_path, tmp_path / "run",
                             bench=ROOT / ac.BENCH)


def cutoff_response(f3db):
    freq = sweep()
    return freq, -10 * np.log10(1 + (freq / f3db) ** 6)


def search_output(f3db):
    """What benches/ac.sp prints when code 3 gives a third-order Butterworth response of that cutoff"""
    figures = measure.figures(*cutoff_response(f3db))
    return (f"f3db_c3 = {figures['f3db_hz']:e}\ncode = 3\nf3db_mhz = {figures['f3db_hz'] / 1e6}\n"
            f"att4m5_db = {figures['att_db']}\ngain_db = {figures['gain_db']}\n")


def fake_runs(monkeypatch, response_text, response=None):
    """runs.run that prints a search at 1.5 MHz and then the response deck's text, writing its file when given"""
    def run(deck_text, corner, build, work, name, order, **options):
        if name == "ac":
            return search_output(1.5e6)
        work.mkdir(parents=True, exist_ok=True)
        if response is not None:
            write_response(work / block_ac.DATA, *response)
        return response_text

    monkeypatch.setattr(runs, "run", run)


def test_a_response_run_without_its_end_marker_fails(tmp_path, monkeypatch, record):
    fake_runs(monkeypatch, "", cutoff_response(1.5e6))
    with pytest.raises(sim.SimError, match=block_ac.BLOCK_DONE):
        block_ac.block_bench(corner_named("tt"), record, 3, BUILT, tmp_path, bench=ROOT / ac.BENCH)


def test_a_response_run_without_its_file_fails(tmp_path, monkeypatch, record):
    fake_runs(monkeypatch, block_ac.BLOCK_DONE)
    with pytest.raises(block_ac.BlockError, match="cannot read"):
        block_ac.block_bench(corner_named("tt"), record, 3, BUILT, tmp_path, bench=ROOT / ac.BENCH)


def test_a_response_of_another_code_fails(tmp_path, monkeypatch, record):
    fake_runs(monkeypatch, block_ac.BLOCK_DONE, cutoff_response(1.5e6 * 1.08))
    with pytest.raises(block_ac.BlockError, match="disagree at code 3"):
        block_ac.block_bench(corner_named("tt"), record, 3, BUILT, tmp_path, bench=ROOT / ac.BENCH)


def test_a_search_without_a_code_fails(tmp_path, monkeypatch, record):
    monkeypatch.setattr(runs, "run", lambda *args, **kwargs: "no code falls 3 dB below its gain\n")
    with pytest.raises(ac.AcError, match="printed no"):
        block_ac.block_bench(corner_named("tt"), record, 3, BUILT, tmp_path, bench=ROOT / ac.BENCH)


def test_a_whole_faked_run_reads(tmp_path, monkeypatch, record):
    fake_runs(monkeypatch, block_ac.BLOCK_DONE, cutoff_response(1.5e6))
    found = block_ac.block_bench(corner_named("tt"), record, 3, BUILT, tmp_path, bench=ROOT / ac.BENCH)
    assert found["code"] == 3
    assert found["figures"]["f3db_hz"] == pytest.approx(1.5e6, rel=1e-3)

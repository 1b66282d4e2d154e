"""Passive spread against the design review"""

import shutil
from pathlib import Path

import pytest

from hodgmcsizer import corners, passives, runner
from hodgmcsizer.passives import DONE, SpreadError
from hodgmcsizer.sim import SimError

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "rxlpf.limits.toml"

# Output of one passives run at tt with the default parameters
TEXT = (Path(__file__).parent / "cases" / "passives_tt.txt").read_text()


@pytest.fixture
def found(spec_path):
    return corners.load(LIMITS, spec_path)


@pytest.fixture
def results(found, tmp_path_factory, say):
    """All corners, simulated once a session and read from the run cache after that"""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    work = tmp_path_factory.getbasetemp() / "passives"
    say(f"running ngspice: passive spread at {len(found)} corners in {work}")
    return runner.run_all(passives.jobs(found), work, say=say)


def write_output(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / runner.OUTPUT_FILE).write_text(text)
    return folder


# Reading the output

def test_parse_complete_output(tmp_path):
    figures = passives.parse(write_output(tmp_path, TEXT))
    assert set(figures) == set(passives.FIGURES)
    assert figures["c_unit"] == pytest.approx(2.26845e-13)
    assert figures["r_xhigh_bar_t85"] == pytest.approx(29580.9)


@pytest.mark.parametrize("text", [
    TEXT[:TEXT.index(DONE)],
    TEXT.replace("c_unit = 2.26845E-13", "c_unit = 2.268x5E-13"),
    TEXT.replace("c_plate = 1.81805E-12\n", ""),
    TEXT.replace("switch_ron = 603.077", "switch_ron = -603.077"),
    TEXT.replace("r_pair = 24994.3", "r_pair = nan"),
], ids=["no_done_marker", "garbled_number", "missing_name", "negative", "nan"])
def test_parse_broken_output(tmp_path, text):
    assert text != TEXT
    with pytest.raises(SimError):
        passives.parse(write_output(tmp_path, text))


def test_parse_missing_output(tmp_path):
    with pytest.raises(SimError, match="cannot read"):
        passives.parse(tmp_path)


# Decks

def test_decks(found):
    jobs = passives.jobs(found)
    assert [job.name for job in jobs] == [corner.name for corner in found]
    assert len({job.folder for job in jobs}) == len(jobs)
    for job, corner in zip(jobs, found):
        assert ".lib " not in job.deck
        assert f".temp {corner.temp}" in job.deck
        assert f"vgate gon 0 {corner.vdd}" in job.deck
        assert job.deck.count(".control") == 1
        assert job.inputs


@pytest.mark.parametrize("params, message", [
    ({"mim_plate_um": 40}, "outside"),
    ({"mim_unit_um": 30, "mim_plate_um": 20}, "larger than the unit"),
    ({"switch_l": 0.1}, "under the minimum"),
    ({"high_long_l": 5}, "longer than"),
    ({"switch_wide": 2}, "unknown"),
])
def test_refused_parameters(found, params, message):
    with pytest.raises(ValueError, match=message):
        passives.jobs(found[:1], params)


# Spread without ngspice

def figures(r_pair, c_unit, c_plate):
    return {"r_pair": r_pair, "c_unit": c_unit, "c_plate": c_plate, "switch_ron": 600.0, "switch_coff": 1e-15}


def test_spread_needs_reference():
    with pytest.raises(SpreadError, match="'tt'"):
        passives.spread({"ss": figures(2, 2, 2), "ff": figures(1, 1, 1)})
    with pytest.raises(SpreadError, match="'tt'"):
        passives.describe({"ss": figures(2, 2, 2)})


def test_spread_in_either_order():
    tt, ss = figures(25e3, 226.8e-15, 1818e-15), figures(28.9e3, 257.5e-15, 2040e-15)
    forward = passives.spread({"tt": tt, "ss": ss})
    backward = passives.spread({"ss": ss, "tt": tt})
    assert forward == backward
    assert forward["tt"]["pair"] == 1
    assert forward["ss"]["pair"] == pytest.approx(28.9 / 25)
    assert forward["ss"]["cutoff_unit"] == pytest.approx(1 / (28.9 / 25 * 257.5 / 226.8))
    assert passives.spread({"tt": tt, "ss": ss}, reference="ss")["tt"]["pair"] == pytest.approx(25 / 28.9)
    assert passives.describe({"tt": tt, "ss": ss}) == passives.describe({"ss": ss, "tt": tt})


# Runs of ngspice against the review

@pytest.mark.tool
def test_all_corners_run(results, found, say):
    assert set(results) == {corner.name for corner in found}
    table = passives.describe(results, order=[corner.name for corner in found])
    for line in table.splitlines():
        say(line)


@pytest.mark.tool
@pytest.mark.parametrize("corner, review, ratio", [
    ("tt", 228.6e-15, 1.0),
    ("ss", 259.4e-15, 1.135),
    ("ff", 199.8e-15, 0.874),
])
def test_mim_unit(results, say, corner, review, ratio):
    c_unit = results[corner]["c_unit"]
    spread = passives.spread(results)[corner]["unit"]
    say(f"MIM unit at {corner}: {c_unit * 1e15:.1f} fF, {spread:.3f} of tt; review {review * 1e15:.1f} fF, {ratio:.3f}")
    assert c_unit == pytest.approx(review, rel=0.01)
    assert spread == pytest.approx(ratio, rel=0.015)


@pytest.mark.tool
@pytest.mark.parametrize("corner, review", [("ss", 1.164), ("ff", 0.838)])
def test_pair_ratio(results, say, corner, review):
    pair = passives.spread(results)[corner]["pair"]
    say(f"bias pair at {corner}: {pair:.3f} of tt, review {review:.3f}")
    assert pair == pytest.approx(review, rel=0.015)


@pytest.mark.tool
def test_xhigh_bar_without_temperature_coefficient(results, say):
    f = results["tt"]
    bars = [f[f"r_xhigh_bar_{passives.tag(temp)}"] for temp in passives.TEMPS]
    highs = [f[f"r_high_long_{passives.tag(temp)}"] for temp in passives.TEMPS]
    say("xhigh_po l = 20 um at tt, -40/27/85 C: " + ", ".join(f"{r / 1e3:.3f}" for r in bars) + " kOhm")
    say("high_po l = 20 um at tt, -40/27/85 C: " + ", ".join(f"{r / 1e3:.3f}" for r in highs) + " kOhm")
    for r in bars:
        assert r == pytest.approx(29.59e3, rel=0.001)

    # Show that the runs changed temperature, by the high_po bar's tc1
    assert highs[2] / highs[0] == pytest.approx(1 + 0.514e-3 * 125, rel=0.01)


@pytest.mark.tool
def test_untrimmed_cutoff_span(results, say):
    cutoff = [ratios["cutoff_unit"] for ratios in passives.spread(results).values()]
    say(f"untrimmed cutoff {min(cutoff):.3f} to {max(cutoff):.3f} of tt, review 0.757 to 1.376")
    assert min(cutoff) == pytest.approx(0.757, rel=0.015)
    assert max(cutoff) == pytest.approx(1.376, rel=0.015)


@pytest.mark.tool
@pytest.mark.xfail(strict=True, reason="1/gds leaves out the drain and source diffusion resistance: "
                   "at tt Ron reads 603.1 ohm and 1/gds 533.1 ohm, 11.6% apart")
def test_switch_ron_against_gds(results, say):
    for name, f in results.items():
        say(f"switch at {name}: Ron {f['switch_ron']:.1f} ohm, 1/gds {1 / f['switch_gds']:.1f} ohm")
    for f in results.values():
        assert 1 / f["switch_gds"] == pytest.approx(f["switch_ron"], rel=0.05)


@pytest.mark.tool
def test_switch_ron_against_small_signal(results, say):
    for name, f in results.items():
        say(f"switch at {name}: Ron {f['switch_ron']:.1f} ohm, small-signal {f['switch_ron_ac']:.1f} ohm")
        assert f["switch_ron_ac"] == pytest.approx(f["switch_ron"], rel=0.05)

"""supply path study: its shares, its reader, the worst sample and the study against the psrr bench"""

import math
from pathlib import Path

import pytest

from hodgmcsizer import cli, nodes, spec
from hodgmcsizer.benches import psrr, runs, supply_path
from hodgmcsizer.benches.supply_path import PathError

from conftest import corner_named

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "rxlpf"
REPORT = ROOT / "doc" / "reports" / "rxlpf_supply_path.txt"
# The psrr bench's supply path at its first and last frequency, printed after its last figure
LAST_ECHO = '  echo "psrr_db = $&psrr_db"\n'


def gains(full, vbn, both, vcm):
    return {"full": full, "vbn": vbn, "both": both, "vcm": vcm}


def output(moved=(0.0, 0.0, 0.0, 0.0), drop=None, garble=None):
    lines = ["code = 7"]
    for case, value in zip(("full", "vbn", "both", "vcm"), moved):
        lines.append(f"{case}_moved_v = {value:g}")
        for point in ("f10hz", "f1mhz"):
            lines += [f"{case}_{point}_re = 0.004", f"{case}_{point}_im = -0.001"]
    lines += ["diff_f10hz = 0.93", "diff_f1mhz = 0.87", supply_path.DONE]
    if drop:
        lines = [line for line in lines if not line.startswith(drop + " ")]
    if garble:
        lines = [f"{garble} = 4e-3V" if line.startswith(garble + " ") else line for line in lines]
    return "\n".join(lines) + "\n"


# Shares

def test_shares_of_a_hand_case():
    # vbn carries 0.2, vcm 0.3 and the rest 0.5 of a gain of 1, all in phase
    found = supply_path.shares(gains(1.0 + 0j, 0.8 + 0j, 0.5 + 0j, 0.7 + 0j))
    assert found["projection"] == pytest.approx({"vbn": 0.2, "vcm": 0.3, "direct": 0.5})
    assert found["magnitude"] == pytest.approx({"vbn": 0.2, "vcm": 0.3, "direct": 0.5})
    assert found["closure"] == pytest.approx(0, abs=1e-12)


def test_shares_of_a_part_in_quadrature():
    # A part at right angles to the whole projects to nothing but keeps its magnitude
    found = supply_path.shares(gains(1.0 + 0j, 1.0 - 0.5j, 1.0 - 0.5j, 1.0 + 0.5j))
    assert found["projection"]["vbn"] == pytest.approx(0, abs=1e-12)
    assert found["magnitude"]["vbn"] == pytest.approx(0.5)
    assert found["closure"] == pytest.approx(abs(0.5j + -0.5j + (1 - 0.5j) - 1))


def test_shares_of_a_sign_of_a_part_that_cancels():
    # Holding vcm raises the gain, so its part works against the rest
    found = supply_path.shares(gains(1.0 + 0j, 1.0 + 0j, 1.2 + 0j, 1.2 + 0j))
    assert found["projection"] == pytest.approx({"vbn": 0.0, "vcm": -0.2, "direct": 1.2})


def test_shares_refuse_a_gain_of_zero():
    with pytest.raises(PathError, match="exact zero"):
        supply_path.shares(gains(0j, 0j, 0j, 0j))


# Reader

def test_read_takes_every_case_and_point():
    found = supply_path.read(output())
    assert found["code"] == 7
    assert found["gains"]["vcm"]["f1mhz"] == pytest.approx(0.004 - 0.001j)
    assert found["diff"] == pytest.approx({"f10hz": 0.93, "f1mhz": 0.87})


@pytest.mark.parametrize("moved, passes", [(0.99e-4, True), (1.01e-4, False)])
def test_read_refuses_a_hold_that_moved_the_operating_point(moved, passes):
    # Just inside and just past the limit, on the held cases in both places
    for place in (1, 3):
        values = [0.0] * 4
        values[place] = moved
        if passes:
            supply_path.read(output(moved=values))
        else:
            with pytest.raises(PathError, match="moved the operating point"):
                supply_path.read(output(moved=values))


@pytest.mark.parametrize("name", ["code", "vbn_moved_v", "both_f1mhz_im", "diff_f10hz"])
def test_read_refuses_a_missing_figure(name):
    with pytest.raises(PathError, match="missing"):
        supply_path.read(output(drop=name))


@pytest.mark.parametrize("name", ["vcm_f10hz_re", "full_moved_v"])
def test_read_refuses_a_garbled_figure(name):
    with pytest.raises(PathError, match="not a number"):
        supply_path.read(output(garble=name))


def test_read_refuses_a_run_that_did_not_end():
    with pytest.raises(PathError, match="did not reach"):
        supply_path.read(output().replace(supply_path.DONE, ""))


# The worst sample

@pytest.mark.parametrize("found, seed", [({3: 41.0, 7: 44.0}, 3), ({3: 44.0, 7: 41.0}, 7), ({3: 41.0, 7: 41.0}, 3)])
def test_worst_seed_takes_the_least_psrr_and_the_lower_seed_on_a_tie(found, seed):
    assert supply_path.worst_seed(found) == seed


def test_worst_seed_refuses_no_sample():
    with pytest.raises(PathError, match="no psrr sample"):
        supply_path.worst_seed({})


# The committed report

def test_the_committed_report_closes_at_10_hz(say):
    # The three parts add up to the whole gain within 1% at 10 Hz, where the study is linear
    lines = [line.split() for line in REPORT.read_text().splitlines()]
    rows = [words for words in lines if len(words) == 14 and words[2].isdigit() and words[3:5] == ["10", "Hz"]]
    assert len(rows) == len(cli.PATH_CORNERS), f"{REPORT} holds {len(rows)} rows at 10 Hz"
    for words in rows:
        say(f"{words[0]} seed {words[1]}: closure {words[-1]} at 10 Hz")
        assert float(words[-1]) < 0.01


# The study against the psrr bench

@pytest.mark.tool
def test_the_study_draws_the_benchs_sample(tmp_path, say):
    # The study's block as it stands and the psrr bench give one supply gain at one seed, so the
    # study takes apart the bench's own sample
    corner, seed = corner_named("ss_rclow"), 10
    design = spec.load(ROOT / "specs" / "rxlpf.toml")
    order = nodes.read(BUILT / "ladder.json")["order"]
    deck = supply_path.deck(cli.block_state(design), order, design.trim_bits, design.cutoff_hz, design.load_f,
                            "test", "tests/test_supply_path.py")
    study = supply_path.run(deck, corner, BUILT, tmp_path / "study", order, seed)
    bench = psrr.BENCH.read_text()
    assert bench.count(LAST_ECHO) == 1, "the psrr bench's last line moved"
    last = round(psrr.POINTS_PER_DECADE * math.log10(psrr.STOP_HZ / psrr.START_HZ))
    bench = bench.replace(LAST_ECHO, LAST_ECHO + f'  let low = supply[0]\n  let high = supply[{last}]\n'
                                                 '  echo "low = $&low"\n  echo "high = $&high"\n')
    text = runs.run(bench, corner, BUILT, tmp_path / "bench", "psrr", order, seed=seed)
    found = {line.split()[0]: float(line.split()[2]) for line in text.splitlines()
             if line.startswith(("low =", "high ="))}
    assert set(found) == {"low", "high"}, "the bench printed no supply gain"
    for name, point in (("low", "f10hz"), ("high", "f1mhz")):
        mine = abs(study["gains"]["full"][point])
        say(f"{point}: {mine:.5e} from the study, {found[name]:.5e} from the bench")
        assert mine == pytest.approx(found[name], rel=1e-3)
    assert study["code"] == psrr.read(text)["code"]

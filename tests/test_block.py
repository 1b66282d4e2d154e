"""rxlpf at tt: the ac and supply benches against the sizing's predictions"""

import json
from pathlib import Path

import pytest

from hodgmcsizer import corners, nodes
from hodgmcsizer.benches import ac, runs, supply
from hodgmcsizer.cells import caps

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "rxlpf"
BITS, SPAN = 3, (0.75, 1.30)
PREDICTION = 0.10


def tt_corner():
    found = corners.load(ROOT / "signoff" / "rxlpf.limits.toml", ROOT / "specs" / "rxlpf.toml")
    return next(c for c in found if c.name == "tt")


@pytest.fixture(scope="module")
def record():
    assert (BUILT / "ladder.json").is_file(), "run 'make rxlpf' first"
    return nodes.read(BUILT / "ladder.json")


@pytest.fixture(scope="module")
def ac_tt(record, tmp_path_factory):
    work = tmp_path_factory.mktemp("ac_tt")
    return ac.read(runs.run(ac.BENCH.read_text(), tt_corner(), BUILT, work, "ac", record["order"]), BITS)


@pytest.fixture(scope="module")
def supply_tt(record, tmp_path_factory):
    work = tmp_path_factory.mktemp("supply_tt")
    return supply.read(runs.run(supply.BENCH.read_text(), tt_corner(), BUILT, work, "supply", record["order"]))


@pytest.mark.tool
def test_cutoff_at_the_chosen_code_against_the_ladder_model(record, ac_tt, say):
    code = ac_tt["code"]
    predicted = record["corners"]["tt"]["figures"]["f3db_hz"] / caps.factor(code, BITS, SPAN)
    measured = ac_tt["f3db_mhz"] * 1e6
    say(f"code {code}: {measured / 1e6:.4f} MHz in ngspice, {predicted / 1e6:.4f} MHz by the ladder model "
        f"({(measured / predicted - 1) * 100:+.2f}%)")
    assert measured == pytest.approx(predicted, rel=PREDICTION)


@pytest.mark.tool
def test_supply_current_against_the_bias_stage(supply_tt, say):
    predicted = json.loads((BUILT / "bias.json").read_text())["supply"]["tt"]
    measured = supply_tt["idd_ua"] * 1e-6
    say(f"supply at tt: {measured * 1e6:.2f} uA in ngspice, {predicted * 1e6:.2f} uA predicted")
    assert measured == pytest.approx(predicted, rel=PREDICTION)


@pytest.mark.tool
def test_vcm_of_the_block_against_the_bias_cell_alone(supply_tt, say):
    alone = json.loads((BUILT / "bias.json").read_text())["runs"]["tt"]["vcm"]
    say(f"vcm at tt: {supply_tt['vcm_v']:.4f} V in the block, {alone:.4f} V from the cell alone")
    assert supply_tt["vcm_v"] == pytest.approx(alone, abs=5e-3)


@pytest.mark.parametrize("bench", [ac.BENCH, supply.BENCH])
def test_committed_benches_are_current(bench):
    built = BUILT / bench.name
    assert built.is_file(), "run 'make rxlpf' first"
    assert (ROOT / bench).read_text() == built.read_text(), f"{bench} differs from the benches stage's; copy it over"


def test_supply_read_refuses_a_missing_or_repeated_figure():
    from hodgmcsizer.sim import SimError

    with pytest.raises(SimError, match="printed no vcm_v"):
        supply.read("idd_ua = 171.0\n")
    with pytest.raises(SimError, match="printed twice"):
        supply.read("idd_ua = 171.0\nidd_ua = 172.0\nvcm_v = 0.78\n")

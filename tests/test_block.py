"""rxlpf at tt: the ac, supply, noise and hd3 benches against the tool's predictions"""

import json
from pathlib import Path

import pytest

from hodgmcsizer import nodes, sizes
from hodgmcsizer.benches import ac, hd3, noise, noise_budget, psrr, runs, state, supply
from hodgmcsizer.benches.runs import RunError
from hodgmcsizer.cells import caps

from conftest import corner_named, fourier_dbc

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "rxlpf"
BITS, SPAN = 3, (0.75, 1.30)
PREDICTION = 0.10
HD3_PREDICTION_DB = 3.0


@pytest.fixture(scope="module")
def record():
    assert (BUILT / "ladder.json").is_file(), "run 'make rxlpf' first"
    return nodes.read(BUILT / "ladder.json")


@pytest.fixture(scope="module")
def ac_tt(record, tmp_path_factory):
    work = tmp_path_factory.mktemp("ac_tt")
    return ac.read(runs.run(ac.BENCH.read_text(), corner_named("tt"), BUILT, work, "ac", record["order"]), BITS)


@pytest.fixture(scope="module")
def supply_tt(record, tmp_path_factory):
    work = tmp_path_factory.mktemp("supply_tt")
    return supply.read(runs.run(supply.BENCH.read_text(), corner_named("tt"), BUILT, work, "supply", record["order"]))


@pytest.fixture(scope="module")
def noise_tt(record, tmp_path_factory):
    work = tmp_path_factory.mktemp("noise_tt")
    return noise.read(runs.run(noise.BENCH.read_text(), corner_named("tt"), BUILT, work, "noise", record["order"]))


@pytest.fixture(scope="module")
def hd3_tt(record, tmp_path_factory):
    # The committed deck with ngspice's own fourier of the output after its last line
    work = tmp_path_factory.mktemp("hd3_tt")
    deck = hd3.BENCH.read_text()
    shape = hd3.bench_shape(deck)
    text = runs.run(deck.replace("\n.endc\n", f"\nfourier {shape.tone_hz:g} vout\n.endc\n"), corner_named("tt"), BUILT,
                    work, "hd3", record["order"])
    assert hd3.DONE in text, "the hd3 run did not end"
    return {**hd3.measure_run(work, shape), "fourier_dbc": fourier_dbc(text, "vout")}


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


@pytest.mark.tool
def test_noise_against_the_ladder_prediction(record, noise_tt, say):
    predicted = record["noise"]["total_uvrms"]
    measured = noise_tt["vnoise_uvrms"]
    say(f"noise at tt: {measured:.2f} uVrms in ngspice, {predicted:.2f} uVrms predicted "
        f"({(measured / predicted - 1) * 100:+.1f}%)")
    assert measured == pytest.approx(predicted, rel=PREDICTION)


@pytest.mark.tool
def test_units_noise_of_the_sizing_stage_against_the_budget(say):
    # The sizing stage sees the units alone; the budget's units group is their share of the bench
    predicted = sizes.load_prediction(BUILT / "sizing.json")["block_noise_units"] * 1e6
    text = (ROOT / "doc" / "reports" / "rxlpf_noise.txt").read_text()
    measured = noise_budget.group_from_report(text, "units")
    say(f"units' noise at tt: {measured:.2f} uVrms of the bench, {predicted:.2f} uVrms by the sizing stage "
        f"({(measured / predicted - 1) * 100:+.1f}%)")
    assert measured == pytest.approx(predicted, rel=PREDICTION)


@pytest.mark.tool
def test_hd3_against_the_sizing_prediction(hd3_tt, say):
    # The prediction takes every unit, the terminations too, as rxlpf_gm and leaves out the loads
    predicted = sizes.read_json(BUILT / "sizing.json")["hd3"]["tt"]
    say(f"HD3 at tt: output {hd3_tt['hd3_dbc']:.1f} dBc in ngspice, {predicted['output_dbc']:.1f} dBc predicted; "
        f"node 1 at 300 kHz {hd3_tt['node1_hd3_dbc']:.1f} dBc")
    assert hd3_tt["hd3_dbc"] == pytest.approx(predicted["output_dbc"], abs=HD3_PREDICTION_DB)


@pytest.mark.tool
def test_hd3_post_step_against_fourier_on_the_block(hd3_tt, say):
    # fourier takes the last period on its own grid, the post step whole periods of the run's grid
    say(f"HD3 at tt: {hd3_tt['hd3_dbc']:.2f} dBc by the post step, {hd3_tt['fourier_dbc']:.2f} dBc by fourier")
    assert hd3_tt["hd3_dbc"] == pytest.approx(hd3_tt["fourier_dbc"], abs=1.0)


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


@pytest.mark.tool
def test_supply_bench_finds_the_conducting_state_with_a_hard_mismatch_draw(record, tmp_path, say):
    # Without the bench's nodeset, this draw at ff_rchigh solved to vcm at 2.09 V and 377 uA
    corner = corner_named("ff_rchigh")
    figures = supply.read(runs.run(supply.BENCH.read_text(), corner, BUILT, tmp_path, "supply", record["order"],
                                   seed=2))
    say(f"ff_rchigh, mismatch seed 2: vcm {figures['vcm_v']:.4f} V, {figures['idd_ua']:.1f} uA")
    assert 0.5 < figures["vcm_v"] < corner.vdd - 0.2
    assert figures["idd_ua"] < 300


@pytest.mark.tool
def test_ac_bench_finds_the_conducting_state_with_a_hard_mismatch_draw(record, tmp_path, say):
    # Without source stepping, this draw at tt solved to nodes below avss and 41 dB of passband loss
    figures = ac.read(runs.run(ac.BENCH.read_text(), corner_named("tt"), BUILT, tmp_path, "ac", record["order"], seed=11),
                      BITS)
    say(f"tt, mismatch seed 11: code {figures['code']}, {figures['f3db_mhz']:.4f} MHz, {figures['gain_db']:+.3f} dB")
    assert abs(figures["gain_db"]) < 0.5 and 1.35 < figures["f3db_mhz"] < 1.65


# Before the starting guesses and the check of the state, the first three draws read -15.02,
# -106.16 and 25.98 dB. On the multiplier's longer mirror, source stepping lands on another state
# at ss_cold with seeds 7 and 8, and the second solve from gmin stepping finds the normal one.
HARD_PSRR_DRAWS = [("ss_cold", 1, False), ("ss_cold", 15, False), ("ff_rchigh", 2, False), ("ss_cold", 7, True),
                   ("ss_cold", 8, True)]


@pytest.mark.tool
@pytest.mark.parametrize("corner_name, seed, again", HARD_PSRR_DRAWS)
def test_psrr_bench_holds_the_normal_state_with_a_hard_mismatch_draw(record, tmp_path, corner_name, seed, again,
                                                                     say):
    say(f"running ngspice: {psrr.BENCH} at {corner_name}, mismatch seed {seed}")
    deck = psrr.BENCH.read_text()
    try:
        text = runs.run(deck, corner_named(corner_name), BUILT, tmp_path, "psrr", record["order"], seed=seed)
    except RunError as error:
        say(str(error))
        raise
    found = psrr.read(text)
    retries = state.read(text, deck)
    say(f"{len(retries)} checks solved a second time")
    assert bool(retries) == again
    say(f"code {found['code']}, {found['psrr_db']:.2f} dB, every check of the state passed")

"""Reports of the crossings stage: HD3 beside the windows, PSRR over samples, noise"""

import pytest

from hodgmcsizer.benches import hd3_report, noise, psrr

WINDOWS = [(0.78, 0.84), (0.75, 0.90), (0.76, 0.88)]


def tone(output, node1=-60.0, code=3):
    return {"code": code, "hd3_dbc": output, "node1_hd3_dbc": node1}


def predicted(output=-50.0, node1=-55.0):
    return {"output_dbc": output, "node1_peak_dbc": node1}


def describe(tones, peaks):
    names = list(tones)
    return hd3_report.describe(tones, peaks, {n: predicted() for n in names}, {n: WINDOWS for n in names},
                               {n: 0.80 for n in names}, -40.0, 6.0, 300e3, 1.547e6, "test")


def test_window_distance_is_the_nearer_edge_and_negative_outside():
    assert hd3_report.window_distance(0.80, (0.78, 0.84)) == pytest.approx(0.02)
    assert hd3_report.window_distance(0.83, (0.78, 0.84)) == pytest.approx(0.01)
    assert hd3_report.window_distance(0.77, (0.78, 0.84)) == pytest.approx(-0.01)
    assert hd3_report.window_distance(0.85, (0.78, 0.84)) == pytest.approx(-0.01)


@pytest.mark.parametrize("output, peak, missed", [
    (-46.1, -46.1, []), (-45.9, -50.0, ["ss_cold"]), (-50.0, -45.9, ["ss_cold"]),
], ids=["inside", "output past", "node 1 past"])
def test_hd3_report_names_a_corner_past_the_aim(output, peak, missed):
    text, found = describe({"tt": tone(-52.0), "ss_cold": tone(output)},
                           {"tt": tone(-60.0, -58.0), "ss_cold": tone(-60.0, peak)})
    print(text)
    assert found == missed
    assert ("holds 6 dB inside the limit at every corner" in text) == (not missed)


def test_hd3_report_prints_every_node_window():
    text, _ = describe({"tt": tone(-52.0)}, {"tt": tone(-60.0, -58.0)})
    row = next(line for line in text.splitlines() if line.startswith("tt"))
    assert row.split()[-3:] == ["+20.0", "+50.0", "+40.0"]


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "backward"])
def test_psrr_report_takes_the_least_sample_and_its_seed(order):
    seeds = (1, 2, 3)[::order]
    samples = [{"psrr_db": 62.5}, {"psrr_db": 55.25}, {"psrr_db": 70.0}][::order]
    text = psrr.describe_runs({"tt": samples}, 40.0, seeds, "test")
    row = next(line for line in text.splitlines() if line.startswith("tt"))
    assert row.split() == ["tt", "55.25", "2", "62.50", "0", "0", "+15.25", "0"]
    assert "Every sample that ran holds 40 dB" in text and "Every sample that ran holds 46 dB" in text


@pytest.mark.parametrize("least, under", [(39.99, 1), (40.0, 0)], ids=["just under", "at the limit"])
def test_psrr_report_counts_samples_under_the_limit(least, under):
    text = psrr.describe_runs({"ss": [{"psrr_db": least}, {"psrr_db": 41.0}]}, 40.0, (1, 2), "test")
    row = next(line for line in text.splitlines() if line.startswith("ss"))
    assert int(row.split()[4]) == under
    assert ("Some samples lie under 40 dB at ss." in text) == bool(under)


@pytest.mark.parametrize("least, below", [(45.99, 1), (46.0, 0)], ids=["just under", "at the budget"])
def test_psrr_report_counts_samples_under_the_budget(least, below):
    # The budget is the limit with 6 dB of margin
    text = psrr.describe_runs({"ss": [{"psrr_db": least}, {"psrr_db": 51.0}]}, 40.0, (1, 2), "test")
    row = next(line for line in text.splitlines() if line.startswith("ss"))
    assert int(row.split()[5]) == below
    assert ("Some samples lie under 46 dB at ss." in text) == bool(below)


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "backward"])
def test_psrr_report_names_a_refused_sample_and_never_ranks_it(order):
    seeds = (4, 7, 9)[::order]
    samples = [{"psrr_db": 52.0}, None, {"psrr_db": 48.0}][::order]
    text = psrr.describe_runs({"ss_cold": samples}, 40.0, seeds, "test")
    row = next(line for line in text.splitlines() if line.startswith("ss_cold"))
    assert row.split() == ["ss_cold", "48.00", "9", "52.00", "0", "0", "+8.00", "1"]
    assert "The check of the state refused ss_cold seed 7." in text


def test_psrr_report_of_a_corner_whose_every_sample_was_refused():
    text = psrr.describe_runs({"ss_cold": [None, None]}, 40.0, (1, 2), "test")
    row = next(line for line in text.splitlines() if line.startswith("ss_cold"))
    assert row.split() == ["ss_cold", "2"]
    assert "Some samples lie under" not in text
    assert "refused ss_cold seed 1, ss_cold seed 2." in text


def test_noise_report_gives_the_distance_to_the_limit():
    text = noise.describe_runs({"tt": {"code": 3, "vnoise_uvrms": 200.5}}, 200.0, "test")
    assert text.splitlines()[-1].split() == ["tt", "3", "200.50", "-0.50"]

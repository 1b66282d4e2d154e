"""ac bench: the trim search, its reader and the trim study"""

import math
from pathlib import Path

import pytest

from hodgmcsizer import sim
from hodgmcsizer.benches import ac, state
from hodgmcsizer.benches.ac import AcError

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "rxlpf"
BENCH = ROOT / "benches" / "ac.sp"
STANDIN = ROOT / "tests" / "cases" / "trim_standin.spice"
LOAD_F = 0.5e-12


def output(code=3, cutoffs=None, **figures):
    cutoffs = {c: 1.5e6 / (0.75 + 0.55 * c / 7) * 1.02 for c in range(8)} if cutoffs is None else cutoffs
    lines = [f"f3db_c{c}             =  {value:e}" for c, value in cutoffs.items()]
    values = {"f3db_mhz": cutoffs.get(code, 1.5e6) / 1e6, "att4m5_db": 28.0, "gain_db": 0.01, **figures}
    lines.append(f"code = {code}")
    lines += [f"{name} = {value}" for name, value in values.items()]
    return "\n".join(lines)


# Reader

def test_read_takes_the_chosen_code_and_every_cutoff():
    found = ac.read(output(), 3)
    assert found["code"] == 3 and len(found["cutoffs"]) == 8
    assert found["f3db_mhz"] == pytest.approx(found["cutoffs"][3] / 1e6)


@pytest.mark.parametrize("drop, message", [
    ("code", "printed no code"),
    ("f3db_mhz", "printed no f3db_mhz"),
    ("gain_db", "printed no gain_db"),
])
def test_read_refuses_a_missing_figure(drop, message):
    text = "\n".join(line for line in output().splitlines() if not line.startswith(drop + " "))
    with pytest.raises(AcError, match=message):
        ac.read(text, 3)


def test_read_refuses_a_garbled_figure():
    with pytest.raises(AcError, match="unread"):
        ac.read(output().replace("att4m5_db = 28.0", "att4m5_db = 28.0dB"), 3)


def test_read_refuses_a_code_out_of_range():
    with pytest.raises(AcError, match="not one of the 8 codes"):
        ac.read(output(code=8), 3)


def test_read_refuses_a_chosen_code_without_its_cutoff():
    cutoffs = {c: 1.5e6 for c in range(8) if c != 3}
    with pytest.raises(AcError, match="no cutoff of its own"):
        ac.read(output(code=3, cutoffs=cutoffs), 3)


# Choice of the code

@pytest.mark.parametrize("below, above, chosen", [(1.49e6, 1.52e6, 0), (1.48e6, 1.51e6, 1)])
def test_closest_takes_the_nearer_side_in_both_orders(below, above, chosen):
    assert ac.closest({0: below, 1: above}, 1.5e6) == chosen
    assert ac.closest({1: above, 0: below}, 1.5e6) == chosen


def test_closest_takes_the_lower_code_on_a_tie():
    assert ac.closest({4: 1.6e6, 2: 1.4e6}, 1.5e6) == 2


def test_closest_of_nothing_fails():
    with pytest.raises(AcError):
        ac.closest({}, 1.5e6)


def test_reach_of_the_other_span_by_hand():
    # 0.8 + 0.4 k / 7 of C0: codes 3 and 4 give 1.5447 and 1.4583 MHz for 1.5 MHz at C0
    code, cutoff = ac.reach(1.5e6, 3, (0.8, 1.2), 1.5e6)
    assert code == 4
    assert cutoff == pytest.approx(1.5e6 / (0.8 + 1.6 / 7))


def test_untrimmed_is_the_chosen_cutoff_times_its_capacitance():
    found = ac.read(output(code=2), 3)
    assert ac.untrimmed(found, 3, (0.75, 1.30)) == pytest.approx(found["cutoffs"][2] * (0.75 + 1.1 / 7))


@pytest.mark.parametrize("shift, outside", [(-1.0e3, ["tt"]), (1.0e3, [])])
def test_trim_study_names_a_cutoff_just_past_the_window(shift, outside):
    cutoff = 1.35e6 + shift
    found = {"tt": {"code": 0, "f3db_mhz": cutoff / 1e6, "att4m5_db": 28.0, "gain_db": 0.0,
                    "cutoffs": {0: cutoff}}}
    _, past, _ = ac.describe_trim(found, {"tt": 1.0e6}, 3, (0.75, 1.30), (0.8, 1.2), (1.35e6, 1.65e6), 1.5e6,
                                  "test")
    assert past == outside


# The committed deck on a stand-in of known cutoffs

def standin_run(tmp_path, rs, cfix, cstep):
    deck = BENCH.read_text()
    title, _, body = deck.partition("\n")
    header = [f".include {STANDIN}", f".param vdd=1.2 rs={rs:g} cfix={cfix:g} cstep={cstep:g}"]
    path = tmp_path / "ac.sp"
    path.write_text(title + "\n" + "\n".join(header) + "\n" + body)
    text = sim.run_deck(path, tmp_path)
    state.read_log(tmp_path / "ac.log", deck)
    return text


def hand_cutoffs(rs, cfix, cstep):
    return {code: 1 / (2 * math.pi * rs * (cfix + LOAD_F + code * cstep)) for code in range(8)}


@pytest.mark.tool
@pytest.mark.parametrize("rs", [20e3, 22e3])
def test_search_on_a_stand_in_of_known_cutoffs(tmp_path, rs, say):
    cfix, cstep = 3.0e-12, 0.45e-12
    hand = hand_cutoffs(rs, cfix, cstep)
    expected = ac.closest(hand, 1.5e6)
    say(f"rs {rs / 1e3:g} kOhm: codes by hand " + ", ".join(f"{c}:{f / 1e6:.3f}" for c, f in hand.items())
        + f" MHz, closest {expected}")
    found = ac.read(standin_run(tmp_path, rs, cfix, cstep), 3)
    say(f"the deck chose code {found['code']}, {found['f3db_mhz']:.4f} MHz, {found['att4m5_db']:.2f} dB at 4.5 MHz")
    assert found["code"] == expected
    # The search's measure interpolates linearly between sweep points 2.3% apart
    for code, value in hand.items():
        assert found["cutoffs"][code] == pytest.approx(value, rel=1e-2)
    fc = hand[expected]
    assert found["att4m5_db"] == pytest.approx(10 * math.log10(1 + (4.5e6 / fc) ** 2), abs=0.05)
    assert found["gain_db"] == pytest.approx(-10 * math.log10(1 + (1e5 / fc) ** 2), abs=0.01)


def test_the_two_stand_ins_pick_from_both_sides():
    # 20 kOhm picks a code above the aim, 22 kOhm one below it
    above = hand_cutoffs(20e3, 3.0e-12, 0.45e-12)
    below = hand_cutoffs(22e3, 3.0e-12, 0.45e-12)
    assert above[ac.closest(above, 1.5e6)] > 1.5e6 > below[ac.closest(below, 1.5e6)]


@pytest.mark.tool
def test_search_without_a_crossing_prints_no_cutoff(tmp_path, say):
    # Every code's cutoff lies far above the sweep's 20 MHz
    text = standin_run(tmp_path, 10.0, 1e-13, 1e-14)
    say("no code crosses inside the sweep")
    assert "no code falls 3 dB" in text
    with pytest.raises(AcError, match="printed no"):
        ac.read(text, 3)


def test_read_code_takes_the_one_printed_code():
    assert ac.read_code("f3db_c3 = 1.5e6\ncode = 3\n", 3) == 3


@pytest.mark.parametrize("text, message", [
    ("f3db_c3 = 1.5e6\n", "0 times"),
    ("code = 3\ncode = 4\n", "2 times"),
    ("code = 3.5\n", "unread code"),
    ("code = 8\n", "not one of the 8 codes"),
])
def test_read_code_refuses_a_missing_repeated_garbled_or_wrong_code(text, message):
    with pytest.raises(AcError, match=message):
        ac.read_code(text, 3)

"""State of the block in the filter benches: the starting guesses, the check and its reader"""

import json
import re
import shutil
from pathlib import Path

import pytest

from hodgmcsizer import sim
from hodgmcsizer.benches import runs, state
from hodgmcsizer.benches.runs import RunError
from hodgmcsizer.benches.state import StateError

from conftest import MISSING_NODESET, corner_named, passing_log

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "rxlpf"
STANDIN = ROOT / "tests" / "cases" / "state_standin.spice"
SUPPLY = ROOT / "benches" / "supply.sp"
FILTER_BENCHES = ("ac", "noise", "hd3", "psrr", "supply", "startup", "startup_forced")
# Checks that each committed bench makes: one a code of the trim search and one a measuring run
CHECKS = {"ac": 8, "noise": 9, "hd3": 9, "psrr": 10, "supply": 1, "startup": 1, "startup_forced": 1}
VDD, VCM = 1.2, 0.8
# Levels of the stand-in's nets in a normal state
NORMAL = {"vcm_v": VCM, "vbn_v": 0.53, "vbp_v": 0.62, "cm1_v": 0.67, "cm2_v": 0.67, "cm3_v": 0.67,
          "n1p_v": VCM + 0.1, "n1n_v": VCM - 0.1, "n2p_v": VCM - 0.2, "n2n_v": VCM + 0.2,
          "outp_v": VCM, "outn_v": VCM}


# Reader of the state lines

def test_read_passes_every_check_of_the_deck():
    state.read(passing_log(SUPPLY.read_text()), SUPPLY.read_text())


@pytest.mark.parametrize("text, message", [
    (f"{state.FAILED} xdut.n2n=-0.562266 cm_error(outp,outn)=-0.253623\n",
     "xdut.n2n at -0.562266, cm_error(outp,outn) at -0.253623"),
    (f"{state.FAILED} xdut.xcore.cm2=missing\n", "xdut.xcore.cm2 at missing"),
], ids=["values", "missing"])
def test_read_refuses_a_failed_check(text, message):
    with pytest.raises(StateError, match=re.escape(f"not in its normal state: {message}")):
        state.read(text, SUPPLY.read_text())


@pytest.mark.parametrize("line", ["state: okay", "state: ok 1", "state: failed", "state: failed xdut.n1p",
                                  "state: failed xdut.n1p=abc", "state: failed =0.1", "state: failed x=1 y"])
def test_read_refuses_a_garbled_line(line):
    with pytest.raises(StateError, match="garbled state line"):
        state.read(line + "\n", SUPPLY.read_text())


RETRY_LINE = f"{state.RETRY} outp=-0.58149 cm_error(outp,outn)=-1.35176\n"


def test_read_passes_a_check_whose_second_solve_passed():
    retries = state.read(RETRY_LINE + f"{state.OK_AGAIN}\n", SUPPLY.read_text())
    assert retries == [{"outp": "-0.58149", "cm_error(outp,outn)": "-1.35176"}]


def test_read_refuses_a_check_whose_second_solve_failed():
    with pytest.raises(state.WrongState, match=re.escape("not in its normal state: outn at -0.6")):
        state.read(RETRY_LINE + f"{state.FAILED} outn=-0.6\n", SUPPLY.read_text())


def test_read_refuses_a_second_solve_without_a_first():
    with pytest.raises(StateError, match="no failed first solve preceded"):
        state.read(f"{state.OK_AGAIN}\n", SUPPLY.read_text())


def test_read_refuses_a_first_solve_that_failed_with_no_second():
    # The retry line alone is no ending of its check
    with pytest.raises(StateError, match="printed 0 state lines"):
        state.read(RETRY_LINE, SUPPLY.read_text())


def test_read_refuses_a_garbled_retry_line():
    with pytest.raises(StateError, match="garbled state line"):
        state.read(f"{state.RETRY} outp\n{state.OK_AGAIN}\n", SUPPLY.read_text())


def test_read_refuses_a_missing_line():
    deck = SUPPLY.read_text() + f'echo "{state.OK}"\n'
    with pytest.raises(StateError, match="printed 1 state lines, but its deck makes 2 checks"):
        state.read(f"{state.OK}\n", deck)
    with pytest.raises(StateError, match="printed 0 state lines"):
        state.read("idd_ua = 192.458\n", SUPPLY.read_text())


def test_read_refuses_a_deck_without_a_check():
    with pytest.raises(StateError, match="makes no state check"):
        state.read(f"{state.OK}\n", "* deck\n.end\n")


def test_read_refuses_a_missing_node():
    with pytest.raises(StateError, match="does not exist: 'Warning : Nodeset on non-existent node - xdut.n2n"):
        state.read(MISSING_NODESET + passing_log(SUPPLY.read_text()), SUPPLY.read_text())
    with pytest.raises(StateError, match="does not exist"):
        state.refuse_missing_nodes("Warning : IC on non-existent node - xdut.xbias.pg, ignored\n")


def test_read_log_refuses_a_missing_file(tmp_path):
    with pytest.raises(StateError, match="cannot read"):
        state.read_log(tmp_path / state.RUN_LOG, SUPPLY.read_text())


# Nets and guesses from the design

def subckt_lines(path, name):
    lines = path.read_text().splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith(f".subckt {name} "))
    end = next(k for k in range(start, len(lines)) if lines[k].startswith(".ends"))
    return lines[start:end]


@pytest.fixture(scope="module")
def record():
    assert (BUILT / "ladder.json").is_file(), "run 'make rxlpf' first"
    return json.loads((BUILT / "ladder.json").read_text())


@pytest.fixture(scope="module")
def bias_tt():
    return json.loads((BUILT / "bias.json").read_text())["runs"]["tt"]


def test_every_checked_net_is_a_net_of_the_schematic(record):
    top = subckt_lines(BUILT / "rxlpf.spice", "rxlpf")
    core = subckt_lines(BUILT / "rxlpf_core.spice", "rxlpf_core")
    ports = top[0].split()[2:]
    top_nets = {word for line in top[1:] for word in line.split()[1:-1]}
    core_nets = {word for line in core[1:] for word in line.split()[1:-1]}
    core_uses = [line.split()[0] for line in top[1:] if line.split()[-1] == "rxlpf_core"]
    nets = state.block_nets(record["order"])
    checked = [nets.vcm, nets.bias, nets.gate, *nets.amplifiers, *(net for pair in nets.pairs for net in pair)]
    print(f"checked nets: {' '.join(checked)}")
    assert len(checked) == 6 + 2 * record["order"]
    for net in checked:
        path = net.split(".")
        if len(path) == 1:
            assert net in ports, f"{net} is no port of rxlpf"
        elif len(path) == 2:
            assert path[0] == state.INSTANCE and path[1] in top_nets - set(ports), f"{net} is no inner net of rxlpf"
        else:
            assert path[0] == state.INSTANCE and [path[1]] == core_uses, f"{net}: no use {path[1]} of rxlpf_core"
            assert path[2] in core_nets - set(core[0].split()[2:]), f"{net} is no inner net of rxlpf_core"
    assert nets.pairs[-1] == ("outp", "outn")


def test_guesses_by_hand(record, bias_tt):
    found = dict(state.bench_state(record, bias_tt, VDD).guesses)
    loops = record["loops"]
    hand = {"vcm": bias_tt["vcm"], "xdut.vbn": bias_tt["vbn"], "xdut.xcore.vbp": VDD - loops["1"]["fixed_vsg"]}
    hand.update({f"xdut.xcore.cm{k}": VDD - loops[str(k)]["steered_vsg"] for k in range(1, 4)})
    hand.update({net: bias_tt["vcm"] for net in ("xdut.n1p", "xdut.n1n", "xdut.n2p", "xdut.n2n", "outp", "outn")})
    assert found == pytest.approx(hand)


@pytest.mark.parametrize("bench", FILTER_BENCHES)
def test_committed_bench_sets_every_guess_and_checks_its_state(bench, record, bias_tt):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    guard = state.bench_state(record, bias_tt, VDD)
    nodesets = re.findall(r"^\.nodeset v\((\S+)\)=(\S+)$", text, re.M)
    assert [(net, float(value)) for net, value in nodesets] == [(net, round(value, 3)) for net, value in guard.guesses]
    assert state.expected_checks(text) == CHECKS[bench]
    if bench != "startup" and bench != "startup_forced":
        assert ".option noopiter gminsteps=0" in text.splitlines()
    if bench in ("ac", "noise", "hd3", "psrr"):
        assert ".option keepopinfo" in text.splitlines()


# The committed supply bench's check on a stand-in

def standin_run(folder, levels, drop=None, name="supply"):
    """The committed supply bench on the stand-in at the given levels, one source dropped if named"""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder.mkdir(parents=True, exist_ok=True)
    cell = STANDIN.read_text()
    if drop:
        cell = "".join(line for line in cell.splitlines(keepends=True) if not line.startswith(drop + " "))
    (folder / "standin.spice").write_text(cell)
    title, _, body = SUPPLY.read_text().partition("\n")
    values = " ".join(f"{key}={value:.6g}" for key, value in levels.items())
    deck = folder / f"{name}.sp"
    deck.write_text(f"{title}\n.include {folder / 'standin.spice'}\n.param vdd={VDD:g} {values}\n{body}")
    stdout = sim.run_deck(deck, folder)
    return stdout, (folder / f"{name}.log").read_text()


def state_lines(text):
    return [line for line in text.splitlines() if line.startswith(state.PREFIX)]


def figures(text):
    return [match.group(1) for match in map(sim.LINE.match, text.splitlines()) if match]


@pytest.mark.tool
def test_stand_in_in_its_normal_state_passes(tmp_path, say):
    stdout, log = standin_run(tmp_path, NORMAL)
    say(" ".join(state_lines(stdout)) + ", figures " + ", ".join(figures(stdout)))
    state.read(log, SUPPLY.read_text())
    assert sim.parse_figures(stdout, ("idd_ua", "vcm_v"), "vcm_v")["vcm_v"] == pytest.approx(VCM)


@pytest.mark.tool
@pytest.mark.parametrize("net, level, refused", [
    ("cm2_v", VDD + 0.051, True), ("cm2_v", VDD + 0.049, False),
    ("vbp_v", -0.051, True), ("vbp_v", -0.049, False),
    ("vbn_v", VDD + 0.051, True), ("cm1_v", -0.051, True),
], ids=["above_51", "above_49", "below_51", "below_49", "vbn_above_51", "cm1_below_51"])
def test_a_net_just_past_a_rail(tmp_path, net, level, refused, say):
    stdout, log = standin_run(tmp_path, {**NORMAL, net: level})
    say(f"{net} at {level:.3f} V: {' '.join(state_lines(stdout))}")
    if refused:
        with pytest.raises(StateError, match="not in its normal state"):
            state.read(log, SUPPLY.read_text())
        assert not figures(stdout), "a failed check printed a figure"
    else:
        state.read(log, SUPPLY.read_text())


def shifted(pair, shift):
    """The normal levels with one node pair's common mode moved by shift from vcm, its difference kept"""
    p, n = f"{pair}p_v" if pair != "out" else "outp_v", f"{pair}n_v" if pair != "out" else "outn_v"
    half = (NORMAL[p] - NORMAL[n]) / 2
    return {**NORMAL, p: VCM + shift + half, n: VCM + shift - half}


@pytest.mark.tool
@pytest.mark.parametrize("pair, shift, refused", [
    ("n2", 0.051, True), ("n2", 0.049, False), ("n2", -0.051, True), ("n2", -0.049, False),
    ("n1", 0.051, True), ("out", -0.051, True),
])
def test_a_common_mode_just_past_its_window(tmp_path, pair, shift, refused, say):
    stdout, log = standin_run(tmp_path, shifted(pair, shift))
    say(f"node pair {pair} at vcm {shift * 1e3:+.0f} mV: {' '.join(state_lines(stdout))}")
    if refused:
        with pytest.raises(StateError, match=r"cm_error\("):
            state.read(log, SUPPLY.read_text())
        assert not figures(stdout)
    else:
        state.read(log, SUPPLY.read_text())


@pytest.mark.tool
@pytest.mark.parametrize("levels", [{"cm1_v": VDD + 0.06, "cm3_v": VDD + 0.09},
                                    {"cm1_v": VDD + 0.09, "cm3_v": VDD + 0.06}], ids=["rising", "falling"])
def test_every_net_past_a_rail_is_named_with_its_level(tmp_path, levels, say):
    stdout, _ = standin_run(tmp_path, {**NORMAL, **levels})
    lines = state_lines(stdout)
    say(" ".join(lines))
    # The first solve's check asks for a second, whose check fails on the same levels
    assert len(lines) == 2 and lines[0].startswith(state.RETRY + " ") and lines[1].startswith(state.FAILED + " ")
    assert lines[0][len(state.RETRY):] == lines[1][len(state.FAILED):]
    failing = state.read_line(lines[1])
    assert set(failing) == {"xdut.xcore.cm1", "xdut.xcore.cm3"}
    assert float(failing["xdut.xcore.cm1"]) == pytest.approx(levels["cm1_v"])
    assert float(failing["xdut.xcore.cm3"]) == pytest.approx(levels["cm3_v"])


@pytest.mark.tool
@pytest.mark.parametrize("drop, net", [("vnode2n", "xdut.n2n"), ("vamp2", "xdut.xcore.cm2"), ("vbias", "xdut.vbn")])
def test_a_missing_net_fails(tmp_path, drop, net, say):
    # The net is gone from the stand-in, so ngspice ignores its nodeset and has no vector of it
    stdout, log = standin_run(tmp_path, NORMAL, drop=drop)
    say(f"without {drop}: {' '.join(state_lines(stdout))}")
    assert f"Warning : Nodeset on non-existent node - {net}, ignored" in log
    assert f"{net}=missing" in state_lines(stdout)[0]
    assert not figures(stdout)
    with pytest.raises(StateError, match="does not exist"):
        state.read(log, SUPPLY.read_text())
    with pytest.raises(StateError, match=f"{re.escape(net)} at missing"):
        state.read(log.replace("Nodeset on non-existent node", "(warning removed)"), SUPPLY.read_text())


# The tool's own runs refuse what the post steps refuse

@pytest.fixture
def standin_header(monkeypatch, tmp_path):
    """runs.run with the stand-in in place of the models and the block's cells"""
    levels = {}

    def header(corner, build, order, seed=None, cells=None):
        values = " ".join(f"{key}={value:.6g}" for key, value in {**NORMAL, **levels}.items())
        return f".include {STANDIN}\n.param vdd={VDD:g} {values}\n"

    monkeypatch.setattr(runs, "header", header)
    return levels


@pytest.mark.tool
def test_runs_take_a_normal_state(standin_header, tmp_path):
    text = runs.run(SUPPLY.read_text(), corner_named("tt"), BUILT, tmp_path, "supply", 3)
    assert state_lines(text) == [state.OK]


@pytest.mark.tool
def test_runs_refuse_a_failed_check(standin_header, tmp_path, say):
    standin_header["n1p_v"] = VDD + 0.051
    with pytest.raises(RunError, match="not in its normal state: xdut.n1p at 1.251") as error:
        runs.run(SUPPLY.read_text(), corner_named("tt"), BUILT, tmp_path, "supply", 3)
    say(str(error.value))


@pytest.mark.tool
def test_runs_refuse_a_missing_node(standin_header, tmp_path, say):
    deck = SUPPLY.read_text().replace(".nodeset v(vcm)=", ".nodeset v(xdut.gone)=")
    with pytest.raises(RunError, match="non-existent node - xdut.gone") as error:
        runs.run(deck, corner_named("tt"), BUILT, tmp_path, "supply", 3)
    say(str(error.value))
    with pytest.raises(RunError, match="non-existent node - xdut.gone"):
        runs.run(deck, corner_named("tt"), BUILT, tmp_path, "supply", 3, checked=False)


@pytest.mark.tool
def test_runs_refuse_a_missing_state_line(standin_header, tmp_path):
    deck = SUPPLY.read_text().replace('  echo "state: ok"\n', "")
    with pytest.raises(RunError, match="the deck makes no state check"):
        runs.run(deck, corner_named("tt"), BUILT, tmp_path, "supply", 3)
    # A second check that never runs
    deck = SUPPLY.read_text().replace('echo "idd_ua', f'if 0\n  echo "{state.OK}"\nend\necho "idd_ua', 1)
    with pytest.raises(RunError, match="printed 1 state lines, but its deck makes 2 checks"):
        runs.run(deck, corner_named("tt"), BUILT, tmp_path, "supply", 3)

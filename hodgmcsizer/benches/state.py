"""state: the block's operating point in the filter benches"""

import re
from pathlib import Path
from types import SimpleNamespace

from ..cells import core, top

# The bench's instance of rxlpf, whose output and vcm pins sit on nets of the same names
INSTANCE = "xdut"
VCM = "vcm"
# How far past avss or avdd a net may lie, and a node pair's common mode from vcm
RAIL_V = 0.05
COMMON_MODE_V = 0.05
# Every check prints exactly one of these
OK = "state: ok"
FAILED = "state: failed"
# A check that failed its first solve prints RETRY with the state, and the second solve's check
# then prints OK_AGAIN or FAILED
RETRY = "state: retry"
OK_AGAIN = "state: ok after retry"
PREFIX = "state:"
# ngspice-45 prints "Warning : Nodeset on non-existent node - NET, ignored" and the same for .ic
MISSING_NODE = re.compile(r"on non-existent node", re.I)
# The output of a run that signoff keeps in $SIGNOFF_DIR
RUN_LOG = "run.log"
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class StateError(ValueError):
    pass


class WrongState(StateError):
    """The run found another state than the normal one"""


def bench_net(name, instance=INSTANCE):
    """A net of the top as a bench names it"""
    return name if name in (VCM, *top.OUTPUT) else f"{instance}.{name}"


def block_nets(order, instance=INSTANCE):
    """vcm, the bias line, the gate line, the amplifier outputs and the node pairs, as a bench names them"""
    inner = f"{instance}.{top.CORE}"
    return SimpleNamespace(
        vcm=VCM, bias=bench_net(top.BIAS_LINE, instance), gate=f"{inner}.{core.GATE_LINE}",
        amplifiers=[f"{inner}.{core.amplifier_output(k)}" for k in range(1, order + 1)],
        pairs=[tuple(bench_net(net, instance) for net in pair) for pair in top.core_nodes(order)])


def bench_state(record, bias_tt, vdd, instance=INSTANCE):
    """The nets that every filter bench sets with .nodeset and checks, with their guesses at tt

    vcm and vbn come from the bias cell's run at tt, the gate line and each amplifier output from
    the ladder record's source-gate voltages, and every node net sits at vcm.
    """
    nets = block_nets(record["order"], instance)
    loops = record["loops"]
    guesses = [(nets.vcm, bias_tt["vcm"]), (nets.bias, bias_tt["vbn"]), (nets.gate, vdd - loops["1"]["fixed_vsg"])]
    guesses += [(net, vdd - loops[str(k)]["steered_vsg"]) for k, net in enumerate(nets.amplifiers, 1)]
    guesses += [(net, bias_tt["vcm"]) for pair in nets.pairs for net in pair]
    return SimpleNamespace(guesses=guesses, nets=[net for net, _ in guesses], pairs=nets.pairs, vcm=nets.vcm,
                           rail_v=RAIL_V, common_mode_v=COMMON_MODE_V)


# Readers of a run's output

def expected_checks(deck_text):
    """How many checks a deck makes, each with its own echo of OK"""
    return sum(1 for line in deck_text.splitlines() if line.strip() == f'echo "{OK}"')


def refuse_missing_nodes(text):
    """A .nodeset or .ic on a net that does not exist is ignored by ngspice with only a warning"""
    for line in text.splitlines():
        if MISSING_NODE.search(line):
            raise StateError(f"ngspice ignored a net that does not exist: '{line.strip()}'")


def read_line(line):
    """None for a passed check, else the failing nets and values; a garbled line fails"""
    if line == OK:
        return None
    words = line[len(FAILED):].split() if line.startswith(FAILED + " ") else []
    failing = {}
    for word in words:
        name, equals, value = word.partition("=")
        if not name or not equals or not (value == "missing" or NUMBER.match(value)):
            words = []
            break
        failing[name] = value
    if not words:
        raise StateError(f"garbled state line '{line}'")
    return failing


def read(text, deck_text):
    """Refuse a run with a missing node, a failed or garbled check, or fewer or more checks than its deck

    A check whose first solve failed and whose second passed counts as passed; its first state
    comes back in the list of retries.
    """
    refuse_missing_nodes(text)
    expected = expected_checks(deck_text)
    if not expected:
        raise StateError("the deck makes no state check")
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(PREFIX)]
    retries, ends = [], []
    for line in lines:
        if line.startswith(RETRY + " "):
            retries.append(read_line(FAILED + line[len(RETRY):]))
            continue
        ends.append(line)
    for line in ends:
        failing = None if line == OK_AGAIN else read_line(line)
        if failing is not None:
            named = ", ".join(f"{name} at {value}" for name, value in failing.items())
            raise WrongState(f"the block is not in its normal state: {named}")
    if sum(1 for line in ends if line == OK_AGAIN) > len(retries):
        raise StateError("the run passed a second solve that no failed first solve preceded")
    if len(ends) != expected:
        raise StateError(f"the run printed {len(ends)} state lines, but its deck makes {expected} checks")
    return retries


def read_log(path, deck_text):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise StateError(f"cannot read {path}: {error}") from error
    read(text, deck_text)

"""Node conductance: a differential current into each node of rxlpf_core in turn"""

from pathlib import Path

from .. import ladder, nodes, sim
from ..cells.core import CoreError, netlists
from ..render import render

NODES_DONE = "CORE NODES DONE"

# Node conductance: the injected current, its frequency and the agreement with the ladder record
NODE_AMPS = 1e-6
NODE_HZ = 1e3
NODE_LIMIT = 0.10


def nodes_deck(corner, record, gm, includes):
    units = nodes.units_of(record)
    rows = [(k, *ladder.nets(k), [(unit, ladder.wires(unit)) for unit in ladder.landing(units, k)])
            for k in range(1, record["order"] + 1)]
    return render("core_nodes.sp.j2", corner=corner, models=corner.models(), includes=includes,
                  vcm=record["input_cm_v"], tail_reference=record["corners"][corner.name]["tail_reference"], gm=gm,
                  nodes=rows, amps=NODE_AMPS, hz=NODE_HZ, done=NODES_DONE)


def read_nodes(text, order):
    """Each node's conductance per side from the output of the node deck"""
    names = [f"g_n{k}" for k in range(1, order + 1)]
    found = sim.parse_figures(text, names, NODES_DONE)
    return [found[name] for name in names]


def node_conductances(corner, record, gm, build, work, includes=None):
    """Conductance per side of every node at one corner, by a differential current into each in turn

    includes, where given, replaces the schematics of the cells.
    """
    deck = nodes_deck(corner, record, gm, netlists(record, build) if includes is None else includes)
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / "nodes.sp").write_text(deck)
    return read_nodes(sim.run_deck(work / "nodes.sp", work), record["order"])


def compare_nodes(measured, record, name):
    """Each node's measured conductance over the ladder record's at one corner"""
    predicted = record["corners"][name]["g_side"]
    if len(measured) != len(predicted):
        raise CoreError(f"{len(measured)} node conductances at {name}, the record has {len(predicted)}")
    ratios = [m / p for m, p in zip(measured, predicted)]
    past = [k for k, ratio in enumerate(ratios, 1) if not abs(ratio - 1) <= NODE_LIMIT]
    return {"measured": list(measured), "predicted": list(predicted), "ratios": ratios, "past": past,
            "passed": not past}


def nodes_past(result):
    past = result["past"]
    return f"node{'s' * (len(past) > 1)} {', '.join(str(k) for k in past)}"


def describe_nodes(rows):
    """One line a corner: each node's conductance per side in ngspice and in the record"""
    order = len(rows[0][1]["ratios"])
    lines = [f"Node conductance per side at {NODE_HZ / 1e3:g} kHz, ngspice against the ladder record, in uS "
             f"(limit {NODE_LIMIT * 100:g}%)",
             "(each node's load cell, the units landing on it with inputs at vcm, the replica; testbench bias "
             "reference)",
             f"{'corner':10}" + "".join(f"{f'n{k} ngspice':>12}{'record':>8}{'diff':>8}" for k in range(1, order + 1))]
    for name, c in rows:
        cells = "".join(f"{m * 1e6:12.3f}{p * 1e6:8.3f}{(r - 1) * 100:+7.1f}%"
                        for m, p, r in zip(c["measured"], c["predicted"], c["ratios"]))
        verdict = "every node within" if c["passed"] else f"{nodes_past(c)} PAST"
        lines.append(f"{name:10}{cells}  {verdict} {NODE_LIMIT * 100:g}%")
    return "\n".join(lines)

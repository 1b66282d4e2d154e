"""rxlpf_core: its schematics and the netlists of its cells"""

from pathlib import Path

from .. import ladder, nodes
from ..render import render
from . import load as load_cells
from . import replica
from .gm import gm_from_dict, gm_schematic

CELLS = ("rxlpf_gm", "rxlpf_gmt")
# The fixed loads' gate line, which the replica sets
GATE_LINE = "vbp"


class CoreError(ValueError):
    pass


def load_sizes(record):
    return {int(node): load_cells.load_from_dict(data, f"load of node {node}")
            for node, data in record["loads"].items()}


def amplifier_output(node):
    """The net of a node's common-mode amplifier output, which drives its steered gates"""
    return f"cm{node}"


def core_schematic(units, order):
    """rxlpf_core: the units wired as the ladder, and one load cell a node with its loop joined"""
    wired = [(unit, ladder.wires(unit)) for unit in units]
    nodes = [(k, *ladder.nets(k), amplifier_output(k)) for k in range(1, order + 1)]
    return render("rxlpf_core.spice.j2", wired=wired, nodes=nodes, gate_line=GATE_LINE)


def schematics(record, out):
    """rxlpf_gmt, the load cells and rxlpf_core from the ladder record"""
    out = Path(out)
    written = []
    path = out / "rxlpf_gmt.spice"
    path.write_text(gm_schematic(gm_from_dict(record["rxlpf_gmt"], "rxlpf_gmt"), "rxlpf_gmt"))
    written.append(path)
    for node, load in sorted(load_sizes(record).items()):
        path = out / f"{load.cell}.spice"
        path.write_text(load_cells.schematic(load))
        written.append(path)
    path = out / "rxlpf_replica.spice"
    path.write_text(replica.replica_schematic(replica.replica_from_dict(record["replica"])))
    written.append(path)
    path = out / "rxlpf_core.spice"
    path.write_text(core_schematic(nodes.units_of(record), record["order"]))
    written.append(path)
    return written


def netlists(record, build):
    build = Path(build).resolve()
    includes = [build / f"{cell}.spice" for cell in CELLS]
    includes += [build / f"rxlpf_load{k}.spice" for k in range(1, record["order"] + 1)]
    includes += [build / "rxlpf_replica.spice", build / "rxlpf_core.spice"]
    for path in includes:
        if not path.is_file():
            raise CoreError(f"no {path}; run the netlist stage first")
    return includes

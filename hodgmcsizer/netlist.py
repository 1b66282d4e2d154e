"""Netlist stage: schematic SPICE from templates"""

from . import ladder
from .render import render
from .sizes import GmSizes


def gm_schematic(sizes: GmSizes, cell="rxlpf_gm"):
    sizes.check()
    return render("rxlpf_gm.spice.j2", s=sizes, cell=cell)


def core_schematic(units, order):
    """rxlpf_core: the units wired as the ladder, and one load cell a node with its loop joined"""
    wired = [(unit, ladder.wires(unit)) for unit in units]
    nodes = [(k, *ladder.nets(k)) for k in range(1, order + 1)]
    return render("rxlpf_core.spice.j2", wired=wired, nodes=nodes)

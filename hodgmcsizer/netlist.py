"""Netlist stage: schematic SPICE from templates"""

from .render import render
from .sizes import GmSizes


def gm_schematic(sizes: GmSizes):
    sizes.check()
    return render("rxlpf_gm.spice.j2", s=sizes)

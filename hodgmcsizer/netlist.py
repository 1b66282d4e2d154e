"""Netlist stage: schematic SPICE from templates"""

from .layout import environment
from .sizes import GmSizes


def gm_schematic(sizes: GmSizes):
    sizes.check()
    return environment().get_template("rxlpf_gm.spice.j2").render(s=sizes)

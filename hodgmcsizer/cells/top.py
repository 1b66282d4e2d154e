"""rxlpf: the top cell of the core, the bias and the capacitor array"""

from pathlib import Path

from .. import ladder
from ..render import render
from .core import CoreError, netlists as core_netlists

CELLS = ("rxlpf_bias", "rxlpf_caps", "rxlpf")


def schematic(order, bits):
    """The core's last node pair is the output"""
    core_nodes = [ladder.nets(k) for k in range(1, order)] + [("outp", "outn")]
    return render("rxlpf.spice.j2", core_nodes=core_nodes, bits=bits)


def netlists(record, build):
    """Every cell's schematic, the top's last"""
    build = Path(build).resolve()
    includes = core_netlists(record, build) + [build / f"{cell}.spice" for cell in CELLS]
    for path in includes:
        if not path.is_file():
            raise CoreError(f"no {path}; run the bias and netlist stages first")
    return includes

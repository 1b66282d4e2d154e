"""rxlpf: the top cell of the core, the bias and the capacitor array"""

from pathlib import Path

from .. import ladder
from ..render import render
from .core import CoreError, netlists as core_netlists

CELLS = ("rxlpf_bias", "rxlpf_caps", "rxlpf")
# Names on the top that the benches read
CORE = "xcore"
BIAS_LINE = "vbn"
OUTPUT = ("outp", "outn")


def core_nodes(order):
    """The core's node pairs on the top; the last pair is the output"""
    return [ladder.nets(k) for k in range(1, order)] + [OUTPUT]


def schematic(order, bits):
    return render("rxlpf.spice.j2", core_nodes=core_nodes(order), bits=bits, core=CORE, bias_line=BIAS_LINE)


def netlists(record, build):
    """Every cell's schematic, the top's last"""
    build = Path(build).resolve()
    includes = core_netlists(record, build) + [build / f"{cell}.spice" for cell in CELLS]
    for path in includes:
        if not path.is_file():
            raise CoreError(f"no {path}; run the bias and netlist stages first")
    return includes

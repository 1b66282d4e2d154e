"""supply: current of rxlpf from avdd"""

from pathlib import Path

from .. import sim
from ..render import render

BENCH = Path("benches/supply.sp")
FIGURES = ("idd_ua", "vcm_v")


def deck(state, bits, load_f, command, generator):
    return render("supply.sp.j2", command=command, generator=generator, state=state, bits=bits,
                  load_f=f"{load_f:.6e}")


def read(text):
    """Supply current and vcm from the output of one run; both must be there once"""
    found = {}
    for line in text.splitlines():
        match = sim.LINE.match(line)
        if match and match.group(1) in FIGURES:
            if match.group(1) in found:
                raise sim.SimError(f"{match.group(1)} printed twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise sim.SimError(f"the supply run printed no {', '.join(missing)}")
    return found

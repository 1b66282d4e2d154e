"""psrr: trim search and power-supply rejection of rxlpf"""

import math
from pathlib import Path

from .. import measure, sim
from ..cells.caps import codes as code_list
from ..render import render
from . import ac

BENCH = Path("benches/psrr.sp")
START_HZ = 10.0
STOP_HZ = 1e6
POINTS_PER_DECADE = 20
# Least supply-path gain, so that a run without mismatch takes no decibels of zero
FLOOR = 1e-9
FIGURES = ("psrr_db",)


def deck(bits, aim_hz, load_f, command, generator):
    return render("psrr.sp.j2", command=command, generator=generator, aim_hz=aim_hz,
                  reference_hz=measure.PASSBAND_HZ, stopband_hz=measure.STOPBAND_HZ, none_hz=ac.NONE_HZ,
                  codes=code_list(bits), bits=bits, load_f=f"{load_f:.6e}", points=ac.POINTS_PER_DECADE,
                  search_start=f"{ac.START_HZ:g}", search_stop=f"{ac.STOP_HZ:g}", start_hz=START_HZ,
                  stop_hz=STOP_HZ, psrr_points=POINTS_PER_DECADE, floor=FLOOR, floor_db=-20 * math.log10(FLOOR))


def read(text):
    """The chosen code and psrr_db from the output of one run, each printed exactly once"""
    found = sim.parse_figures(text, ("code", *FIGURES), FIGURES[-1])
    if not found["code"].is_integer() or found["code"] < 0:
        raise sim.SimError(f"code {found['code']:g} is not a trim code")
    return {"code": int(found["code"]), "psrr_db": found["psrr_db"]}


def describe_runs(found, limit, seeds, command):
    """The least PSRR over a few mismatch samples at every corner and crossing"""
    lines = ["psrr bench",
             f"benches/psrr.sp on the schematic, written by '{command}', at mismatch seeds "
             f"{', '.join(str(s) for s in seeds)} of ngspice's own seeding.",
             "",
             f"{'corner':10} " + " ".join(f"{'seed ' + str(s):>8}" for s in seeds) + f" {'least':>7} {'to limit':>8}",
             f"{'':10} " + " ".join(f"{'dB':>8}" for _ in seeds) + f" {'dB':>7} {'dB':>8}"]
    for name, samples in found.items():
        least = min(sample["psrr_db"] for sample in samples)
        lines.append(f"{name:10} " + " ".join(f"{sample['psrr_db']:8.2f}" for sample in samples)
                     + f" {least:7.2f} {least - limit:+8.2f}")
    return "\n".join(lines)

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
# The deck's last line, after which a study or a test may add analyses of its own
LAST_ECHO = '  echo "psrr_db = $&psrr_db"\n'


def deck(state, bits, aim_hz, load_f, command, generator):
    return render("psrr.sp.j2", command=command, generator=generator, state=state, aim_hz=aim_hz,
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
    """The least PSRR over the mismatch samples at every corner and crossing, and how many miss the row"""
    lines = ["psrr bench",
             f"benches/psrr.sp on the schematic, written by '{command}', at ngspice's mismatch seeds "
             f"{min(seeds)} to {max(seeds)} ({len(seeds)} samples a corner).",
             "",
             f"{'corner':10} {'least':>7} {'seed':>5} {'median':>7} {'under':>6} {'to limit':>8}",
             f"{'':10} {'dB':>7} {'':>5} {'dB':>7} {'limit':>6} {'dB':>8}"]
    missed = []
    for name, samples in found.items():
        values = [sample["psrr_db"] for sample in samples]
        k = min(range(len(values)), key=lambda i: (values[i], i))
        under = sum(value < limit for value in values)
        median = sorted(values)[len(values) // 2]
        lines.append(f"{name:10} {values[k]:7.2f} {seeds[k]:5d} {median:7.2f} {under:6d} {values[k] - limit:+8.2f}")
        if under:
            missed.append(name)
    lines.append("")
    lines.append(f"Some samples lie under {limit:g} dB at {', '.join(missed)}." if missed
                 else f"Every sample holds {limit:g} dB at every corner and crossing.")
    return "\n".join(lines)

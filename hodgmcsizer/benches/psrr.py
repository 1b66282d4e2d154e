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
# Margin under the limit that the design keeps at every corner and crossing
MARGIN_DB = 6.0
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


def describe_runs(found, limit, seeds, command, margin_db=MARGIN_DB):
    """The least PSRR over the mismatch samples at every corner and crossing, and how many miss the row

    A sample whose run the check of the state refused is None: it is counted and named, never ranked.
    """
    budget = limit + margin_db
    lines = ["psrr bench",
             f"benches/psrr.sp on the schematic, written by '{command}', at ngspice's mismatch seeds "
             f"{min(seeds)} to {max(seeds)} ({len(seeds)} samples a corner).",
             f"Under budget counts the samples under {budget:g} dB, the limit with {margin_db:g} dB of margin. Refused "
             "counts the runs that found",
             "another state than the normal one, which print no figure.",
             "",
             f"{'corner':10} {'least':>7} {'seed':>5} {'median':>7} {'under':>6} {'under':>6} {'to limit':>8} {'refused':>7}",
             f"{'':10} {'dB':>7} {'':>5} {'dB':>7} {'limit':>6} {'budget':>6} {'dB':>8} {'':>7}"]
    missed, short, refused = [], [], []
    for name, samples in found.items():
        ranked = [(sample["psrr_db"], seed) for sample, seed in zip(samples, seeds) if sample is not None]
        refused += [f"{name} seed {seed}" for sample, seed in zip(samples, seeds) if sample is None]
        if not ranked:
            lines.append(f"{name:10} {'':>7} {'':>5} {'':>7} {'':>6} {'':>6} {'':>8} {len(samples):7d}")
            continue
        least, seed = min(ranked)
        values = sorted(value for value, _ in ranked)
        under = sum(value < limit for value in values)
        below = sum(value < budget for value in values)
        median = values[len(values) // 2]
        lines.append(f"{name:10} {least:7.2f} {seed:5d} {median:7.2f} {under:6d} {below:6d} {least - limit:+8.2f} "
                     f"{len(samples) - len(ranked):7d}")
        if under:
            missed.append(name)
        if below:
            short.append(name)
    lines.append("")
    lines.append(f"Some samples lie under {limit:g} dB at {', '.join(missed)}." if missed
                 else f"Every sample that ran holds {limit:g} dB at every corner and crossing.")
    lines.append(f"Some samples lie under {budget:g} dB at {', '.join(short)}." if short
                 else f"Every sample that ran holds {budget:g} dB at every corner and crossing.")
    if refused:
        lines.append(f"The check of the state refused {', '.join(refused)}.")
    return "\n".join(lines)

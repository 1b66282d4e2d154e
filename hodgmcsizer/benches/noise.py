"""noise: trim search and input-referred noise of rxlpf"""

import math
from pathlib import Path

import numpy as np

from .. import measure, sim
from ..cells.caps import codes as code_list
from ..render import render
from . import ac

BENCH = Path("benches/noise.sp")
DENSITY_FILE = "noise_density.txt"
START_HZ = 10e3
STOP_HZ = 1.5e6
POINTS_PER_DECADE = 50
FIGURES = ("vnoise_uvrms",)
# ngspice's default reltol, by which a .noise sweep may pass its stop frequency
SWEEP_RELTOL = 1e-3
# Share of a frequency by which the density's columns may differ from the sweep, past wrdata's digits
FREQUENCY_SHARE = 1e-6


def deck(state, bits, aim_hz, load_f, command, generator):
    return render("noise.sp.j2", command=command, generator=generator, state=state, aim_hz=aim_hz,
                  reference_hz=measure.PASSBAND_HZ, stopband_hz=measure.STOPBAND_HZ, none_hz=ac.NONE_HZ,
                  codes=code_list(bits), bits=bits, load_f=f"{load_f:.6e}", points=ac.POINTS_PER_DECADE,
                  search_start=f"{ac.START_HZ:g}", search_stop=f"{ac.STOP_HZ:g}", start_hz=START_HZ,
                  sweep_hz=sweep_start(), stop_hz=STOP_HZ, noise_points=POINTS_PER_DECADE, density_file=DENSITY_FILE)


def read(text):
    """The chosen code and vnoise_uvrms from the output of one run, each printed exactly once"""
    found = sim.parse_figures(text, ("code", *FIGURES), FIGURES[-1])
    if not found["code"].is_integer() or found["code"] < 0:
        raise sim.SimError(f"code {found['code']:g} is not a trim code")
    if found["vnoise_uvrms"] <= 0:
        raise sim.SimError(f"vnoise_uvrms {found['vnoise_uvrms']:g} is not a noise figure")
    return {"code": int(found["code"]), "vnoise_uvrms": found["vnoise_uvrms"]}


def sweep_start(start=START_HZ, stop=STOP_HZ, points=POINTS_PER_DECADE):
    """Start of a decade sweep at or under start whose last point falls on stop

    From 10 kHz at 50 points a decade ngspice ends at 1.4454 MHz, so the sweep starts a fraction
    of a step low and covers the whole band.
    """
    steps = math.ceil(points * math.log10(stop / start) - 1e-9)
    return stop / 10 ** (steps / points)


def sweep(start=None, stop=STOP_HZ, points=POINTS_PER_DECADE):
    """Frequencies of ngspice's .noise decade sweep

    The sweep steps by the points-th root of ten from the start and ends at the last step that
    passes the stop by no more than ngspice's tolerance, so it may end short of the stop.
    """
    start = sweep_start(START_HZ, stop, points) if start is None else start
    step = 10 ** (1 / points)
    last = math.floor(points * math.log10(stop * (1 + step * SWEEP_RELTOL) / start))
    return start * step ** np.arange(last + 1)


def read_density(path, frequency=None):
    """Frequency, input-referred and output density in V/rtHz from the bench's wrdata file

    Each row holds the frequency and inoise_spectrum, then the frequency and onoise_spectrum. The
    rows must be the sweep's frequencies, the bench's unless given.
    """
    frequency = sweep() if frequency is None else np.asarray(frequency, float)
    table = np.array(sim.read_columns(path, len(frequency), 4))
    for column in (0, 2):
        off = np.abs(table[:, column] / frequency - 1)
        if off.max() > FREQUENCY_SHARE:
            row = int(off.argmax())
            raise sim.SimError(f"{path} row {row + 1}: {table[row, column]:g} Hz where the sweep has "
                               f"{frequency[row]:g} Hz")
    for column, name in ((1, "inoise_spectrum"), (3, "onoise_spectrum")):
        if (table[:, column] <= 0).any():
            raise sim.SimError(f"{path}: {name} is not positive at every frequency")
    return table[:, 0], table[:, 1], table[:, 3]


def integrate(frequency, density, start, stop):
    """rms in V over start to stop of a density in V/rtHz, given at rising frequencies

    The density lies on a log grid, so its square is taken as a power of frequency between
    neighbouring points and integrated exactly on each piece. The rule is exact for thermal and
    1/f noise on any grid. ngspice forms inoise_total by the same rule but takes each piece's
    power from the output density, so the two part slightly where the gain changes across a piece.
    """
    frequency = np.asarray(frequency, float)
    power = np.asarray(density, float) ** 2
    if frequency.ndim != 1 or frequency.shape != power.shape or len(frequency) < 2:
        raise sim.SimError("a density needs two points at least, one value at each frequency")
    if not (np.isfinite(frequency).all() and np.isfinite(power).all()):
        raise sim.SimError("a density's frequency or value is not finite")
    if (frequency <= 0).any() or (np.diff(frequency) <= 0).any():
        raise sim.SimError("a density's frequencies must be positive and rising")
    if (power <= 0).any():
        raise sim.SimError("a density must be positive at every frequency")
    if not 0 < start < stop:
        raise sim.SimError(f"{start:g} to {stop:g} Hz is not a band")
    if start < frequency[0] * (1 - FREQUENCY_SHARE) or stop > frequency[-1] * (1 + FREQUENCY_SHARE):
        raise sim.SimError(f"the density covers {frequency[0]:g} to {frequency[-1]:g} Hz, not the band "
                           f"{start:g} to {stop:g} Hz")

    total = 0.0
    for f1, f2, p1, p2 in zip(frequency[:-1], frequency[1:], power[:-1], power[1:]):
        low, high = max(f1, start), min(f2, stop)
        if high <= low:
            continue
        # power = p1 (f / f1) ** (rise - 1) on this piece
        rise = math.log(p2 / p1) / math.log(f2 / f1) + 1
        if abs(rise) < 1e-9:
            total += p1 * f1 * math.log(high / low)
        else:
            total += p1 * f1 / rise * ((high / f1) ** rise - (low / f1) ** rise)
    return math.sqrt(total)


def describe_runs(found, limit, command):
    """The noise bench at every corner and crossing"""
    lines = ["noise bench",
             f"benches/noise.sp on the schematic, written by '{command}'; input-referred from 10 kHz to 1.5 MHz.",
             "",
             f"{'corner':10} {'code':>4} {'noise uVrms':>11} {'to limit':>9}"]
    for name, figures in found.items():
        lines.append(f"{name:10} {figures['code']:4d} {figures['vnoise_uvrms']:11.2f} "
                     f"{limit - figures['vnoise_uvrms']:+9.2f}")
    return "\n".join(lines)

"""Input-referred noise of the ladder from its units and its loads"""

import math

import numpy as np

from . import ladder
from .tables import NOISE_HZ

# The noise row's band and the integration grid
START_HZ = 10e3
STOP_HZ = 1.5e6
POINTS_PER_DECADE = 50


class LadderNoiseError(ValueError):
    pass


def density(white, flicker_at, frequency):
    """A density of white part white and flicker part flicker_at at NOISE_HZ, falling as 1/f"""
    return white + flicker_at * NOISE_HZ / frequency


def grid(start_hz=START_HZ, stop_hz=STOP_HZ, points=POINTS_PER_DECADE):
    count = int(round(points * math.log10(stop_hz / start_hz))) + 1
    return np.logspace(math.log10(start_hz), math.log10(stop_hz), count)


def input_referred(units, order, c_diff, g_diff, gm, gmt, unit_noise, side_noise, freq=None):
    """Integrated input-referred noise in Vrms of the units and of the node currents, apart

    unit_noise(cell, f) is a unit's input-referred differential density in V^2/Hz, so the unit
    adds Gm times it at its output node, as a signal at its input would. side_noise(node, f) is
    the current noise of one side of a node in A^2/Hz; the two sides are independent, so the
    differential equation of the node sees half of it.
    """
    freq = grid() if freq is None else np.asarray(freq, float)
    if len(freq) < 2 or np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise LadderNoiseError("the frequencies must be positive and rise")
    c_diff = np.asarray(c_diff, float)
    a, b = ladder.matrices(units, order, c_diff, np.asarray(g_diff, float), gm, gmt)
    eye = np.eye(order)
    units_power, nodes_power = [], []
    for f in freq:
        solve = np.linalg.solve(2j * math.pi * f * eye - a, np.eye(order))
        signal = abs((solve @ b)[-1]) ** 2
        to_output = np.abs(solve[-1, :]) ** 2
        from_units = 0.0
        for unit in units:
            g = gmt if unit.cell == ladder.TERMINATION else gm
            k = unit.node - 1
            from_units += to_output[k] * (g / c_diff[k]) ** 2 * unit_noise(unit.cell, f)
        from_nodes = sum(to_output[k] / c_diff[k] ** 2 * side_noise(k + 1, f) / 2 for k in range(order))
        units_power.append(from_units / signal)
        nodes_power.append(from_nodes / signal)
    values = [math.sqrt(np.trapezoid(power, freq)) for power in (units_power, nodes_power)]
    if not all(math.isfinite(v) for v in values):
        raise LadderNoiseError("the noise integral is not finite")
    return {"units_vrms": values[0], "nodes_vrms": values[1], "total_vrms": math.hypot(*values)}

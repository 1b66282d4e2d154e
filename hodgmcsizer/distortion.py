"""Third harmonic of the ladder from the units' cubic terms"""

import math

import numpy as np

from . import ladder

# Order of the odd polynomial fitted to a unit's DC transfer
FIT_ORDER = 7


class DistortionError(ValueError):
    pass


def coefficients(vd, current):
    """Polynomial coefficients of one side's output current against the differential input"""
    vd = np.asarray(vd, float)
    current = np.asarray(current, float)
    if vd.shape != current.shape or len(vd) <= FIT_ORDER or not np.all(np.isfinite(current)):
        raise DistortionError("a transfer needs matching finite columns of more points than the fit's order")
    return np.polynomial.polynomial.polyfit(vd, current, FIT_ORDER)


def unit_hd3(c, amplitude):
    """HD3 in dBc of a polynomial transfer driven by a cosine of the given peak, by an FFT of one period"""
    theta = np.linspace(0, 2 * np.pi, 256, endpoint=False)
    spectrum = np.abs(np.fft.rfft(np.polynomial.polynomial.polyval(amplitude * np.cos(theta), c)))
    return 20 * math.log10(spectrum[3] / spectrum[1])


def prototype_values(g_values, cutoff_hz, gm):
    """Differential node capacitances of the lossless ladder for a unit Gm"""
    return np.asarray(g_values, float) * gm / (2 * math.pi * cutoff_hz)


def node_peak(units, order, c_diff, g_diff, gm, node, termination=None, low_hz=1e5, high_hz=1e7):
    """Frequency where a node's gain from the input peaks, on a grid of 2000 points a decade"""
    a, b = ladder.matrices(units, order, np.asarray(c_diff, float), np.asarray(g_diff, float), gm, termination)
    freq = np.logspace(math.log10(low_hz), math.log10(high_hz), int(2000 * math.log10(high_hz / low_hz)) + 1)
    gain = [abs(np.linalg.solve(2j * math.pi * f * np.eye(order) - a, b)[node - 1]) for f in freq]
    k = int(np.argmax(gain))
    if k in (0, len(freq) - 1):
        raise DistortionError(f"node {node}'s gain has no peak between {low_hz:g} and {high_hz:g} Hz")
    return float(freq[k])


def ladder_hd3(units, order, c_diff, g_diff, polynomials, tone_hz, amplitude):
    """HD3 in dBc at every node for a differential input tone, to first order in the cubic terms

    polynomials maps a unit's cell name to its coefficients; its linear term is that cell's Gm.
    Each unit's third-harmonic current, c3 V^3 / 4 for the phasor V of its input node, is injected
    at its output node, and the linear ladder carries it to every node at three times the tone.
    """
    try:
        unit_gm = polynomials[ladder.UNIT][1]
        termination = polynomials[ladder.TERMINATION][1]
    except KeyError as error:
        raise DistortionError(f"no polynomial for cell {error.args[0]}") from error
    c_diff = np.asarray(c_diff, float)
    a, b = ladder.matrices(units, order, c_diff, np.asarray(g_diff, float), unit_gm, termination)
    eye = np.eye(order)
    first = np.linalg.solve(2j * math.pi * tone_hz * eye - a, b * amplitude)
    inputs = np.concatenate([[amplitude], first])
    injected = np.zeros(order, complex)
    for unit in units:
        c = polynomials[unit.cell]
        sign = -1.0 if unit.crossed else 1.0
        injected[unit.node - 1] += sign * c[3] / 4 * inputs[unit.source] ** 3 / c_diff[unit.node - 1]
    third = np.linalg.solve(2j * math.pi * 3 * tone_hz * eye - a, injected)
    return [20 * math.log10(abs(third[k]) / abs(first[k])) for k in range(order)]

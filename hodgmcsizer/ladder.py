"""Ladder stage: leapfrog mapping, node values, losses and predistortion"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, least_squares, minimize_scalar

from . import measure, prototype

# Frequencies of the model checks, in Hz
CHECK_START = 10e3
CHECK_STOP = 20e6
CHECK_POINTS_PER_DECADE = 100


UNIT = "rxlpf_gm"
TERMINATION = "rxlpf_gmt"

# Range and step of the termination share's search
SHARE_LOW = 0.6
SHARE_HIGH = 1.2
SHARE_STEP = 0.005


class LadderError(ValueError):
    pass


@dataclass(frozen=True)
class Unit:
    """One unit transconductor of the ladder; source 0 is the filter input"""

    name: str
    source: int
    node: int
    crossed: bool
    cell: str = UNIT


def mapping(order):
    """Leapfrog simulation of the doubly terminated ladder

    The input is two units into node 1. Each node drives the next without inversion and the
    one before with it, and the end nodes carry a termination fed back onto their own node.
    A unit is non-inverting when wired straight, so inversion is a crossed pair of output wires.
    The last node's termination is a cell of its own, whose Gm the predistortion sets.
    """
    units = [Unit("xin1", 0, 1, False), Unit("xin2", 0, 1, False), Unit("xt1", 1, 1, True)]
    for k in range(1, order):
        units.append(Unit(f"xf{k}{k + 1}", k, k + 1, False))
        units.append(Unit(f"xb{k + 1}{k}", k + 1, k, True))
    units.append(Unit(f"xt{order}", order, order, True, TERMINATION))
    return units


def nets(node):
    return ("inp", "inn") if node == 0 else (f"n{node}p", f"n{node}n")


def wires(unit):
    """Nets of one unit's inp, inn, outp and outn"""
    inp, inn = nets(unit.source)
    outp, outn = nets(unit.node)
    if unit.crossed:
        outp, outn = outn, outp
    return {"inp": inp, "inn": inn, "outp": outp, "outn": outn}


def landing(units, node):
    return [u for u in units if u.node == node]


def reading(units, node):
    return [u for u in units if u.source == node]


def matrices(units, order, c_diff, g_diff, gm, termination=None):
    """State equations in differential node voltages: C dv/dt = sum of Gm v - G v

    gm is the unit's Gm; termination, where given, is the Gm of the termination cell.
    """
    termination = gm if termination is None else termination
    a = np.zeros((order, order))
    b = np.zeros(order)
    for unit in units:
        sign = -1.0 if unit.crossed else 1.0
        k = unit.node - 1
        weight = sign * (termination if unit.cell == TERMINATION else gm) / c_diff[k]
        if unit.source == 0:
            b[k] += weight
        else:
            a[k, unit.source - 1] += weight
    for k in range(order):
        a[k, k] -= g_diff[k] / c_diff[k]
    return a, b


def response(units, order, c_diff, g_diff, gm, freq, termination=None):
    """Complex gain from the differential input to the last node"""
    a, b = matrices(units, order, np.asarray(c_diff, float), np.asarray(g_diff, float), gm, termination)
    freq = np.atleast_1d(np.asarray(freq, float))
    eye = np.eye(order)
    return np.array([np.linalg.solve(2j * math.pi * f * eye - a, b)[-1] for f in freq])


def dc_gain(units, order, c_diff, g_diff, gm, termination=None):
    a, b = matrices(units, order, np.asarray(c_diff, float), np.asarray(g_diff, float), gm, termination)
    return float(np.linalg.solve(-a, b)[-1])


def model_figures(gain):
    """Cutoff, 100 kHz gain and 4.5 MHz attenuation of a response given as a function of frequency"""
    def db(f):
        value = abs(gain(f))
        if not math.isfinite(value) or value <= 0:
            raise LadderError(f"the model's gain at {f:g} Hz is {value}")
        return 20 * math.log10(value)

    passband = db(measure.PASSBAND_HZ)
    level = passband - 3
    top = measure.PASSBAND_HZ
    while db(top) > level:
        top *= 1.5
        if top > 1e12:
            raise LadderError("the model's gain never falls 3 dB")
    f3db = brentq(lambda f: db(f) - level, measure.PASSBAND_HZ, top, xtol=1e-6, rtol=1e-12)
    return {"f3db_hz": f3db, "gain_db": passband, "att_db": passband - db(measure.STOPBAND_HZ)}


def solve_capacitances(units, order, loss, share, start, target):
    """Normalized node capacitances that put the poles on the target, or None"""
    def poles_off(x):
        a, _ = matrices(units, order, np.exp(x), loss, 1.0, share)
        return np.real(np.poly(a))[1:] - target

    found = least_squares(poles_off, np.log(start), xtol=1e-15, ftol=1e-15, gtol=1e-15)
    if np.max(np.abs(poles_off(found.x))) > 1e-10:
        return None
    return np.exp(found.x)


def predistort(units, order, loss, share=None, near=None, kind="butterworth"):
    """Normalized node capacitances, and the termination cell's share of Gm, for the prototype's poles

    Everything is in units of Gm and wc: loss is G over Gm of each node in differential terms,
    and the capacitances come out as C wc / Gm. Losses only add damping, which capacitances
    alone cannot take back, so the last node's termination gives up a share of its Gm. The
    poles leave the share free, and it is chosen for the gain at DC nearest 0 dB. With a share
    given, as drawn, only the capacitances are solved, starting near the ones given.
    """
    target = np.real(np.poly(prototype.reference_poles(order, kind)))[1:]
    loss = np.asarray(loss, float)
    if loss.shape != (order,) or not np.all(np.isfinite(loss)) or np.any(loss < 0):
        raise LadderError(f"the losses must be {order} numbers of at least 0, not {list(loss)}")
    start = np.asarray(prototype.values(order, kind))

    def gain_error(t):
        c = solve_capacitances(units, order, loss, t, start, target)
        if c is None:
            return math.inf, None
        return abs(20 * math.log10(abs(dc_gain(units, order, c, loss, 1.0, t)))), c

    if share is not None:
        c = solve_capacitances(units, order, loss, share, start if near is None else np.asarray(near), target)
        if c is None:
            raise LadderError(f"no node capacitances put the lossy ladder on the prototype's poles with a "
                              f"termination of {share:.4f} Gm (losses {', '.join(f'{v:.4f}' for v in loss)})")
        return c, float(share)

    # Coarse search of the share, kept a step inside the range that has a solution, then a fine one
    grid = np.arange(SHARE_LOW, SHARE_HIGH + 1e-9, SHARE_STEP)
    errors = [gain_error(t)[0] for t in grid]
    inside = [(errors[k], grid[k]) for k in range(1, len(grid) - 1)
              if math.isfinite(errors[k - 1]) and math.isfinite(errors[k + 1]) and math.isfinite(errors[k])]
    if not inside:
        raise LadderError(f"no termination share from {SHARE_LOW} to {SHARE_HIGH} puts the lossy ladder on the "
                          f"prototype's poles (losses {', '.join(f'{v:.4f}' for v in loss)})")
    best = min(inside)
    fine = minimize_scalar(lambda t: gain_error(t)[0], bounds=(best[1] - SHARE_STEP, best[1] + SHARE_STEP),
                           method="bounded", options={"xatol": 1e-7})
    t = float(fine.x) if fine.fun <= best[0] else float(best[1])
    return gain_error(t)[1], t


def check_frequencies():
    decades = math.log10(CHECK_STOP / CHECK_START)
    return np.logspace(math.log10(CHECK_START), math.log10(CHECK_STOP),
                       int(round(decades * CHECK_POINTS_PER_DECADE)) + 1)


def lcapy_netlist(g_values, c_diff, g_diff, gm, termination):
    """The lossy ladder as the prototype's RLC network, with the gyrator's R0 = 1 / Gm

    Odd positions are shunt capacitors with their loss in parallel, even positions series
    inductors C R0^2 with their loss as a series resistance G R0^2. The source is twice the
    input behind R0, as the two input units are, and the load is the termination's conductance,
    or its resistance Gt R0^2 after a last inductor, whose output is then R0 / RL of its voltage.
    A node without loss gets no shunt resistor or a plain wire.
    """
    order = len(g_values)
    r0 = 1 / gm

    def value(x):
        return f"{float(x):.17g}"

    lines = ["Vs 1 0 s 2", f"Rs 1 2 {value(r0)}"]
    node, counter = 2, 3
    for k in range(order):
        if k % 2 == 0:
            lines.append(f"C{k + 1} {node} 0 {value(c_diff[k])}")
            if g_diff[k] > 0:
                lines.append(f"Rp{k + 1} {node} 0 {value(1 / g_diff[k])}")
        else:
            lines.append(f"L{k + 1} {node} {counter} {value(c_diff[k] * r0 ** 2)}")
            if g_diff[k] > 0:
                lines.append(f"Rs{k + 1} {counter} {counter + 1} {value(g_diff[k] * r0 ** 2)}")
            else:
                lines.append(f"W{k + 1} {counter} {counter + 1}")
            node, counter = counter + 1, counter + 2
    if order % 2:
        lines.append(f"RL {node} 0 {value(1 / termination)}")
        scale = 1.0
    else:
        lines.append(f"RL {node} 0 {value(termination * r0 ** 2)}")
        scale = gm / termination
    return "\n".join(lines) + "\n", node, scale


def lcapy_response(g_values, c_diff, g_diff, gm, termination=None):
    """Gain from the input to the last node by lcapy, as a function of frequency

    lcapy works on the network scaled to R0 = 1 and the first capacitance to 1, because its
    polynomial coefficients overflow at high orders in farads and siemens; the frequency is
    scaled back on evaluation.
    """
    import lcapy

    c_diff, g_diff = np.asarray(c_diff, float), np.asarray(g_diff, float)
    termination = gm if termination is None else termination
    values = np.concatenate([c_diff, g_diff, [gm, termination]])
    if not np.all(np.isfinite(values)) or np.any(c_diff <= 0) or np.any(g_diff < 0) or gm <= 0 or termination <= 0:
        raise LadderError("the lcapy model needs positive capacitances and Gm and losses of at least 0")
    scale_c = c_diff[0]
    text, out, scale = lcapy_netlist(g_values, c_diff / scale_c, g_diff / gm, 1.0, termination / gm)
    circuit = lcapy.Circuit(text)
    transfer = 2 * scale * circuit[out].V(lcapy.s) / circuit.Vs.V(lcapy.s)
    numerator, denominator = transfer.as_N_D()
    top = np.array([complex(v.sympy) for v in numerator.coeffs()])
    bottom = np.array([complex(v.sympy) for v in denominator.coeffs()])
    tau = scale_c / gm

    def gain(f):
        s = 2j * math.pi * np.asarray(f, float) * tau
        return np.polyval(top, s) / np.polyval(bottom, s)

    return gain

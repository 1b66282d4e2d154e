"""Prototype stage: normalized doubly terminated ladder"""

import json
import math
from pathlib import Path

import numpy as np
from scipy import signal

from .spec import read_section

KINDS = ("butterworth",)
ORDERS = range(2, 8)


class PrototypeError(ValueError):
    pass


def read(path):
    """Order and type from the [filter] section of a specification"""
    path = Path(path)
    section = read_section(path, "filter", PrototypeError)
    order, kind = section.get("order"), section.get("type")
    if not isinstance(order, int) or isinstance(order, bool):
        raise PrototypeError(f"{path} [filter]: 'order' must be a whole number, not {order!r}")
    if order not in ORDERS:
        raise PrototypeError(f"{path} [filter]: 'order' {order} cannot be built; orders {ORDERS.start} to "
                             f"{ORDERS.stop - 1} can")
    if not isinstance(kind, str):
        raise PrototypeError(f"{path} [filter]: 'type' must be a name, not {kind!r}")
    if kind not in KINDS:
        raise PrototypeError(f"{path} [filter]: 'type' {kind!r} cannot be built; {', '.join(KINDS)} can")
    return order, kind


def reference_poles(order, kind="butterworth"):
    """Poles of the normalized all-pole response, cutoff 1 rad/s"""
    if kind != "butterworth":
        raise PrototypeError(f"type {kind!r} cannot be built")
    _, poles, _ = signal.buttap(order)
    return np.sort_complex(poles)


def leading(coefficients):
    """Coefficients without the leading terms that are rounding residue"""
    coefficients = np.asarray(coefficients, dtype=float)
    scale = np.max(np.abs(coefficients))
    keep = np.flatnonzero(np.abs(coefficients) > 1e-12 * scale)
    return coefficients[keep[0]:] if len(keep) else coefficients[-1:]


def values(order, kind="butterworth"):
    """g1..gn of the ladder with unit terminations, shunt capacitor first

    The input admittance Y = (D + s^n) / (D - s^n), with D the response's denominator, is
    expanded as a continued fraction at infinity; each quotient is one element.
    """
    denominator = np.real(np.poly(reference_poles(order, kind)))
    power = np.zeros(order + 1)
    power[0] = 1.0
    num, den = leading(denominator + power), leading(denominator - power)
    found = []
    for k in range(order):
        quotient, remainder = np.polydiv(num, den)
        last = k == order - 1
        if len(quotient) != 2 or (not last and abs(quotient[1]) > 1e-9 * abs(quotient[0])):
            raise PrototypeError(f"the expansion of order {order} is not a ladder at element {k + 1}")
        found.append(float(quotient[0]))
        num, den = den, leading(remainder)

    # The last quotient carries the load termination, with nothing left over
    if not math.isclose(quotient[1], 1.0, rel_tol=1e-9) or np.max(np.abs(remainder)) > 1e-9:
        raise PrototypeError(f"the expansion of order {order} does not end in a unit termination")
    return found


def state_matrix(g, source=1.0, load=1.0):
    """States of the ladder: capacitor voltages at odd positions, inductor currents at even ones"""
    n = len(g)
    a = np.zeros((n, n))
    for k in range(n):
        if k > 0:
            a[k, k - 1] = 1 / g[k]
        if k < n - 1:
            a[k, k + 1] = -1 / g[k]
    a[0, 0] -= 1 / (source * g[0])
    last = n - 1
    a[last, last] -= (1 / load if last % 2 == 0 else load) / g[last]
    return a


def poles(g):
    return np.sort_complex(np.linalg.eigvals(state_matrix(g)))


def build(path, out):
    order, kind = read(path)
    g = values(order, kind)
    found = poles(g)
    expected = reference_poles(order, kind)
    worst = float(np.max(np.abs(found - expected)))
    if worst > 1e-9:
        raise PrototypeError(f"the ladder's poles miss scipy's by {worst:.3g}")
    record = {"order": order, "type": kind, "g": g, "termination": 1.0,
              "poles": [[p.real, p.imag] for p in found]}
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "prototype.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def load(path):
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise PrototypeError(f"cannot read {path}: {error}") from error
    if not isinstance(record, dict):
        raise PrototypeError(f"{path}: expected a table")
    order, kind, g = record.get("order"), record.get("type"), record.get("g")
    if not isinstance(order, int) or isinstance(order, bool) or order not in ORDERS:
        raise PrototypeError(f"{path}: 'order' must be a whole number from {ORDERS.start} to {ORDERS.stop - 1}, "
                             f"not {order!r}")
    if kind not in KINDS:
        raise PrototypeError(f"{path}: 'type' must be one of {', '.join(KINDS)}, not {kind!r}")
    if (not isinstance(g, list) or len(g) != order
            or any(not isinstance(v, (int, float)) or isinstance(v, bool) or not math.isfinite(v) or not v > 0
                   for v in g)):
        raise PrototypeError(f"{path}: 'g' must be a list of {order} positive numbers")
    return record


def describe(record):
    g = ", ".join(f"g{k + 1} = {v:.6f}" for k, v in enumerate(record["g"]))
    return f"{record['type']} order {record['order']}, unit terminations: {g}"

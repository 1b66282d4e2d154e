"""rxlpf_caps: the node capacitors with their trim"""

import math
from dataclasses import dataclass

from scipy.optimize import brentq

from .. import nodes, passives
from ..render import render

# The switch whose on-resistance and drain capacitance the tables stage measures
SWITCH_W = passives.DEFAULTS["switch_w"]
SWITCH_L = passives.DEFAULTS["switch_l"]
UNIT_GRID = 0.01


class CapsError(ValueError):
    pass


@dataclass(frozen=True)
class NodeArray:
    """One node side: fixed plates and one switched unit a step of the code"""

    node: int
    nominal: float
    parasitic: float
    plate_count: int
    plate_side: float
    unit_side: float


def codes(bits):
    return list(range(2 ** bits))


def factor(code, bits, span):
    low, high = span
    return low + (high - low) * code / (2 ** bits - 1)


def off_share(unit, coff):
    """A unit whose switch is off: the unit in series with the switch's drain capacitance"""
    return unit * coff / (unit + coff)


def unit_side(step, figures, plate_capacitance, low, high):
    """Side of the square unit that adds one code step when its switch closes"""
    def gain(side):
        unit = plate_capacitance(side, figures)
        return unit - off_share(unit, figures["switch_coff"]) - step

    if gain(low) > 0 or gain(high) < 0:
        raise CapsError(f"a code step of {step * 1e15:.1f} fF needs a unit outside {low:g} to {high:g} um")
    return round(round(brentq(gain, low, high) / UNIT_GRID) * UNIT_GRID, 3)


def design(c_side, mim, bits, span, figures, plates=nodes.plates, plate_capacitance=nodes.plate_capacitance,
           low=passives.MIM_MIN_UM, high=passives.MIM_MAX_UM):
    """Each node side's fixed plates and unit from its nominal capacitance and parasitics

    c_side is a side's whole capacitance at tt with the ladder's plates, mim those plates, so a
    node's parasitic (gates, drains, wiring and at the last node the load) is their difference.
    Code 0 then gives span[0] of the whole, and every step adds the same share at every node.
    """
    if len(c_side) != len(mim):
        raise CapsError("every node needs its capacitance and its plates")
    arrays = []
    steps = 2 ** bits - 1
    for node, (whole, plated) in enumerate(zip(c_side, mim), 1):
        parasitic = whole - plated
        step = (span[1] - span[0]) * whole / steps
        side = unit_side(step, figures, plate_capacitance, low, high)
        unit = plate_capacitance(side, figures)
        fixed = span[0] * whole - parasitic - steps * off_share(unit, figures["switch_coff"])
        if fixed <= 0:
            raise CapsError(f"node {node}: the parasitics alone exceed {span[0]:g} of its capacitance")
        count, plate_side = plates(fixed, figures)
        arrays.append(NodeArray(node, whole, parasitic, count, plate_side, side))
    return arrays


def side_capacitance(array, code, bits, figures, plate_capacitance=nodes.plate_capacitance):
    """A side's whole capacitance at a code, parasitics counted"""
    unit = plate_capacitance(array.unit_side, figures)
    on = sum(2 ** b for b in range(bits) if code >> b & 1)
    off = 2 ** bits - 1 - on
    return (array.parasitic + array.plate_count * plate_capacitance(array.plate_side, figures) + on * unit
            + off * off_share(unit, figures["switch_coff"]))


def zero_hz(array, figures, plate_capacitance=nodes.plate_capacitance):
    """Zero of one unit with its closed switch"""
    return 1 / (2 * math.pi * figures["switch_ron"] * plate_capacitance(array.unit_side, figures))


def from_record(record, bits, span, figures):
    """Each node side's array from the ladder record at tt"""
    tt = record["corners"]["tt"]
    return design(tt["c_side"], tt["mim"], bits, span, figures)


def schematic(arrays, bits):
    return render("rxlpf_caps.spice.j2", arrays=arrays, bits=bits, switch_w=SWITCH_W, switch_l=SWITCH_L)


def describe(arrays, bits, figures, slow):
    """Each node's plates, unit and switch, and its capacitance at every code over its nominal"""
    lines = ["Capacitor array rxlpf_caps at tt",
             "Nominal is a side's capacitance in the ladder record; parasitic its gates, drains, wiring and load.",
             "The zero is one unit with its closed switch at ss.",
             "",
             f"{'node':>4} {'nominal':>8} {'parasitic':>9} {'plates':>14} {'unit':>6} {'zero':>6}  capacitance over "
             f"nominal, codes 0 to {2 ** bits - 1}",
             f"{'':4} {'fF':>8} {'fF':>9} {'um':>14} {'um':>6} {'MHz':>6}"]
    for a in arrays:
        ratios = " ".join(f"{side_capacitance(a, code, bits, figures) / a.nominal:.4f}" for code in codes(bits))
        lines.append(f"{a.node:4d} {a.nominal * 1e15:8.1f} {a.parasitic * 1e15:9.1f} "
                     f"{a.plate_count:3d} x {a.plate_side:6.2f} {a.unit_side:6.2f} {zero_hz(a, slow) / 1e6:6.1f}  {ratios}")
    return "\n".join(lines)

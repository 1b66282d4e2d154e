"""Sizing of the unit transconductor from the gm/ID tables"""

import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import fsolve

from . import distortion, ladder, ladder_noise, passives
from .cells.gm import GmSizes, SizeError
from .firstcut import TC1_HIGH, TC1_XHIGH
from .sizes import snap_size
from .spec import is_positive, read_numbers, read_section
from .tables import NOISE_HZ, TableError

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


# Fixed-point solves of a source voltage stop when a pass moves it less than this
SETTLED_V = 1e-5
PASSES = 20


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Targets:
    """The [unit] section of a specification"""

    gm_over_id: float
    gm_r: float
    pair_units: int
    pair_loss_max: float
    tail_nf: int
    tail_l: float
    tail_gm_over_id: float
    tail_gds_id_max: float
    input_cm_v: float
    load_vsd_min: float
    signal_peak_v: float
    units_in_block: int


def load_targets(path):
    whole = [name for name, kind in Targets.__annotations__.items() if kind == "int"]
    return Targets(**read_numbers(Path(path), "unit", list(Targets.__annotations__), SizingError, whole=whole))


@dataclass(frozen=True)
class Choices:
    """The unit's candidates of the HD3 search, and the aim"""

    gm_over_id: tuple
    gm_r: tuple
    hd3_margin_db: float
    hd3_allowance_db: float


def load_choices(path):
    section = read_section(Path(path), "unit", SizingError)
    found = {}
    for key in ("gm_over_id_options", "gm_r_options"):
        values = section.get(key)
        if not isinstance(values, list) or not values or not all(is_positive(v) for v in values):
            raise SizingError(f"{path} [unit]: '{key}' must be a list of positive numbers, not {values!r}")
        found[key] = tuple(float(v) for v in values)
    for key in ("hd3_margin_db", "hd3_allowance_db"):
        value = section.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value < 0:
            raise SizingError(f"{path} [unit]: '{key}' must be a number of at least 0, not {value!r}")
        found[key] = float(value)
    return Choices(found["gm_over_id_options"], found["gm_r_options"], found["hd3_margin_db"],
                   found["hd3_allowance_db"])


@dataclass(frozen=True)
class Resistors:
    """Measured bars at tt: ohm per um of body and ohm of both contacts"""

    high_per_um: float
    high_ends: float
    xhigh_per_um: float
    xhigh_ends: float

    def lengths(self, total):
        """Four high_po and two xhigh_po bars in series, proportioned for zero tc1 by the model cards"""
        ratio = -TC1_XHIGH / TC1_HIGH
        r_xhigh = total / (1 + ratio)
        r_high = total - r_xhigh
        rhigh_l = (r_high / 4 - self.high_ends) / self.high_per_um
        rxhigh_l = (r_xhigh / 2 - self.xhigh_ends) / self.xhigh_per_um
        return snap_size(rhigh_l, 0.01), snap_size(rxhigh_l, 0.01)

    def string(self, rhigh_l, rxhigh_l):
        return 4 * (self.high_ends + self.high_per_um * rhigh_l) + 2 * (self.xhigh_ends + self.xhigh_per_um * rxhigh_l)


@dataclass(frozen=True)
class SmallSignal:
    """The unit's half-circuit elements at one bias point, per side"""

    gm: float
    gmb: float
    gds: float
    gds_tail: float
    gm_tail: float
    r: float
    temp: float

    @property
    def n(self):
        return 1 + (self.gmb + self.gds) / self.gm

    @property
    def r_eff(self):
        """Degeneration with the two tails' output conductance across it"""
        return 1 / (1 / self.r + self.gds_tail / 2)

    def output_conductance(self):
        """Conductance of one output for a differential drive of the drains, inputs at rest"""
        g = self.gm + self.gmb + self.gds + self.gds_tail + 2 / self.r
        source = self.gds / g
        return self.gds * (1 - source) - (self.gm + self.gmb) * source

    @property
    def transconductance(self):
        return self.gm / (2 + self.n * self.gm * self.r_eff)

    def source_gain(self):
        """Swing of one source for a gate swing of the same side, differential drive"""
        half = self.gm * self.r_eff / 2
        return half / (1 + self.n * half)


def noise_density(point: SmallSignal, pair_noise, tail_noise):
    """Input-referred differential noise in V/sqrt(Hz), by nodal analysis of the two sources

    pair_noise and tail_noise are the drain noise current densities of one side's pair and
    one side's tail, in A^2/Hz.
    """
    four_kt = 4 * BOLTZMANN * (point.temp + 273.15)
    g = point.gm + point.gmb + point.gds + point.gds_tail
    y = np.array([[g + 1 / point.r, -1 / point.r], [-1 / point.r, g + 1 / point.r]])

    def output(inject_a, inject_b, drain_a=0.0, drain_b=0.0):
        """Differential drain current for currents injected into the two source nodes"""
        va, vb = np.linalg.solve(y, [inject_a, inject_b])
        ia = -(point.gm + point.gmb + point.gds) * va + drain_a
        ib = -(point.gm + point.gmb + point.gds) * vb + drain_b
        return ia - ib

    power = 2 * pair_noise * output(1, 0, 1, 0) ** 2
    power += 2 * tail_noise * output(-1, 0) ** 2
    power += four_kt / point.r * output(-1, 1) ** 2
    gain = 2 * point.transconductance
    return math.sqrt(power) / gain


def hd3_from_transfer(vd, current, amplitude):
    """HD3 in dBc of an odd polynomial fit of a DC transfer, driven by a sine of the given peak"""
    coefficients = distortion.coefficients(vd, current)
    return distortion.unit_hd3(coefficients, amplitude), coefficients


def pair_point(table, w, length, targets, transconductance):
    """Pair VGS at a table width for a unit Gm, with n read at the pair's own VDS and VSB

    The drains and gates sit at the input common mode, as the nodes of the ladder do, so the
    source is at the common mode less VGS.
    """
    vcm = targets.input_cm_v
    units = targets.pair_units
    vs, n = 0.17, 1.2
    for _ in range(PASSES):
        gm = transconductance * (2 + n * targets.gm_r)
        vgs = table.vgs_where("gm", gm / units, w, length, vds=vcm - vs, vsb=vs)
        step, vs = vcm - vgs - vs, vcm - vgs
        gmb = units * table.at("gmbs", w, length, vgs, vgs, vs)
        gds = units * table.at("gds", w, length, vgs, vgs, vs)
        n = 1 + (gmb + gds) / gm
        if abs(step) < SETTLED_V:
            break
    else:
        raise SizingError(f"the pair's source voltage at w {w:g} um did not settle in {PASSES} passes")
    current = units * table.at("id", w, length, vgs, vgs, vs)
    return {"w": w, "vgs": vgs, "vs": vs, "vds": vgs, "gm": gm, "gmb": gmb, "gds": gds, "id": current,
            "gm_id": gm / current}


def unit_bias(table, sizes: GmSizes, pair_gm, r, vcm, temp):
    """The drawn unit at one corner, its pair gm set by the bias, gates and drains at vcm"""
    units, vs = sizes.pair_units, 0.2
    for _ in range(PASSES):
        vgs = table.vgs_where("gm", pair_gm / units, sizes.pair_w, sizes.pair_l, vds=vcm - vs, vsb=vs)
        step, vs = vcm - vgs - vs, vcm - vgs
        if abs(step) < SETTLED_V:
            break
    else:
        raise SizingError(f"the pair's source voltage at {table.corner} did not settle in {PASSES} passes")

    def pair(quantity):
        return units * table.at(quantity, sizes.pair_w, sizes.pair_l, vgs, vgs, vs)

    current = pair("id")
    tail_vgs = table.vgs_where("id", current / sizes.tail_nf, sizes.tail_w, sizes.tail_l, vds=vs)
    tail_gds = sizes.tail_nf * table.at("gds", sizes.tail_w, sizes.tail_l, tail_vgs, vs)
    tail_gm = sizes.tail_nf * table.at("gm", sizes.tail_w, sizes.tail_l, tail_vgs, vs)
    reference = sizes.tail_nf * table.at("id", sizes.tail_w, sizes.tail_l, tail_vgs, tail_vgs)
    point = SmallSignal(pair_gm, pair("gmbs"), pair("gds"), tail_gds, tail_gm, r, temp)
    return {"id": current, "vgs": vgs, "vs": vs, "tail_vgs": tail_vgs, "reference": reference,
            "transconductance": point.transconductance, "output_conductance": point.output_conductance(),
            "cgg": pair("cgg"), "cgd": pair("cgd"), "drain_c": pair("cgd") + pair("capbd"), "point": point}


def tail_point(table, w, targets, current, vds):
    nf, length = targets.tail_nf, targets.tail_l
    vgs = table.vgs_where("id", current / nf, w, length, vds=vds)
    gm = nf * table.at("gm", w, length, vgs, vds)
    gds = nf * table.at("gds", w, length, vgs, vds)
    reference = nf * table.at("id", w, length, vgs, vgs)
    return {"w": w, "vgs": vgs, "vds": vds, "gm": gm, "gds": gds, "gm_id": gm / current, "reference": reference}


def drain_noise(table, w, l, count, current, vds, frequency=None):
    """Noise of count fingers sharing a current, read at the VGS that carries it with VSB = 0"""
    vgs = table.vgs_where("id", current / count, w, l, vds=vds)
    return count * table.drain_noise(w, l, vgs, vds, frequency)


def tail_vds_min(table, w, targets, vgs):
    """Lowest VDS at which the tail's gds/ID falls to the limit, so that it still acts as a source

    A tail that is a source at the table's lowest VDS gets that VDS, the bound the table can show.
    """
    vds = table.axes["vds"]
    ratio = np.asarray(table.at("gds_id", w, targets.tail_l, vgs, vds))
    good = np.flatnonzero(ratio <= targets.tail_gds_id_max)
    if not len(good):
        raise SizingError(f"tail gds/ID never falls to {targets.tail_gds_id_max} /V inside the table")
    k = int(good[0])
    if k == 0:
        return float(vds[0])
    return float(np.interp(targets.tail_gds_id_max, [ratio[k], ratio[k - 1]], [vds[k], vds[k - 1]]))


def candidates(what, widths, point):
    """Operating points at every table width that can carry them; none at all fails"""
    found, reasons = [], []
    for w in widths:
        try:
            found.append(point(float(w)))
        except TableError as error:
            reasons.append(str(error))
    if not found:
        raise SizingError(f"no table width serves the {what}: {reasons[0]}")
    return found


def closest(options, key, target):
    return min(options, key=lambda option: (abs(option[key] - target), option["w"]))


def unit_at(nfet, length, targets, gm_target, resistors, temp):
    """The unit with its pair at one table length, widths chosen from the table widths"""
    pair = closest(candidates("pair", nfet.widths, lambda w: pair_point(nfet, w, length, targets, gm_target)),
                   "gm_id", targets.gm_over_id)
    tail = closest(candidates("tail", nfet.widths, lambda w: tail_point(nfet, w, targets, pair["id"], pair["vs"])),
                   "gm_id", targets.tail_gm_over_id)

    # Degeneration for the target Gm with the tails' conductance across it
    r_eff = (pair["gm"] / gm_target - 2) / ((pair["gm"] + pair["gmb"] + pair["gds"]))
    r_total = 1 / (1 / r_eff - tail["gds"] / 2)
    rhigh_l, rxhigh_l = resistors.lengths(r_total)
    sizes = GmSizes(pair_w=pair["w"], pair_l=length, pair_units=targets.pair_units,
                    tail_w=tail["w"], tail_l=targets.tail_l, tail_nf=targets.tail_nf,
                    rhigh_l=rhigh_l, rxhigh_l=rxhigh_l).check()
    r_drawn = resistors.string(rhigh_l, rxhigh_l)
    point = SmallSignal(pair["gm"], pair["gmb"], pair["gds"], tail["gds"], tail["gm"], r_drawn, temp)
    pair["loss"] = point.output_conductance() / (2 * gm_target)
    pair["cgg"] = targets.pair_units * nfet.at("cgg", pair["w"], length, pair["vgs"], pair["vds"], pair["vs"])
    return sizes, pair, tail, point


def size(spec, targets, tables_tt, resistors, temp):
    """Sizes of rxlpf_gm at tt: the shortest table length whose unit keeps its loss within the limit

    The loss of a unit is the output conductance of one side over 2 Gm, the share it adds to
    the loss of the node it drives. Every length tried goes into the study that is returned.
    """
    nfet = tables_tt
    found, study, reasons = None, [], []
    for length in nfet.axes["l"]:
        try:
            unit = unit_at(nfet, float(length), targets, spec.unit_gm, resistors, temp)
        except (SizingError, TableError) as error:
            reasons.append(f"l {length:g} um: {error}")
            continue
        study.append((float(length), unit[1]))
        if found is None and unit[1]["loss"] <= targets.pair_loss_max:
            found = unit
    if found is None:
        best = min((pair["loss"] for _, pair in study), default=None)
        raise SizingError(f"no table length keeps the unit's loss within {targets.pair_loss_max:g}"
                          + (f"; the least is {best:.4f}" if best is not None else f": {'; '.join(reasons)}"))
    return found + (study,)


def transfer(table, sizes, tail_vgs, r, vcm, span=0.2, points=81):
    """Short-circuit output currents of both sides against the differential input, from the tables

    The outputs are held at the common mode; the degeneration is taken as linear.
    """
    pair = table.smooth_id(sizes.pair_w, sizes.pair_l)
    tail = table.smooth_id(sizes.tail_w, sizes.tail_l)
    vd = np.linspace(-span, span, points)
    order = np.argsort(np.abs(vd), kind="stable")
    sides = np.zeros((points, 2))
    solved = {}

    def balance(x, drive):
        va, vb = x
        ia = sizes.pair_units * pair(vcm + drive / 2 - va, vcm - va, va)
        ib = sizes.pair_units * pair(vcm - drive / 2 - vb, vcm - vb, vb)
        ta = sizes.tail_nf * tail(tail_vgs, va, 0.0)
        tb = sizes.tail_nf * tail(tail_vgs, vb, 0.0)
        return [(ia - ta - (va - vb) / r) * 1e6, (ib - tb - (vb - va) / r) * 1e6], (ia, ib)

    for k in order:
        nearest = min(solved, key=lambda j: abs(vd[j] - vd[k]), default=None)
        guess = solved[nearest] if nearest is not None else (vcm - 0.6, vcm - 0.6)
        try:
            x, info, status, message = fsolve(lambda x: balance(x, vd[k])[0], guess, full_output=True, xtol=1e-12)
        except TableError as error:
            raise SizingError(f"the transfer at {vd[k]:+.3f} V leaves the tables: {error}") from error
        if status != 1 or max(abs(v) for v in balance(x, vd[k])[0]) > 1e-6:
            raise SizingError(f"the transfer did not converge at {vd[k]:+.3f} V: {message}")
        solved[k] = tuple(x)
        sides[k] = balance(x, vd[k])[1]
    return vd, sides


def unit_noise(table, sizes, pair, point, frequency=None):
    """Input-referred noise of the unit from the noise tables: white, or with flicker at a frequency"""
    current = pair["id"]
    pair_noise = drain_noise(table, sizes.pair_w, sizes.pair_l, sizes.pair_units, current, pair["vds"], frequency)
    tail_noise = drain_noise(table, sizes.tail_w, sizes.tail_l, sizes.tail_nf, current, pair["vs"], frequency)
    return noise_density(point, pair_noise, tail_noise)


def predict_hd3(vd, sides, amplitude):
    """HD3 of the output current of one side for a differential sine of the given peak"""
    return hd3_from_transfer(vd, (sides[:, 0] - sides[:, 1]) / 2, amplitude)[0]


def corner_window(table, sizes, targets, gm, vdd, temp, r):
    """Common-mode window at one corner for a pair gm set by the bias

    The pair's drains sit at the common mode, so its VDS equals its VGS. The lowest common mode
    puts the tail at its least VDS at the bottom of the source swing; the highest leaves the
    load its least VSD at the top of the node swing.
    """
    units = sizes.pair_units
    vsb = 0.15
    for _ in range(PASSES):
        vgs = table.vgs_where("gm", gm / units, sizes.pair_w, sizes.pair_l, vds=0.6, vsb=vsb)
        vgs = table.vgs_where("gm", gm / units, sizes.pair_w, sizes.pair_l, vds=vgs, vsb=vsb)
        current = units * table.at("id", sizes.pair_w, sizes.pair_l, vgs, vgs, vsb)
        gmb = units * table.at("gmbs", sizes.pair_w, sizes.pair_l, vgs, vgs, vsb)
        gds = units * table.at("gds", sizes.pair_w, sizes.pair_l, vgs, vgs, vsb)
        tail_vgs = table.vgs_where("id", current / sizes.tail_nf, sizes.tail_w, sizes.tail_l, vds=max(vsb, 0.05))
        tail_gds = sizes.tail_nf * table.at("gds", sizes.tail_w, sizes.tail_l, tail_vgs, max(vsb, 0.05))
        tail_gm = sizes.tail_nf * table.at("gm", sizes.tail_w, sizes.tail_l, tail_vgs, max(vsb, 0.05))
        floor = tail_vds_min(table, sizes.tail_w, targets, tail_vgs)
        point = SmallSignal(gm, gmb, gds, tail_gds, tail_gm, r, temp)
        swing = point.source_gain() * targets.signal_peak_v
        new = floor + swing
        if abs(new - vsb) < SETTLED_V:
            break
        vsb = new
    else:
        raise SizingError(f"the window's source voltage did not settle in {PASSES} passes")
    low = vgs + floor + swing
    high = vdd - targets.load_vsd_min - targets.signal_peak_v
    return {"gm": gm, "id": current, "gm_id": gm / current, "vgs": vgs, "tail_vgs": tail_vgs,
            "tail_floor": floor, "source_swing": swing, "low": low, "high": high, "width": high - low,
            "transconductance": point.transconductance, "vdd": vdd}


def corner_polynomial(table, sizes, pair_gm, r, vcm, temp):
    """Coefficients of one side's current against the differential input, at one corner's bias"""
    bias = unit_bias(table, sizes, pair_gm, r, vcm, temp)
    vd, sides = transfer(table, sizes, bias["tail_vgs"], r, vcm)
    return distortion.coefficients(vd, (sides[:, 0] - sides[:, 1]) / 2)


def window_middle(window):
    """The common mode at which HD3 is predicted: the middle of the window, or its low edge if it is empty"""
    return (window["low"] + window["high"]) / 2 if window["width"] > 0 else window["low"]


def predict_corners(sizes, pair_gm, r, tables, corner_list, ratios, windows, g_values, spec, amplitude, tone_hz):
    """Predicted HD3 of the unit, of the output at the tone and of node 1 at its peak, at every corner

    Every unit of the ladder, its terminations included, is taken as this cell; the termination's
    larger degeneration makes it more linear, so the prediction errs high. The unit's HD3 moves by
    0.3 dB or less across its window, so the window's middle stands for vcm.
    """
    units = ladder.mapping(spec.order)
    c_diff = distortion.prototype_values(g_values, spec.cutoff_hz, spec.unit_gm)
    g_diff = np.zeros(spec.order)
    peak_hz = distortion.node_peak(units, spec.order, c_diff, g_diff, spec.unit_gm, 1)
    found = {}
    for corner in corner_list:
        ratio = ratios[corner.name]["pair"]
        vcm = window_middle(windows[corner.name])
        try:
            c = corner_polynomial(tables[("nfet", corner.name)], sizes, pair_gm / ratio, r * ratio, vcm, corner.temp)
        except (SizingError, TableError) as error:
            raise SizingError(f"HD3 at {corner.name}: {error}") from error
        c = c * spec.unit_gm / c[1]
        polynomials = {ladder.UNIT: c, ladder.TERMINATION: c}
        tone = distortion.ladder_hd3(units, spec.order, c_diff, g_diff, polynomials, tone_hz, amplitude)
        peak = distortion.ladder_hd3(units, spec.order, c_diff, g_diff, polynomials, peak_hz, amplitude)
        found[corner.name] = {"vcm": vcm, "unit_dbc": distortion.unit_hd3(c, amplitude), "output_dbc": tone[-1],
                              "node1_peak_dbc": peak[0], "peak_hz": peak_hz}
    return found


def worst_hd3(predicted):
    """The corner and figure of the highest predicted HD3, output or node 1 at its peak"""
    name = max(predicted, key=lambda n: (max(predicted[n]["output_dbc"], predicted[n]["node1_peak_dbc"]), n))
    return name, max(predicted[name]["output_dbc"], predicted[name]["node1_peak_dbc"])


def resistors_from(results):
    tt = results["tt"]
    return Resistors(tt["high_per_um"], tt["high_ends"], tt["xhigh_per_um"], tt["xhigh_ends"])


def unit_study(spec, targets, corner_list, tables, resistors, ratios):
    """The unit at one pair of targets: sizes at tt, predictions and the window at every corner"""
    tt = next(corner for corner in corner_list if corner.name == "tt")
    sizes, pair, tail, point, lengths = size(spec, targets, tables[("nfet", "tt")], resistors, tt.temp)
    vd, sides = transfer(tables[("nfet", "tt")], sizes, tail["vgs"], point.r, targets.input_cm_v)
    amplitude = 2 * targets.signal_peak_v
    prediction = {
        "transconductance": point.transconductance,
        "drain_current": pair["id"],
        "unit_current": 2 * pair["id"],
        "tail_reference": tail["reference"],
        "tail_vgs": tail["vgs"],
        "tail_vds": pair["vs"],
        "pair_vgs": pair["vgs"],
        "pair_gm": pair["gm"],
        "pair_gmb": pair["gmb"],
        "pair_gm_id": pair["gm_id"],
        "tail_gm_id": tail["gm_id"],
        "pair_loss": pair["loss"],
        "pair_cgg": pair["cgg"],
        "r": point.r,
        "gm_r": pair["gm"] * point.r,
        "noise_density": unit_noise(tables[("nfet", "tt")], sizes, pair, point),
        "noise_density_10k": unit_noise(tables[("nfet", "tt")], sizes, pair, point, NOISE_HZ),
        "hd3_dbc": predict_hd3(vd, sides, amplitude),
        "dc_transconductance": float(np.polyfit(vd[np.abs(vd) < 0.011], (sides[np.abs(vd) < 0.011, 0]
                                                                         - sides[np.abs(vd) < 0.011, 1]) / 2, 1)[0]),
    }
    windows = {}
    for corner in corner_list:
        gm = pair["gm"] / ratios[corner.name]["pair"]
        r = point.r * ratios[corner.name]["pair"]
        windows[corner.name] = corner_window(tables[("nfet", corner.name)], sizes, targets, gm, corner.vdd,
                                             corner.temp, r)
    return sizes, prediction, windows, lengths


def unit_density(prediction):
    """A unit's input-referred density in V^2/Hz against frequency, white plus flicker as 1/f"""
    white = prediction["noise_density"] ** 2
    flicker = prediction["noise_density_10k"] ** 2 - white
    return lambda cell, f: ladder_noise.density(white, flicker, f)


def units_noise(spec, prediction, g_values):
    """Input-referred noise of the block's units alone in Vrms, every unit taken as this cell, lossless ladder"""
    units = ladder.mapping(spec.order)
    c_diff = distortion.prototype_values(g_values, spec.cutoff_hz, spec.unit_gm)
    found = ladder_noise.input_referred(units, spec.order, c_diff, np.zeros(spec.order), spec.unit_gm,
                                        spec.unit_gm, unit_density(prediction), lambda node, f: 0.0)
    return found["units_vrms"]


def choose(trials, aim):
    """The sized candidate of least unit current whose worst HD3 meets the aim, else the lowest worst

    Returns it and whether it meets the aim. A tie in current goes to the lower gm R target.
    """
    usable = [t for t in trials if "error" not in t and not t["repeated"]]
    if not usable:
        raise SizingError("no candidate unit could be sized: " + "; ".join(t["error"] for t in trials if "error" in t))
    passing = [t for t in usable if t["worst"][1] <= aim]
    if passing:
        return min(passing, key=lambda t: (t["prediction"]["unit_current"], t["gm_r"], -t["gm_over_id"])), True
    return min(usable, key=lambda t: (t["worst"][1], t["prediction"]["unit_current"])), False


def study(spec, targets, choices, corner_list, tables, passive_results, g_values, hd3_limit, tone_hz):
    """Every candidate unit, and the one of least current whose worst predicted HD3 meets the aim

    The aim is the limit less the margin and the prediction's allowance. If no candidate meets
    it, the one with the lowest worst HD3 is taken and the report says so.
    """
    resistors = resistors_from(passive_results)
    ratios = passives.spread(passive_results)
    aim = hd3_limit - choices.hd3_margin_db - choices.hd3_allowance_db
    amplitude = 2 * targets.signal_peak_v
    trials, seen = [], set()
    for gm_over_id in choices.gm_over_id:
        for gm_r in choices.gm_r:
            trial = replace(targets, gm_over_id=gm_over_id, gm_r=gm_r)
            entry = {"gm_over_id": gm_over_id, "gm_r": gm_r}
            try:
                sizes, prediction, windows, lengths = unit_study(spec, trial, corner_list, tables, resistors, ratios)
                predicted = predict_corners(sizes, prediction["pair_gm"], prediction["r"], tables, corner_list,
                                            ratios, windows, g_values, spec, amplitude, tone_hz)
            except (SizingError, SizeError, TableError, distortion.DistortionError) as error:
                trials.append({**entry, "error": str(error)})
                continue
            key = (sizes, round(prediction["r"], 3))
            entry.update(sizes=sizes, prediction=prediction, windows=windows, lengths=lengths, hd3=predicted,
                         worst=worst_hd3(predicted), repeated=key in seen, targets=trial)
            seen.add(key)
            trials.append(entry)
    chosen, met = choose(trials, aim)
    chosen["prediction"]["block_noise_units"] = units_noise(spec, chosen["prediction"], g_values)
    chosen["prediction"]["gm_over_id_target"] = chosen["gm_over_id"]
    chosen["prediction"]["gm_r_target"] = chosen["gm_r"]
    chosen["prediction"]["hd3_aim_dbc"] = aim
    return chosen, trials, ratios, aim, met


def report(spec, targets, corner_list, sizes, prediction, windows, ratios, passive_text, idd_limit, lengths):
    """The sizing report, plain text"""
    p = prediction
    lines = [
        f"rxlpf sizing report",
        f"Generated by 'python -m hodgmcsizer sizing {spec.path}' (hodgmcsizer/sizing.py) from the gm/ID",
        f"tables and the passive runs of the tables stage. Nothing here is a transistor-level run of the cell.",
        "",
        "Unit transconductor rxlpf_gm at tt",
        f"  target Gm            {spec.unit_gm * 1e6:8.2f} uS (C1 wc of the ladder)",
        f"  pair                 {sizes.pair_units} x w {sizes.pair_w:g} / l {sizes.pair_l:g} um, gm/ID {p['pair_gm_id']:.2f} /V"
        f" (target {targets.gm_over_id:g}), VGS {p['pair_vgs']:.3f} V",
        f"  tails                2 x {sizes.tail_nf} x w {sizes.tail_w:g} / l {sizes.tail_l:g} um, gm/ID {p['tail_gm_id']:.2f} /V"
        f" (target {targets.tail_gm_over_id:g}), VDS {p['tail_vds']:.3f} V",
        f"  degeneration         4 x high_po l {sizes.rhigh_l:g} um + 2 x xhigh_po l {sizes.rxhigh_l:g} um,"
        f" {p['r'] / 1e3:.2f} kOhm, gm R {p['gm_r']:.2f}",
        f"  tail reference       {p['tail_reference'] * 1e6:8.3f} uA into a 1:1 diode of the tail's fingers, vbn {p['tail_vgs']:.3f} V",
        "",
        "Pair length: the shortest table length whose unit adds at most "
        f"{targets.pair_loss_max * 100:g}% of loss to its node",
        "(output conductance of one side over 2 Gm; Cgg is the gates of one side).",
        f"  {'L um':>6} {'W um':>6} {'gm/ID':>6} {'VGS V':>6} {'loss %':>7} {'Cgg fF':>7}",
        *(f"  {length:6g} {pair['w']:6g} {pair['gm_id']:6.2f} {pair['vgs']:6.3f} {pair['loss'] * 100:7.2f} "
          f"{pair['cgg'] * 1e15:7.1f}{'  chosen' if abs(length - sizes.pair_l) < 1e-9 else ''}"
          for length, pair in lengths),
        "",
        "Predicted at tt, input common mode {:.2f} V".format(targets.input_cm_v),
        f"  Gm                   {p['transconductance'] * 1e6:8.2f} uS small-signal, {p['dc_transconductance'] * 1e6:.2f} uS from the DC transfer",
        f"  drain current        {p['drain_current'] * 1e6:8.3f} uA a side, {p['unit_current'] * 1e6:.2f} uA a unit",
        f"  pair gm, gmb         {p['pair_gm'] * 1e6:8.2f} uS, {p['pair_gmb'] * 1e6:.2f} uS",
        f"  input noise          {p['noise_density'] * 1e9:8.2f} nV/sqrt(Hz) white, {p['noise_density_10k'] * 1e9:.2f} nV/sqrt(Hz)"
        f" at {NOISE_HZ / 1e3:g} kHz, differential",
        f"  block noise, units   {p['block_noise_units'] * 1e6:8.2f} uVrms input-referred from 10 kHz to 1.5 MHz, the eight units"
        " alone in the lossless ladder",
        f"  HD3                  {p['hd3_dbc']:8.1f} dBc of one unit at {2 * targets.signal_peak_v * 1e3:.0f} mV differential peak,"
        " from a 7th-order fit of the DC transfer",
        "",
        "Passive spread (ngspice, tables stage)",
        *("  " + line for line in passive_text.splitlines()),
        "",
        "Common-mode window at every corner and crossing",
        "The pair's gm follows 1/R of the measured resistor pair, as a constant-gm bias sets it.",
        f"Lowest: pair VGS + the tail's least VDS (gds/ID at most {targets.tail_gds_id_max:g} /V) + the source swing.",
        f"Highest: avdd - {targets.load_vsd_min:g} V of load VSD - {targets.signal_peak_v * 1e3:.0f} mV of node swing.",
        "gm, ID, gm/ID and VGS are the pair's at the lowest common mode; tail is the tail's least VDS.",
        "",
        f"{'corner':10} {'avdd':>5} {'temp':>5} {'R':>6} {'gm':>6} {'ID':>6} {'gm/ID':>6} {'VGS':>6} {'tail':>6} "
        f"{'swing':>6} {'lowest':>7} {'highest':>7} {'width':>6} {'Gm':>6}",
        f"{'':10} {'V':>5} {'C':>5} {'':>6} {'uS':>6} {'uA':>6} {'/V':>6} {'V':>6} {'V':>6} {'mV':>6} {'V':>7} {'V':>7} "
        f"{'mV':>6} {'uS':>6}",
    ]
    empty = []
    for corner in corner_list:
        w = windows[corner.name]
        lines.append(
            f"{corner.name:10} {corner.vdd:5.2f} {corner.temp:5.0f} {ratios[corner.name]['pair']:6.3f} "
            f"{w['gm'] * 1e6:6.2f} {w['id'] * 1e6:6.3f} {w['gm_id']:6.2f} {w['vgs']:6.3f} {w['tail_floor']:6.3f} "
            f"{w['source_swing'] * 1e3:6.1f} {w['low']:7.3f} {w['high']:7.3f} {w['width'] * 1e3:6.1f} "
            f"{w['transconductance'] * 1e6:6.2f}")
        if w["width"] <= 0:
            empty.append(corner.name)
    lines.append("")
    lines += [f"The window is EMPTY at {name}." for name in empty] or ["The window is open at every corner and crossing."]
    outside = [corner.name for corner in corner_list
               if not windows[corner.name]["low"] <= targets.input_cm_v <= windows[corner.name]["high"]]
    if outside:
        lines.append(f"The fixed input common mode of {targets.input_cm_v:.2f} V that the unit's benches use lies outside "
                     f"the window at {', '.join(outside)}.")
    else:
        lines.append(f"The fixed input common mode of {targets.input_cm_v:.2f} V lies inside every window.")
    lines += [
        "",
        "Current budget of the block at every corner and crossing",
        f"{targets.units_in_block} units and the replica's unit from the tables. The amplifiers of the load cells and of",
        "the replica are sized later by the ladder stage, so this budget takes about 34 uA for them from the",
        "architecture; the core stage measures the core in ngspice. The bias cell is not counted.",
        "",
        f"{'corner':10} {'units':>8} {'replica':>8} {'cmfb':>8} {'total':>8} {'limit':>8}",
        f"{'':10} {'uA':>8} {'uA':>8} {'uA':>8} {'uA':>8} {'uA':>8}",
    ]
    for corner in corner_list:
        unit = 2 * windows[corner.name]["id"]
        total = (targets.units_in_block + 1) * unit + CMFB_BUDGET
        lines.append(f"{corner.name:10} {targets.units_in_block * unit * 1e6:8.1f} {unit * 1e6:8.1f} "
                     f"{CMFB_BUDGET * 1e6:8.1f} {total * 1e6:8.1f} {idd_limit:8.0f}")
    return "\n".join(lines) + "\n", empty


CMFB_BUDGET = 34e-6


def hd3_section(trials, chosen, aim, met, corner_list, limit, tone_hz, amplitude):
    """The candidates of the HD3 search and the chosen unit's prediction at every corner and crossing"""
    lines = [
        "HD3 search of the unit",
        f"Every pair of a gm/ID and a gm R target is sized at tt as above. Its HD3 is predicted at every corner",
        "and crossing from a 7th-order fit of the unit's DC transfer there (pair gm set by the bias, vcm at the",
        "middle of the window), carried through the lossless ladder to first order in the cubic terms, for",
        f"{amplitude * 2e3:.0f} mVpp differential at {tone_hz / 1e3:g} kHz at the output, and at node 1's peak for node 1 itself.",
        f"The aim is {aim:g} dBc: the limit of {limit:g} dBc less the margin and the prediction's allowance.",
        "The candidate of least current that meets it is chosen.",
        "",
        f"{'gm/ID':>5} {'gm R':>5} {'pair w/l':>9} {'tail w':>6} {'ID tt':>6} {'worst':>6} {'at':>10}",
        f"{'/V':>5} {'':>5} {'um':>9} {'um':>6} {'uA':>6} {'dBc':>6} {'':>10}",
    ]
    for t in trials:
        head = f"{t['gm_over_id']:5g} {t['gm_r']:5g}"
        if "error" in t:
            lines.append(f"{head} not sized: {t['error']}")
            continue
        s = t["sizes"]
        mark = "  chosen" if t is chosen else ("  same unit as above" if t["repeated"] else "")
        lines.append(f"{head} {s.pair_w:4g}/{s.pair_l:<4g} {s.tail_w:6g} {t['prediction']['drain_current'] * 1e6:6.2f} "
                     f"{t['worst'][1]:6.1f} {t['worst'][0]:>10}{mark}")
    lines += ["", "Chosen unit, predicted at every corner and crossing",
              f"{'corner':10} {'vcm':>6} {'unit':>7} {'output':>7} {'node 1':>7}",
              f"{'':10} {'V':>6} {'dBc':>7} {'dBc':>7} {'at peak':>7}"]
    for corner in corner_list:
        h = chosen["hd3"][corner.name]
        lines.append(f"{corner.name:10} {h['vcm']:6.3f} {h['unit_dbc']:7.1f} {h['output_dbc']:7.1f} "
                     f"{h['node1_peak_dbc']:7.1f}")
    peak = next(iter(chosen["hd3"].values()))["peak_hz"]
    lines.append(f"Node 1 peaks at {peak / 1e6:.3f} MHz in the lossless ladder.")
    lines.append(f"The worst, {chosen['worst'][1]:.1f} dBc at {chosen['worst'][0]}, meets the aim." if met else
                 f"No candidate meets the aim; the chosen one has the lowest worst HD3, {chosen['worst'][1]:.1f} dBc "
                 f"at {chosen['worst'][0]}.")
    return "\n".join(lines) + "\n"

"""Ladder stage: node values at every corner, the load length and the loss report"""

import json
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import ladder, passives, prototype, sizing
from .cells import load as load_cells
from .cells import replica
from .cells.gm import GmSizes
from .sizes import snap_size
from .spec import is_positive, read_numbers

PLATE_GRID = 0.01
DRAW_PASSES = 4
ROUNDING = 1e-9


class NodeError(ValueError):
    pass


@dataclass(frozen=True)
class CostLimits:
    """What the spread of the node losses may cost, from the [ladder] section"""

    cutoff_cost_max: float
    gain_cost_max_db: float
    attenuation_cost_max_db: float


def load_limits(path):
    values = read_numbers(Path(path), "ladder", list(CostLimits.__annotations__), NodeError)
    return CostLimits(**{name: float(value) for name, value in values.items()})


def plate_capacitance(side, figures):
    """A square cap_mim_m3_1 plate from the measured area and edge terms"""
    return figures["c_per_um2"] * side ** 2 + 4 * figures["c_per_um"] * side


def plates(capacitance, figures):
    """Fewest equal square plates of at most the generator's side that make the capacitance

    Ratios within rounding of a whole number of largest plates count as that number.
    """
    if not is_positive(capacitance):
        raise NodeError(f"a plate capacitance must be a positive number, not {capacitance!r}")
    smallest = plate_capacitance(passives.MIM_MIN_UM, figures)
    largest = plate_capacitance(passives.MIM_MAX_UM, figures)
    if capacitance < smallest * (1 - ROUNDING):
        raise NodeError(f"{capacitance * 1e15:.1f} fF is less than the smallest plate")
    count = max(1, math.ceil(capacitance / largest * (1 - ROUNDING)))
    share = capacitance / count
    if share >= largest:
        return count, passives.MIM_MAX_UM
    if share <= smallest:
        return count, passives.MIM_MIN_UM
    side = brentq(lambda s: plate_capacitance(s, figures) - share, passives.MIM_MIN_UM, passives.MIM_MAX_UM)
    return count, snap_size(side, PLATE_GRID)


def termination_sizes(gm: GmSizes, point, share, resistors):
    """rxlpf_gmt: the unit with a longer degeneration string for a share of the unit's Gm"""
    target = share * point.transconductance
    r = brentq(lambda r: replace(point, r=r).transconductance - target, 0.2 * point.r, 10 * point.r)
    rhigh_l, rxhigh_l = resistors.lengths(r)
    sizes = replace(gm, rhigh_l=rhigh_l, rxhigh_l=rxhigh_l).check()
    return sizes, resistors.string(rhigh_l, rxhigh_l)


def input_capacitance(bias, point):
    """Gate capacitance of one side of a pair for a differential drive

    The degenerated pair's source follows its gate, so only the part of Cgs that the source does
    not follow loads the node. Cgd is not followed, and the rest of Cgg is taken as Cgs.
    """
    follow = point.source_gain()
    return bias["cgd"] + (bias["cgg"] - bias["cgd"]) * (1 - follow)


def corner_nodes(units, order, bias, termination_r, load_points, mim, load_f, wiring_f):
    """Capacitance and conductance of one side of every node at one corner, and the Gm of both cells"""
    point = bias["point"]
    terminal = replace(point, r=termination_r)
    out = {"gm": point.transconductance, "gmt": terminal.transconductance, "c_side": [], "g_side": [],
           "parasitic": []}
    for node in range(1, order + 1):
        gates = sum(input_capacitance(bias, terminal if u.cell == ladder.TERMINATION else point)
                    for u in ladder.reading(units, node))
        drains = sum(bias["drain_c"] for _ in ladder.landing(units, node))
        conductance = sum(terminal.output_conductance() if u.cell == ladder.TERMINATION
                          else point.output_conductance() for u in ladder.landing(units, node))
        load = load_points[node]
        parasitic = gates + drains + load["drain_c"] + load["gate_c"] + wiring_f
        out["parasitic"].append(parasitic)
        out["c_side"].append(mim[node - 1] + parasitic + (load_f if node == order else 0.0))
        out["g_side"].append(conductance + load["gds"])
    out["loss"] = [g / (2 * out["gm"]) for g in out["g_side"]]
    return out


def model_values(values, loss=None):
    """Differential C and G of one corner; with loss given, the losses are those shares of Gm"""
    c_diff = np.array(values["c_side"]) / 2
    g_diff = np.array(values["g_side"]) / 2 if loss is None else np.array(loss) * values["gm"]
    return c_diff, g_diff


def figures_of(units, order, values, loss=None):
    """Untrimmed model figures at one corner"""
    c_diff, g_diff = model_values(values, loss)
    return ladder.model_figures(
        lambda f: ladder.response(units, order, c_diff, g_diff, values["gm"], f, values["gmt"])[0])


def attenuation_at(units, order, values, f3db, loss=None):
    """Attenuation at three times the cutoff, where 4.5 MHz lies once the trim centres the cutoff"""
    c_diff, g_diff = model_values(values, loss)

    def db(f):
        return 20 * math.log10(abs(ladder.response(units, order, c_diff, g_diff, values["gm"], f, values["gmt"])[0]))

    return db(f3db / 15) - db(3 * f3db)


def costs(units, order, values, reference_loss, loss=None):
    """What the losses cost against the same corner with the tt shares of loss"""
    actual_loss = values["loss"] if loss is None else loss
    actual = figures_of(units, order, values, actual_loss)
    base = figures_of(units, order, values, reference_loss)
    return {
        "cutoff": actual["f3db_hz"] / base["f3db_hz"] - 1,
        "gain_db": actual["gain_db"] - base["gain_db"],
        "attenuation_db": (attenuation_at(units, order, values, actual["f3db_hz"], actual_loss)
                           - attenuation_at(units, order, values, base["f3db_hz"], reference_loss)),
    }


def over(cost, limits: CostLimits):
    return [name for name, value, limit in (("cutoff", abs(cost["cutoff"]), limits.cutoff_cost_max),
                                            ("gain", abs(cost["gain_db"]), limits.gain_cost_max_db),
                                            ("attenuation", abs(cost["attenuation_db"]),
                                             limits.attenuation_cost_max_db)) if value > limit]


def design(spec, context, fixed_l):
    """The ladder at one length of the fixed loads: sizes at tt, values and costs at every corner"""
    c = context
    units, order = c["units"], c["order"]
    tt = c["tt"]
    bias_tt = c["biases"]["tt"]
    load_sizes, per_unit = load_cells.size(c["load_targets"], c["tables"][("pfet", "tt")],
                                           c["tables"][("nfet", "tt")], c["gm"], c["counts"], bias_tt["id"], fixed_l,
                                           tt.vdd, spec.input_cm_v)
    points = {}
    for corner in c["corners"]:
        bias = c["biases"][corner.name]
        points[corner.name] = {node: load_cells.load_point(c["tables"][("pfet", corner.name)],
                                                           c["tables"][("nfet", corner.name)], load,
                                                           bias["id"], c["load_targets"].fixed_share,
                                                           load_cells.sense_current(load, bias["id"], c["gm"].tail_nf),
                                                           corner.vdd, spec.input_cm_v)
                               for node, load in load_sizes.items()}

    # Predistortion at tt: solve the share and draw it until the drawn string repeats, since the
    # termination's own output conductance is part of node loss; then solve for the drawn share
    zero = [0.0] * order
    point = bias_tt["point"]
    wiring = c["load_targets"].wiring_f
    termination_r = point.r
    for _ in range(DRAW_PASSES):
        values = corner_nodes(units, order, bias_tt, termination_r, points["tt"], zero, spec.load_f, wiring)
        c_norm, share = ladder.predistort(units, order, values["loss"])
        gmt, drawn_r = termination_sizes(c["gm"], point, share, c["resistors"])
        if drawn_r == termination_r:
            break
        termination_r = drawn_r
    values = corner_nodes(units, order, bias_tt, termination_r, points["tt"], zero, spec.load_f, wiring)
    drawn = values["gmt"] / values["gm"]
    c_norm, _ = ladder.predistort(units, order, values["loss"], share=drawn, near=c_norm)
    wc = 2 * math.pi * spec.cutoff_hz
    required = 2 * c_norm * values["gm"] / wc
    mim_needed = [required[k] - values["c_side"][k] for k in range(order)]
    arrays = [plates(needed, c["passives"]["tt"]) for needed in mim_needed]

    # Every corner with the drawn plates
    result = {"fixed_l": fixed_l, "loads": load_sizes, "fingers_per_unit": per_unit, "gmt": gmt, "share": drawn,
              "share_solved": share, "c_norm": list(c_norm), "required": list(required), "plates": arrays,
              "corners": {}}
    reference_loss = None
    for corner in c["corners"]:
        mim = [count * plate_capacitance(side, c["passives"][corner.name]) for count, side in arrays]
        ratio = c["ratios"][corner.name]["pair"]
        values = corner_nodes(units, order, c["biases"][corner.name], termination_r * ratio, points[corner.name],
                              mim, spec.load_f, wiring)
        if corner.name == "tt":
            reference_loss = values["loss"]
        values["mim"] = mim
        values["figures"] = figures_of(units, order, values)
        values["points"] = points[corner.name]
        result["corners"][corner.name] = values
    result["loads"], result["loops"] = mirrors(spec, c, load_sizes, result["corners"]["tt"], arrays)
    result["loop_target"] = c["load_targets"].loop_ugf_hz
    first = load_sizes[1]
    result["replica"] = replica.replica(first, per_unit, 1 - c["load_targets"].fixed_share, c["gm"].tail_nf,
                                      first.amp_fingers // first.sense_tail_fingers, c["load_targets"].replica_r,
                                      c["resistors"].xhigh_per_um, c["resistors"].xhigh_ends)
    for corner in c["corners"]:
        values = result["corners"][corner.name]
        values["cost"] = costs(units, order, values, reference_loss)
        values["node_cost"] = []
        for k in range(order):
            mixed = list(reference_loss)
            mixed[k] = values["loss"][k]
            values["node_cost"].append(costs(units, order, values, reference_loss, mixed))
    return result


def mirrors(spec, context, load_sizes, values, arrays):
    """Each amplifier's mirror for the hand loop target at tt on the top of the trim span

    The node capacitance is its gates, drains, wiring, load and the plates at tt, with the plates
    scaled to the top of the span; the hand figures at both ends of the span go to the report.
    """
    c = context
    passives = c["passives"]["tt"]
    chosen, hand = {}, {}
    for node, load in sorted(load_sizes.items()):
        point = values["points"][node]
        count, side = arrays[node - 1]
        mim = count * plate_capacitance(side, passives)
        fixed = values["parasitic"][node - 1] + (spec.load_f if node == c["order"] else 0.0)
        ends = [fixed + factor * mim for factor in spec.trim_span]
        chosen[node] = load_cells.choose_mirror(load, point["sense_gm"], ends[1], c["load_targets"].loop_ugf_hz)
        g = load_cells.loop_transconductance(chosen[node], point["sense_gm"])
        hand[node] = {"sense_gm": point["sense_gm"], "g_loop": g, "c_ends": ends,
                      "fixed_vsg": point["fixed_vsg"], "steered_vsg": point["steered_vsg"],
                      "ugf_ends": [g / (2 * math.pi * value) for value in ends],
                      "second_pole": load_cells.second_pole(chosen[node], point["steered_finger_gm"],
                                                            point["steered_finger_c"])}
    return chosen, hand


def study(spec, corner_list, found_tables, passive_results, gm: GmSizes, prediction, load_targets, limits, record):
    """Every fixed length of the loads, and the shortest whose loss spread stays within the limits"""
    order = record["order"]
    units = ladder.mapping(order)
    ratios = passives.spread(passive_results)
    tt = next(corner for corner in corner_list if corner.name == "tt")
    biases = {}
    for corner in corner_list:
        ratio = ratios[corner.name]["pair"]
        biases[corner.name] = sizing.unit_bias(found_tables[("nfet", corner.name)], gm, prediction["pair_gm"] / ratio,
                                               prediction["r"] * ratio, spec.input_cm_v, corner.temp)
    context = {"units": units, "order": order, "tt": tt, "corners": corner_list, "tables": found_tables,
               "gm": gm, "biases": biases, "counts": {k: len(ladder.landing(units, k)) for k in range(1, order + 1)},
               "load_targets": load_targets, "resistors": sizing.resistors_from(passive_results),
               "passives": passive_results, "ratios": ratios}
    options = []
    for fixed_l in load_targets.fixed_l:
        option = design(spec, context, fixed_l)
        option["failures"] = {name: over(values["cost"], limits) for name, values in option["corners"].items()
                              if over(values["cost"], limits)}
        options.append(option)
    chosen = next((option for option in options if not option["failures"]), None)
    if chosen is None:
        chosen = min(options, key=lambda option: max(
            max(abs(v["cost"]["cutoff"]) / limits.cutoff_cost_max, abs(v["cost"]["gain_db"]) / limits.gain_cost_max_db,
                abs(v["cost"]["attenuation_db"]) / limits.attenuation_cost_max_db)
            for v in option["corners"].values()))
    return {"units": units, "order": order, "biases": biases, "options": options, "chosen": chosen}


def nodes_past(chosen, limits, order):
    """Nodes whose own loss spread costs more than a limit at some corner"""
    past = {}
    for name, values in chosen["corners"].items():
        for k in range(order):
            for item in over(values["node_cost"][k], limits):
                past.setdefault(k + 1, set()).add(f"{item} at {name}")
    return {node: sorted(items) for node, items in past.items()}


def record_of(result, spec):
    """What later stages read, as plain numbers"""
    chosen = result["chosen"]
    corners = {}
    for name, values in chosen["corners"].items():
        bias = result["biases"][name]
        corners[name] = {
            "drain_current": bias["id"], "tail_reference": bias["reference"],
            "fixed_current": values["points"][1]["fixed_current"],
            "gm": values["gm"], "gmt": values["gmt"], "c_side": values["c_side"], "g_side": values["g_side"],
            "loss": values["loss"], "mim": values["mim"], "figures": values["figures"], "cost": values["cost"],
            "load_noise": [values["points"][k]["noise"] for k in sorted(values["points"])],
            "load_flicker": [values["points"][k]["flicker"] for k in sorted(values["points"])],
        }
    return {
        "order": result["order"],
        "units": [{"name": u.name, "source": u.source, "node": u.node, "crossed": u.crossed, "cell": u.cell}
                  for u in result["units"]],
        "fixed_l": chosen["fixed_l"],
        "loads": {str(node): load_cells.as_dict(load) for node, load in chosen["loads"].items()},
        "replica": load_cells.as_dict(chosen["replica"]),
        "loops": {str(node): hand for node, hand in chosen["loops"].items()},
        "rxlpf_gmt": chosen["gmt"].__dict__,
        "termination_share": chosen["share"],
        "c_norm": chosen["c_norm"],
        "plates": [{"count": count, "side": side} for count, side in chosen["plates"]],
        "input_cm_v": spec.input_cm_v,
        "load_f": spec.load_f,
        "corners": corners,
    }


def predicted_noise(record, prediction):
    """Input-referred noise at tt of the units and of the loads, by the ladder with the record's values"""
    from . import ladder_noise
    from .sizing import unit_density

    tt = record["corners"]["tt"]
    c_diff = [c / 2 for c in tt["c_side"]]
    g_diff = [g / 2 for g in tt["g_side"]]

    def side_noise(node, f):
        return ladder_noise.density(tt["load_noise"][node - 1], tt["load_flicker"][node - 1], f)

    found = ladder_noise.input_referred(units_of(record), record["order"], c_diff, g_diff, tt["gm"], tt["gmt"],
                                        unit_density(prediction), side_noise)
    return {"units_uvrms": found["units_vrms"] * 1e6, "loads_uvrms": found["nodes_vrms"] * 1e6,
            "total_uvrms": found["total_vrms"] * 1e6}


def describe_noise(noise):
    return ("\nPredicted noise at tt, input-referred from 10 kHz to 1.5 MHz: "
            f"{noise['total_uvrms']:.2f} uVrms ({noise['units_uvrms']:.2f} from the units, every unit taken as "
            f"rxlpf_gm, and {noise['loads_uvrms']:.2f} from the loads' sources)\n")


def write(path, record):
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def read(path):
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise NodeError(f"cannot read {path}: {error}; run the ladder stage first") from error
    check_record(record, path)
    return record


def check_record(record, path):
    """Every field that the netlist and core stages read, in range"""
    def fail(message):
        raise NodeError(f"{path}: {message}")

    def numbers(values, count, where, least=0.0):
        if (not isinstance(values, list) or len(values) != count
                or any(not is_positive(v) and not (least == 0.0 and v == 0) for v in values)):
            fail(f"{where} must be {count} numbers of at least {least:g}, not {values!r}")

    if not isinstance(record, dict):
        fail("expected a table")
    for key in ("order", "units", "loads", "replica", "rxlpf_gmt", "plates", "corners", "fixed_l", "input_cm_v",
                "load_f"):
        if key not in record:
            fail(f"no '{key}'")
    order = record["order"]
    if not isinstance(order, int) or isinstance(order, bool) or order not in prototype.ORDERS:
        fail(f"'order' must be a whole number from {prototype.ORDERS.start} to {prototype.ORDERS.stop - 1}, "
             f"not {order!r}")

    # Units of the mapping
    units = record["units"]
    if not isinstance(units, list) or len(units) != 2 * order + 2:
        fail(f"'units' must hold {2 * order + 2} units for order {order}")
    for unit in units:
        if not isinstance(unit, dict) or set(unit) != {"name", "source", "node", "crossed", "cell"}:
            fail(f"a unit needs exactly name, source, node, crossed and cell: {unit!r}")
        if unit["cell"] not in (ladder.TERMINATION, "rxlpf_gm"):
            fail(f"unit {unit['name']!r} has the unknown cell {unit['cell']!r}")
        for key, low in (("source", 0), ("node", 1)):
            value = unit[key]
            if not isinstance(value, int) or isinstance(value, bool) or not low <= value <= order:
                fail(f"unit {unit['name']!r}: '{key}' must be a node from {low} to {order}, not {value!r}")
        if not isinstance(unit["crossed"], bool) or not isinstance(unit["name"], str):
            fail(f"unit {unit['name']!r}: 'crossed' must be true or false and 'name' a name")

    # Load cells, plates and scalars
    if not isinstance(record["loads"], dict) or sorted(record["loads"]) != sorted(str(k) for k in range(1, order + 1)):
        fail(f"'loads' must be numbered 1 to {order}, not {sorted(record['loads'])}")
    try:
        for node, data in record["loads"].items():
            load_cells.load_from_dict(data, f"load of node {node}")
        replica.replica_from_dict(record["replica"])
    except load_cells.LoadError as error:
        fail(str(error))
    plates = record["plates"]
    if (not isinstance(plates, list) or len(plates) != order
            or any(not isinstance(p, dict) or set(p) != {"count", "side"} for p in plates)):
        fail(f"'plates' must hold a count and a side for each of the {order} nodes")
    for p in plates:
        if not isinstance(p["count"], int) or isinstance(p["count"], bool) or p["count"] < 1:
            fail(f"a plate count must be a whole number of at least 1, not {p['count']!r}")
        if not is_positive(p["side"]) or not passives.MIM_MIN_UM <= p["side"] <= passives.MIM_MAX_UM:
            fail(f"a plate side must lie from {passives.MIM_MIN_UM:g} to {passives.MIM_MAX_UM:g} um, "
                 f"not {p['side']!r}")
    for key in ("fixed_l", "input_cm_v", "load_f"):
        if not is_positive(record[key]):
            fail(f"'{key}' must be a positive number, not {record[key]!r}")

    # Corners
    corners = record["corners"]
    if not isinstance(corners, dict) or "tt" not in corners:
        fail("'corners' has no tt")
    for name, values in corners.items():
        if not isinstance(values, dict):
            fail(f"corner {name} is not a table")
        for key in ("c_side", "mim"):
            numbers(values.get(key), order, f"corner {name} '{key}'", least=1e-18)
        for key in ("g_side", "loss"):
            numbers(values.get(key), order, f"corner {name} '{key}'")
        for key in ("gm", "gmt", "drain_current", "tail_reference", "fixed_current"):
            if not is_positive(values.get(key)):
                fail(f"corner {name} '{key}' must be a positive number, not {values.get(key)!r}")


def units_of(record):
    return [ladder.Unit(u["name"], u["source"], u["node"], u["crossed"], u["cell"]) for u in record["units"]]


def report(spec, record_g, result, limits, corner_list):
    """The ladder report, plain text"""
    chosen, units, order = result["chosen"], result["units"], result["order"]
    tt = chosen["corners"]["tt"]
    lines = [
        "rxlpf ladder report",
        f"Generated by 'python -m hodgmcsizer ladder {spec.path}' (hodgmcsizer/nodes.py) from the prototype, the",
        "sizing, the gm/ID tables and the passive runs. Nothing here is a transistor-level run.",
        "",
        f"Prototype: {prototype.describe(record_g)}",
        "",
        "Leapfrog mapping. A unit sinks current from its outn in proportion to inp - inn, so it is",
        "non-inverting when wired straight; crossed output wires invert it.",
        f"  {'unit':6} {'cell':10} {'from':>6} {'to':>6}  wiring",
    ]
    for unit in units:
        source = "input" if unit.source == 0 else f"node {unit.source}"
        lines.append(f"  {unit.name:6} {unit.cell:10} {source:>6} {'node ' + str(unit.node):>6}  "
                     f"{'crossed' if unit.crossed else 'straight'}")
    gmt = chosen["gmt"]
    lines += [
        "",
        "Load cells at tt: fixed part pfet w {:g} / l {:g} um on the gate line, steered part w {:g} / l {:g} um,".format(
            chosen["loads"][1].fixed_w, chosen["fixed_l"], chosen["loads"][1].steered_w, chosen["loads"][1].steered_l),
        f"{chosen['fingers_per_unit']} fixed fingers for each unit that lands on the node. Each side of the amplifier",
        f"has {chosen['loads'][1].sense_tail_fingers} tail fingers; its pfet fingers are of the steered size, a diode "
        "of the node-side halves,",
        "a mirror of it into cmo and the diode at cmo; the mirror is the fewest fingers that reach the hand",
        f"target of {chosen['loop_target'] / 1e3:.0f} kHz at tt on the top of the trim span.",
        f"  {'node':>4} {'units':>5} {'fixed':>6} {'steered':>7} {'sense w/l um':>13} {'amp':>4} {'mirror':>6} "
        f"{'diode':>5}",
    ]
    for node, load in chosen["loads"].items():
        lines.append(f"  {node:4d} {load.units:5d} {load.fixed_fingers:6d} {load.steered_fingers:7d} "
                     f"{load.sense_w:>8g}/{load.sense_l:g} {load.amp_fingers:4d} {load.mirror_fingers:6d} "
                     f"{load.diode_fingers:5d}")
    lines += [
        "",
        "Hand formulas of the common-mode loops at tt (loop_transconductance in cells/load.py): G is the steered",
        "current of a side for a volt of node common mode, C the node side at both ends of the trim span, and",
        "the second pole that of cmo (the diode's gm over the gates on cmo). The loop-break bench measures them.",
        f"  {'node':>4} {'sense gm uS':>11} {'G uS':>6} {'C0 pF':>6} {'C7 pF':>6} {'ugf0 kHz':>9} {'ugf7 kHz':>9} "
        f"{'pole2 MHz':>9}",
    ]
    for node, hand in sorted(chosen["loops"].items()):
        lines.append(f"  {node:4d} {hand['sense_gm'] * 1e6:11.2f} {hand['g_loop'] * 1e6:6.2f} "
                     f"{hand['c_ends'][0] * 1e12:6.3f} {hand['c_ends'][1] * 1e12:6.3f} "
                     f"{hand['ugf_ends'][0] / 1e3:9.0f} {hand['ugf_ends'][1] / 1e3:9.0f} "
                     f"{hand['second_pole'] / 1e6:9.2f}")
    lines += [
        "",
        "Predistortion at tt. Loss is the conductance of one side over 2 Gm. The last node's termination is",
        f"rxlpf_gmt, the unit with a longer degeneration string: the solve asks for {chosen['share_solved']:.4f} of the",
        f"unit's Gm, the drawn string (4 x high_po l {gmt.rhigh_l:g} um + 2 x xhigh_po l {gmt.rxhigh_l:g} um) gives "
        f"{chosen['share']:.4f}, and",
        "the capacitances are solved again for the drawn share. Parasitic is gates, drains and wiring.",
        f"  {'node':>4} {'loss %':>7} {'C wc/Gm':>8} {'g':>6} {'C side pF':>10} {'parasitic fF':>13} {'MIM pF':>7} "
        f"{'plates':>12}",
    ]
    for k in range(order):
        count, side = chosen["plates"][k]
        lines.append(f"  {k + 1:4d} {tt['loss'][k] * 100:7.2f} {chosen['c_norm'][k]:8.4f} {record_g['g'][k]:6.3f} "
                     f"{chosen['required'][k] * 1e12:10.4f} {tt['parasitic'][k] * 1e15:13.1f} "
                     f"{tt['mim'][k] * 1e12:7.4f} {count:3d} x {side:5.2f} um")
    if spec.load_f:
        lines.append(f"  node {order} also carries the {spec.load_f * 1e12:g} pF output load of each side.")
    lines += [
        "",
        "Length of the fixed loads: the shortest whose loss spread stays within the limits at every corner",
        f"and crossing (cutoff {limits.cutoff_cost_max * 100:g}%, passband gain {limits.gain_cost_max_db:g} dB, "
        f"attenuation {limits.attenuation_cost_max_db:g} dB).",
        f"  {'l um':>5} {'fingers':>7} {'share':>6} {'worst cutoff %':>15} {'gain dB':>8} {'att dB':>7}  verdict",
    ]
    for option in result["options"]:
        worst = {key: max((v["cost"][key] for v in option["corners"].values()), key=abs)
                 for key in ("cutoff", "gain_db", "attenuation_db")}
        verdict = ("chosen" if option is chosen else "") if not option["failures"] else (
            "past the limits at " + ", ".join(option["failures"]) + (", kept as the best" if option is chosen else ""))
        lines.append(f"  {option['fixed_l']:5g} {option['fingers_per_unit']:7d} {option['share']:6.4f} "
                     f"{worst['cutoff'] * 100:+15.2f} {worst['gain_db']:+8.3f} {worst['attenuation_db']:+7.3f}  {verdict}")
    lines += [
        "",
        "Every corner and crossing, untrimmed, with the plates as drawn. Gm is the unit's, t the termination's",
        "share. Cost is against the same corner with the losses of tt, attenuation at three times the cutoff.",
        f"  {'corner':10} {'Gm':>6} {'t':>6} " + " ".join(f"{'C' + str(k + 1):>6}" for k in range(order)) + " "
        + " ".join(f"{'loss' + str(k + 1):>6}" for k in range(order))
        + f" {'f3db':>7} {'gain':>6} {'att':>6} {'cost':>6} {'gain':>6} {'att':>6}",
        f"  {'':10} {'uS':>6} {'':>6} " + " ".join(f"{'pF':>6}" for _ in range(order)) + " "
        + " ".join(f"{'%':>6}" for _ in range(order)) + f" {'MHz':>7} {'dB':>6} {'dB':>6} {'%':>6} {'dB':>6} {'dB':>6}",
    ]
    for corner in corner_list:
        v = chosen["corners"][corner.name]
        f, cost = v["figures"], v["cost"]
        lines.append(f"  {corner.name:10} {v['gm'] * 1e6:6.2f} {v['gmt'] / v['gm']:6.4f} "
                     + " ".join(f"{c * 1e12:6.3f}" for c in v["c_side"]) + " "
                     + " ".join(f"{x * 100:6.2f}" for x in v["loss"])
                     + f" {f['f3db_hz'] / 1e6:7.4f} {f['gain_db']:+6.3f} {f['att_db']:6.2f} {cost['cutoff'] * 100:+6.2f} "
                     f"{cost['gain_db']:+6.3f} {cost['attenuation_db']:+6.3f}")
    lines.append("  f3db, gain and att are the untrimmed figures at 100 kHz and 4.5 MHz; the trim is not built.")
    past = nodes_past(chosen, limits, order)
    lines.append("")
    if chosen["failures"]:
        lines.append("The loss spread is PAST the limits at " + ", ".join(
            f"{name} ({', '.join(items)})" for name, items in chosen["failures"].items()) + ".")
    else:
        lines.append("The loss spread stays within the limits at every corner and crossing.")
    if past:
        for node, items in past.items():
            lines.append(f"Node {node} alone is PAST a limit: {'; '.join(items)}.")
    else:
        lines.append("No node alone is past a limit at any corner or crossing.")
    return "\n".join(lines) + "\n", past

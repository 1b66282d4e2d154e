"""Load cells: pfet_01v8_lvt sources of one node and its common-mode amplifier"""

import math
from dataclasses import asdict, dataclass, fields, replace
from pathlib import Path

from ..render import render
from ..spec import is_positive, read_numbers
from ..tables import NOISE_HZ, TableError

MAX_FINGERS = 16
MAX_DIODE = 12


class LoadError(ValueError):
    pass


@dataclass(frozen=True)
class LoadTargets:
    """The [load] section of a specification"""

    fixed_share: float
    fixed_w: float
    fixed_l: tuple
    fixed_gm_over_id: float
    steered_l: float
    steered_gm_over_id: float
    sense_l: float
    sense_gm_over_id: float
    sense_tail_fingers: int
    loop_ugf_hz: float
    replica_r: float
    wiring_f: float


def load_targets(path):
    path = Path(path)
    values = read_numbers(path, "load", [item.name for item in fields(LoadTargets)], LoadError, skip=("fixed_l",))
    lengths = values["fixed_l"]
    if not isinstance(lengths, list) or not lengths or not all(is_positive(v) for v in lengths):
        raise LoadError(f"{path} [load]: 'fixed_l' must be a list of positive lengths, not {lengths!r}")
    if any(b <= a for a, b in zip(lengths, lengths[1:])):
        raise LoadError(f"{path} [load]: 'fixed_l' must rise, shortest first, not {lengths!r}")
    values["fixed_l"] = tuple(float(v) for v in lengths)
    count = values["sense_tail_fingers"]
    if count != int(count) or not 1 <= count <= 4:
        raise LoadError(f"{path} [load]: 'sense_tail_fingers' must be a whole number from 1 to 4, not {count}")
    values["sense_tail_fingers"] = int(count)
    if not 0.5 < values["fixed_share"] < 1:
        raise LoadError(f"{path} [load]: 'fixed_share' must lie between 0.5 and 1, not {values['fixed_share']}")
    return LoadTargets(**values)


def check_counts(sizes, cell, names, error=LoadError):
    for name in names:
        value = getattr(sizes, name)
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise error(f"{cell}: {name} must be a whole number of at least 1, not {value!r}")


def check_sizes(sizes, cell, names, error=LoadError):
    for name in names:
        value = getattr(sizes, name)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not 0 < value < math.inf:
            raise error(f"{cell}: {name} must be a positive size, not {value!r}")


@dataclass(frozen=True)
class LoadSizes:
    """One node's load cell; counts are fingers of one side unless named otherwise

    The amplifier's node-side halves feed a diode of amp_fingers; mirror_fingers of it push
    current into cmo, and the diode at cmo has the rest, so that at balance every pfet finger
    of the amplifier and of the steered part carries the same current.
    """

    node: int
    units: int
    fixed_w: float
    fixed_l: float
    fixed_fingers: int
    steered_w: float
    steered_l: float
    steered_fingers: int
    amp_fingers: int
    mirror_fingers: int
    sense_w: float
    sense_l: float
    sense_tail_fingers: int
    tail_w: float
    tail_l: float

    @property
    def diode_fingers(self):
        return self.amp_fingers - self.mirror_fingers

    @property
    def mirror_share(self):
        return self.mirror_fingers / self.amp_fingers

    @property
    def cell(self):
        return f"rxlpf_load{self.node}"

    def check(self):
        check_counts(self, self.cell, ("fixed_fingers", "steered_fingers", "amp_fingers", "sense_tail_fingers",
                                       "units"))
        value = self.mirror_fingers
        if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value < self.amp_fingers:
            raise LoadError(f"{self.cell}: mirror_fingers must be a whole number from 0 to amp_fingers - 1, "
                            f"not {value!r}")
        check_sizes(self, self.cell, ("fixed_w", "fixed_l", "steered_w", "steered_l", "sense_w", "sense_l", "tail_w",
                                      "tail_l"))
        if self.fixed_l < 0.35 or self.steered_l < 0.35:
            raise LoadError(f"{self.cell}: pfet_01v8_lvt needs l of at least 0.35 um")
        return self


def sizes_from_dict(kind, data, where, what):
    try:
        sizes = kind(**{item.name: data[item.name] for item in fields(kind)})
    except (KeyError, TypeError) as error:
        raise LoadError(f"{where}: {what} lacks {error}") from error
    return sizes.check()


def load_from_dict(data, where="loads"):
    return sizes_from_dict(LoadSizes, data, where, "a load cell")


def as_dict(sizes):
    return asdict(sizes)


def fingers_for(table, w, l, current, vsd, gm_over_id):
    """Least finger count whose fingers run at the gm/ID target or above"""
    try:
        table.width_index(w)
    except TableError as error:
        raise LoadError(str(error)) from error
    for count in range(1, MAX_FINGERS + 1):
        try:
            vsg = table.vgs_where("id", current / count, w, l, vds=vsd)
        except TableError:
            continue
        if table.at("gm_id", w, l, vsg, vsd) >= gm_over_id:
            return count
    raise LoadError(f"no count up to {MAX_FINGERS} of pfet w {w:g} l {l:g} reaches gm/ID {gm_over_id:g} at "
                    f"{current * 1e6:.3f} uA")


def nearest_width(table, l, current, vds, gm_over_id, vsb=0.0):
    """Table width whose single finger runs nearest the gm/ID target"""
    found = []
    for w in table.widths:
        try:
            vgs = table.vgs_where("id", current, float(w), l, vds=vds, vsb=vsb)
        except TableError:
            continue
        found.append((abs(table.at("gm_id", float(w), l, vgs, vds, vsb) - gm_over_id), float(w)))
    if not found:
        raise LoadError(f"no {table.kind} width at l {l:g} carries {current * 1e6:.3f} uA")
    return min(found)[1]


def diode_count(units, steered_share, tail_nf):
    """Least count of diode fingers that makes every node's steered part whole fingers

    A sense pair's tail is one finger of the unit's tail, so the diode carries ID / tail_nf and
    each side of a node needs steered_share x units x ID.
    """
    for count in range(1, MAX_DIODE + 1):
        needed = [steered_share * u * tail_nf * count for u in units]
        if all(abs(n - round(n)) < 0.01 * n and round(n) >= 1 for n in needed):
            return count
    raise LoadError(f"no diode count up to {MAX_DIODE} makes the steered parts whole fingers")


def size(targets: LoadTargets, pfet, nfet, gm, units_by_node, drain_current, fixed_l, vdd, vcm):
    """Load cells of every node at tt for one fixed length, with no mirror in their amplifiers yet

    units_by_node maps node to the number of units that land on it; drain_current is one side
    of one unit. Each side of an amplifier has sense_tail_fingers of the unit's tail fingers, so
    every amplifier pfet finger carries one tail finger's current over the diode count.
    """
    steered_share = 1 - targets.fixed_share
    vsd = vdd - vcm
    per_unit = fingers_for(pfet, targets.fixed_w, fixed_l, targets.fixed_share * drain_current, vsd,
                           targets.fixed_gm_over_id)
    diode = diode_count(list(units_by_node.values()), steered_share, gm.tail_nf)
    tail_finger = drain_current / gm.tail_nf
    steered_finger = tail_finger / diode
    steered_w = nearest_width(pfet, targets.steered_l, steered_finger, vsd, targets.steered_gm_over_id)
    sense_current = targets.sense_tail_fingers * tail_finger / 2
    # Sense devices: drains taken at their own VGS, sources settled in a few passes
    sense_vs = 0.3
    for _ in range(4):
        sense_vds = vcm - sense_vs
        sense_w = nearest_width(nfet, targets.sense_l, sense_current, sense_vds, targets.sense_gm_over_id,
                                vsb=sense_vs)
        vgs = nfet.vgs_where("id", sense_current, sense_w, targets.sense_l, vds=sense_vds, vsb=sense_vs)
        sense_vs = min(max(vcm - vgs, 0.0), float(nfet.axes["vsb"][-1]))
    loads = {}
    for node, count in units_by_node.items():
        loads[node] = LoadSizes(
            node=node, units=count, fixed_w=targets.fixed_w, fixed_l=fixed_l, fixed_fingers=per_unit * count,
            steered_w=steered_w, steered_l=targets.steered_l,
            steered_fingers=round(steered_share * count * gm.tail_nf * diode),
            amp_fingers=targets.sense_tail_fingers * diode, mirror_fingers=0,
            sense_w=sense_w, sense_l=targets.sense_l, sense_tail_fingers=targets.sense_tail_fingers,
            tail_w=gm.tail_w, tail_l=gm.tail_l).check()
    return loads, per_unit


def sense_current(load: LoadSizes, drain_current, tail_nf):
    """Current of one sense device at balance: half of its side's tail fingers"""
    return load.sense_tail_fingers * drain_current / tail_nf / 2


def load_point(pfet, nfet, load: LoadSizes, drain_current, fixed_share, sense, vdd, vcm):
    """Conductance, capacitance and drain noise that one side of the load cell puts on its node

    The loop holds the node at vcm and the steered part carries the rest of the node's current.
    sense is the current of one sense device.
    """
    vsd = vdd - vcm
    node_current = load.units * drain_current

    def part(current, w, l, count):
        vsg = pfet.vgs_where("id", current / count, w, l, vds=vsd)
        return {"current": current / count, "vsg": vsg,
                "noise": count * pfet.drain_noise(w, l, vsg, vsd),
                "flicker": count * (pfet.drain_noise(w, l, vsg, vsd, NOISE_HZ) - pfet.drain_noise(w, l, vsg, vsd)),
                "gds": count * pfet.at("gds", w, l, vsg, vsd),
                "gm": count * pfet.at("gm", w, l, vsg, vsd),
                "gate_c": pfet.at("cgg", w, l, vsg, vsd),
                "drain_c": count * (pfet.at("cgd", w, l, vsg, vsd) + pfet.at("capbd", w, l, vsg, vsd))}

    fixed = part(fixed_share * node_current, load.fixed_w, load.fixed_l, load.fixed_fingers)
    steered = part((1 - fixed_share) * node_current, load.steered_w, load.steered_l, load.steered_fingers)

    # Sense device on the node side, its source settled in a few passes
    vs = 0.3
    for _ in range(4):
        vgs = nfet.vgs_where("id", sense, load.sense_w, load.sense_l, vds=vdd - vs, vsb=vs)
        vs = min(max(vcm - vgs, 0.0), float(nfet.axes["vsb"][-1]))
    gate_c = nfet.at("cgg", load.sense_w, load.sense_l, vgs, vdd - vs, vs)
    sense_gm = nfet.at("gm", load.sense_w, load.sense_l, vgs, vdd - vs, vs)
    return {"gds": fixed["gds"] + steered["gds"], "drain_c": fixed["drain_c"] + steered["drain_c"],
            "gate_c": gate_c, "fixed_current": fixed["current"], "fixed_vsg": fixed["vsg"],
            "steered_current": steered["current"], "steered_vsg": steered["vsg"],
            "steered_finger_gm": steered["gm"] / load.steered_fingers, "steered_finger_c": steered["gate_c"],
            "sense_gm": sense_gm, "noise": fixed["noise"] + steered["noise"],
            "flicker": fixed["flicker"] + steered["flicker"]}


def loop_transconductance(load: LoadSizes, sense_gm):
    """Steered current of one side for a volt of node common mode, by the hand formula

    Both sense devices of the vcm side lose gm/2 a volt each, and the mirror adds its share of the
    node side's gain; the diode at cmo turns that into a voltage that the steered part follows in
    the ratio of the finger counts.
    """
    return sense_gm * (1 + load.mirror_share) * load.steered_fingers / load.diode_fingers


def second_pole(load: LoadSizes, finger_gm, finger_c):
    """Pole of cmo in Hz: the diode's gm over the gates of the diode and both sides' steered part"""
    return load.diode_fingers * finger_gm / (2 * math.pi * (load.diode_fingers + 2 * load.steered_fingers)
                                               * finger_c)


def choose_mirror(load: LoadSizes, sense_gm, node_c, target_hz):
    """Fewest mirror fingers whose loop crosses unity at or above target_hz on node_c, by the hand formula"""
    for count in range(load.amp_fingers):
        trial = replace(load, mirror_fingers=count)
        if loop_transconductance(trial, sense_gm) / (2 * math.pi * node_c) >= target_hz:
            return trial
    raise LoadError(f"{load.cell}: no mirror of up to {load.amp_fingers - 1} fingers brings the loop to "
                    f"{target_hz / 1e3:.0f} kHz on {node_c * 1e12:.2f} pF by the hand formula")


def schematic(load: LoadSizes):
    return render("rxlpf_load.spice.j2", s=load.check())

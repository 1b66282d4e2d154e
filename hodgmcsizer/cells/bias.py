"""rxlpf_bias: constant-gm bias, start-up, bias-mirror reference and the vcm replica"""

import itertools
from dataclasses import asdict, dataclass, fields
from pathlib import Path
from types import SimpleNamespace

from .. import kit, sim
from ..render import render
from ..sizes import snap_size
from ..spec import read_numbers
from .load import check_counts, check_sizes

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
RES_HIGH = "sky130_fd_pr__res_high_po_0p69"
RES_XHIGH = "sky130_fd_pr__res_xhigh_po_1p41"
STRING = (RES_HIGH, RES_HIGH, RES_XHIGH, RES_XHIGH, RES_HIGH, RES_HIGH)
DONE = "BIAS DONE"
LENGTH_GRID = 0.01
PASSES = 40
SETTLED_V = 1e-5

# Offset string of the first run, as a share of the unit's degeneration string
FIRST_SCALE = 0.4
ROUT_HZ = 1e3


class BiasError(ValueError):
    pass


@dataclass(frozen=True)
class BiasTargets:
    """The [bias] section of a specification"""

    ratio: int
    mirror_w: float
    mirror_l: float
    mirror_fingers: int
    copy_fingers: int
    pullup_count: int
    pullup_w: float
    pullup_l: float
    sense_w: float
    sense_l: float
    inject_w: float
    inject_l: float
    decap_side: float


def load_targets(path):
    whole = [f.name for f in fields(BiasTargets) if f.type in ("int", int)]
    values = read_numbers(Path(path), "bias", [f.name for f in fields(BiasTargets)], BiasError, whole=whole)
    return BiasTargets(**values)


@dataclass(frozen=True)
class BiasSizes:
    """Sizes of rxlpf_bias in um, per finger"""

    pair_w: float
    pair_l: float
    pair_fingers: int
    ratio: int
    r_high_l: float
    r_xhigh_l: float
    mirror_w: float
    mirror_l: float
    mirror_fingers: int
    tail_w: float
    tail_l: float
    reference_fingers: int
    copy_fingers: int
    pullup_count: int
    pullup_w: float
    pullup_l: float
    sense_w: float
    sense_l: float
    inject_w: float
    inject_l: float
    off_high_l: float
    off_xhigh_l: float
    decap_side: float

    def check(self):
        counts = [f.name for f in fields(self) if f.type in ("int", int)]
        check_counts(self, "rxlpf_bias", counts, BiasError)
        check_sizes(self, "rxlpf_bias", [f.name for f in fields(self) if f.name not in counts], BiasError)
        if self.copy_fingers <= self.reference_fingers:
            raise BiasError(f"rxlpf_bias: the tail copy needs more fingers than the reference's "
                            f"{self.reference_fingers}, or its current does not set its knee")
        try:
            for model, w, l in ((NFET, self.pair_w, self.pair_l), (NFET, self.tail_w, self.tail_l),
                                (PFET, self.mirror_w, self.mirror_l), (PFET, self.pullup_w, self.pullup_l),
                                (NFET, self.sense_w, self.sense_l), (NFET, self.inject_w, self.inject_l),
                                (RES_HIGH, 0.69, self.r_high_l), (RES_XHIGH, 1.41, self.r_xhigh_l),
                                (RES_HIGH, 0.69, self.off_high_l), (RES_XHIGH, 1.41, self.off_xhigh_l)):
                kit.check_device(model, w, l)
        except kit.KitError as error:
            raise BiasError(f"rxlpf_bias: {error}") from error
        return self


def from_dict(data, where="bias"):
    if not isinstance(data, dict):
        raise BiasError(f"{where}: expected a table of sizes, found {type(data).__name__}")
    names = [f.name for f in fields(BiasSizes)]
    missing = [name for name in names if name not in data]
    extra = sorted(set(data) - set(names))
    if missing or extra:
        raise BiasError(f"{where}: " + "; ".join(filter(None, [
            f"missing {', '.join(missing)}" if missing else "", f"unknown {', '.join(extra)}" if extra else ""])))
    return BiasSizes(**{name: data[name] for name in names}).check()


def as_dict(sizes):
    return asdict(sizes)


def string(prefix, start, end, high_l, xhigh_l):
    """Four high_po and two xhigh_po bars in the order of the unit's degeneration"""
    nets = [start] + [f"{prefix.lower()}{i}" for i in range(1, len(STRING))] + [end]
    return [SimpleNamespace(name=f"{prefix}{i}", a=nets[i], b=nets[i + 1], model=model,
                            l=high_l if model == RES_HIGH else xhigh_l) for i, model in enumerate(STRING)]


def scaled(gm, scale):
    """The unit's bar lengths times a scale, on the length grid"""
    high, xhigh = snap_size(gm.rhigh_l * scale, LENGTH_GRID), snap_size(gm.rxhigh_l * scale, LENGTH_GRID)
    if min(high, xhigh) < 0.5:
        raise BiasError(f"a string of {scale:.3f} of the degeneration has a bar under 0.5 um")
    return high, xhigh


def string_scale(resistors, gm, r):
    """Scale of the unit's bar lengths for a string of r ohm at tt"""
    ends = 4 * resistors.high_ends + 2 * resistors.xhigh_ends
    body = 4 * resistors.high_per_um * gm.rhigh_l + 2 * resistors.xhigh_per_um * gm.rxhigh_l
    if r <= ends:
        raise BiasError(f"{r:.0f} ohm is less than the contacts of a string alone ({ends:.0f} ohm)")
    return (r - ends) / body


def multiplier(table, gm, pair_gm, ratio, vds=0.4):
    """The multiplier at tt from the tables: the diode at the pair's gm, the ratioed device on R

    The diode is one side of the unit's pair, so every device at the pair's density and length
    has the pair's gm, which the multiplier ties to 1/R. The ratioed device's source sits at
    I R, which its VSB carries.
    """
    fingers = gm.pair_units
    vgs1 = 0.6
    for _ in range(PASSES):
        step = table.vgs_where("gm", pair_gm / fingers, gm.pair_w, gm.pair_l, vds=vgs1)
        if abs(step - vgs1) < SETTLED_V:
            break
        vgs1 = step
    else:
        raise BiasError("the multiplier's diode VGS did not settle")
    current = fingers * table.at("id", gm.pair_w, gm.pair_l, vgs1, vgs1)
    v_r = 0.05
    for _ in range(PASSES):
        vgs2 = table.vgs_where("id", current / (fingers * ratio), gm.pair_w, gm.pair_l, vds=vds, vsb=v_r)
        if abs(vgs1 - vgs2 - v_r) < SETTLED_V:
            break
        v_r = vgs1 - vgs2
    else:
        raise BiasError("the multiplier's resistor drop did not settle")
    if v_r <= 0:
        raise BiasError(f"a ratio of {ratio} gives no drop across the multiplier's resistor")
    return {"current": current, "vgs1": vgs1, "vgs2": vgs2, "v_r": v_r, "r": v_r / current,
            "gm_r": pair_gm * v_r / current}


def size(targets: BiasTargets, gm, pair_gm, table, resistors, offset_scale):
    """rxlpf_bias with a multiplier from the tables and an offset string of the given scale"""
    point = multiplier(table, gm, pair_gm, targets.ratio)
    r_high_l, r_xhigh_l = scaled(gm, string_scale(resistors, gm, point["r"]))
    off_high_l, off_xhigh_l = scaled(gm, offset_scale)
    sizes = BiasSizes(pair_w=gm.pair_w, pair_l=gm.pair_l, pair_fingers=gm.pair_units, ratio=targets.ratio,
                      r_high_l=r_high_l, r_xhigh_l=r_xhigh_l, mirror_w=targets.mirror_w,
                      mirror_l=targets.mirror_l, mirror_fingers=targets.mirror_fingers, tail_w=gm.tail_w,
                      tail_l=gm.tail_l, reference_fingers=gm.tail_nf, copy_fingers=targets.copy_fingers,
                      pullup_count=targets.pullup_count, pullup_w=targets.pullup_w, pullup_l=targets.pullup_l,
                      sense_w=targets.sense_w, sense_l=targets.sense_l, inject_w=targets.inject_w,
                      inject_l=targets.inject_l, off_high_l=off_high_l, off_xhigh_l=off_xhigh_l,
                      decap_side=targets.decap_side)
    return sizes.check(), point


def schematic(sizes: BiasSizes):
    sizes.check()
    return render("rxlpf_bias.spice.j2", s=sizes,
                  multiplier_string=string("XR", "rs", "avss", sizes.r_high_l, sizes.r_xhigh_l),
                  offset_string=string("XO", "vcm", "rg", sizes.off_high_l, sizes.off_xhigh_l))


# Operating point of the cell alone: figure name, ngspice expression
def _device(name, quantity, kind=NFET):
    return f"@m.xbias.{name.lower()}.m{kind}[{quantity}]"


PROBES = {
    "vbn": "v(vbn)",
    "vcm": "v(vcm)",
    "pg": "v(xbias.pg)",
    "ng": "v(xbias.ng)",
    "rs": "v(xbias.rs)",
    "rc": "v(xbias.rc)",
    "x": "v(xbias.x)",
    "idd": "-i(vdd)",
}


def deck(sizes: BiasSizes, corner):
    """The cell alone at one corner: its operating point and the output resistance of vcm"""
    figures = dict(PROBES)
    figures["multiplier_current"] = f"{sizes.pair_fingers} * {_device('XM1_0', 'id')}"
    figures["reference_current"] = f"{sizes.reference_fingers} * {_device('XB0', 'id')}"
    figures["feed_current"] = f"{sizes.pair_fingers} * {_device('XQ0', 'id')}"
    figures["inject_current"] = _device("XI", "id")
    figures["replica_gm"] = f"{sizes.pair_fingers} * {_device('XQ0', 'gm')}"
    figures["copy_gds"] = f"{sizes.copy_fingers} * {_device('XK0', 'gds')}"
    return render("bias_op.sp.j2", corner=corner, models=corner.models(), cell=schematic(sizes),
                  figures=figures, rout_hz=ROUT_HZ, done=DONE)


FIGURES = ("vbn", "vcm", "pg", "ng", "rs", "rc", "x", "idd", "multiplier_current", "reference_current",
           "feed_current", "inject_current", "replica_gm", "copy_gds", "vcm_rout")


def run_op(sizes, corner, work):
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / "bias_op.sp").write_text(deck(sizes, corner))
    text = sim.run_deck(work / "bias_op.sp", work)
    try:
        return sim.parse_figures(text, FIGURES, DONE)
    except sim.SimError as error:
        raise BiasError(f"bias run at {corner.name} ({work}): {error}") from error


def windows_by_node(windows, peaks, signal_peak, load_vsd_min):
    """Each node's window with its peak swing at every corner, as the loops stage draws it"""
    from ..benches.cmloop import node_window

    return {name: [node_window(w, peak, signal_peak, load_vsd_min) for peak in peaks]
            for name, w in windows.items()}


def offset_model(runs, r_ohm, ratios):
    """vcm at every corner as the replica's own part plus the offset's drop

    The drop is the feed current of the run times the string's resistance at the corner, so a
    string of r ohm at tt adds feed times r times the corner's resistor ratio.
    """
    model = {}
    for name, figures in runs.items():
        slope = figures["feed_current"] * ratios[name]
        model[name] = (figures["vcm"] - slope * r_ohm, slope)
    return model


def best_offset(model, windows):
    """The string at tt, in ohm, whose least distance to an edge of any window is greatest

    Each distance is linear in the string, so the best lies where two of them cross or at zero.
    Returns the string and that least distance, which is negative where no string fits every window.
    """
    lines = []
    for name, (base, slope) in model.items():
        if name not in windows:
            raise BiasError(f"no window at {name}")
        for low, high in windows[name]:
            lines.append((base - low, slope))
            lines.append((high - base, -slope))
    if not lines:
        raise BiasError("no corner to set the offset by")

    def least(r):
        return min(a + b * r for a, b in lines)

    candidates = [0.0]
    for (a1, b1), (a2, b2) in itertools.combinations(lines, 2):
        if b1 != b2:
            r = (a2 - a1) / (b1 - b2)
            if r > 0:
                candidates.append(r)
    best = max(candidates, key=least)
    return best, least(best)


def distances(vcm_by_corner, windows):
    """vcm less each node's lower edge and its upper edge less vcm, at every corner"""
    return {name: [(vcm - low, high - vcm) for low, high in windows[name]] for name, vcm in vcm_by_corner.items()}


# The bias stage: the offset by the worst case over every corner and crossing

TITLE = "Bias and vcm at every corner and crossing"


def with_offset(sizes, gm, resistors, r_ohm):
    high, xhigh = scaled(gm, string_scale(resistors, gm, r_ohm))
    return BiasSizes(**{**as_dict(sizes), "off_high_l": high, "off_xhigh_l": xhigh}).check()


def offset_ohm(sizes, resistors):
    return resistors.string(sizes.off_high_l, sizes.off_xhigh_l)


def study(sizes, gm, resistors, ratios, windows, run):
    """Three passes of the cell at every corner: a first offset, the best for its model, and again

    run(sizes) gives the operating point at every corner. The model of each pass takes the feed
    current of its run, so the last run is the one whose vcm the report prints.
    """
    passes = []
    for _ in range(3):
        runs = run(sizes)
        model = offset_model(runs, offset_ohm(sizes, resistors), ratios)
        best, least = best_offset(model, windows)
        passes.append({"sizes": sizes, "runs": runs, "model": model, "best": best, "least": least})
        sizes = with_offset(sizes, gm, resistors, best)
    last = passes[-1]
    return last["sizes"], last["runs"], passes


def predicted_vcm(passes, resistors):
    """vcm of the last run as the pass before it predicted, from its replica part and feed current"""
    r_ohm = offset_ohm(passes[-1]["sizes"], resistors)
    return {name: base + slope * r_ohm for name, (base, slope) in passes[-2]["model"].items()}


def tail_fingers(record, gm, replica_tails=2):
    """Tail fingers on vbn: the ladder's units, the replica's unit and its two tails, the amplifiers"""
    from .gm import gm_from_dict

    count = 0
    for unit in record["units"]:
        cell = gm if unit["cell"] == "rxlpf_gm" else gm_from_dict(record[unit["cell"]], unit["cell"])
        count += 2 * cell.tail_nf
    count += 2 * gm.tail_nf + replica_tails
    count += sum(2 * load["sense_tail_fingers"] for load in record["loads"].values())
    return count


def supply_current(runs, fingers, tail_share):
    """The block's current at every corner: every tail finger at its share of the reference, and the cell's own"""
    return {name: fingers * tail_share * r["reference_current"] + r["idd"] for name, r in runs.items()}


def report(sizes, point, runs, windows, predicted, supply, limit, command):
    lines = [TITLE,
             f"Written by '{command}' (hodgmcsizer/cells/bias.py) from ngspice operating points of rxlpf_bias",
             "alone on its schematic. The multiplier is sized from the tables at tt, and the offset string is set",
             "so that the least distance from vcm to an edge of any node's window (with its peak swing) over",
             "every corner and crossing is greatest; its drop is the feed current of the run times the string",
             "at the corner.",
             "",
             f"  multiplier           {sizes.pair_fingers} + {sizes.pair_fingers * sizes.ratio} fingers w {sizes.pair_w:g} / l "
             f"{sizes.pair_l:g} um, string of bars l {sizes.r_high_l:g} and {sizes.r_xhigh_l:g} um",
             f"  tables at tt         {point['current'] * 1e6:.3f} uA, diode VGS {point['vgs1']:.3f} V, drop "
             f"{point['v_r'] * 1e3:.1f} mV, R {point['r'] / 1e3:.2f} kOhm, gm R {point['gm_r']:.3f}",
             f"  ngspice at tt        {runs['tt']['multiplier_current'] * 1e6:.3f} uA "
             f"({(runs['tt']['multiplier_current'] / point['current'] - 1) * 100:+.2f}% from the tables)",
             f"  offset string        bars l {sizes.off_high_l:g} and {sizes.off_xhigh_l:g} um",
             "",
             "Iref is the multiplier's current, feed the replica's, Rout the output resistance of vcm at "
             f"{ROUT_HZ / 1e3:g} kHz.",
             "Distances are vcm less a node's lowest edge / its highest edge less vcm; a negative one lies outside.",
             "Supply is the block's predicted current: every tail finger at its share of the reference and the cell's own.",
             "",
             f"{'corner':10} {'Iref':>6} {'feed':>6} {'vbn':>6} {'vcm':>6} {'Rout':>6} {'node 1':>13} {'node 2':>13} "
             f"{'node 3':>13} {'bias':>6} {'supply':>7}",
             f"{'':10} {'uA':>6} {'uA':>6} {'V':>6} {'V':>6} {'kOhm':>6} {'mV':>13} {'mV':>13} {'mV':>13} "
             f"{'uA':>6} {'uA':>7}"]
    outside = []
    for name, r in runs.items():
        gaps = distances({name: r["vcm"]}, windows)[name]
        cells = [f"{low * 1e3:+6.1f}/{high * 1e3:+6.1f}" for low, high in gaps]
        lines.append(f"{name:10} {r['multiplier_current'] * 1e6:6.3f} {r['feed_current'] * 1e6:6.3f} "
                     f"{r['vbn']:6.3f} {r['vcm']:6.3f} {r['vcm_rout'] / 1e3:6.1f} {' '.join(f'{c:>13}' for c in cells)} "
                     f"{r['idd'] * 1e6:6.2f} {supply[name] * 1e6:7.2f}")
        outside += [f"node {k} at {name}" for k, (low, high) in enumerate(gaps, 1) if min(low, high) < 0]
    lines.append("")
    lines.append(f"vcm lies outside the window of {', '.join(outside)}." if outside
                 else "vcm lies inside every node's window at every corner and crossing.")
    miss = max(abs(predicted[name] - r["vcm"]) for name, r in runs.items())
    lines.append(f"The drop model of the pass before predicts this run's vcm within {miss * 1e3:.2f} mV everywhere.")
    worst = max(supply, key=supply.get)
    lines.append(f"The largest predicted supply current is {supply[worst] * 1e6:.1f} uA at {worst}, against "
                 f"{limit:g} uA of the idd row.")
    return "\n".join(lines)

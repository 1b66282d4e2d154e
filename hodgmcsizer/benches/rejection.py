"""rejection: rxlpf's supply gain at DC predicted from the mismatch of its matched groups"""

import json
import math
import re
import textwrap
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import sim
from ..measure import MeasureError
from ..render import render
from . import psrr, runs
from .noise_budget import instances

GENERATOR = "hodgmcsizer/benches/rejection.py"
TITLE = "Supply gain at DC predicted from mismatch"
STUDY = "rejection"
RECORD = "rejection.json"
SENSITIVITY_DONE = "rejection sensitivities done"
SPREAD_DONE = "rejection spread done"
SPREAD_FILE = "rejection_fingers.txt"
# Gate offset of one side in the sensitivity runs, applied at plus and minus this value
STEP_V = 1e-3
# Without mismatch the supply gain is zero by symmetry; a run over this limit is refused
BASE_LIMIT = 1e-9
# A gain per volt of offset under this limit is reported as nil
NIL_GAIN = 1e-6
# Fingers drawn for every group in the spread run, and the kit's mismatch seed of that run
SPREAD_FINGERS = 200
SPREAD_SEED = 1
# Sensitivity runs at once; the spread run follows them
SENSITIVITY_RUNS = 4

# The P and N sides of each matched group, by device name in rxlpf_load.spice.j2 and rxlpf_gm.spice.j2
LOAD_GROUPS = {"fixed": (r"XFp\d+", r"XFn\d+"),
               "steered": (r"XSp\d+", r"XSn\d+"),
               "sense": ("XAp", "XAn"),
               "sense_vcm": ("XVp", "XVn"),
               "sense_tail": (r"XTp\d+", r"XTn\d+")}
UNIT_GROUPS = {"pair": (r"XM1[a-z]+", r"XM2[a-z]+"),
               "tail": (r"XT1[a-z]+", r"XT2[a-z]+")}
CELL_GROUPS = {r"rxlpf_load\d+": LOAD_GROUPS, r"rxlpf_gmt?": UNIT_GROUPS}
# Cells of the core that reach both sides alike
SHARED_CELLS = ("rxlpf_replica",)
# ngspice gives a pfet's vgs, vds and vbs with the signs of an nfet's
POLARITY = {"nfet": 1, "pfet": -1}
POINT = ("vgs", "vds", "vbs", "gm")


class RejectionError(MeasureError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    nets: tuple
    model: str
    parameters: str


@dataclass(frozen=True)
class Group:
    """The P side's devices against the N side's, in one instance below xcore"""
    instance: str
    cell: str
    kind: str
    side: tuple
    other: tuple
    gate: str
    model: str
    parameters: str

    @property
    def key(self):
        return f"{self.instance}_{self.kind}"

    @property
    def label(self):
        return f"{self.instance} {self.kind.replace('_', ' ')}"

    @property
    def source(self):
        """The study copy's offset source in series with the P side's gates"""
        return f"vofs_{self.kind}"

    @property
    def polarity(self):
        found = [sign for kind, sign in POLARITY.items() if f"__{kind}_" in self.model]
        if len(found) != 1:
            raise RejectionError(f"{self.label}: {self.model} is neither an nfet nor a pfet")
        return found[0]

    def finger(self):
        """ngspice's name of the first P-side finger's transistor"""
        return f"m.xdut.xcore.{self.instance}.{self.side[0].lower()}.m{self.model}"


# The design's groups

def devices(text, cell, where):
    """The transistors of one subcircuit by name"""
    found = {}
    for words in sim.subckt_instances(text, cell):
        models = [k for k, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
        if len(models) != 1:
            raise RejectionError(f"{where}: unread device line '{' '.join(words)[:80]}'")
        k = models[0]
        if "fet_" not in words[k]:
            continue
        if k != 5:
            raise RejectionError(f"{where}: {words[0]} has {k - 1} nets, expected 4")
        found[words[0]] = Device(words[0], tuple(words[1:5]), words[k], " ".join(words[k + 1:]))
    if not found:
        raise RejectionError(f"{where}: no transistors in subcircuit {cell}")
    return found


def matched(instance, cell, kinds, cell_devices, where):
    """The groups of one instance, each side found by name, of one model and size and on one gate"""
    groups = []
    for kind, patterns in kinds.items():
        side, other = (sorted((d for d in cell_devices.values() if re.fullmatch(pattern, d.name)),
                              key=lambda d: d.name) for pattern in patterns)
        if not side or len(side) != len(other):
            raise RejectionError(f"{where}: {kind} has {len(side)} and {len(other)} devices a side")
        first = side[0]
        for device in side + other:
            if (device.model, device.parameters) != (first.model, first.parameters):
                raise RejectionError(f"{where}: {device.name} does not match {first.name} in {kind}")
        if len({device.nets[1] for device in side}) != 1:
            raise RejectionError(f"{where}: the P-side {kind} devices do not share a gate")
        groups.append(Group(instance, cell, kind, tuple(d.name for d in side), tuple(d.name for d in other),
                            first.nets[1], first.model, first.parameters))
    return groups


def kinds_of(cell):
    for pattern, kinds in CELL_GROUPS.items():
        if re.fullmatch(pattern, cell):
            return kinds
    return None


def read_cell(build, cell):
    path = Path(build) / f"{cell}.spice"
    try:
        return path.read_text()
    except OSError as error:
        raise RejectionError(f"cannot read {path}: {error}") from error


def design_groups(build):
    """Every matched group of rxlpf, from the built schematics of the top cell, the core and its cells"""
    build = Path(build)
    top = dict(instances(read_cell(build, "rxlpf"), "rxlpf", build / "rxlpf.spice"))
    if top.get("xcore") != "rxlpf_core":
        raise RejectionError(f"{build / 'rxlpf.spice'}: no rxlpf_core named xcore")
    groups = []
    for name, cell in instances(read_cell(build, "rxlpf_core"), "rxlpf_core", build / "rxlpf_core.spice"):
        kinds = kinds_of(cell)
        if kinds is None:
            if cell not in SHARED_CELLS:
                raise RejectionError(f"{build / 'rxlpf_core.spice'}: {name} is a {cell}, which no group takes")
            continue
        where = build / f"{cell}.spice"
        groups += matched(name, cell, kinds, devices(read_cell(build, cell), cell, where), where)
    return groups


def study_cell(text, cell, groups, where):
    """A copy of a cell with a zero-volt source in series with the gates of each group's P side"""
    kinds = {group.kind: group for group in groups if group.cell == cell}
    moved = {name: group for group in kinds.values() for name in group.side}
    lines, inside, count = [], False, 0
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
        elif inside and keyword == ".ends":
            lines.append("* gate offsets of the P side of every matched group")
            lines += [f"{group.source} ofs_{kind} {group.gate} dc 0" for kind, group in kinds.items()]
            inside = False
        elif inside and words[0] in moved:
            words[2] = f"ofs_{moved[words[0]].kind}"
            line = " ".join(words)
            count += 1
        lines.append(line)
    expected = sum(len(group.side) for group in kinds.values())
    if count != expected:
        raise RejectionError(f"{where}: {count} gates moved to offset sources, expected {expected}")
    return (f"* {cell} with gate offsets for the supply-gain study, written by {GENERATOR}; not a signed-off cell\n"
            + "\n".join(lines) + "\n")


def study_cells(build, groups, work):
    """The study copy of every cell that holds a group, by cell name"""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    paths = {}
    for cell in sorted({group.cell for group in groups}):
        path = work / f"{cell}.spice"
        path.write_text(study_cell(read_cell(build, cell), cell, groups, Path(build) / f"{cell}.spice"))
        paths[cell] = path
    return paths


# The decks

def sensitivity_deck(bench_text, groups, state, step=STEP_V):
    """The psrr bench, then every group's offset at plus and minus step at the code it chose

    The bench's last analysis leaves the supply as the only AC source. A group's sensitivity is
    the change of the supply gain at the bench's lowest frequency over the change of the P side's
    gate offset. The block's state is checked after every analysis, as in the bench.
    """
    if bench_text.count(psrr.LAST_ECHO) != 1:
        raise RejectionError(f"the psrr bench holds '{psrr.LAST_ECHO.strip()}' "
                             f"{bench_text.count(psrr.LAST_ECHO)} times, expected once")
    added = render("rejection.j2", state=state, groups=groups, point=POINT, hz=f"{psrr.START_HZ:g}",
                   gain="real(v(outp) - v(outn))", step=f"{step:g}", span=f"{2 * step:g}",
                   step_mv=f"{step * 1e3:g}", done=SENSITIVITY_DONE)
    title, _, body = bench_text.partition("\n")
    return title + ", with gate offsets of the matched groups\n" + body.replace(psrr.LAST_ECHO, psrr.LAST_ECHO + added)


def read_sensitivities(text, groups):
    """Each group's supply gain per volt of gate offset, with its finger's operating point"""
    names = ["base"] + [f"{name}_{group.key}" for group in groups for name in ("s", *POINT)]
    try:
        found = sim.parse_figures(text, names, SENSITIVITY_DONE)
    except sim.SimError as error:
        raise RejectionError(str(error)) from error
    if abs(found["base"]) > BASE_LIMIT:
        raise RejectionError(f"the supply gain without mismatch is {found['base']:.3e}, not zero")
    result = {}
    for group in groups:
        point = {name: found[f"{name}_{group.key}"] for name in POINT}
        if not point["gm"] > 0:
            raise RejectionError(f"{group.label}: gm is {point['gm']:g} S")
        result[group.key] = {"sensitivity": found[f"s_{group.key}"], **point}
    return result


def spread_deck(groups, points, corner, seed=SPREAD_SEED, fingers=SPREAD_FINGERS):
    """Many fingers of every group's device at its operating point, each with its own mismatch draw"""
    lines = [f"* rejection: one finger's current under the kit's mismatch in every matched group, written by "
             f"{GENERATOR}",
             f"* {corner.describe()}, mismatch seed {seed}, {fingers} fingers a group; no copy is committed",
             *runs.mismatch(corner.models(), seed), f".temp {corner.temp:g}"]
    for group in groups:
        key = group.key
        point = {name: group.polarity * value for name, value in points[key].items()}
        lines += ["", f"* {group.label}: {group.model} {group.parameters}",
                  f"vg_{key} g_{key} 0 dc {point['vgs']:.9g}", f"vb_{key} b_{key} 0 dc {point['vbs']:.9g}"]
        for k in range(fingers):
            lines += [f"vd_{key}_{k} d_{key}_{k} 0 dc {point['vds']:.9g}",
                      f"x_{key}_{k} d_{key}_{k} g_{key} 0 b_{key} {group.model} {group.parameters}"]
    lines += ["", ".control", "set num_threads=1", "op", f"print all > {SPREAD_FILE}", f'echo "{SPREAD_DONE}"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_spread(text, groups, points, fingers=SPREAD_FINGERS, where=SPREAD_FILE):
    """Every group's sigma of one finger's gate offset in V: the spread of the currents over gm"""
    currents = {group.key: {} for group in groups}
    pattern = re.compile(r"vd_(.+)_(\d+)#branch = (\S+)")
    for number, line in enumerate(text.splitlines(), 1):
        match = pattern.fullmatch(line.strip())
        if not match:
            continue
        key, k, word = match.group(1), int(match.group(2)), match.group(3)
        if key not in currents or k >= fingers:
            raise RejectionError(f"{where} line {number}: unknown finger vd_{key}_{k}")
        try:
            value = float(word)
        except ValueError as error:
            raise RejectionError(f"{where} line {number}: '{word}' is not a number") from error
        if not math.isfinite(value) or k in currents[key]:
            raise RejectionError(f"{where} line {number}: vd_{key}_{k} is not one finite current")
        currents[key][k] = value
    sigmas = {}
    for group in groups:
        found = currents[group.key]
        if len(found) != fingers:
            raise RejectionError(f"{where}: {len(found)} currents of {group.label}, expected {fingers}")
        spread = float(np.std(list(found.values()), ddof=1))
        if not spread > 0:
            raise RejectionError(f"{where}: every finger of {group.label} carries the same current, so no "
                                 "mismatch was drawn")
        sigmas[group.key] = spread / points[group.key]["gm"]
    return sigmas


# The model

def difference_sigma(finger_sigma, side, other):
    """Sigma of the mean gate offset of one side's fingers less the other side's"""
    if not finger_sigma > 0 or not (side >= 1 and other >= 1):
        raise RejectionError(f"no sigma from a finger's {finger_sigma!r} V on {side!r} and {other!r} fingers")
    return finger_sigma * math.sqrt(1 / side + 1 / other)


def predict(rows):
    """The rms supply gain and each group's share of its power

    rows maps each group to its supply gain per volt of gate offset and the sigma in V of its
    offset difference. The groups are independent, so their powers add.
    """
    if not rows:
        raise RejectionError("no groups to predict from")
    powers = {}
    for name, row in rows.items():
        if not isinstance(row, (tuple, list)) or len(row) != 2:
            raise RejectionError(f"{name}: {row!r} is not a sensitivity and a sigma")
        for what, value in zip(("sensitivity", "sigma"), row):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise RejectionError(f"{name}: {what} {value!r} is not a number")
        sensitivity, sigma = row
        if sigma < 0:
            raise RejectionError(f"{name}: sigma {sigma:g} is negative")
        powers[name] = (sensitivity * sigma) ** 2
    total = sum(powers.values())
    if not total > 0:
        raise RejectionError("every group's share is zero")
    return math.sqrt(total), {name: power / total for name, power in powers.items()}


def largest(shares):
    """The group of the greatest share, the first of equal ones"""
    if not shares:
        raise RejectionError("no shares to compare")
    names = list(shares)
    return max(names, key=lambda name: (shares[name], -names.index(name)))


# Runs

def study(corner, build, work, order, bench_text, state):
    """Sensitivities without mismatch at the psrr bench's code, then the sigma of every group"""
    build, work = Path(build), Path(work)
    groups = design_groups(build)
    cells = study_cells(build, groups, work / "cells")

    # Sensitivities, the groups shared over a few decks
    batches = [groups[k::SENSITIVITY_RUNS] for k in range(min(SENSITIVITY_RUNS, len(groups)))]

    def sensitivities(batch):
        text = runs.run(sensitivity_deck(bench_text, batch, state), corner, build, work / f"sensitivity_{batch[0].key}",
                        STUDY, order, cells=cells)
        return read_sensitivities(text, batch), psrr.read(text)["code"]

    with ThreadPoolExecutor(max_workers=len(batches)) as pool:
        found = list(pool.map(sensitivities, batches))
    codes = sorted({code for _, code in found})
    if len(codes) != 1:
        raise RejectionError(f"the sensitivity runs chose codes {codes}")
    points = {key: value for part, _ in found for key, value in part.items()}

    # One finger's sigma of every group
    spread_work = work / "spread"
    spread_work.mkdir(parents=True, exist_ok=True)
    (spread_work / SPREAD_FILE).unlink(missing_ok=True)
    deck = spread_work / f"{STUDY}.sp"
    deck.write_text(spread_deck(groups, points, corner))
    if SPREAD_DONE not in sim.run_deck(deck, spread_work):
        raise RejectionError(f"ngspice did not reach '{SPREAD_DONE}' in {spread_work}")
    try:
        printed = (spread_work / SPREAD_FILE).read_text()
    except OSError as error:
        raise RejectionError(f"cannot read {spread_work / SPREAD_FILE}: {error}") from error
    fingers = read_spread(printed, groups, points, where=spread_work / SPREAD_FILE)

    rows = {}
    for group in groups:
        rows[group.key] = {"label": group.label, "kind": group.kind, "model": group.model,
                           "parameters": group.parameters, "fingers": len(group.side),
                           "finger_sigma_v": fingers[group.key],
                           "sigma_v": difference_sigma(fingers[group.key], len(group.side), len(group.other)),
                           **points[group.key]}
    rms, shares = predict({key: (row["sensitivity"], row["sigma_v"]) for key, row in rows.items()})
    return {"corner": corner.name, "code": codes[0], "groups": rows, "rms_gain": rms, "shares": shares,
            "step_v": STEP_V, "frequency_hz": psrr.START_HZ, "spread_seed": SPREAD_SEED,
            "spread_fingers": SPREAD_FINGERS}


def read_record(path):
    """The rms supply gain of a study's record"""
    try:
        value = json.loads(Path(path).read_text())["rms_gain"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RejectionError(f"no rms supply gain in {path}: {error}") from error
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0 or not math.isfinite(value):
        raise RejectionError(f"{path}: rms supply gain {value!r} is not a positive number")
    return float(value)


# Report

def wrap(text):
    return textwrap.wrap(text, width=100, break_on_hyphens=False)


def size(parameters):
    return "/".join(f"{float(value):g}" for value in re.findall(r"\b[wl]=(\S+)", parameters))


def describe(found, command):
    """The prediction as a section of the sizing report"""
    rows = found["groups"]
    lines = [TITLE]
    lines += wrap(f"Generated by '{command}' ({GENERATOR}). {psrr.BENCH} ran at {found['corner']} without mismatch "
                  f"on copies of the cells with a zero-volt source in series with the P side's gates of every "
                  f"matched group, chose code {found['code']}, and gave the supply gain at "
                  f"{found['frequency_hz']:g} Hz with each group's source at +{found['step_v'] * 1e3:g} and "
                  f"-{found['step_v'] * 1e3:g} mV in turn. A second run drew the kit's mismatch (seed "
                  f"{found['spread_seed']}) on {found['spread_fingers']} fingers of each group's device at its "
                  "operating point. A finger's sigma is the spread of their currents over gm, and a group's "
                  "sigma is that of the mean offset of its P fingers less its N fingers.")
    lines += ["", f"{'group':<20}{'device':>7}{'w/l':>6}{'fingers':>8}{'gain':>11}{'finger':>8}{'sigma':>7}"
                  f"{'rms gain':>11}{'share':>7}",
              f"{'':<20}{'':>7}{'um':>6}{'a side':>8}{'per mV':>11}{'mV':>8}{'mV':>7}{'':>11}{'%':>7}"]
    for key, row in rows.items():
        device = "pfet" if "__pfet_" in row["model"] else "nfet"
        lines.append(f"{row['label']:<20}{device:>7}{size(row['parameters']):>6}{row['fingers']:>8}"
                     f"{row['sensitivity'] * 1e-3:>11.3e}{row['finger_sigma_v'] * 1e3:>8.3f}"
                     f"{row['sigma_v'] * 1e3:>7.3f}{abs(row['sensitivity']) * row['sigma_v']:>11.3e}"
                     f"{found['shares'][key] * 100:>7.2f}")
    lines.append(f"{'total':<20}{'':>7}{'':>6}{'':>8}{'':>11}{'':>8}{'':>7}{found['rms_gain']:>11.3e}"
                 f"{sum(found['shares'].values()) * 100:>7.2f}")

    # Shares by kind
    kinds = list(dict.fromkeys(row["kind"] for row in rows.values()))
    by_kind = {kind: sum(found["shares"][key] for key, row in rows.items() if row["kind"] == kind) for kind in kinds}
    lines += ["", f"{'kind':<12}{'groups':>7}{'share':>7}", f"{'':<12}{'':>7}{'%':>7}"]
    for kind, share in by_kind.items():
        count = sum(row["kind"] == kind for row in rows.values())
        lines.append(f"{kind.replace('_', ' '):<12}{count:>7}{share * 100:>7.2f}")

    top = largest(found["shares"])
    lines += [""] + wrap(f"The predicted rms supply gain at DC is {found['rms_gain']:.3e}, the root sum of squares of "
                         "every group's gain per mV times its sigma in mV. The greatest share of a group, "
                         f"{found['shares'][top] * 100:.1f}%, is that of {rows[top]['label']}, and the greatest of "
                         f"a kind, {by_kind[largest(by_kind)] * 100:.1f}%, is that of the "
                         f"{largest(by_kind).replace('_', ' ')} groups.")
    nil = [kind for kind in kinds
           if all(abs(row["sensitivity"]) < NIL_GAIN for row in rows.values() if row["kind"] == kind)]
    if nil:
        names = [kind.replace("_", " ") for kind in nil]
        listed = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
        lines += [""] + wrap(f"The gain of every {listed} group lies under {NIL_GAIN * 1e-3:g} per mV, which is "
                             "zero within the precision of the runs.")
    return "\n".join(lines)


def insert(report_text, section):
    """The sizing report with this section in place of an earlier one"""
    before = report_text.split("\n\n" + TITLE)[0].rstrip("\n")
    return before + "\n\n" + section + "\n"

"""noise_budget: rxlpf's noise by group of devices, at the noise bench's code"""

import math
import re
import textwrap
from dataclasses import dataclass
from pathlib import Path

from .. import sim
from ..cells.caps import codes as code_list
from ..measure import MeasureError
from ..render import render
from . import noise, runs

GENERATOR = "hodgmcsizer/benches/noise_budget.py"
DEVICE_FILE = "noise_devices.txt"
DONE = "noise_budget done"
GROUPS = ("units", "loads", "amplifiers", "bias", "trim switches")
# The groups' output power must make up the total output power within this fraction
SUM_LIMIT = 0.01
# The groups' input-referred total must meet the noise bench's figure within this fraction
AGREE_LIMIT = 0.01
# Share by which the root sum of squares of a device's sources may differ from its total
SOURCE_LIMIT = 1e-6
KINDS = {"output": "onoise_total", "input": "inoise_total"}
FLICKER = "1overf"
ANALYSIS = re.compile(r"noise\s+v\([^)]*\)\s+\S+\s+(dec|oct|lin)\s+\S+\s+\S+\s+\S+")
VECTOR = re.compile(r"(\S+) = (\S+)")

# Device names inside a load cell and the replica, from rxlpf_load.spice.j2 and rxlpf_replica.spice.j2
LOAD_FIXED = r"xf[pn]\d+"
LOAD_STEERED = r"xs[pn]\d+"
LOAD_AMPLIFIER = r"x[av][pn]|xt[pn]\d+|x[nmd]\d+"
REPLICA_SOURCES = r"xunit|xf\d+|xs\d+|xd\d+|xc|xk|xr\d+"
REPLICA_AMPLIFIER = r"xa|xv|xt|x[nm]\d+"


# A MeasureError, so that the command line reports it
class BudgetError(MeasureError):
    pass


@dataclass(frozen=True)
class Noise:
    """Integrated noise in V rms, all of it and its flicker part"""
    total: float
    flicker: float


@dataclass(frozen=True)
class Part:
    """Devices whose path below xdut matches the pattern in full"""
    group: str
    name: str
    pattern: str


# Parts of the design

def instances(text, cell, where):
    """Instance names and cells of one subcircuit of a schematic, in netlist order"""
    found = [(words[0].lower(), words[-1].lower()) for words in sim.subckt_instances(text, cell)]
    if not found:
        raise BudgetError(f"{where}: no instances in subcircuit {cell}")
    return found


def core_parts(text, where):
    parts = []
    for name, cell in instances(text, "rxlpf_core", where):
        inside = rf"xcore\.{re.escape(name)}\."
        if cell in ("rxlpf_gm", "rxlpf_gmt"):
            parts.append(Part("units", name, inside + ".+"))
        elif re.fullmatch(r"rxlpf_load\d+", cell):
            parts += [Part("loads", f"{name} fixed", rf"{inside}({LOAD_FIXED})\..+"),
                      Part("loads", f"{name} steered", rf"{inside}({LOAD_STEERED})\..+"),
                      Part("amplifiers", f"{name} amplifier", rf"{inside}({LOAD_AMPLIFIER})\..+")]
        elif cell == "rxlpf_replica":
            parts += [Part("loads", name, rf"{inside}({REPLICA_SOURCES})\..+"),
                      Part("amplifiers", f"{name} amplifier", rf"{inside}({REPLICA_AMPLIFIER})\..+")]
        else:
            raise BudgetError(f"{where}: {name} is a {cell}, which no group takes")
    return parts


def design_parts(build):
    """The parts of rxlpf by group, from the schematics of the top cell and the core"""
    build = Path(build)
    texts = {}
    for cell in ("rxlpf", "rxlpf_core"):
        path = build / f"{cell}.spice"
        try:
            texts[cell] = path.read_text()
        except OSError as error:
            raise BudgetError(f"cannot read {path}: {error}") from error
    parts = []
    for name, cell in instances(texts["rxlpf"], "rxlpf", build / "rxlpf.spice"):
        if cell == "rxlpf_core":
            if name != "xcore":
                raise BudgetError(f"{build / 'rxlpf.spice'}: the core is {name}, expected xcore")
            parts += core_parts(texts["rxlpf_core"], build / "rxlpf_core.spice")
        elif cell == "rxlpf_bias":
            parts.append(Part("bias", name, rf"{re.escape(name)}\..+"))
        elif cell == "rxlpf_caps":
            parts.append(Part("trim switches", name, rf"{re.escape(name)}\..+"))
        else:
            raise BudgetError(f"{build / 'rxlpf.spice'}: {name} is a {cell}, which no group takes")
    return parts


# The decks

def bench_parts(text):
    """The circuit of a committed noise deck, without its title and description, and its .noise line"""
    title, _, body = text.partition("\n")
    if not title.startswith("*"):
        raise BudgetError("the noise deck has no title line")
    lines = body.splitlines()
    while lines and lines[0].startswith("*"):
        lines.pop(0)
    if ".control" not in lines:
        raise BudgetError("the noise deck has no .control section")
    cut = lines.index(".control")
    # The deck repeats its analysis for a second solve of a state that fails its check
    analyses = sorted({line.strip() for line in lines[cut:] if line.strip().startswith("noise ")})
    if len(analyses) != 1:
        raise BudgetError(f"the noise deck holds {len(analyses)} different noise analyses, expected one")
    if not ANALYSIS.fullmatch(analyses[0]):
        raise BudgetError(f"unread noise analysis '{analyses[0]}'")
    return "\n".join(lines[:cut]).strip("\n"), analyses[0]


def deck(bench_text, code, bits, command, source=str(noise.BENCH)):
    """The per-device deck at one code, on the circuit and analysis of the committed noise deck"""
    if code not in code_list(bits):
        raise BudgetError(f"code {code} is not one of the {2 ** bits} codes")
    circuit, analysis = bench_parts(bench_text)
    for b in range(bits):
        if not re.search(rf"^vtrim{b}\s", circuit, re.MULTILINE):
            raise BudgetError(f"the noise deck has no source vtrim{b}")
    return render("noise_budget.sp.j2", command=command, generator=GENERATOR, source=source, code=code,
                  bits=bits, circuit=circuit, analysis=analysis, device_file=DEVICE_FILE, done=DONE)


# Per-device figures

def parse_vectors(text, where):
    """Every 'name = value' line of ngspice's print, each name once, each value a finite number of at least 0"""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = VECTOR.fullmatch(line.strip())
        if not match:
            raise BudgetError(f"{where} line {number}: not 'name = value': '{line.strip()[:100]}'")
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError as error:
            raise BudgetError(f"{where} line {number}: '{word}' is not a number") from error
        if not math.isfinite(value) or value < 0:
            raise BudgetError(f"{where} line {number}: {name} = {word} is not a finite rms")
        if name in values:
            raise BudgetError(f"{where} line {number}: {name} printed twice")
        values[name] = value
    return values


def split_sources(vectors, where):
    """Devices of one kind of vector, each its total and its sources by name"""
    names = set(vectors)
    devices, sources = {}, {}
    for name in sorted(names):
        cut = max(name.rfind("."), name.rfind("_"))
        stem = name[:cut]
        if cut > 0 and stem in names:
            sources.setdefault(stem, {})[name[cut + 1:]] = vectors[name]
        else:
            devices[name] = vectors[name]
    for name, total in devices.items():
        found = sources.get(name, {})
        if FLICKER not in found:
            raise BudgetError(f"{where}: {name} has no {FLICKER} line")
        root = math.sqrt(sum(value ** 2 for value in found.values()))
        if abs(root - total) > SOURCE_LIMIT * total + 1e-30:
            raise BudgetError(f"{where}: the sources of {name} come to {root:.6e} V, its total is {total:.6e} V")
    return {name: Noise(total, sources[name][FLICKER]) for name, total in devices.items()}


def device_path(name, where):
    """The instance path below xdut of an ngspice device name such as m.xdut.xcore.xin1.xm1a.msky130_..."""
    words = name.split(".")
    if len(words) < 3 or len(words[0]) != 1 or words[1] != "xdut":
        raise BudgetError(f"{where}: {name} is not a device inside xdut")
    return ".".join(words[2:])


def read_devices(text, where):
    """The totals and every device's output and input-referred noise from the print of the plot noise2"""
    values = parse_vectors(text, where)
    for name in values:
        if not any(name == prefix or name[:len(prefix) + 1] in (prefix + ".", prefix + "_")
                   for prefix in KINDS.values()):
            raise BudgetError(f"{where}: unknown vector {name}")
    totals, kinds = {}, {}
    for kind, prefix in KINDS.items():
        if prefix not in values:
            raise BudgetError(f"{where}: no {prefix} line")
        totals[kind] = values[prefix]
        vectors = {name[len(prefix) + 1:]: value for name, value in values.items()
                   if name.startswith(prefix) and name != prefix}
        kinds[kind] = {device_path(name, where): value
                       for name, value in split_sources(vectors, where).items()}
    output, input_ = kinds["output"], kinds["input"]
    for missing, kind in ((sorted(set(output) - set(input_)), "input"),
                          (sorted(set(input_) - set(output)), "output")):
        if missing:
            raise BudgetError(f"{where}: {missing[0]} has no {kind} noise line")
    if not output:
        raise BudgetError(f"{where}: no device lines")
    return totals, {path: (output[path], input_[path]) for path in output}


# Groups

def assign(devices, parts):
    """The part of every device; a device in no part or in two fails"""
    names = [part.name for part in parts]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise BudgetError(f"parts named twice: {', '.join(twice)}")
    unknown = sorted({part.group for part in parts} - set(GROUPS))
    if unknown:
        raise BudgetError(f"unknown group {', '.join(unknown)}")
    found = {}
    for path in sorted(devices):
        hits = [part for part in parts if re.fullmatch(part.pattern, path)]
        if not hits:
            raise BudgetError(f"device {path} falls in no group")
        if len(hits) > 1:
            raise BudgetError(f"device {path} falls in {' and '.join(part.name for part in hits)}")
        found[path] = hits[0]
    return found


def check_sum(parts_power, whole_power, what, limit=SUM_LIMIT):
    """The groups' power over the whole's, which must lie within the limit of 1"""
    if not whole_power > 0:
        raise BudgetError(f"the total {what} noise is {whole_power:g} V^2")
    ratio = parts_power / whole_power
    if abs(ratio - 1) > limit:
        raise BudgetError(f"the groups come to {ratio * 100:.2f}% of the total {what} noise power, "
                          f"outside {limit * 100:g}% of it")
    return ratio


def agree(through_groups, bench, limit=AGREE_LIMIT):
    """The groups' input-referred total against the noise bench's figure, within the limit"""
    if not bench > 0:
        raise BudgetError(f"the noise bench's figure is {bench:g} uVrms")
    ratio = through_groups / bench
    if abs(ratio - 1) > limit:
        raise BudgetError(f"the groups' input-referred total {through_groups:.3f} uVrms is "
                          f"{(ratio - 1) * 100:+.2f}% from the noise bench's {bench:.3f} uVrms, "
                          f"past {limit * 100:g}%")
    return ratio


def empty():
    return {"elements": 0, "output": 0.0, "output_flicker": 0.0, "input": 0.0, "input_flicker": 0.0}


def budget(totals, devices, parts):
    """Powers in V^2 by part and by group, and each group's share of the output power"""
    found = assign(devices, parts)
    by_part = {part.name: {"group": part.group, **empty()} for part in parts}
    by_group = {group: empty() for group in GROUPS}
    for path, part in found.items():
        output, input_ = devices[path]
        for sums in (by_part[part.name], by_group[part.group]):
            sums["elements"] += 1
            sums["output"] += output.total ** 2
            sums["output_flicker"] += output.flicker ** 2
            sums["input"] += input_.total ** 2
            sums["input_flicker"] += input_.flicker ** 2
    whole = {kind: value ** 2 for kind, value in totals.items()}
    output_ratio = check_sum(sum(sums["output"] for sums in by_group.values()), whole["output"], "output")
    input_ratio = check_sum(sum(sums["input"] for sums in by_group.values()), whole["input"], "input-referred")
    shares = {group: sums["output"] / whole["output"] for group, sums in by_group.items()}
    return {"parts": by_part, "groups": by_group, "whole": whole, "shares": shares,
            "output_ratio": output_ratio, "input_ratio": input_ratio}


def through_groups_uvrms(result):
    """Input-referred total from ngspice's per-device input integrals, added over the groups"""
    return math.sqrt(sum(sums["input"] for sums in result["groups"].values())) * 1e6


# Runs

def bench_run(corner, build, work, order, bits):
    """The committed noise bench at one corner: its code and vnoise_uvrms"""
    text = runs.run(noise.BENCH.read_text(), corner, build, work, noise.BENCH.stem, order,
                    stale=(noise.DENSITY_FILE,))
    try:
        figures = sim.parse_figures(text, ("code", "vnoise_uvrms"), "vnoise_uvrms =")
    except sim.SimError as error:
        raise BudgetError(f"{work}: {error}") from error
    code = figures["code"]
    if code != int(code) or int(code) not in code_list(bits):
        raise BudgetError(f"{work}: code {code:g} is not one of the {2 ** bits} codes")
    return {"code": int(code), "vnoise_uvrms": figures["vnoise_uvrms"], "work": str(work)}


def devices_run(deck_text, corner, build, work, order):
    """One run of the per-device deck: the totals and every device's noise"""
    text = runs.run(deck_text, corner, build, work, "noise_budget", order, stale=(DEVICE_FILE,), checked=False)
    if DONE not in text:
        raise BudgetError(f"ngspice did not reach '{DONE}' in {work}")
    path = Path(work) / DEVICE_FILE
    try:
        printed = path.read_text()
    except OSError as error:
        raise BudgetError(f"cannot read {path}: {error}") from error
    return read_devices(printed, path)


def study(corner, build, work, order, bits, command):
    """The noise bench at a corner, then the per-device deck at the code it chose, by group"""
    work = Path(work)
    bench = bench_run(corner, build, work / f"noise_{corner.name}", order, bits)
    devices_work = work / f"devices_{corner.name}"
    text = deck(noise.BENCH.read_text(), bench["code"], bits, command)
    totals, devices = devices_run(text, corner, build, devices_work, order)
    result = budget(totals, devices, design_parts(build))
    through = through_groups_uvrms(result)
    return {"corner": corner.name, "bench": bench, "work": str(devices_work), "totals": totals,
            "result": result, "through_groups_uvrms": through,
            "agreement": agree(through, bench["vnoise_uvrms"])}


# Report

def referred(share, bench_uvrms):
    return math.sqrt(share) * bench_uvrms


def describe(found, limit_uvrms, command):
    """The budget as plain text, the noise row's limit in uVrms"""
    bench = found["bench"]
    result = found["result"]
    vnoise = bench["vnoise_uvrms"]
    whole = result["whole"]
    groups = result["groups"]

    # Header
    lines = [f"rxlpf noise budget at {found['corner']}"]
    lines += wrap(f"Generated by '{command}' ({GENERATOR}). {noise.BENCH} ran at {found['corner']} without "
                  f"mismatch in {bench['work']}, chose code {bench['code']} and gave vnoise_uvrms {vnoise:.3f}. "
                  f"Its .noise analysis ran again at code {bench['code']} in {found['work']} and gave every "
                  "noisy element's integrated noise.")
    lines += wrap(f"The band is {noise.START_HZ / 1e3:g} kHz to {noise.STOP_HZ / 1e6:g} MHz. A group's share is "
                  "its integrated output noise power over the total output noise power, and its input-referred "
                  "rms is the root of its share times the bench's vnoise_uvrms. A kit resistor counts as two "
                  "elements.")

    # Groups
    lines += ["", f"{'group':<15}{'elements':>9}{'output':>10}{'share':>9}{'input-referred':>16}",
              f"{'':<15}{'':>9}{'uVrms':>10}{'%':>9}{'uVrms':>16}"]
    for group in GROUPS:
        sums = groups[group]
        share = result["shares"][group]
        lines.append(f"{group:<15}{sums['elements']:>9}{math.sqrt(sums['output']) * 1e6:>10.3f}"
                     f"{share * 100:>9.3f}{referred(share, vnoise):>16.3f}")
    count = sum(sums["elements"] for sums in groups.values())
    lines.append(f"{'total':<15}{count:>9}{math.sqrt(whole['output']) * 1e6:>10.3f}"
                 f"{sum(result['shares'].values()) * 100:>9.3f}{vnoise:>16.3f}")
    lines.append(f"{'noise row':<15}{'':>9}{'':>10}{'':>9}{limit_uvrms:>16.3f}")
    left = limit_uvrms ** 2 - vnoise ** 2
    lines.append(f"{'left' if left >= 0 else 'over':<15}{'':>9}{'':>10}{abs(left) / limit_uvrms ** 2 * 100:>9.3f}"
                 f"{math.sqrt(abs(left)):>16.3f}")
    lines += [""] + wrap(f"The noise row allows at most {limit_uvrms:g} uVrms. Left is the root of the row's "
                         "power less the total's, and its share is of the row's power.")

    # Flicker of the units
    units = groups["units"]
    white = units["output"] - units["output_flicker"]
    lines += [""] + wrap("ngspice gives each element's flicker noise (its 1overf vector) apart from its other "
                         "sources. Of the units:")
    for label, power in (("flicker", units["output_flicker"]), ("thermal and other white", white)):
        lines.append(f"  {label:<25}{referred(power / whole['output'], vnoise):8.3f} uVrms input-referred, "
                     f"{power / units['output'] * 100:7.3f}% of the units' power")
    lines += wrap("The white part holds the thermal noise of the channels, of the resistors and of the series "
                  "and body resistances, and any shot noise of gate current.")

    # Parts
    lines += ["", f"{'part':<20}{'group':<15}{'elements':>9}{'share':>9}{'input-referred':>16}{'flicker':>9}",
              f"{'':<20}{'':<15}{'':>9}{'%':>9}{'uVrms':>16}{'%':>9}"]
    for group in GROUPS:
        for name, sums in result["parts"].items():
            if sums["group"] != group:
                continue
            share = sums["output"] / whole["output"]
            flicker = sums["output_flicker"] / sums["output"] * 100 if sums["output"] > 0 else 0.0
            lines.append(f"{name:<20}{group:<15}{sums['elements']:>9}{share * 100:>9.3f}"
                         f"{referred(share, vnoise):>16.3f}{flicker:>9.3f}")
    lines += wrap("A part's flicker column is its flicker power over its own power. A load cell's fixed and "
                  "steered parts are its pfet sources, and its amplifier holds the sense pairs, their tails, the "
                  "diodes at na and cmo and the mirror. The replica's part in loads holds its unit, its fixed "
                  "fingers, the steered share with its diode, sense device and tail, and its resistor bars, and "
                  "its amplifier holds XA, XV, XT and the mirror at ma.")

    # Checks
    lines += [""] + wrap(f"The groups make up {result['output_ratio'] * 100:.3f}% of the total output noise power "
                         f"and {result['input_ratio'] * 100:.3f}% of the total input-referred power, within the "
                         f"{SUM_LIMIT * 100:g}% limit. Added over the groups, ngspice's per-element "
                         f"input-referred integrals come to {found['through_groups_uvrms']:.3f} uVrms, "
                         f"{(found['agreement'] - 1) * 100:+.3f}% from the bench's vnoise_uvrms (limit "
                         f"{AGREE_LIMIT * 100:g}%).")
    lines += [""] + wrap("The runs have no mismatch, so noise that the bias, the replica or an amplifier puts on "
                         "both sides of a node alike cancels in v(outp, outn). Their shares hold only what reaches "
                         "the differential output without mismatch.")
    return "\n".join(lines)


def wrap(text):
    return textwrap.wrap(text, width=100, break_on_hyphens=False)


def group_from_report(text, group):
    """A group's input-referred uVrms from the budget report's table, which must hold it once"""
    rows = [line.split() for line in text.splitlines() if line.split()[:1] == [group]]
    if len(rows) != 1 or len(rows[0]) != 5:
        raise BudgetError(f"the budget report has {len(rows)} rows of {group}, not one of five fields")
    try:
        return float(rows[0][-1])
    except ValueError as error:
        raise BudgetError(f"unread input-referred figure of {group}: '{rows[0][-1]}'") from error

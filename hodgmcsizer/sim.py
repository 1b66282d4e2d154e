"""ngspice runs of the project's own benches"""

import math
import re
import subprocess
from pathlib import Path

from . import kit
from .render import render
from .sizes import GmSizes

BENCH_DONE = "GM_BENCH DONE"
LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")


class SimError(RuntimeError):
    pass


def run(command, what, cwd=None, timeout=300):
    try:
        return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout,
                              stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise SimError(f"{command[0]} is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SimError(f"{command[0]} did not finish {what} in {timeout} s") from error


def run_deck(deck, work, timeout=300):
    work = Path(work)
    (work / ".spiceinit").write_text(kit.SPICEINIT)
    result = run(["ngspice", "-b", Path(deck).name], deck, cwd=work, timeout=timeout)
    (work / (Path(deck).stem + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimError(f"ngspice exited {result.returncode} on {deck}")
    return result.stdout


def extract(config, cell, timeout=300):
    """Magic's extracted netlist of one cell, written by signoff extract"""
    result = run(["signoff", "extract", config, cell], cell, timeout=timeout)
    netlist = Path("build/extracted") / f"{cell}.spice"
    if result.returncode != 0 or not netlist.is_file():
        raise SimError(f"signoff extract failed on {cell}: {(result.stdout + result.stderr).strip()[-400:]}")
    return netlist


def parse_figures(text, names, done):
    """Read 'name = number' lines; every name exactly once, and the end marker present"""
    if done not in text:
        raise SimError(f"the run did not reach '{done}'")
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise SimError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError as error:
            raise SimError(f"{name}: '{value}' is not a number") from error
        if not math.isfinite(number):
            raise SimError(f"{name}: {value} is not finite")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise SimError(f"missing from the output: {', '.join(missing)}")
    return found


OP_FIGURES = ("gm_pair", "gmb_pair", "id_pair", "vgs_pair", "vds_tail", "gm_cell", "iout_high", "iout_low")
TERMINAL_FIGURES = ("vds_tail", "gm_cell", "iout_high", "iout_low")


def gm_op(sizes: GmSizes, netlist, work, iref, vcm=0.8, corner="tt", temp=27, probes=True):
    """Operating point of rxlpf_gm with a 1:1 tail reference

    Device probes need the schematic's instance names, so an extracted netlist runs with
    probes off and gives only the terminal figures.
    """
    names = OP_FIGURES if probes else TERMINAL_FIGURES
    text = gm_bench("op", sizes, netlist, work, iref, vcm, corner, temp, probes=probes)
    return parse_figures(text, names, BENCH_DONE)


def gm_bench(analysis, sizes, netlist, work, iref, vcm, corner="tt", temp=27, **options):
    """Write and run one analysis of the unit's bench; the output of ngspice"""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SimError(f"no netlist at {netlist}")
    deck = work / f"gm_{analysis}.sp"
    deck.write_text(render(
        "gm_bench.sp.j2", analysis=analysis, s=sizes, lib=kit.spice_lib(), corner=corner, temp=temp,
        netlist=netlist.resolve(), vcm=vcm, iref=iref, **options))
    return run_deck(deck, work)


def gm_transfer(sizes, netlist, work, iref, vcm, span=0.2, step=0.005):
    """Rows of differential input, both outputs' currents and both source voltages, by a DC sweep"""
    text = gm_bench("transfer", sizes, netlist, work, iref, vcm, span=span, step=step)
    if BENCH_DONE not in text:
        raise SimError(f"the transfer run did not reach '{BENCH_DONE}'")
    points = round(2 * span / step) + 1
    rows = read_columns(Path(work) / "transfer.txt", points, 8)
    if any(abs(row[0] - row[k]) > 1e-9 for row in rows for k in (2, 4, 6)):
        raise SimError(f"{work}/transfer.txt: the sweep columns disagree")
    return [[row[0], row[1], row[3], row[5], row[7]] for row in rows]


def read_columns(path, rows, columns):
    """A wrdata file of exactly the expected rows and columns of numbers"""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise SimError(f"cannot read {path}: {error}") from error
    if len(lines) != rows:
        raise SimError(f"{path}: {len(lines)} rows, expected {rows}")
    table = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if len(words) != columns:
            raise SimError(f"{path} line {number}: {len(words)} columns, expected {columns}")
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise SimError(f"{path} line {number}: not a number ({error})") from error
        if not all(math.isfinite(value) for value in values):
            raise SimError(f"{path} line {number}: a value is not finite")
        table.append(values)
    return table


def gm_noise(sizes, netlist, work, iref, vcm, white_hz=1e7, low_hz=1e4):
    """Input-referred differential noise density at a white-noise frequency and a low one"""
    text = gm_bench("noise", sizes, netlist, work, iref, vcm, white_hz=white_hz, low_hz=low_hz)
    return parse_figures(text, ("noise_white", "noise_low"), BENCH_DONE)


def gm_op_both(sizes: GmSizes, schematic, config, work, **bias):
    """The operating-point bench on the schematic and on the netlist extracted from the layout"""
    work = Path(work)
    print("running ngspice: rxlpf_gm operating point at tt, schematic", flush=True)
    figures = gm_op(sizes, schematic, work / "gm_op", **bias)
    print("running signoff extract on rxlpf_gm", flush=True)
    netlist = extract(config, "rxlpf_gm")
    print("running ngspice: rxlpf_gm operating point at tt, extracted", flush=True)
    extracted = gm_op(sizes, netlist, work / "gm_op_extracted", probes=False, **bias)
    return figures, extracted


def describe_op(figures, extracted):
    f = figures
    lines = [
        "rxlpf_gm operating point at tt, schematic (ngspice, 1:1 tail reference)",
        f"pair gm              {f['gm_pair'] * 1e6:.2f} uS",
        f"pair gmb             {f['gmb_pair'] * 1e6:.2f} uS",
        f"pair ID              {f['id_pair'] * 1e6:.3f} uA",
        f"pair gm/ID           {f['gm_pair'] / f['id_pair']:.2f} /V",
        f"pair Vgs             {f['vgs_pair']:.4f} V",
        f"tail VDS             {f['vds_tail']:.4f} V",
        f"unit Gm              {f['gm_cell'] * 1e6:.2f} uS",
        "",
        "extracted by signoff extract, same bench",
        f"tail VDS             {extracted['vds_tail']:.4f} V",
        f"unit Gm              {extracted['gm_cell'] * 1e6:.2f} uS",
    ]
    return "\n".join(lines)


def output_conductance(figures, step=0.004):
    """Conductance of one output from the bench's two runs with the outputs moved apart"""
    return abs(figures["iout_high"] - figures["iout_low"]) / step

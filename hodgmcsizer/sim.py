"""ngspice runs of the project's own benches"""

import math
import re
import subprocess
from pathlib import Path

from . import kit
from .layout import environment
from .sizes import GmSizes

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


OP_FIGURES = ("gm_pair", "gmb_pair", "id_pair", "vgs_pair", "vds_tail", "gm_cell")
TERMINAL_FIGURES = ("vds_tail", "gm_cell")


def gm_op(sizes: GmSizes, netlist, work, iref, vcm=0.8, corner="tt", temp=27, probes=True):
    """Operating point of rxlpf_gm with a 1:1 tail reference

    Device probes need the schematic's instance names, so an extracted netlist runs with
    probes off and gives only the terminal figures.
    """
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SimError(f"no netlist at {netlist}")
    deck = work / "gm_op.sp"
    deck.write_text(environment().get_template("gm_op.sp.j2").render(
        s=sizes, lib=kit.spice_lib(), corner=corner, temp=temp, netlist=netlist.resolve(),
        vcm=vcm, iref=iref, probes=probes))
    names = OP_FIGURES if probes else TERMINAL_FIGURES
    return parse_figures(run_deck(deck, work), names, "GM_OP DONE")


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

"""Runs of ngspice and signoff extract, and readers of their output"""

import math
import re
import subprocess
from pathlib import Path

from . import kit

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


def subckt_instances(text, cell):
    """The words of every instance line inside one subcircuit of a netlist, in netlist order"""
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            yield words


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

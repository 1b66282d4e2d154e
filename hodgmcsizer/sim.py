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


def netlist_lines(text):
    """The words of every line of a netlist, continuation lines joined, comments and blank lines left out"""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1].extend(line[1:].split())
            continue
        words = line.split()
        if words and not words[0].startswith("*"):
            lines.append(words)
    return lines


def subckt_ports(text, cell):
    """Ports of one subcircuit, which the netlist must define exactly once"""
    found = [words[2:] for words in netlist_lines(text)
             if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell]
    if not found:
        raise SimError(f"no subcircuit {cell} in the netlist: defined 0 times, expected once")
    if len(found) > 1:
        raise SimError(f"the netlist defines subcircuit {cell} {len(found)} times, expected once")
    return [word.lower() for word in found[0] if "=" not in word]


def subckt_elements(text, cell):
    """The words of every element line inside one subcircuit of a netlist, in netlist order"""
    inside = False
    for words in netlist_lines(text):
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
        elif keyword == ".ends":
            inside = False
        elif inside:
            yield words


def subckt_instances(text, cell):
    """The words of every instance line inside one subcircuit of a netlist, in netlist order"""
    for words in subckt_elements(text, cell):
        if words[0].lower().startswith("x"):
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

"""Nets that the benches name inside the block, found in the extracted netlists"""

import re

from ..sim import SimError, subckt_elements, subckt_ports

# Instance of the top cell rxlpf in every bench, and the cell each of its uses places
TOP = "xdut"
USES = {"xcore": "rxlpf_core", "xbias": "rxlpf_bias", "xcaps": "rxlpf_caps"}
PATH = re.compile(r"\b" + TOP + r"\.([a-z0-9_.]+)", re.IGNORECASE)


def bench_paths(texts):
    """Every path under the top instance that the decks read or force, as (use, net) pairs"""
    found = set()
    for text in texts:
        for match in PATH.finditer(text):
            parts = match.group(1).lower().split(".")
            if len(parts) == 1:
                found.add(("", parts[0]))
            elif len(parts) == 2:
                found.add((parts[0], parts[1]))
            else:
                raise SimError(f"bench path {match.group(0)} reaches more than one level into {TOP}")
    return found


def subckt_nets(text, cell):
    """Ports and every net on an element line of one subcircuit of a netlist"""
    nets = set(subckt_ports(text, cell))
    for words in subckt_elements(text, cell):
        head = words[0][0].lower()
        nodes = [word for word in words[1:] if "=" not in word]
        if head == "x":
            nets.update(word.lower() for word in nodes[:-1])
        elif head in "rcm":
            nets.update(word.lower() for word in nodes[:2 if head in "rc" else 4])
        else:
            raise SimError(f"{cell}: cannot read the element line {' '.join(words)!r}")
    return nets


def missing(paths, netlists):
    """Paths whose cell has no netlist or whose net is not in it; top-level paths are left to the caller"""
    problems = []
    for use, net in sorted(paths):
        if not use:
            continue
        cell = USES.get(use)
        if cell is None:
            problems.append(f"{TOP}.{use}.{net}: no cell is known for the use {use}")
            continue
        if cell not in netlists:
            problems.append(f"{TOP}.{use}.{net}: no extracted netlist of {cell}")
            continue
        nets = subckt_nets(netlists[cell], cell)
        if net not in nets:
            problems.append(f"{TOP}.{use}.{net}: {net} is not a net of the extracted {cell}")
    return problems

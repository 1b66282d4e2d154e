"""Runs of the committed benches outside signoff, at any corner or crossing, and their post steps"""

import os
import sys
from pathlib import Path

from .. import sim
from ..cells.core import CoreError
from ..cells.top import netlists
from . import state

# The kit's sections draw every device's mismatch when this switch is 1
MISMATCH_OFF = ".param MC_MM_SWITCH=0"
MISMATCH_ON = ".param MC_MM_SWITCH=1"


class RunError(RuntimeError):
    pass


class WrongState(RunError):
    """A run whose check of the state found another state than the normal one"""


def mismatch(lines, seed):
    """Model lines of one mismatch sample: the switch on and ngspice's seed fixed"""
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise RunError(f"a mismatch seed is a whole number from 1, not {seed!r}")
    if lines.count(MISMATCH_OFF) != 1:
        raise RunError(f"the model lines hold '{MISMATCH_OFF}' {lines.count(MISMATCH_OFF)} times, expected once")
    return [f".option seed={seed}", *(MISMATCH_ON if line == MISMATCH_OFF else line for line in lines)]


def substitute(includes, cells):
    """The include list with each named cell's schematic replaced by the netlist that cells maps it to"""
    cells = dict(cells or {})
    unknown = sorted(set(cells) - {Path(path).stem for path in includes})
    if unknown:
        raise RunError(f"no schematic of {', '.join(unknown)} to replace")
    return [Path(cells.get(Path(path).stem, path)).resolve() for path in includes]


def header(corner, build, order, seed=None, cells=None):
    """What signoff puts before a deck: models, every cell's schematic, temperature and vdd

    With a seed, the models draw one fixed mismatch sample; without, they have none. cells maps a
    cell's name to a netlist that replaces its schematic.
    """
    try:
        includes = netlists({"order": order}, build)
    except CoreError as error:
        raise RunError(str(error)) from error
    includes = substitute(includes, cells)
    models = corner.models() if seed is None else mismatch(corner.models(), seed)
    title = corner.describe() if seed is None else f"{corner.describe()}, mismatch seed {seed}"
    lines = [f"* {title}", *models, *(f".include {path}" for path in includes),
             f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"


def run(deck_text, corner, build, work, name, order, stale=(), timeout=600, seed=None, checked=True, cells=None):
    """One run of a deck at a corner in its own folder, with one mismatch sample if seeded; its output text

    A run whose output warns of a net that does not exist fails. A checked deck must also pass every
    check of the block's state that it makes.
    """
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    for pattern in stale:
        for path in work.glob(pattern):
            path.unlink()
    title, _, body = deck_text.partition("\n")
    deck = work / f"{name}.sp"
    deck.write_text(title + "\n" + header(corner, build, order, seed, cells) + body)
    text = sim.run_deck(deck, work, timeout=timeout)
    log = work / f"{name}.log"
    try:
        if checked:
            state.read_log(log, deck_text)
        else:
            state.refuse_missing_nodes(log.read_text())
    except state.WrongState as error:
        raise WrongState(f"{deck}: {error}") from error
    except (state.StateError, OSError) as error:
        raise RunError(f"{deck}: {error}") from error
    return text


def post_step(tool, argv, lines_of, error_kind):
    """signoff's post step: the figure lines that lines_of(folder, deck text) gives for one run

    argv names the deck that ran and, optionally, the run folder, else $SIGNOFF_DIR. The run's
    output must pass the deck's checks of the block's state. Any error_kind, StateError or OSError
    prints one line on stderr and gives exit status 1.
    """
    if not argv:
        print(f"{tool}: name the deck that ran", file=sys.stderr)
        return 1
    deck = Path(argv[0])
    named = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    try:
        if not named or not Path(named).is_dir():
            raise error_kind(f"no run folder '{named}' (SIGNOFF_DIR)")
        deck_text = deck.read_text()
        state.read_log(Path(named) / state.RUN_LOG, deck_text)
        print("\n".join(lines_of(named, deck_text)))
    except (error_kind, state.StateError, OSError) as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    return 0

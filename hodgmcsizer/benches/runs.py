"""Runs of the committed benches outside signoff, at any corner or crossing"""

from pathlib import Path

from .. import sim
from ..cells.core import CoreError
from ..cells.top import netlists


class RunError(RuntimeError):
    pass


def header(corner, build, order):
    """What signoff puts before a deck: models, every cell's schematic, temperature and vdd"""
    try:
        includes = netlists({"order": order}, build)
    except CoreError as error:
        raise RunError(str(error)) from error
    lines = [f"* {corner.describe()}", *corner.models(), *(f".include {path}" for path in includes),
             f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"


def run(deck_text, corner, build, work, name, order, stale=(), timeout=600):
    """One run of a deck at a corner in its own folder; its output text"""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    for pattern in stale:
        for path in work.glob(pattern):
            path.unlink()
    title, _, body = deck_text.partition("\n")
    deck = work / f"{name}.sp"
    deck.write_text(title + "\n" + header(corner, build, order) + body)
    return sim.run_deck(deck, work, timeout=timeout)

"""startup: the start-up benches of rxlpf, their decks and the post step"""

import io
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from ..render import render
from . import runs

BENCHES = (Path("benches/startup.sp"), Path("benches/startup_forced.sp"))
DONE = "STARTUP DONE"
OP_FILE = "startup_op.txt"
# Settled within this share of the operating point, once avdd has reached the threshold
BAND = 0.02
THRESHOLD_V = 1.14
# How far past the rails a node may go before its run counts as a failed solution
SPAN_V = 0.3
VDD = "$vdd_level"


class StartupError(ValueError):
    pass


def cases():
    """The supply ramps and the dip of the first deck, and the forced start of the second

    Steps of up to 1 us let the resistor strings' inner nodes jump to tens of volts in the fast
    ramp at ss_cold and the dip at ff_hot, a state that no circuit reaches, so the fast cases take
    steps of at most 0.1 us.
    """
    ramps = [
        SimpleNamespace(name="fast", about="avdd from 0 in 10 us", pwl=f"0 0 10u {VDD}", step="0.1u",
                        stop="310u", max_step="0.1u", uic=True),
        SimpleNamespace(name="slow", about="avdd from 0 in 10 ms", pwl=f"0 0 10m {VDD}", step="1u",
                        stop="10.3m", max_step="10u", uic=True),
        SimpleNamespace(name="dip", about="avdd dips to 0 V for 50 us and comes back in 10 us",
                        pwl=f"0 {VDD} 50u {VDD} 51u 0 100u 0 110u {VDD}", step="0.1u", stop="410u",
                        max_step="0.1u", uic=False)]
    forced = [SimpleNamespace(name="forced", about="the multiplier let go from its zero-current state at full supply",
                              pwl="", step="0.1u", stop="300u", max_step="0.1u", uic=False)]
    return ramps, forced


def decks(state, bits, load_f, command, generator):
    ramps, forced = cases()
    values = dict(command=command, generator=generator, state=state, band=BAND, threshold_v=THRESHOLD_V,
                  bits=bits, load_f=f"{load_f:.6e}", op_file=OP_FILE, done=DONE)
    return {BENCHES[0]: render("startup.sp.j2", name="startup", forced=False, cases=ramps, **values),
            BENCHES[1]: render("startup.sp.j2", name="startup_forced", forced=True, cases=forced, **values)}


def bench_cases(deck_text):
    """The case names a deck was written for, from its shape line"""
    for line in deck_text.splitlines():
        if line.startswith("* shape:"):
            words = dict(word.split("=", 1) for word in line[len("* shape:"):].split() if "=" in word)
            names = [name for name in words.get("cases", "").split(",") if name]
            if not names:
                raise StartupError(f"the bench's shape line names no case: '{line}'")
            return names
    raise StartupError("the bench has no shape line")


def read_reference(path):
    path = Path(path)
    try:
        words = path.read_text().split()
    except OSError as error:
        raise StartupError(f"cannot read {path}: {error}") from error
    if len(words) != 2 or words[0] != "reference_op":
        raise StartupError(f"{path}: expected 'reference_op VALUE', found '{' '.join(words)}'")
    try:
        value = float(words[1])
    except ValueError as error:
        raise StartupError(f"{path}: '{words[1]}' is not a number") from error
    if not np.isfinite(value) or value <= 0:
        raise StartupError(f"{path}: the reference at the operating point is {value}, not a positive drop")
    return value


def read_case(path):
    """Time, avdd and the reference of one wrdata file: time avdd time reference"""
    path = Path(path)
    try:
        text = path.read_text()
        data = np.loadtxt(io.StringIO(text), ndmin=2) if text.strip() else np.zeros((0, 0))
    except (OSError, ValueError) as error:
        raise StartupError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 4 or data.shape[0] < 3:
        raise StartupError(f"{path}: expected rows of time, avdd, time and reference, found shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise StartupError(f"{path}: a value is not finite")
    time = data[:, 0]
    if np.any(data[:, 2] != time) or np.any(np.diff(time) <= 0):
        raise StartupError(f"{path}: the times disagree or do not rise")
    avdd, reference = data[:, 1], data[:, 3]
    # A reference outside the supply's range is a failed solution, not a circuit's state
    if reference.min() < -SPAN_V or reference.max() > avdd.max() + SPAN_V:
        raise StartupError(f"{path}: the reference leaves the supply's range ({reference.min():.3g} to "
                           f"{reference.max():.3g} V), so the run did not converge to a circuit's state")
    return time, avdd, reference


def settle(time, avdd, reference, reference_op, band=BAND, threshold=THRESHOLD_V):
    """The reference's end over its operating point, and its settling time after avdd reaches the threshold

    avdd reaches the threshold at its last rise through it, or at the start where it never lies
    below. The reference has settled at the first sample after its last one outside the band; a
    reference that settles before avdd reaches the threshold has a settling time of zero.
    """
    below = avdd < threshold
    if below[-1]:
        raise StartupError(f"avdd ends at {avdd[-1]:.4f} V, under {threshold:g} V")
    start = time[0] if not below.any() else time[np.flatnonzero(below)[-1] + 1]
    outside = np.abs(reference / reference_op - 1) > band
    if outside[-1]:
        raise StartupError(f"the reference ends at {reference[-1] / reference_op:.4f} of its operating point, "
                           f"outside the {band * 100:g}% band, so its settling time is unknown")
    settled = time[0] if not outside.any() else time[np.flatnonzero(outside)[-1] + 1]
    return reference[-1] / reference_op, max(0.0, settled - start)


def measure(folder, names):
    folder = Path(folder)
    reference_op = read_reference(folder / OP_FILE)
    found = {}
    for name in names:
        found[name] = settle(*read_case(folder / f"startup_{name}.txt"), reference_op)
    return found


def figure_lines(found):
    lines = []
    for name, (end, seconds) in found.items():
        lines.append(f"{name}_end = {end:.5f}")
        lines.append(f"{name}_settle_us = {seconds * 1e6:.3f}")
    return lines


def post(argv=None):
    """signoff's post step: figures from the files that one run of a start-up deck wrote"""
    def lines_of(folder, deck_text):
        return figure_lines(measure(folder, bench_cases(deck_text)))

    return runs.post_step("startup", sys.argv[1:] if argv is None else argv, lines_of, StartupError)



def describe(found, end_min, end_max, settle_max, command):
    """Every case at every corner and crossing against the start-up rows"""
    names = list(next(iter(found.values())))
    lines = ["Start-up",
             f"benches/startup.sp and benches/startup_forced.sp on the schematic, written by '{command}'.",
             f"End is the reference current at the end over its operating point (rows {end_min:g} to {end_max:g}), "
             f"settle the time",
             f"from avdd at {THRESHOLD_V:g} V until it stays within {BAND * 100:g}% (rows at most {settle_max:g} us).",
             "",
             f"{'corner':10} " + " ".join(f"{name + ' end':>10} {name + ' us':>9}" for name in names)]
    past = []
    for corner, cases in found.items():
        cells = []
        for name in names:
            end, seconds = cases[name]
            cells.append(f"{end:10.4f} {seconds * 1e6:9.3f}")
            if not end_min <= end <= end_max or seconds * 1e6 > settle_max:
                past.append(f"{name} at {corner}")
        lines.append(f"{corner:10} " + " ".join(cells))
    lines.append("")
    lines.append(f"Past a row: {', '.join(past)}." if past else "Every case meets the rows at every corner and crossing.")
    return "\n".join(lines)


if __name__ == "__main__":
    sys.exit(post())

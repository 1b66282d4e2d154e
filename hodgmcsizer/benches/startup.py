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


def shape_words(deck_text):
    for line in deck_text.splitlines():
        if line.startswith("* shape:"):
            return line, dict(word.split("=", 1) for word in line[len("* shape:"):].split() if "=" in word)
    raise StartupError("the bench has no shape line")


def bench_cases(deck_text):
    """The case names a deck was written for, from its shape line"""
    line, words = shape_words(deck_text)
    names = [name for name in words.get("cases", "").split(",") if name]
    if not names:
        raise StartupError(f"the bench's shape line names no case: '{line}'")
    return names


def bench_pairs(deck_text):
    """How many node pairs each case writes, from the shape line"""
    line, words = shape_words(deck_text)
    try:
        pairs = int(words["pairs"])
    except (KeyError, ValueError) as error:
        raise StartupError(f"the bench's shape line gives no count of node pairs: '{line}'") from error
    if pairs < 1:
        raise StartupError(f"the bench's shape line gives {pairs} node pairs: '{line}'")
    return pairs


def read_op(path):
    """The reference and vcm at the deck's operating point"""
    path = Path(path)
    try:
        words = path.read_text().split()
    except OSError as error:
        raise StartupError(f"cannot read {path}: {error}") from error
    if len(words) != 4 or words[0] != "reference_op" or words[2] != "vcm_op":
        raise StartupError(f"{path}: expected 'reference_op VALUE vcm_op VALUE', found '{' '.join(words)}'")
    try:
        reference, vcm = float(words[1]), float(words[3])
    except ValueError as error:
        raise StartupError(f"{path}: '{' '.join(words)}' holds a value that is not a number") from error
    if not np.isfinite(reference) or reference <= 0:
        raise StartupError(f"{path}: the reference at the operating point is {reference}, not a positive drop")
    if not np.isfinite(vcm) or vcm <= 0:
        raise StartupError(f"{path}: vcm at the operating point is {vcm}, not a positive level")
    return reference, vcm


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


def read_nodes(path, pairs, time):
    """vcm and each node pair's common mode of one wrdata file: time vcm, then time p and time n of each pair"""
    path = Path(path)
    columns = 2 * (1 + 2 * pairs)
    try:
        text = path.read_text()
        data = np.loadtxt(io.StringIO(text), ndmin=2) if text.strip() else np.zeros((0, 0))
    except (OSError, ValueError) as error:
        raise StartupError(f"cannot read {path}: {error}") from error
    if data.shape != (len(time), columns):
        raise StartupError(f"{path}: expected {len(time)} rows of {columns} columns (time and vcm, then time and "
                           f"each net of {pairs} node pairs), found shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise StartupError(f"{path}: a value is not finite")
    if np.any(data[:, 0::2] != time[:, None]):
        raise StartupError(f"{path}: the times disagree with each other or with the case's file")
    vcm = data[:, 1]
    common = [(data[:, 3 + 4 * k] + data[:, 5 + 4 * k]) / 2 for k in range(pairs)]
    return vcm, common


def end_state(vcm, common, vcm_op):
    """vcm at the end over its operating point, and the node pair's common mode minus vcm of largest size

    Equal sizes keep the first pair.
    """
    errors = [pair[-1] - vcm[-1] for pair in common]
    if not errors:
        raise StartupError("no node pair was written")
    worst = max(errors, key=abs)
    return vcm[-1] / vcm_op, worst


def measure(folder, names, pairs):
    """Each case's reference end and settling time, and the block's state at its end"""
    folder = Path(folder)
    reference_op, vcm_op = read_op(folder / OP_FILE)
    found = {}
    for name in names:
        time, avdd, reference = read_case(folder / f"startup_{name}.txt")
        end, seconds = settle(time, avdd, reference, reference_op)
        vcm_end, cm = end_state(*read_nodes(folder / f"startup_{name}_nodes.txt", pairs, time), vcm_op)
        found[name] = {"end": end, "settle": seconds, "vcm_end": vcm_end, "cm": cm}
    return found


def figure_lines(found):
    lines = []
    for name, case in found.items():
        lines.append(f"{name}_end = {case['end']:.5f}")
        lines.append(f"{name}_settle_us = {case['settle'] * 1e6:.3f}")
        lines.append(f"{name}_vcm_end = {case['vcm_end']:.5f}")
        lines.append(f"{name}_cm_mv = {case['cm'] * 1e3:.3f}")
    return lines


def post(argv=None):
    """signoff's post step: figures from the files that one run of a start-up deck wrote"""
    def lines_of(folder, deck_text):
        return figure_lines(measure(folder, bench_cases(deck_text), bench_pairs(deck_text)))

    return runs.post_step("startup", sys.argv[1:] if argv is None else argv, lines_of, StartupError)


def limits(rows):
    """The start-up rows' bounds, from the rows of the fast case, which the other cases share"""
    return {"end": (rows["start_fast"]["min"], rows["start_fast"]["max"]),
            "settle": rows["start_fast_settle"]["max"],
            "vcm_end": (rows["start_fast_vcm"]["min"], rows["start_fast_vcm"]["max"]),
            "cm_mv": (rows["start_fast_cm"]["min"], rows["start_fast_cm"]["max"])}


def past_rows(case, bounds):
    """The figures of one case that lie past their rows"""
    figures = {"end": case["end"], "vcm_end": case["vcm_end"], "cm_mv": case["cm"] * 1e3}
    past = [name for name, value in figures.items() if not bounds[name][0] <= value <= bounds[name][1]]
    if case["settle"] * 1e6 > bounds["settle"]:
        past.append("settle")
    return past


def describe(found, bounds, command):
    """Every case at every corner and crossing against the start-up rows"""
    lines = ["Start-up",
             f"benches/startup.sp and benches/startup_forced.sp on the schematic, written by '{command}'.",
             f"End is the reference current at the end over its operating point (rows {bounds['end'][0]:g} to "
             f"{bounds['end'][1]:g}), settle the time",
             f"from avdd at {THRESHOLD_V:g} V until it stays within {BAND * 100:g}% (rows at most "
             f"{bounds['settle']:g} us), vcm end is vcm at the end over its",
             f"operating point (rows {bounds['vcm_end'][0]:g} to {bounds['vcm_end'][1]:g}), and cm the common mode "
             f"of a node pair minus vcm at the end, the largest",
             f"in size (rows {bounds['cm_mv'][0]:g} to {bounds['cm_mv'][1]:g} mV).",
             "",
             f"{'corner':10} {'case':6} {'end':>7} {'settle':>8} {'vcm end':>8} {'cm':>7}",
             f"{'':10} {'':6} {'':>7} {'us':>8} {'':>8} {'mV':>7}"]
    past = []
    for corner, cases in found.items():
        for name, case in cases.items():
            lines.append(f"{corner:10} {name:6} {case['end']:7.4f} {case['settle'] * 1e6:8.3f} "
                         f"{case['vcm_end']:8.4f} {case['cm'] * 1e3:+7.2f}")
            past += [f"{name} {figure} at {corner}" for figure in past_rows(case, bounds)]
    lines.append("")
    lines.append(f"Past a row: {', '.join(past)}." if past else "Every case meets the rows at every corner and crossing.")
    return "\n".join(lines), past


if __name__ == "__main__":
    sys.exit(post())

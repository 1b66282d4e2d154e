"""Block AC: lcapy's ladder at a trim code against ngspice AC of rxlpf"""

import copy
from pathlib import Path

import numpy as np

from .. import measure, sim
from ..cells.caps import factor
from ..render import render
from . import ac, runs
from .core_ac import CORE_DB, compare_core
from .linear import lcapy_at

BLOCK_DONE = "BLOCK AC DONE"
DATA = "block_ac.txt"

# Agreement of the response deck with the committed bench at the same code
SAME_CUTOFF = 1e-3
SAME_DB = 0.01

# Rounding of the sweep's ends and steps in a wrdata file
END_ROUNDING = 1e-6
STEP_ROUNDING = 1e-3


class BlockError(ValueError):
    pass


def trimmed_record(record, code, bits, span, corner="tt"):
    """The record with every node capacitance of one corner times the code's factor"""
    scaled = copy.deepcopy(record)
    values = scaled["corners"][corner]
    values["c_side"] = [c * factor(code, bits, span) for c in values["c_side"]]
    return scaled


def block_deck(code, bits, load_f):
    if code not in range(2 ** bits):
        raise BlockError(f"code {code!r} is not one of the {2 ** bits} codes")
    return render("block_ac.sp.j2", code=code, bits=bits, load_f=f"{load_f:.6e}", data=DATA, done=BLOCK_DONE,
                  points=ac.POINTS_PER_DECADE, start=f"{ac.START_HZ:g}", stop=f"{ac.STOP_HZ:g}")


def read_response(path):
    """Frequency and gain in dB of one whole sweep of the response deck

    The file must run from the sweep's start to its stop in equal steps of log frequency, so a
    file cut at a line boundary fails as a garbled line does.
    """
    try:
        freq, gain_db = measure.read_wrdata(path)
    except measure.MeasureError as error:
        raise BlockError(str(error)) from error
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain_db))) or np.any(freq <= 0):
        raise BlockError(f"{path}: a value is not finite or a frequency not positive")
    for where, value, expected in (("starts", freq[0], ac.START_HZ), ("stops", freq[-1], ac.STOP_HZ)):
        if abs(value / expected - 1) > END_ROUNDING:
            raise BlockError(f"{path} {where} at {value:g} Hz, not at the sweep's {expected:g} Hz")
    steps = np.diff(np.log10(freq))
    per_decade = 1 / np.mean(steps)
    if np.max(np.abs(steps * per_decade - 1)) > STEP_ROUNDING:
        raise BlockError(f"{path}: the frequencies are not in equal steps of log frequency")
    if abs(per_decade - ac.POINTS_PER_DECADE) > 1:
        raise BlockError(f"{path}: {per_decade:.1f} points a decade, not {ac.POINTS_PER_DECADE}")
    return freq, gain_db


def agree(search, figures):
    """The response deck's figures must be the committed bench's at the same code"""
    cutoff = figures["f3db_hz"] / (search["f3db_mhz"] * 1e6) - 1
    gain = figures["gain_db"] - search["gain_db"]
    att = figures["att_db"] - search["att4m5_db"]
    if abs(cutoff) > SAME_CUTOFF or abs(gain) > SAME_DB or abs(att) > SAME_DB:
        raise BlockError(f"the response deck and benches/ac.sp disagree at code {search['code']}: cutoff "
                         f"{cutoff * 100:+.3f}%, gain {gain:+.4f} dB, attenuation {att:+.4f} dB")


def block_bench(corner, record, bits, build, work, bench=ac.BENCH):
    """The committed ac bench's code and figures, and the response of rxlpf at that code"""
    work = Path(work)
    order = record["order"]
    search = ac.read(runs.run(Path(bench).read_text(), corner, build, work / "search", "ac", order), bits)
    code = search["code"]
    deck = block_deck(code, bits, record["load_f"])
    text = runs.run(deck, corner, build, work / "response", "block_ac", order, stale=(DATA,), checked=False)
    if BLOCK_DONE not in text:
        raise sim.SimError(f"ngspice did not reach '{BLOCK_DONE}' in {work / 'response' / 'block_ac.sp'}")
    freq, gain_db = read_response(work / "response" / DATA)
    figures = measure.figures(freq, gain_db)
    agree(search, figures)
    return {"code": code, "search": search, "figures": figures, "freq": freq, "gain_db": gain_db}


def compare_band(model, freq, gain_db):
    """Largest difference of ngspice from the model up to 4.5 MHz, signed, and where it lies"""
    band = freq <= measure.STOPBAND_HZ * (1 + 1e-9)
    if np.count_nonzero(band) < 2:
        raise BlockError("the response has fewer than two points up to 4.5 MHz")
    difference = gain_db[band] - 20 * np.log10(np.abs(model(freq[band])))
    if not np.all(np.isfinite(difference)):
        raise BlockError("a difference inside the band is not finite")
    k = int(np.argmax(np.abs(difference)))
    worst = float(difference[k])
    return {"worst_db": worst, "worst_hz": float(freq[band][k]), "passed": abs(worst) <= CORE_DB}


def compare_block(g_values, record, run, bits, span, corner="tt"):
    """lcapy's ladder at the run's code against the response of rxlpf, in the core comparison's limits"""
    model_record = trimmed_record(record, run["code"], bits, span, corner)
    figures = compare_core(g_values, model_record, run["figures"])
    band = compare_band(lcapy_at(g_values, model_record, corner), run["freq"], run["gain_db"])
    return {"code": run["code"], "factor": factor(run["code"], bits, span), "lcapy": figures["lcapy"],
            "ngspice": run["figures"], "cutoff_error": figures["cutoff_error"], "att_error": figures["att_error"],
            "worst_db": band["worst_db"], "worst_hz": band["worst_hz"], "figures_passed": figures["passed"],
            "band_passed": band["passed"], "passed": figures["passed"] and band["passed"]}


def describe_block(result):
    c = result
    verdict = "within the limits" if c["passed"] else "PAST the limits"
    return "\n".join([
        f"lcapy ladder against rxlpf at code {c['code']} (capacitance {c['factor']:.4f} of C0):",
        f"  f3db {c['ngspice']['f3db_hz'] / 1e6:.4f} MHz in ngspice, {c['lcapy']['f3db_hz'] / 1e6:.4f} MHz by the "
        f"model ({c['cutoff_error'] * 100:+.2f}%)",
        f"  gain at 100 kHz {c['ngspice']['gain_db']:+.3f} dB in ngspice, {c['lcapy']['gain_db']:+.3f} dB by the model",
        f"  attenuation at 4.5 MHz {c['ngspice']['att_db']:.2f} dB in ngspice, {c['lcapy']['att_db']:.2f} dB by the "
        f"model ({c['att_error']:+.2f} dB)",
        f"  largest difference up to 4.5 MHz {c['worst_db']:+.3f} dB at {c['worst_hz'] / 1e6:.4f} MHz: {verdict}"])

"""Linear check: lcapy's ladder against ngspice AC of the gm-C network"""

from pathlib import Path

import numpy as np

from .. import ladder, measure, nodes, sim
from ..cells.core import CoreError
from ..render import render

LINEAR_DONE = "LINEAR DONE"

# Agreement that the lcapy model must reach
LINEAR_DB = 0.05
LINEAR_CUTOFF = 0.005


def frequencies():
    return dict(points=ladder.CHECK_POINTS_PER_DECADE, start=f"{ladder.CHECK_START:g}", stop=f"{ladder.CHECK_STOP:g}")


def model_at(record, corner="tt"):
    """Differential C and G, and both Gm, of one corner of the ladder record"""
    values = record["corners"][corner]
    return (np.array(values["c_side"]) / 2, np.array(values["g_side"]) / 2, values["gm"], values["gmt"])


def lcapy_at(g_values, record, corner="tt"):
    """lcapy's ladder with the values of one corner of the record"""
    c_diff, g_diff, gm, gmt = model_at(record, corner)
    return ladder.lcapy_response(g_values, c_diff, g_diff, gm, gmt)


def linear_deck(units, order, record):
    c_diff, g_diff, gm, gmt = model_at(record)
    wired = [(unit, ladder.wires(unit), gmt if unit.cell == ladder.TERMINATION else gm) for unit in units]
    node_rows = [(k, *ladder.nets(k), 2 * c_diff[k - 1], 2 * g_diff[k - 1]) for k in range(1, order + 1)]
    return render("ladder_linear.sp.j2", wired=wired, nodes=node_rows, out=ladder.nets(order),
                  data="linear.txt", done=LINEAR_DONE, **frequencies())


def run_response(deck, work, done, name):
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / f"{name}.sp").write_text(deck)
    data = work / f"{name}.txt"
    data.unlink(missing_ok=True)
    text = sim.run_deck(work / f"{name}.sp", work)
    if done not in text:
        raise CoreError(f"ngspice did not reach '{done}' in {work / (name + '.sp')}")
    freq, gain_db = measure.read_wrdata(data)
    return text, freq, gain_db


def compare_linear(g_values, record, freq, gain_db):
    """lcapy's RLC ladder against ngspice's gm-C network, up to 4.5 MHz and in f3db"""
    model = lcapy_at(g_values, record)
    band = freq <= measure.STOPBAND_HZ * (1 + 1e-9)
    predicted = 20 * np.log10(np.abs(model(freq[band])))
    worst = float(np.max(np.abs(predicted - gain_db[band])))
    simulated = measure.cutoff(freq, gain_db)
    modelled = ladder.model_figures(lambda f: complex(model(f)))["f3db_hz"]
    error = simulated / modelled - 1
    return {"worst_db": worst, "f3db_ngspice": simulated, "f3db_lcapy": modelled, "f3db_error": error,
            "passed": worst <= LINEAR_DB and abs(error) <= LINEAR_CUTOFF}


def linear_check(record, g_values, work, units=None):
    """Run the linear gm-C network of the mapping and hold lcapy's ladder to it"""
    units = nodes.units_of(record) if units is None else units
    _, freq, gain_db = run_response(linear_deck(units, record["order"], record), work, LINEAR_DONE, "linear")
    return compare_linear(g_values, record, freq, gain_db)


def describe_linear(result):
    verdict = "within" if result["passed"] else "PAST"
    return (f"lcapy ladder against ngspice AC of the linear gm-C network at tt: worst {result['worst_db']:.4f} dB "
            f"up to 4.5 MHz (limit {LINEAR_DB} dB), f3db {result['f3db_ngspice'] / 1e6:.5f} MHz in ngspice and "
            f"{result['f3db_lcapy'] / 1e6:.5f} MHz in lcapy ({result['f3db_error'] * 100:+.3f}%, limit "
            f"{LINEAR_CUTOFF * 100:g}%): {verdict} the limits")

"""Core AC: the testbench of rxlpf_core and its comparison with lcapy's ladder"""

from types import SimpleNamespace

from .. import ladder, measure, sim
from ..cells.core import netlists
from ..render import render
from .linear import frequencies, lcapy_at, run_response

CORE_DONE = "CORE AC DONE"

# Agreement that the lcapy model must reach
CORE_CUTOFF = 0.03
CORE_DB = 0.5


def core_deck(corner, record, gm, includes):
    order = record["order"]
    values = record["corners"][corner.name]
    plates = [SimpleNamespace(**p) for p in record["plates"]]
    nodes_list = [(k, *ladder.nets(k)) for k in range(1, order + 1)]
    return render("core_ac.sp.j2", corner=corner, models=corner.models(), includes=includes,
                  vcm=record["input_cm_v"], tail_reference=values["tail_reference"], gm=gm,
                  nodes=nodes_list, plates=plates, out=ladder.nets(order), load_f=f"{record['load_f']:.6e}",
                  data="core_ac.txt", done=CORE_DONE, **frequencies())


def core_bench(corner, record, gm, build, work, includes=None):
    """f3db, gain at 100 kHz, attenuation at 4.5 MHz and supply current at one corner

    includes, where given, replaces the schematics of the core and its cells.
    """
    deck = core_deck(corner, record, gm, netlists(record, build) if includes is None else includes)
    text, freq, gain_db = run_response(deck, work, CORE_DONE, "core_ac")
    names = ("idd", *(f"cm_error_n{k}" for k in range(1, record["order"] + 1)))
    figures = sim.parse_figures(text, names, CORE_DONE)
    figures.update(measure.figures(freq, gain_db))
    return figures


def compare_core(g_values, record, figures):
    """lcapy's ladder at tt against the transistor-level core at tt"""
    model = lcapy_at(g_values, record)
    predicted = ladder.model_figures(lambda f: complex(model(f)))
    cutoff = figures["f3db_hz"] / predicted["f3db_hz"] - 1
    att = figures["att_db"] - predicted["att_db"]
    return {"lcapy": predicted, "cutoff_error": cutoff, "att_error": att,
            "passed": abs(cutoff) <= CORE_CUTOFF and abs(att) <= CORE_DB}


def describe_core(rows, comparison, window):
    low, high = window
    lines = ["rxlpf_core AC on the schematic, untrimmed, the fixed capacitance at C0 as cap_mim_m3_1 plates",
             "(testbench bias reference; idd counts the core with its replica)",
             f"{'corner':8} {'f3db MHz':>9} {'gain dB':>8} {'att dB':>7} {'idd uA':>7}"]
    for name, f in rows:
        lines.append(f"{name:8} {f['f3db_hz'] / 1e6:9.4f} {f['gain_db']:+8.3f} {f['att_db']:7.2f} "
                     f"{f['idd'] * 1e6:7.1f}")
    outside = [name for name, f in rows if not low <= f["f3db_hz"] / 1e6 <= high]
    if outside:
        lines.append(f"f3db lies outside {low:g} to {high:g} MHz at {', '.join(outside)}: no trim is built, so "
                     "the passive spread of DR-1 is not corrected.")
    c = comparison
    lines += ["",
              f"lcapy ladder against the core at tt: f3db {c['lcapy']['f3db_hz'] / 1e6:.4f} MHz by the model, "
              f"{c['cutoff_error'] * 100:+.2f}% (limit {CORE_CUTOFF * 100:g}%); attenuation at 4.5 MHz "
              f"{c['lcapy']['att_db']:.2f} dB by the model, {c['att_error']:+.2f} dB (limit {CORE_DB:g} dB): "
              + ("within the limits" if c["passed"] else "PAST the limits")]
    return "\n".join(lines)

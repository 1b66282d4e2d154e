"""Common-mode loops: the loop-break bench, the loop gain it measures and its figures"""

import math
import os
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from .. import ladder, nodes
from ..render import render
from . import state

DONE = "CMLOOP DONE"
BENCH = Path("benches/cmloop.sp")
OP_FILE = "cmloop_op.txt"
PROBE_FILE = "cmloop_probe.txt"
REST_TITLE = "Common mode at rest at every corner and crossing"
POINTS_PER_DECADE = 40
START_HZ = 1.0
# Phase margin given to a loop that is positive feedback at the sweep's start
INVERTED_PM_DEG = -180.0
STOP_HZ = 1e9
# Rows of every run: the sweep above, so that a truncated or padded file fails
ROWS = int(round(POINTS_PER_DECADE * math.log10(STOP_HZ / START_HZ))) + 1


class LoopError(ValueError):
    pass


def codes(bits, span):
    """The two ends of the trim: code 0 at the bottom of the span and the top code at the top"""
    return [(0, span[0]), (2 ** bits - 1, span[1])]


def probe(node, code):
    return f"{node}_{code}"


def read_run(path, vectors, rows=ROWS):
    """Frequency and the complex vectors of one wrdata file: freq re im for each vector"""
    from .. import sim

    try:
        data = np.array(sim.read_columns(path, rows, 3 * vectors))
    except sim.SimError as error:
        raise LoopError(str(error)) from error
    freq = data[:, 0]
    if any(np.any(data[:, 3 * k] != freq) for k in range(1, vectors)):
        raise LoopError(f"{path}: the frequency columns disagree")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise LoopError(f"{path}: the frequencies do not rise from above zero")
    return freq, [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(vectors)]


def loop_gain(v_a, v_b, i_vz):
    """Middlebrook's loop gain from the voltage run's v(A), v(B) and the current run's i(vz)

    The bench breaks each node's loop between the amplifier output cmo (A) and the steered gates
    vsteer (B) with a zero-volt source vz, + at B, and a zero-amp source iz into A. The voltage run
    gives Tv = -v(A) / v(B), the current run Ti = iA / iB, where iB = -i(vz) flows through vz into
    the steered gates and iA = 1 - iB into the amplifier side, and the loop gain is Middlebrook's
    T = (Tv Ti - 1) / (Tv + Ti + 2), positive at low frequency for negative feedback. Tian's form
    gives the same T from the same two runs.
    """
    v_a, v_b, i_vz = (np.asarray(x, dtype=complex) for x in (v_a, v_b, i_vz))
    if np.any(v_b == 0) or np.any(i_vz == 0):
        raise LoopError("the injection reached no side of the break (v(B) or i(vz) is zero)")
    tv = -v_a / v_b
    i_b = -i_vz
    ti = (1 - i_b) / i_b
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise LoopError("the double injection has a zero denominator")
    return (tv * ti - 1) / denominator


def margins(freq, gain, where="loop"):
    """Unity-gain frequency (the first fall through unity) and the least phase margin over every fall

    The phase is unwrapped from the lowest frequency, where a negative-feedback loop has
    about 0 degrees; the margin is 180 degrees plus the phase where |T| falls through 1. A loop
    whose phase lies more than 90 degrees from 0 there is positive feedback, and its margin is
    INVERTED_PM_DEG.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.shape != gain.shape or freq.size < 2:
        raise LoopError(f"{where}: frequency and loop gain must be equal runs of at least two points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise LoopError(f"{where}: the loop gain is not finite")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise LoopError(f"{where}: the loop gain is {magnitude[0]:.3g} at {freq[0]:.3g} Hz, never above unity")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    inverted = abs(phase[0]) > 90
    falls = [k for k in range(len(freq) - 1) if magnitude[k] >= 1 > magnitude[k + 1]]
    if not falls:
        raise LoopError(f"{where}: the loop gain never falls through unity up to {freq[-1]:.3g} Hz "
                        f"(|T| = {magnitude[-1]:.3g} there)")
    found = []
    for k in falls:
        lf = np.log10(freq[k:k + 2])
        lm = np.log10(magnitude[k:k + 2])
        x = lf[0] + (0 - lm[0]) * (lf[1] - lf[0]) / (lm[1] - lm[0])
        at = 10 ** x
        ph = phase[k] + (x - lf[0]) * (phase[k + 1] - phase[k]) / (lf[1] - lf[0])
        found.append((at, 180 + ph))
    if inverted:
        # A loop that is positive feedback where it starts has no margin at all
        return {"ugf_hz": found[0][0], "pm_deg": INVERTED_PM_DEG, "falls": len(found), "inverted": True}
    return {"ugf_hz": found[0][0], "pm_deg": min(pm for _, pm in found), "falls": len(found), "inverted": False}


def worst(results):
    """The least phase margin and the least unity-gain frequency, each with the probe that has it

    results maps a probe name to its margins; equal figures keep the first name in order.
    """
    if not results:
        raise LoopError("no loop was measured")
    pm = min(results, key=lambda name: results[name]["pm_deg"])
    ugf = min(results, key=lambda name: results[name]["ugf_hz"])
    return {"pm": (pm, results[pm]["pm_deg"]), "ugf": (ugf, results[ugf]["ugf_hz"])}


def worst_error(errors):
    """The static error of largest size, with its probe; errors map probe to volts"""
    if not errors:
        raise LoopError("no static error was measured")
    node = max(errors, key=lambda k: abs(errors[k]))
    return node, errors[node]


def read_errors(path, names):
    """Each probe's static common-mode error from the bench's print of cm_error_nK_C (volts)"""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise LoopError(f"cannot read {path}: {error}") from error
    found = {}
    for line in lines:
        words = line.split()
        if len(words) != 3 or words[1] != "=" or not words[0].startswith("cm_error_n"):
            raise LoopError(f"{path}: unread line '{line.strip()}'")
        name = words[0][len("cm_error_n"):]
        try:
            value = float(words[2])
        except ValueError as error:
            raise LoopError(f"{path}: unread line '{line.strip()}'") from error
        if not math.isfinite(value) or name in found:
            raise LoopError(f"{path}: '{line.strip()}' is not finite or given twice")
        found[name] = value
    if sorted(found) != sorted(names):
        raise LoopError(f"{path}: probes {sorted(found)}, expected {sorted(names)}")
    return found


def measure(folder, order, code_list):
    """Every probe's margins and every node's static error from one run of the bench"""
    folder = Path(folder)
    results = {}
    for node in range(1, order + 1):
        for code, _ in code_list:
            name = probe(node, code)
            freq_v, (v_a, v_b) = read_run(folder / f"cmloop_{name}_v.txt", 2)
            freq_i, (i_vz,) = read_run(folder / f"cmloop_{name}_i.txt", 1)
            if not np.array_equal(freq_v, freq_i):
                raise LoopError(f"{folder}: the two runs of probe {name} have different frequencies")
            results[name] = margins(freq_v, loop_gain(v_a, v_b, i_vz), f"node {node} code {code}")
    errors = read_errors(folder / OP_FILE, list(results))
    return results, errors


def figure_lines(results, errors):
    """'name = number' lines for signoff: every probe, every node and the worst of each"""
    lines = []
    for name, m in results.items():
        lines.append(f"pm_n{name}_deg = {m['pm_deg']:.3f}")
        lines.append(f"ugf_n{name}_khz = {m['ugf_hz'] / 1e3:.3f}")
    for name, value in errors.items():
        lines.append(f"cm_error_n{name}_mv = {value * 1e3:.4f}")
    w = worst(results)
    node, value = worst_error(errors)
    lines += [f"pm_min_deg = {w['pm'][1]:.3f}", f"ugf_min_khz = {w['ugf'][1] / 1e3:.3f}",
              f"cm_error_worst_mv = {value * 1e3:.4f}"]
    return lines


def bench_shape(deck_text):
    """Order and codes that a bench deck was written for, from its header line"""
    for line in deck_text.splitlines():
        if line.startswith("* shape:"):
            try:
                words = dict(word.split("=", 1) for word in line[len("* shape:"):].split())
                order = int(words["order"])
                code_list = [(int(c), 0.0) for c in words["codes"].split(",")]
            except (KeyError, ValueError) as error:
                raise LoopError(f"the bench's shape line is unread: '{line}'") from error
            return order, code_list
    raise LoopError("the bench has no shape line")


def post(argv=None):
    """signoff's post step: figures from the files that one run of benches/cmloop.sp wrote"""
    argv = sys.argv[1:] if argv is None else argv
    named = argv[0] if argv else os.environ.get("SIGNOFF_DIR", "")
    deck = Path(argv[1]) if len(argv) > 1 else BENCH
    try:
        if not named or not Path(named).is_dir():
            raise LoopError(f"no run folder '{named}' (SIGNOFF_DIR)")
        folder = Path(named)
        state.refuse_missing_nodes((folder / state.RUN_LOG).read_text())
        order, code_list = bench_shape(deck.read_text())
        results, errors = measure(folder, order, code_list)
        for name, m in results.items():
            if m["inverted"]:
                print(f"cmloop: probe {name} is positive feedback at the sweep's start; its margin is "
                      f"{INVERTED_PM_DEG:g} deg", file=sys.stderr)
        print("\n".join(figure_lines(results, errors)))
    except (LoopError, state.StateError, OSError) as error:
        print(f"cmloop: {error}", file=sys.stderr)
        return 1
    return 0


# Bench deck

def bench_deck(record, prediction, bits, span, load_f, vdd, ac=True, probes=False):
    """benches/cmloop.sp: every node's loop at both ends of the trim span, from the ladder record

    For each end of the span the bench wires the ladder from its cells as rxlpf_core does (the
    units, one load cell a node and rxlpf_caps with its trim pins tied to that code, inputs at
    vcm), so that each node's differential mode is held by the ladder as in the filter, and breaks
    every load cell's loop between cmo and vsteer. rxlpf_bias sets vbn and vcm.
    """
    order = record["order"]
    units = nodes.units_of(record)
    code_list = codes(bits, span)
    copies = []
    for code, factor in code_list:
        suffix = f"_c{code}"

        def net(name):
            return "vcm" if name in ladder.nets(0) else name + suffix

        members = []
        for unit in units:
            w = ladder.wires(unit)
            members.append((f"{unit.name}{suffix}", [net(w[pin]) for pin in ("inp", "inn", "outp", "outn")],
                            unit.cell))
        node_list = []
        for node in range(1, order + 1):
            p, n = (name + suffix for name in ladder.nets(node))
            node_list.append(SimpleNamespace(node=node, probe=probe(node, code), p=p, n=n,
                                             load=load_f if node == order else 0.0,
                                             steered=record["loads"][str(node)]["steered_fingers"]))
        trims = ["avdd" if code >> b & 1 else "avss" for b in range(bits)]
        copies.append(SimpleNamespace(code=code, factor=factor, units=members, nodes=node_list, trims=trims))
    # Starting guesses at tt: mismatch samples of the extracted units otherwise send the first
    # Newton steps far enough that a resistor's body expression overflows
    hand = record["loops"]
    guesses = [("vbn", prediction["tail_vgs"]), ("vbp", vdd - hand["1"]["fixed_vsg"])]
    for c in copies:
        for k in c.nodes:
            guesses += [(k.p, record["input_cm_v"]), (k.n, record["input_cm_v"]),
                        (f"cmo{k.probe}", vdd - hand[str(k.node)]["steered_vsg"]),
                        (f"vs{k.probe}", vdd - hand[str(k.node)]["steered_vsg"])]
    return render("cmloop.sp.j2", copies=copies, guesses=guesses, ac=ac, probes=probes, probe_file=PROBE_FILE,
                  order=order, op_file=OP_FILE, done=DONE, points=POINTS_PER_DECADE,
                  start=f"{START_HZ:g}", stop=f"{STOP_HZ:g}", codes=",".join(str(code) for code, _ in code_list))


if __name__ == "__main__":
    sys.exit(post())


# Runs of the bench outside signoff: the crossings, the tests and the sizing report

def run_bench(deck_text, corner, build, work, timeout=600, cells=None):
    """One run of the bench at a corner: margins of every probe and every node's static error

    cells maps a cell's name to a netlist that replaces its schematic.
    """
    from . import runs

    order, code_list = bench_shape(deck_text)
    text = runs.run(deck_text, corner, build, work, "cmloop", order, stale=("cmloop_*.txt",), timeout=timeout,
                    checked=False, cells=cells)
    if DONE not in text:
        raise LoopError(f"ngspice did not reach '{DONE}' in {work / 'cmloop.sp'}")
    return measure(work, order, code_list)


def read_probes(path, order):
    """The operating point that the probe variant of the bench prints"""
    names = ["vbp_line", "vcm_level", "avdd_level"]
    for node in range(1, order + 1):
        names += [f"steered_n{node}", f"node_p_n{node}", f"node_n_n{node}"]
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LoopError(f"cannot read {path}: {error}") from error
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 3 or words[1] != "=" or words[0] not in names or words[0] in found:
            raise LoopError(f"{path}: unread line '{line.strip()}'")
        try:
            found[words[0]] = float(words[2])
        except ValueError as error:
            raise LoopError(f"{path}: unread line '{line.strip()}'") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise LoopError(f"{path}: missing {', '.join(missing)}")
    return found


def run_rest(deck_text, corner, build, work, order):
    """Operating point of the probe variant at one corner: static errors and the probes"""
    from . import runs

    text = runs.run(deck_text, corner, build, work, "cmloop_rest", order, stale=(OP_FILE, PROBE_FILE),
                    checked=False)
    if DONE not in text:
        raise LoopError(f"ngspice did not reach '{DONE}' in {work / 'cmloop_rest.sp'}")
    _, code_list = bench_shape(deck_text)
    names = [probe(node, code) for code, _ in code_list for node in range(1, order + 1)]
    return read_errors(work / OP_FILE, names), read_probes(work / PROBE_FILE, order)


def node_peaks(record, start=1e4, stop=2e7, points=400):
    """Each node's largest differential gain over the input, by the ladder model at tt"""
    from . import linear

    order = record["order"]
    units = nodes.units_of(record)
    c_diff, g_diff, gm, gmt = linear.model_at(record)
    a, b = ladder.matrices(units, order, c_diff, g_diff, gm, gmt)
    eye = np.eye(order)
    peaks = np.zeros(order)
    for f in np.logspace(math.log10(start), math.log10(stop), points):
        x = np.linalg.solve(2j * math.pi * f * eye - a, b)
        peaks = np.maximum(peaks, np.abs(x))
    return [float(p) for p in peaks]


def node_window(window, peak, signal_peak, load_vsd_min):
    """A node's lowest and highest common mode, the sizing window with the node's peak gain over the input

    The lowest adds the source swing of the units that read the node, the highest the node's own swing.
    """
    return (window["vgs"] + window["tail_floor"] + window["source_swing"] * peak,
            window["vdd"] - load_vsd_min - signal_peak * peak)


def rest_rows(rest, windows, peaks, signal_peak, load_vsd_min):
    """Per corner and node: error, steered current, load VSD and the window with the node's peak swing

    rest maps a corner to (errors, probes) of run_rest, windows the sizing record's windows.
    """
    rows = []
    for name, (errors, probes) in rest.items():
        window = windows[name]
        for node, peak in enumerate(peaks, 1):
            swing = signal_peak * peak
            low, high = node_window(window, peak, signal_peak, load_vsd_min)
            common = (probes[f"node_p_n{node}"] + probes[f"node_n_n{node}"]) / 2
            rows.append({"corner": name, "node": node, "vcm": probes["vcm_level"], "vbp": probes["vbp_line"],
                         "error": errors[probe(node, 0)], "steered": probes[f"steered_n{node}"],
                         "vsd": probes["avdd_level"] - common, "swing": swing, "low": low, "high": high,
                         "common": common})
    return rows


def describe_rest(rows, load_vsd_min, command):
    lines = [REST_TITLE,
             f"Operating point of the probe variant of benches/cmloop.sp on the schematic, written by '{command}'",
             "(hodgmcsizer/benches/cmloop.py), with rxlpf_caps at trim code 0 and vcm from rxlpf_bias.",
             "Error is the node's common mode minus vcm, steered one side's steered current,",
             f"VSD the fixed loads' at rest (against {load_vsd_min:g} V), and the window uses the node's peak swing,",
             "its largest gain over the input by the ladder model at tt times the input's peak of a side.",
             "",
             f"{'corner':10} {'vcm':>5} {'vbp':>6} {'node':>4} {'error':>7} {'steered':>7} {'VSD':>6} {'peak':>5} "
             f"{'lowest':>6} {'highest':>7} {'width':>6}",
             f"{'':10} {'V':>5} {'V':>6} {'':>4} {'mV':>7} {'uA':>7} {'V':>6} {'mV':>5} {'V':>6} {'V':>7} {'mV':>6}"]
    closed, outside, short = [], [], []
    for r in rows:
        width = r["high"] - r["low"]
        lines.append(f"{r['corner']:10} {r['vcm']:5.3f} {r['vbp']:6.3f} {r['node']:4d} {r['error'] * 1e3:+7.2f} "
                     f"{r['steered'] * 1e6:7.3f} {r['vsd']:6.3f} {r['swing'] * 1e3:5.1f} {r['low']:6.3f} "
                     f"{r['high']:7.3f} {width * 1e3:6.1f}")
        where = f"node {r['node']} at {r['corner']}"
        if width <= 0:
            closed.append(where)
        elif not r["low"] <= r["common"] <= r["high"]:
            outside.append(where)
        if r["vsd"] < load_vsd_min:
            short.append(where)
    lines.append("")
    lines.append(f"The window closes at {', '.join(closed)}." if closed
                 else "The window with each node's peak swing is open at every corner and crossing.")
    lines.append(f"The node's common mode at rest lies outside its window at {', '.join(outside)}." if outside
                 else "Every node's common mode at rest lies inside its window.")
    lines.append(f"The fixed loads have less than {load_vsd_min:g} V of VSD at rest at {', '.join(short)}." if short
                 else f"The fixed loads have at least {load_vsd_min:g} V of VSD at rest everywhere.")
    return "\n".join(lines), {"closed": closed, "outside": outside, "short": short}


def describe_loops(results, limits, command):
    """Every corner's margins, crossings and static errors against the rows of the configuration"""
    pm_min, ugf_min, error_max = limits
    lines = ["rxlpf common-mode loops at every corner and crossing",
             f"Generated by '{command}' (hodgmcsizer/benches/cmloop.py): benches/cmloop.sp on the schematic, one run at each",
             "corner and crossing without mismatch. Codes 0 and 7 are the plates at 0.75 and 1.30 of C0.",
             f"Rows: phase margin at least {pm_min:g} deg, unity-gain frequency at least {ugf_min:g} kHz, static error "
             f"within {error_max:g} mV.",
             "",
             f"{'corner':10} {'node':>4} {'code':>4} {'PM deg':>7} {'UGF kHz':>8} {'error mV':>9}"]
    past = []
    for name, (margins_by_probe, errors) in results.items():
        for probe_name, m in margins_by_probe.items():
            node, code = probe_name.split("_")
            error = errors[probe_name]
            lines.append(f"{name:10} {node:>4} {code:>4} {m['pm_deg']:7.2f} {m['ugf_hz'] / 1e3:8.1f} "
                         f"{error * 1e3:+9.3f}")
            if m["pm_deg"] < pm_min or m["ugf_hz"] / 1e3 < ugf_min or abs(error) * 1e3 > error_max:
                past.append(f"node {node} code {code} at {name}")
    lines.append("")
    lines.append(f"Past a row: {', '.join(past)}." if past else "Every node meets the rows at every corner and crossing.")
    return "\n".join(lines), past

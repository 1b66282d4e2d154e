"""Extracted cells: the core's AC, its node admittance and the loop bench beside the schematic"""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from .. import ladder, nodes, sim, spec
from ..cells.core import CoreError, netlists
from ..render import render
from . import cmloop, core_ac, core_nodes, runs, state

CORE = "rxlpf_core"
BIAS = "rxlpf_bias"
CAPS = "rxlpf_caps"
REPLICA = "rxlpf_replica"
UNITS = ("rxlpf_gm", "rxlpf_gmt")
CORNERS = ("tt", "ss", "ff")
MATRIX_DONE = "CORE MATRIX DONE"
# Agreement of the core's matrix with the node bench where no unit terminates the node
MATRIX_LIMIT = 0.01
# Runs of ngspice at once, each on one thread
WORKERS = 3


class ExtractError(RuntimeError):
    pass


# Cells of the runs

def loads(order):
    return tuple(f"rxlpf_load{k}" for k in range(1, order + 1))


def core_cells(order):
    """The core and every cell inside it"""
    return (*UNITS, *loads(order), REPLICA, CORE)


def loop_cells(order):
    return (*UNITS, *loads(order), REPLICA, BIAS, CAPS)


def needed(order):
    """The cells that the runs need drawn; rxlpf_caps may stay schematic until its array is drawn"""
    return (*UNITS, *loads(order), REPLICA, BIAS, CORE)


def held(order):
    return (*needed(order), CAPS)


def layouts(config):
    """Each cell's layout as signoff's configuration lists it, "" where none is drawn"""
    table = spec.read_toml(config, ExtractError)
    found = {}
    for entry in table.get("cell", []):
        name = entry.get("name")
        if not name or name in found:
            raise ExtractError(f"{config}: a cell without a name or listed twice ({name!r})")
        found[name] = str(entry.get("layout", ""))
    return found


def choose(config, order, named=None):
    """The cells to extract: every one the runs need and rxlpf_caps once drawn, or the named ones

    Each cell to extract must have a layout.
    """
    drawn = layouts(config)
    if named is None:
        cells = needed(order) + ((CAPS,) if drawn.get(CAPS) else ())
    else:
        cells = tuple(named)
    if not cells:
        raise ExtractError("no cell named to extract")
    foreign = [cell for cell in cells if cell not in held(order)]
    if foreign:
        raise ExtractError(f"the runs hold no cell {', '.join(foreign)}; they hold {', '.join(held(order))}")
    bare = [cell for cell in cells if not drawn.get(cell)]
    if bare:
        raise ExtractError(f"{', '.join(bare)} {'has' if len(bare) == 1 else 'have'} no layout in {config}, and the "
                           "runs on extracted cells need "
                           f"{'it' if len(bare) == 1 else 'them'}; name the drawn cells with --cells to run on "
                           "those alone")
    return cells


def subckt_ports(path, cell):
    """Ports of one subcircuit in a netlist file, continuation lines joined"""
    try:
        return sim.subckt_ports(Path(path).read_text(), cell)
    except OSError as error:
        raise ExtractError(f"cannot read {path}: {error}") from error
    except sim.SimError as error:
        raise ExtractError(f"{path}: {error}") from error


def check_ports(extracted, schematic, cell):
    """An extracted netlist must define the cell with the schematic's ports in the schematic's order"""
    mine, theirs = subckt_ports(extracted, cell), subckt_ports(schematic, cell)
    if mine != theirs:
        raise ExtractError(f"{extracted}: {cell} has ports {' '.join(mine)}, the schematic {' '.join(theirs)}")


def extract(config, cells, build, run=sim.extract, say=print):
    """Each cell's netlist from signoff extract, held to the schematic's ports"""
    found = {}
    for cell in cells:
        say(f"running signoff extract on {cell}")
        netlist = Path(run(config, cell))
        if not netlist.is_file():
            raise ExtractError(f"signoff extract wrote no {netlist}")
        check_ports(netlist, Path(build) / f"{cell}.spice", cell)
        found[cell] = netlist
    return found


# Core AC and node admittance

def core_includes(record, build, cells):
    """The core's netlists with the extracted ones in place of their schematics"""
    try:
        return runs.substitute(netlists(record, build), cells)
    except runs.RunError as error:
        raise ExtractError(str(error)) from error


def check_rest(errors, where):
    """A node whose common mode lies more than the state's limit from vcm is another state"""
    far = {name: value for name, value in errors.items() if not abs(value) <= state.COMMON_MODE_V}
    if far:
        named = ", ".join(f"{name} at {value * 1e3:+.1f} mV" for name, value in far.items())
        raise ExtractError(f"{where}: the block is not in its normal state ({named} from vcm)")


def refuse_log(path):
    try:
        state.refuse_missing_nodes(Path(path).read_text())
    except (state.StateError, OSError) as error:
        raise ExtractError(f"{path}: {error}") from error


def core_run(corner, record, gm, includes, work):
    """The core AC bench at one corner on the given netlists, refused in another state"""
    work = Path(work)
    try:
        figures = core_ac.core_bench(corner, record, gm, None, work, includes=includes)
    except (sim.SimError, CoreError) as error:
        raise ExtractError(f"{work}: {error}") from error
    refuse_log(work / "core_ac.log")
    check_rest({f"n{k}": figures[f"cm_error_n{k}"] for k in range(1, record["order"] + 1)}, work)
    return figures


def matrix_deck(corner, record, gm, includes):
    order = record["order"]
    plates = [SimpleNamespace(**p) for p in record["plates"]]
    return render("core_matrix.sp.j2", corner=corner, models=corner.models(), includes=includes,
                  vcm=record["input_cm_v"], tail_reference=record["corners"][corner.name]["tail_reference"], gm=gm,
                  nodes=[(k, *ladder.nets(k)) for k in range(1, order + 1)], plates=plates, out=ladder.nets(order),
                  load_f=f"{record['load_f']:.6e}", amps=core_nodes.NODE_AMPS, hz=core_nodes.NODE_HZ,
                  done=MATRIX_DONE)


def read_matrix(text, order):
    """The core's differential impedance per side, Z[j][k] = node j's voltage over node k's current"""
    names = [f"cm_error_n{k}" for k in range(1, order + 1)]
    names += [f"z_{j}_{k}_{part}" for j in range(1, order + 1) for k in range(1, order + 1) for part in ("re", "im")]
    found = sim.parse_figures(text, names, MATRIX_DONE)
    z = np.array([[complex(found[f"z_{j}_{k}_re"], found[f"z_{j}_{k}_im"]) for k in range(1, order + 1)]
                  for j in range(1, order + 1)])
    return z, {f"n{k}": found[f"cm_error_n{k}"] for k in range(1, order + 1)}


def self_conductance(z):
    """Each node's conductance per side with every other node held: the real diagonal of Z's inverse"""
    z = np.asarray(z, dtype=complex)
    if z.ndim != 2 or z.shape[0] != z.shape[1] or not np.all(np.isfinite(z)):
        raise ExtractError("the impedance matrix is not a square of finite numbers")
    try:
        y = np.linalg.inv(z)
    except np.linalg.LinAlgError as error:
        raise ExtractError(f"the impedance matrix has no inverse: {error}") from error
    return [float(value) for value in np.real(np.diag(y))]


def matrix_run(corner, record, gm, includes, work):
    """Each node's self conductance on rxlpf_core at one corner, by a current into each node in turn"""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / "matrix.sp").write_text(matrix_deck(corner, record, gm, includes))
    try:
        text = sim.run_deck(work / "matrix.sp", work)
        z, errors = read_matrix(text, record["order"])
    except sim.SimError as error:
        raise ExtractError(f"{work}: {error}") from error
    refuse_log(work / "matrix.log")
    check_rest(errors, work)
    return self_conductance(z)


def loss_run(corner, record, gm, includes, work):
    """The node bench's loss of each node on the given netlists of the cells"""
    try:
        found = core_nodes.node_conductances(corner, record, gm, None, work, includes=includes)
    except (sim.SimError, CoreError) as error:
        raise ExtractError(f"{work}: {error}") from error
    refuse_log(Path(work) / "nodes.log")
    return found


def loop_run(deck_text, corner, build, work, cells):
    """The loop bench at one corner, refused in another state or with a net that does not exist"""
    try:
        results, errors = cmloop.run_bench(deck_text, corner, build, work, cells=cells)
    except (runs.RunError, cmloop.LoopError, sim.SimError) as error:
        raise ExtractError(f"{work}: {error}") from error
    check_rest(errors, work)
    return results


# The stage

def study(corner_list, record, gm, build, loop_deck, cells, work, say=print, workers=WORKERS):
    """Every run on the schematic and on the extracted cells at each corner; results by run, view and corner

    cells maps each extracted cell to its netlist. The core runs take every extracted cell that the
    core holds, the loop runs every one that the loop bench holds.
    """
    build, work = Path(build), Path(work)
    order = record["order"]
    inside = {cell: path for cell, path in cells.items() if cell in core_cells(order)}
    parts = {cell: path for cell, path in inside.items() if cell != CORE}
    looped = {cell: path for cell, path in cells.items() if cell in loop_cells(order)}
    views = {"schematic": ({}, {}, {}), "extracted": (inside, parts, looped)}
    jobs = {}
    for corner in corner_list:
        for view, (core_set, part_set, loop_set) in views.items():
            folder = work / view / corner.name
            includes = core_includes(record, build, core_set)
            jobs[("core", view, corner.name)] = (core_run, corner, record, gm, includes, folder / "core")
            jobs[("matrix", view, corner.name)] = (matrix_run, corner, record, gm, includes, folder / "matrix")
            jobs[("loss", view, corner.name)] = (loss_run, corner, record, gm, core_includes(record, build, part_set),
                                                 folder / "nodes")
            jobs[("loop", view, corner.name)] = (loop_run, loop_deck, corner, build, folder / "cmloop", loop_set)
    say(f"running ngspice: {len(jobs)} runs at {', '.join(c.name for c in corner_list)}, {workers} at once")
    found = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {key: pool.submit(job[0], *job[1:]) for key, job in jobs.items()}
        for key, future in futures.items():
            found[key] = future.result()
            say(f"done: {' '.join(key)}")
    return found


def terminated(record):
    """Nodes that a unit terminates, its inputs on its own node, each with that unit's cell"""
    return {unit.node: unit.cell for unit in nodes.units_of(record) if unit.source == unit.node}


def method_check(found, record, corner_names):
    """The core's matrix against the node bench on the schematic at every node and corner

    At a node that no unit terminates, self and loss are one conductance and must agree within
    MATRIX_LIMIT; at a terminated one, self less loss is twice the termination's Gm, held beside
    the ladder record's.
    """
    ends = terminated(record)
    rows = []
    for name in corner_names:
        loss, self_g = found[("loss", "schematic", name)], found[("matrix", "schematic", name)]
        values = record["corners"][name]
        for k in range(1, record["order"] + 1):
            if k in ends:
                model = values["gmt"] if ends[k] == ladder.TERMINATION else values["gm"]
                rows.append((name, k, ends[k], (self_g[k - 1] - loss[k - 1]) / 2, model))
            else:
                rows.append((name, k, None, self_g[k - 1], loss[k - 1]))
    past = [(name, k) for name, k, cell, a, b in rows if cell is None and not abs(shift(b, a)) <= MATRIX_LIMIT * 100]
    if past:
        named = ", ".join(f"node {k} at {name}" for name, k in past)
        raise ExtractError(f"the core's matrix and the node bench disagree by more than {MATRIX_LIMIT * 100:g}% on "
                           f"the schematic at {named}")
    return rows


def describe_method(rows):
    lines = ["The matrix against the node bench on the schematic: at a node without termination self and loss "
             "must agree within",
             f"{MATRIX_LIMIT * 100:g}%, and at a terminated one half of self less loss is the termination's Gm, "
             "beside the ladder record's.",
             f"{'corner':8} {'node':>4} {'figure':22} {'matrix':>7} {'other':>7} {'diff %':>7}"]
    for name, k, cell, a, b in rows:
        label = f"Gm of {cell}, record" if cell else "self and loss, uS"
        lines.append(f"{name:8} {k:4d} {label:22} {a * 1e6:7.3f} {b * 1e6:7.3f} {signed(shift(b, a), 7, 2)}")
    return lines


def signed(value, width, digits):
    """A signed figure that never reads -0"""
    return f"{round(value, digits) + 0.0:+{width}.{digits}f}"


def shift(schematic, extracted):
    """The extracted figure's shift from the schematic's, in percent"""
    if schematic == 0:
        raise ExtractError("a schematic figure of zero has no shift in percent")
    return 100 * (extracted / schematic - 1)


def least_loops(found, corner_names, view):
    """The least phase margin and unity-gain frequency of one view over every corner, each with where it lies"""
    measured = {}
    for name in corner_names:
        for probe_name, m in found[("loop", view, name)].items():
            node, code = probe_name.split("_")
            measured[f"node {node} code {code} at {name}"] = m
    return cmloop.worst(measured)


def describe(found, record, corner_names, cells, everything, command, rows=None):
    """The report: the core's cutoff and node conductances and the loops' margins, schematic against extracted

    rows, where given, are the least phase margin in degrees and unity-gain frequency in kHz that
    the configuration asks of the loops.
    """
    order = record["order"]
    kept = [cell for cell in everything if cell not in cells]
    lines = [f"Generated by '{command}' (hodgmcsizer/benches/extracted.py).",
             f"Extracted by signoff extract: {', '.join(cells)}. Schematic: {', '.join(kept)}.",
             "Every run is ngspice at tt, ss and ff without mismatch, once on the schematic and once with the "
             "extracted",
             "netlists in place of those cells' schematics.",
             "",
             "rxlpf_core AC, untrimmed, the fixed capacitance at C0 as cap_mim_m3_1 plates, testbench bias reference",
             f"{'corner':8} {'f3db MHz':>9} {'':>9} {'shift':>7} {'att dB':>7} {'':>7} {'diff':>6} "
             f"{'idd uA':>7} {'':>7}",
             f"{'':8} {'schematic':>9} {'extracted':>9} {'%':>7} {'sch':>7} {'ext':>7} {'dB':>6} {'sch':>7} "
             f"{'ext':>7}"]
    for name in corner_names:
        s, e = found[("core", "schematic", name)], found[("core", "extracted", name)]
        lines.append(f"{name:8} {s['f3db_hz'] / 1e6:9.4f} {e['f3db_hz'] / 1e6:9.4f} "
                     f"{signed(shift(s['f3db_hz'], e['f3db_hz']), 7, 2)} {s['att_db']:7.2f} {e['att_db']:7.2f} "
                     f"{signed(e['att_db'] - s['att_db'], 6, 2)} {s['idd'] * 1e6:7.1f} {e['idd'] * 1e6:7.1f}")
    ends = terminated(record)
    lines += ["",
              f"Node conductance per side at {core_nodes.NODE_HZ / 1e3:g} kHz in uS. Loss is the node bench's figure "
              "(hodgmcsizer/benches/core_nodes.py):",
              "each node's load cell, the units that land on it with their inputs at vcm and the replica, on the "
              "schematic cells",
              "and on the extracted ones. Self is the real diagonal of the inverse of rxlpf_core's impedance "
              "matrix, from a",
              "differential current into each node of the core in turn with the inputs at vcm, on the schematic "
              "core and on the",
              ("extracted core." if CORE in cells else "core with its extracted cells.") +
              f" At node{'s' * (len(ends) > 1)} "
              f"{' and '.join(str(k) for k in ends)} self also holds twice the Gm of the termination unit.",
              f"{'corner':8} {'node':>4} {'loss':>7} {'loss':>7} {'shift':>6} {'self':>7} {'self':>7} {'shift':>7} "
              f"{'shift':>6}",
              f"{'':8} {'':>4} {'sch':>7} {'ext':>7} {'%':>6} {'sch':>7} {'ext':>7} {'uS':>7} {'%':>6}"]
    for name in corner_names:
        ls, le = found[("loss", "schematic", name)], found[("loss", "extracted", name)]
        s, e = found[("matrix", "schematic", name)], found[("matrix", "extracted", name)]
        for k in range(1, order + 1):
            lines.append(f"{name:8} {k:4d} {ls[k - 1] * 1e6:7.3f} {le[k - 1] * 1e6:7.3f} "
                         f"{signed(shift(ls[k - 1], le[k - 1]), 6, 2)} {s[k - 1] * 1e6:7.3f} {e[k - 1] * 1e6:7.3f} "
                         f"{signed((e[k - 1] - s[k - 1]) * 1e6, 7, 3)} {signed(shift(s[k - 1], e[k - 1]), 6, 2)}")
    lines += ["", *describe_method(method_check(found, record, corner_names))]
    lines += ["",
              f"Common-mode loops: benches/cmloop.sp with {CAPS} {'extracted' if CAPS in cells else 'schematic'} "
              "at trim codes 0 and 7",
              f"{'corner':8} {'node':>4} {'code':>4} {'PM deg':>7} {'':>7} {'diff':>6} {'UGF kHz':>8} {'':>8} "
              f"{'shift':>6}",
              f"{'':8} {'':>4} {'':>4} {'sch':>7} {'ext':>7} {'deg':>6} {'sch':>8} {'ext':>8} {'%':>6}"]
    for name in corner_names:
        s, e = found[("loop", "schematic", name)], found[("loop", "extracted", name)]
        if sorted(s) != sorted(e):
            raise ExtractError(f"the loop runs at {name} measured probes {sorted(s)} and {sorted(e)}")
        for probe_name in s:
            node, code = probe_name.split("_")
            a, b = s[probe_name], e[probe_name]
            lines.append(f"{name:8} {node:>4} {code:>4} {a['pm_deg']:7.2f} {b['pm_deg']:7.2f} "
                         f"{signed(b['pm_deg'] - a['pm_deg'], 6, 2)} {a['ugf_hz'] / 1e3:8.1f} {b['ugf_hz'] / 1e3:8.1f} "
                         f"{signed(shift(a['ugf_hz'], b['ugf_hz']), 6, 2)}")
    lines.append("")
    for view in ("schematic", "extracted"):
        least = least_loops(found, corner_names, view)
        lines.append(f"Least on the {view}: phase margin {least['pm'][1]:.2f} deg ({least['pm'][0]}), unity-gain "
                     f"frequency {least['ugf'][1] / 1e3:.1f} kHz ({least['ugf'][0]}).")
    if rows:
        lines.append(f"The rows cm_pm and cm_ugf of signoff/rxlpf.toml ask for at least {rows[0]:g} deg and "
                     f"{rows[1]:g} kHz.")
    return "\n".join(lines)

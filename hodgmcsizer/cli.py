"""hodgmcsizer command line"""

import argparse
import json
import sys
from pathlib import Path

from . import corners, distortion, firstcut, nodes, passives, prototype, runner, sizes, sizing, spec, tables
from .benches import ac as ac_bench
from .benches import cmloop, core_ac, core_nodes, extracted, hd3_report, linear, runs, startup, state
from .benches import supply as supply_bench
from .benches import supply_path
from .benches import hd3 as hd3_bench
from .benches import noise as noise_bench
from .benches import psrr as psrr_bench
from .benches import rejection
from .benches.ac import AcError
from .benches import gm as unit_bench
from .benches.cmloop import LoopError
from .benches.extracted import ExtractError
from .benches.hd3 import HarmonicError
from .benches.runs import RunError
from .benches.startup import StartupError
from .benches.supply_path import PathError
from .cells import bias as bias_cell
from .cells import caps as caps_cell
from .cells import core as core_cells
from .cells import core_layout
from .cells import top as top_cell
from .cells.bias import BiasError
from .cells.caps import CapsError
from .cells import gm as unit_cell
from .cells import load as load_cells
from .cells.core import CoreError
from .cells.gm import SizeError
from .cells.load import LoadError
from .corners import CornerError
from .kit import KitError
from .distortion import DistortionError
from .ladder import LadderError
from .layout import area, magic
from .layout.drawing import LayoutError
from .measure import MeasureError
from .nodes import NodeError
from .prototype import PrototypeError
from .passives import SpreadError
from .sim import SimError
from .sizing import SizingError
from .spec import SpecError
from .tables import TableError


# The span that the trim study compares, the +/-20% first asked for
TRIM_OTHER_SPAN = (0.8, 1.2)
# Mismatch samples of the psrr bench at every corner and crossing outside sign-off
CROSSING_SEEDS = tuple(range(1, 31))
# Corners whose least-PSRR sample the supply path study takes apart
PATH_CORNERS = ("ss", "ss_rclow", "ff_hot")


def build_dir(design):
    return Path("build") / design.name


def limits_path(design):
    return Path("signoff") / f"{design.name}.limits.toml"


def design_corners(design):
    return corners.load(limits_path(design), design.path)


def limit(design, row, bound):
    for entry in spec.read_toml(limits_path(design)).get("spec", []):
        if entry.get("name") == row and bound in entry:
            return float(entry[bound])
    raise SpecError(f"{limits_path(design)}: no {bound} in row {row}")


def cmd_firstcut(design):
    calc = firstcut.from_spec(design)
    out = build_dir(design)
    out.mkdir(parents=True, exist_ok=True)
    (out / "handcalc.txt").write_text(firstcut.describe(calc) + "\n")
    print(firstcut.describe(calc))
    print(f"wrote {out / 'handcalc.txt'}")


def cmd_tables(design):
    out = build_dir(design) / "tables"
    corner_list = design_corners(design)
    grid = tables.load_grid(design.path)
    print(f"tables: {len(tables.MODELS)} devices and passives at {len(corner_list)} corners and crossings")
    tables.build(corner_list, grid, out)
    results = runner.run_all(passives.jobs(corner_list), out)
    (out / "passives.txt").write_text(passives.describe(results, order=[c.name for c in corner_list]) + "\n")
    print(f"wrote tables and {out / 'passives.txt'}")


def cmd_sizing(design):
    out = build_dir(design)
    corner_list = design_corners(design)
    targets = sizing.load_targets(design.path)
    choices = sizing.load_choices(design.path)
    found = tables.load_all(corner_list, tables.load_grid(design.path), out / "tables")
    results = runner.run_all(passives.jobs(corner_list), out / "tables")
    g_values = prototype.load(out / "prototype.json")["g"]
    chosen, trials, ratios, aim, met = sizing.study(design, targets, choices, corner_list, found, results, g_values,
                                                    limit(design, "hd3", "max"), hd3_bench.TONE_HZ)
    gm, prediction, windows = chosen["sizes"], chosen["prediction"], chosen["windows"]
    text, empty = sizing.report(design, chosen["targets"], corner_list, gm, prediction, windows, ratios,
                                passives.describe(results, order=[c.name for c in corner_list]),
                                limit(design, "idd", "max"), chosen["lengths"])
    text += "\n" + sizing.hd3_section(trials, chosen, aim, met, corner_list, limit(design, "hd3", "max"),
                                      hd3_bench.TONE_HZ, 2 * targets.signal_peak_v)
    sizes.dump(out / "sizing.json", gm, {"tail_reference_a": prediction["tail_reference"],
                                         "input_cm_v": design.input_cm_v,
                                         "prediction": prediction, "windows": windows,
                                         "hd3": chosen["hd3"]})
    (out / "sizing_report.txt").write_text(text)
    print(text, end="")
    print(f"wrote {out / 'sizing.json'} and {out / 'sizing_report.txt'}")
    if empty:
        print(f"the common-mode window is empty at {', '.join(empty)}")
    if not met:
        print(f"no candidate unit meets the HD3 aim of {aim:g} dBc")


def cmd_prototype(design):
    record = prototype.build(design.path, build_dir(design))
    print(prototype.describe(record))
    print(f"wrote {build_dir(design) / 'prototype.json'}")


def cmd_ladder(design):
    out = build_dir(design)
    corner_list = design_corners(design)
    record_g = prototype.load(out / "prototype.json")
    found = tables.load_all(corner_list, tables.load_grid(design.path), out / "tables")
    results = runner.run_all(passives.jobs(corner_list), out / "tables")
    limits = nodes.load_limits(design.path)
    load_targets = load_cells.load_targets(design.path)
    print(f"ladder: {len(load_targets.fixed_l)} lengths of the fixed loads at {len(corner_list)} corners and "
          "crossings", flush=True)
    result = nodes.study(design, corner_list, found, results, sizes.load(out / "sizing.json"),
                         sizes.load_prediction(out / "sizing.json"), load_targets, limits, record_g)
    text, past = nodes.report(design, record_g, result, limits, corner_list)
    record = nodes.record_of(result, design)
    record["noise"] = nodes.predicted_noise(record, sizes.load_prediction(out / "sizing.json"))
    nodes.write(out / "ladder.json", record)
    text += nodes.describe_noise(record["noise"])
    (out / "ladder_report.txt").write_text(text)
    print(text, end="")
    print("running ngspice: the linear gm-C network of the mapping at tt", flush=True)
    check = linear.linear_check(record, record_g["g"], out / "ladder_linear")
    (out / "ladder_check.txt").write_text(linear.describe_linear(check) + "\n")
    print(linear.describe_linear(check))
    print(f"wrote {out / 'ladder.json'}, {out / 'ladder_report.txt'} and {out / 'ladder_check.txt'}")
    if past:
        print(f"nodes past the loss limits: {', '.join(str(node) for node in past)}")
    if not check["passed"]:
        raise CoreError("the lcapy model and the linear network disagree")


def cmd_bias(design):
    """rxlpf_bias: the multiplier from the tables, the offset by the worst corner or crossing"""
    out = build_dir(design)
    corner_list = design_corners(design)
    found = tables.load_all(corner_list, tables.load_grid(design.path), out / "tables")
    results = runner.run_all(passives.jobs(corner_list), out / "tables")
    gm = sizes.load(out / "sizing.json")
    prediction = sizes.load_prediction(out / "sizing.json")
    extra = sizes.load_extra(out / "sizing.json")
    record = nodes.read(out / "ladder.json")
    targets = sizing.load_targets(design.path)
    resistors = sizing.resistors_from(results)
    ratios = {name: spread["pair"] for name, spread in passives.spread(results).items()}
    windows = bias_cell.windows_by_node(sizes.read_json(out / "sizing.json")["windows"], cmloop.node_peaks(record),
                                        targets.signal_peak_v, targets.load_vsd_min)
    first, point = bias_cell.size(bias_cell.load_targets(design.path), gm, prediction["pair_gm"],
                                  found[("nfet", "tt")], resistors, bias_cell.FIRST_SCALE)
    print("running ngspice: rxlpf_bias alone at every corner and crossing, three passes of the offset", flush=True)

    def run(cell_sizes):
        return corner_runs(design, lambda c: bias_cell.run_op(cell_sizes, c, out / "bias_runs" / c.name))

    chosen, runs, passes = bias_cell.study(first, gm, resistors, ratios, windows, run)
    tail_share = prediction["drain_current"] / extra["tail_reference_a"] / gm.tail_nf
    supply = bias_cell.supply_current(runs, bias_cell.tail_fingers(record, gm), tail_share)
    predicted = bias_cell.predicted_vcm(passes, resistors)
    text = bias_cell.report(chosen, point, runs, windows, predicted, supply, limit(design, "idd", "max"),
                            f"python -m hodgmcsizer bias {design.path}")
    (out / "bias.json").write_text(json.dumps({"sizes": bias_cell.as_dict(chosen), "multiplier": point,
                                               "runs": runs, "supply": supply,
                                               "predicted_vcm": predicted},
                                              indent=2) + "\n")
    (out / "bias_report.txt").write_text(text + "\n")
    print(text)
    print(f"wrote {out / 'bias.json'} and {out / 'bias_report.txt'}")


def cmd_netlist(design):
    out = build_dir(design)
    gm = sizes.load(out / "sizing.json")
    record = nodes.read(out / "ladder.json")
    path = out / "rxlpf_gm.spice"
    path.write_text(unit_cell.gm_schematic(gm))
    print(f"wrote {path}")
    for path in core_cells.schematics(record, out):
        print(f"wrote {path}")
    bias_sizes = bias_cell.from_dict(sizes.read_json(out / "bias.json").get("sizes"), str(out / "bias.json"))
    results = runner.run_all(passives.jobs(design_corners(design)), out / "tables")
    arrays = caps_cell.from_record(record, design.trim_bits, design.trim_span, results["tt"])
    for name, text in (("rxlpf_bias", bias_cell.schematic(bias_sizes)),
                       ("rxlpf_caps", caps_cell.schematic(arrays, design.trim_bits)),
                       ("rxlpf", top_cell.schematic(record["order"], design.trim_bits))):
        path = out / f"{name}.spice"
        path.write_text(text)
        print(f"wrote {path}")


def bench_text(design, **options):
    """The ladder record and the loop bench written from it"""
    out = build_dir(design)
    record = nodes.read(out / "ladder.json")
    text = cmloop.bench_deck(record, sizes.load_prediction(out / "sizing.json"), design.trim_bits,
                             design.trim_span, design.load_f, design.supply_v, **options)
    return record, text


def block_state(design):
    """The filter benches' starting guesses and checked nets, from the ladder record and the bias cell at tt"""
    out = build_dir(design)
    record = nodes.read(out / "ladder.json")
    bias = sizes.read_json(out / "bias.json")
    try:
        bias_tt = bias["runs"]["tt"]
    except (KeyError, TypeError) as error:
        raise BiasError(f"{out / 'bias.json'} holds no run at tt; run the bias stage first") from error
    return state.bench_state(record, bias_tt, design.supply_v)


def bench_decks(design):
    """Every committed bench, as the benches stage writes it"""
    command = f"python -m hodgmcsizer benches {design.path}"
    _, loop = bench_text(design)
    guard = block_state(design)
    decks = {cmloop.BENCH: loop,
             ac_bench.BENCH: ac_bench.deck(guard, design.trim_bits, design.cutoff_hz, design.load_f, command,
                                           "hodgmcsizer/benches/ac.py"),
             supply_bench.BENCH: supply_bench.deck(guard, design.trim_bits, design.load_f, command,
                                                   "hodgmcsizer/benches/supply.py")}
    decks.update(startup.decks(guard, design.trim_bits, design.load_f, command, "hodgmcsizer/benches/startup.py"))
    for module in (noise_bench, psrr_bench, hd3_bench):
        decks[module.BENCH] = module.deck(guard, design.trim_bits, design.cutoff_hz, design.load_f, command,
                                          f"hodgmcsizer/benches/{module.BENCH.stem}.py")
    return decks


def cmd_benches(design):
    for bench, text in bench_decks(design).items():
        path = build_dir(design) / bench.name
        path.write_text(text)
        print(f"wrote {path}; signoff runs the committed copy {bench}")


def corner_runs(design, run, workers=8):
    """One run a corner and crossing, a thread each up to the worker count, in corner order"""
    from concurrent.futures import ThreadPoolExecutor

    corner_list = design_corners(design)
    with ThreadPoolExecutor(max_workers=min(workers, len(corner_list))) as pool:
        futures = {corner.name: pool.submit(run, corner) for corner in corner_list}
        return {name: future.result() for name, future in futures.items()}


def cmd_loops(design):
    """The common mode at rest at every corner and crossing, into the sizing report"""
    out = build_dir(design)
    record, deck = bench_text(design, ac=False, probes=True)
    print("running ngspice: operating point of the loop bench at every corner and crossing", flush=True)
    rest = corner_runs(design, lambda c: cmloop.run_rest(deck, c, out, out / "cmloop_rest" / c.name,
                                                         record["order"]))
    targets = sizing.load_targets(design.path)
    windows = sizes.read_json(out / "sizing.json")["windows"]
    rows = cmloop.rest_rows(rest, windows, cmloop.node_peaks(record), targets.signal_peak_v, targets.load_vsd_min)
    text, _ = cmloop.describe_rest(rows, targets.load_vsd_min, f"python -m hodgmcsizer loops {design.path}")
    report = out / "sizing_report.txt"
    before = report.read_text().split("\n\n" + cmloop.REST_TITLE)[0].rstrip("\n")
    report.write_text(before + "\n\n" + text + "\n")
    print(text)
    print(f"wrote the common mode at rest into {report}")


def tt_corner(design):
    found = [corner for corner in design_corners(design) if corner.name == "tt"]
    if not found:
        raise CornerError(f"{limits_path(design)}: no corner named tt")
    return found[0]


def cmd_rejection(design):
    """The supply gain at DC at tt predicted from the matched groups' mismatch, into the sizing report"""
    out = build_dir(design)
    order = nodes.read(out / "ladder.json")["order"]
    command = f"python -m hodgmcsizer rejection {design.path}"
    print(f"running ngspice: {psrr_bench.BENCH} at tt with a gate offset on each matched group, then the kit's "
          "mismatch on every group's fingers", flush=True)
    found = rejection.study(tt_corner(design), out, out / rejection.STUDY, order, psrr_bench.BENCH.read_text(),
                            block_state(design))
    text = rejection.describe(found, command)
    (out / rejection.RECORD).write_text(json.dumps(found, indent=2) + "\n")
    report = out / "sizing_report.txt"
    report.write_text(rejection.insert(report.read_text(), text))
    print(text)
    print(f"wrote {out / rejection.RECORD} and the prediction into {report}")


def pair_runs(design, benches, workers=8):
    """Every bench at every corner and crossing, one thread a run, results by bench and corner"""
    from concurrent.futures import ThreadPoolExecutor

    corner_list = design_corners(design)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {(bench, corner.name): pool.submit(run, corner)
                   for bench, run in benches.items() for corner in corner_list}
        found = {bench: {} for bench in benches}
        for (bench, name), future in futures.items():
            found[bench][name] = future.result()
        return found


def psrr_sample(deck, corner, out, folder, order, seed):
    """One mismatch sample of the psrr bench, or None where the check of the state refused its run"""
    try:
        return psrr_bench.read(runs.run(deck, corner, out, folder, "psrr", order, seed=seed))
    except runs.WrongState as error:
        print(f"refused: {error}", flush=True)
        return None


def cmd_crossings(design):
    """Every bench at every corner and crossing, the HD3 beside each node's window, and the trim study

    The psrr bench runs on a few fixed mismatch samples, because without mismatch its supply path is
    an exact zero.
    """
    out = build_dir(design)
    record = nodes.read(out / "ladder.json")
    order = record["order"]
    loop_deck = cmloop.BENCH.read_text()
    ac_deck = ac_bench.BENCH.read_text()
    supply_deck = supply_bench.BENCH.read_text()
    noise_deck = noise_bench.BENCH.read_text()
    psrr_deck = psrr_bench.BENCH.read_text()
    tone_deck = hd3_bench.BENCH.read_text()
    c_diff, g_diff, gm, gmt = linear.model_at(record)
    peak_hz = distortion.node_peak(nodes.units_of(record), order, c_diff, g_diff, gm, 1, termination=gmt)
    command = f"python -m hodgmcsizer crossings {design.path}"
    peak_deck = hd3_bench.deck(block_state(design), design.trim_bits, design.cutoff_hz, design.load_f, command,
                               "hodgmcsizer/benches/hd3.py", tone_hz=peak_hz)
    (out / "hd3_peak.sp").write_text(peak_deck)
    startup_decks = {bench: bench.read_text() for bench in startup.BENCHES}
    work = out / "crossings"

    def startup_run(bench):
        def run(corner):
            folder = work / bench.stem / corner.name
            text = runs.run(startup_decks[bench], corner, out, folder, bench.stem, order, stale=("startup_*.txt",))
            if startup.DONE not in text:
                raise StartupError(f"ngspice did not reach '{startup.DONE}' in {folder}")
            return startup.measure(folder, startup.bench_cases(startup_decks[bench]),
                                   startup.bench_pairs(startup_decks[bench]))
        return run

    def hd3_run(deck, name):
        def run(corner):
            folder = work / name / corner.name
            text = runs.run(deck, corner, out, folder, name, order, stale=(hd3_bench.WAVE_FILE,), timeout=1800)
            if hd3_bench.DONE not in text:
                raise RunError(f"ngspice did not reach '{hd3_bench.DONE}' in {folder}")
            return {"code": ac_bench.read_code(text, design.trim_bits),
                    **hd3_bench.measure_run(folder, hd3_bench.bench_shape(deck))}
        return run

    benches = {
        "cmloop": lambda c: cmloop.run_bench(loop_deck, c, out, work / "cmloop" / c.name),
        "ac": lambda c: ac_bench.read(runs.run(ac_deck, c, out, work / "ac" / c.name, "ac", order),
                                      design.trim_bits),
        "supply": lambda c: supply_bench.read(runs.run(supply_deck, c, out, work / "supply" / c.name, "supply",
                                                       order)),
        "noise": lambda c: noise_bench.read(runs.run(noise_deck, c, out, work / "noise" / c.name, "noise", order)),
        "psrr": lambda c: [psrr_sample(psrr_deck, c, out, work / "psrr" / f"{c.name}_seed{seed}", order, seed)
                           for seed in CROSSING_SEEDS],
        "hd3": hd3_run(tone_deck, "hd3"),
        "hd3_peak": hd3_run(peak_deck, "hd3_peak"),
        **{bench.stem: startup_run(bench) for bench in startup.BENCHES}}
    print(f"running ngspice: {len(benches)} benches at every corner and crossing", flush=True)
    found = pair_runs(design, benches)

    rows = {row["name"]: row for row in spec.read_toml(Path(f"signoff/{design.name}.toml"), SpecError)["spec"]}
    loops_text, _ = cmloop.describe_loops(found["cmloop"], (rows["cm_pm"]["min"], rows["cm_ugf"]["min"],
                                                            rows["cm_error"]["max"]), command)
    runs_text = ac_bench.describe_runs(found["ac"], found["supply"], command)
    noise_text = noise_bench.describe_runs(found["noise"], limit(design, "noise", "max"), command)
    psrr_text = psrr_bench.describe_runs(found["psrr"], limit(design, "psrr", "min"), CROSSING_SEEDS, command)
    targets = sizing.load_targets(design.path)
    choices = sizing.load_choices(design.path)
    node_windows = bias_cell.windows_by_node(sizes.read_json(out / "sizing.json")["windows"],
                                             cmloop.node_peaks(record), targets.signal_peak_v, targets.load_vsd_min)
    vcm = {name: figures["vcm_v"] for name, figures in found["supply"].items()}
    hd3_text, _ = hd3_report.describe(found["hd3"], found["hd3_peak"], sizes.read_json(out / "sizing.json")["hd3"],
                                      node_windows, vcm, limit(design, "hd3", "max"), choices.hd3_margin_db,
                                      hd3_bench.TONE_HZ, peak_hz, command)
    started = {}
    for bench in startup.BENCHES:
        for name, cases in found[bench.stem].items():
            started.setdefault(name, {}).update(cases)
    startup_text, _ = startup.describe(started, startup.limits(rows), command)
    report = Path("doc/reports") / f"{design.name}_crossings.txt"
    parts = [loops_text, runs_text, noise_text, psrr_text, hd3_text, startup_text]
    report.write_text("\n\n".join(parts) + "\n")
    model = {name: values["figures"]["f3db_hz"] for name, values in record["corners"].items()}
    window = (limit(design, "f3db", "min") * 1e6, limit(design, "f3db", "max") * 1e6)
    trim_text, _, _ = ac_bench.describe_trim(found["ac"], model, design.trim_bits, design.trim_span,
                                             TRIM_OTHER_SPAN, window, design.cutoff_hz, command)
    trim = Path("doc/reports") / f"{design.name}_trim.txt"
    trim.write_text(trim_text + "\n")
    print("\n\n".join(parts + [trim_text]))
    print(f"wrote {report} and {trim}")


def cmd_supplypath(design):
    """The psrr bench over the crossing seeds at a few corners, then the supply path study at each worst one"""
    from concurrent.futures import ThreadPoolExecutor

    out = build_dir(design)
    order = nodes.read(out / "ladder.json")["order"]
    command = f"python -m hodgmcsizer supplypath {design.path}"
    deck = supply_path.deck(block_state(design), order, design.trim_bits, design.cutoff_hz, design.load_f, command,
                            "hodgmcsizer/benches/supply_path.py")
    (out / supply_path.DECK).write_text(deck)
    by_name = {corner.name: corner for corner in design_corners(design)}
    missing = [name for name in PATH_CORNERS if name not in by_name]
    if missing:
        raise CornerError(f"no corner or crossing named {', '.join(missing)}")
    psrr_deck = psrr_bench.BENCH.read_text()
    work = out / "supply_path"
    print(f"running ngspice: {psrr_bench.BENCH} on seeds {CROSSING_SEEDS[0]} to {CROSSING_SEEDS[-1]} at "
          f"{', '.join(PATH_CORNERS)}", flush=True)

    def sample(corner, seed):
        found = psrr_sample(psrr_deck, corner, out, work / "psrr" / f"{corner.name}_seed{seed}", order, seed)
        return None if found is None else found["psrr_db"]

    with ThreadPoolExecutor(max_workers=8) as pool:
        futures = {(name, seed): pool.submit(sample, by_name[name], seed)
                   for name in PATH_CORNERS for seed in CROSSING_SEEDS}
        found = {key: future.result() for key, future in futures.items()}
        refused = [key for key, value in found.items() if value is None]
        worst = {name: supply_path.worst_seed({seed: found[(name, seed)] for seed in CROSSING_SEEDS
                                               if found[(name, seed)] is not None}) for name in PATH_CORNERS}
        print("running ngspice: the supply path study at " +
              ", ".join(f"{name} seed {seed}" for name, seed in worst.items()), flush=True)
        studies = {(name, seed): pool.submit(supply_path.run, deck, by_name[name], out, work / f"{name}_seed{seed}",
                                             order, seed) for name, seed in worst.items()}
        studies = {key: future.result() for key, future in studies.items()}
    text = supply_path.describe(studies, refused, command)
    path = Path("doc/reports") / f"{design.name}_supply_path.txt"
    path.write_text(text + "\n")
    print(text)
    print(f"wrote {path}")


def layout_cells(out):
    """Sizes of each cell that the layout stage draws, by cell, the core last"""
    record = nodes.read(out / "ladder.json")
    cells = {"rxlpf_gm": sizes.load(out / "sizing.json"),
             "rxlpf_gmt": unit_cell.gm_from_dict(record["rxlpf_gmt"], "rxlpf_gmt")}
    cells.update({load.cell: load for load in core_cells.load_sizes(record).values()})
    cells["rxlpf_replica"] = {"replica": record["replica"], "unit": vars(cells["rxlpf_gm"])}
    netlist = "".join(path.read_text() for path in core_cells.netlists(record, out))
    core = core_layout.CoreParts(netlist, dict(cells))
    cells["rxlpf_bias"] = bias_cell.from_dict(sizes.read_json(out / "bias.json").get("sizes"), str(out / "bias.json"))
    cells["rxlpf_core"] = core
    return cells


def cmd_layout(design):
    out = build_dir(design)
    # The core comes last, because Magic reads its cells' .mag files written before it
    for cell, cell_sizes in layout_cells(out).items():
        print(f"running magic on {cell}", flush=True)
        script, gds = magic.write(cell_sizes, design.kit, out, cell=cell)
        print(f"wrote {script} and {gds}")


# Cells of the block whose transistors lie under the capacitor array, and the cells they place
AREA_CELLS = ("rxlpf_gm", "rxlpf_gmt", "rxlpf_load1", "rxlpf_load2", "rxlpf_load3", "rxlpf_replica", "rxlpf_core",
              "rxlpf_bias")
AREA_BLOCK = ("rxlpf_core", "rxlpf_bias")


def cmd_area(design):
    """Each cell's drawn area and devices against the area budget, into the sizing report"""
    out = build_dir(design)
    cells = []
    for name in AREA_CELLS:
        schematic = out / f"{name}.spice"
        if not schematic.is_file():
            raise LayoutError(f"no schematic {schematic}; run the netlist stage first")
        print(f"reading {out / (name + '.gds')} with klayout", flush=True)
        cells.append(area.cell_area(name, out / f"{name}.gds", schematic.read_text()))
    text = area.describe(cells, AREA_BLOCK, area.array_budget(design.path), limit(design, "area", "max"),
                         f"python -m hodgmcsizer area {design.path}")
    report = out / "sizing_report.txt"
    report.write_text(area.insert(report.read_text(), text, cmloop.REST_TITLE))
    print(text)
    print(f"wrote the drawn areas into {report}")


def cmd_pictures(design):
    """A picture of every drawn cell from its GDS, into doc/pictures"""
    out = build_dir(design)
    for name in AREA_CELLS:
        png = area.picture(out / f"{name}.gds", Path("doc/pictures") / f"{name}.png")
        print(f"wrote {png}")


def cmd_core(design):
    out = build_dir(design)
    record = nodes.read(out / "ladder.json")
    record_g = prototype.load(out / "prototype.json")
    gm = sizes.load(out / "sizing.json")
    rows, losses = [], []
    for corner in design_corners(design):
        work = out / f"core_{corner.name}"
        if not corner.crossing:
            print(f"running ngspice: rxlpf_core AC at {corner.name}", flush=True)
            rows.append((corner.name, core_ac.core_bench(corner, record, gm, out, work)))
        print(f"running ngspice: node conductances at {corner.name}", flush=True)
        measured = core_nodes.node_conductances(corner, record, gm, out, work)
        losses.append((corner.name, core_nodes.compare_nodes(measured, record, corner.name)))
    comparison = core_ac.compare_core(record_g["g"], record, dict(rows)["tt"])
    text = core_ac.describe_core(rows, comparison, (limit(design, "f3db", "min"), limit(design, "f3db", "max")))
    text += "\n\n" + core_nodes.describe_nodes(losses)
    (out / "core_ac.txt").write_text(text + "\n")
    print(text)
    print(f"wrote {out / 'core_ac.txt'}")

    # Misses away from tt are reported, not fatal
    missed = {name: core_nodes.nodes_past(result) for name, result in losses if not result["passed"]}
    for name, past in missed.items():
        print(f"node conductance past {core_nodes.NODE_LIMIT * 100:g}% of the ladder record at {name}: {past}")
    if not comparison["passed"]:
        raise CoreError("the lcapy model and the core at tt disagree")
    if "tt" in missed:
        raise CoreError(f"node conductance past {core_nodes.NODE_LIMIT * 100:g}% of the ladder record at tt: "
                        f"{missed['tt']}")


def cmd_extracted(design, named=None):
    """The core's AC and node conductances and the loop bench on extracted cells, beside the schematic"""
    out = build_dir(design)
    record = nodes.read(out / "ladder.json")
    config = f"signoff/{design.name}.toml"
    cells = extracted.choose(config, record["order"], named)
    command = f"python -m hodgmcsizer extracted {design.path}" + (f" --cells {','.join(named)}" if named else "")
    netlists = extracted.extract(config, cells, out)
    corner_list = [corner for corner in design_corners(design) if corner.name in extracted.CORNERS]
    if [corner.name for corner in corner_list] != list(extracted.CORNERS):
        raise CornerError(f"{limits_path(design)}: the corners {', '.join(extracted.CORNERS)} are not all listed")
    found = extracted.study(corner_list, record, sizes.load(out / "sizing.json"), out, cmloop.BENCH.read_text(),
                            netlists, out / "extracted")
    rows = {row["name"]: row for row in spec.read_toml(Path(config), SpecError)["spec"]}
    text = extracted.describe(found, record, extracted.CORNERS, list(cells), extracted.held(record["order"]),
                              command, (rows["cm_pm"]["min"], rows["cm_ugf"]["min"]))
    path = Path("doc/reports") / f"{design.name}_extracted.txt"
    path.write_text(text + "\n")
    print(text)
    print(f"wrote {path}")


def cmd_op(design):
    out = build_dir(design)
    gm = sizes.load(out / "sizing.json")
    extra = sizes.load_extra(out / "sizing.json")
    figures, extracted = unit_bench.gm_op_both(gm, out / "rxlpf_gm.spice", f"signoff/{design.name}.toml", out,
                                               iref=extra["tail_reference_a"], vcm=extra["input_cm_v"])
    print("running ngspice: rxlpf_gm DC transfer and noise at tt, schematic", flush=True)
    measured = unit_bench.gm_checks(gm, out / "rxlpf_gm.spice", out / "gm_checks", extra["tail_reference_a"],
                                    extra["input_cm_v"], figures)
    report = unit_bench.describe_op(figures, extracted) + "\n\n" + unit_bench.describe_check(
        sizes.load_prediction(out / "sizing.json"), measured)
    (out / "gm_op.txt").write_text(report + "\n")
    print(report)


def cmd_budget(design):
    """The noise bench at tt, then each group's share of its noise at the code it chose"""
    from .benches import noise_budget

    out = build_dir(design)
    order = nodes.read(out / "ladder.json")["order"]
    command = f"python -m hodgmcsizer budget {design.path}"
    print(f"running ngspice: {noise_bench.BENCH} at tt, then every device's noise at the code it chose", flush=True)
    found = noise_budget.study(tt_corner(design), out, out / "noise_budget", order, design.trim_bits, command)
    text = noise_budget.describe(found, limit(design, "noise", "max"), command)
    path = out / "noise_budget.txt"
    path.write_text(text + "\n")
    print(text)
    print(f"wrote {path}; doc/reports/{design.name}_noise.txt is its committed copy")


STAGES = {"tables": cmd_tables, "prototype": cmd_prototype, "sizing": cmd_sizing, "ladder": cmd_ladder, "bias": cmd_bias,
          "firstcut": cmd_firstcut, "netlist": cmd_netlist, "layout": cmd_layout, "area": cmd_area, "pictures": cmd_pictures, "op": cmd_op, "core": cmd_core,
          "benches": cmd_benches, "loops": cmd_loops, "rejection": cmd_rejection,
          "crossings": cmd_crossings, "budget": cmd_budget, "supplypath": cmd_supplypath,
          "extracted": cmd_extracted}
BUILD = ("tables", "prototype", "sizing", "ladder", "bias", "netlist", "benches", "layout", "area")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hodgmcsizer", description="gm-C filters on SKY130")
    parser.add_argument("stage", choices=[*STAGES, "build"])
    parser.add_argument("spec", nargs="?", default="specs/rxlpf.toml")
    parser.add_argument("--cells", help="extracted stage: the cells to extract, by commas; the rest stay schematic")
    args = parser.parse_args(argv)
    if args.cells is not None and args.stage != "extracted":
        parser.error("--cells belongs to the extracted stage")
    try:
        design = spec.load(args.spec)
        if args.stage == "extracted":
            cmd_extracted(design, None if args.cells is None else [c for c in args.cells.split(",") if c])
            return 0
        stages = BUILD if args.stage == "build" else [args.stage]
        for stage in stages:
            STAGES[stage](design)
    except (SpecError, SizeError, KitError, LayoutError, SimError, CornerError, TableError, SizingError,
            SpreadError, PrototypeError, LadderError, LoadError, NodeError, MeasureError, CoreError, LoopError,
            BiasError, CapsError, AcError, RunError, StartupError, DistortionError, HarmonicError, PathError,
            ExtractError) as error:
        print(f"hodgmcsizer: {error}", file=sys.stderr)
        return 1
    return 0

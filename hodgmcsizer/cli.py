"""hodgmcsizer command line"""

import argparse
import sys
from pathlib import Path

from . import corners, firstcut, layout, netlist, passives, runner, sim, sizes, sizing, spec, tables
from .corners import CornerError
from .kit import KitError
from .layout import LayoutError
from .passives import SpreadError
from .sim import SimError
from .sizes import SizeError
from .sizing import SizingError
from .spec import SpecError
from .tables import TableError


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
    found = tables.load_all(corner_list, tables.load_grid(design.path), out / "tables")
    results = runner.run_all(passives.jobs(corner_list), out / "tables")
    gm, prediction, windows, ratios, lengths = sizing.study(design, targets, corner_list, found, results)
    text, empty = sizing.report(design, targets, corner_list, gm, prediction, windows, ratios,
                                passives.describe(results, order=[c.name for c in corner_list]),
                                limit(design, "idd", "max"), lengths)
    sizes.dump(out / "sizing.json", gm, {"tail_reference_a": prediction["tail_reference"],
                                         "input_cm_v": design.input_cm_v,
                                         "prediction": prediction, "windows": windows})
    (out / "sizing_report.txt").write_text(text)
    print(text, end="")
    print(f"wrote {out / 'sizing.json'} and {out / 'sizing_report.txt'}")
    if empty:
        print(f"the common-mode window is empty at {', '.join(empty)}")


def cmd_netlist(design):
    out = build_dir(design)
    gm = sizes.load(out / "sizing.json")
    path = out / "rxlpf_gm.spice"
    path.write_text(netlist.gm_schematic(gm))
    print(f"wrote {path}")


def cmd_layout(design):
    out = build_dir(design)
    gm = sizes.load(out / "sizing.json")
    print("running magic on rxlpf_gm")
    script, gds = layout.write(gm, design.kit, out)
    print(f"wrote {script} and {gds}")


def cmd_op(design):
    out = build_dir(design)
    gm = sizes.load(out / "sizing.json")
    extra = sizes.load_extra(out / "sizing.json")
    figures, extracted = sim.gm_op_both(gm, out / "rxlpf_gm.spice", f"signoff/{design.name}.toml", out,
                                        iref=extra["tail_reference_a"], vcm=extra["input_cm_v"])
    print("running ngspice: rxlpf_gm DC transfer and noise at tt, schematic", flush=True)
    measured = sizing.gm_checks(gm, out / "rxlpf_gm.spice", out / "gm_checks", extra["tail_reference_a"],
                             extra["input_cm_v"], figures)
    report = sim.describe_op(figures, extracted) + "\n\n" + sizing.describe_check(
        sizes.load_prediction(out / "sizing.json"), measured)
    (out / "gm_op.txt").write_text(report + "\n")
    print(report)


STAGES = {"tables": cmd_tables, "sizing": cmd_sizing, "firstcut": cmd_firstcut, "netlist": cmd_netlist,
          "layout": cmd_layout, "op": cmd_op}
BUILD = ("tables", "sizing", "netlist", "layout")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hodgmcsizer", description="gm-C filters on SKY130")
    parser.add_argument("stage", choices=[*STAGES, "build"])
    parser.add_argument("spec", nargs="?", default="specs/rxlpf.toml")
    args = parser.parse_args(argv)
    try:
        design = spec.load(args.spec)
        stages = BUILD if args.stage == "build" else [args.stage]
        for stage in stages:
            STAGES[stage](design)
    except (SpecError, SizeError, KitError, LayoutError, SimError, CornerError, TableError, SizingError,
            SpreadError) as error:
        print(f"hodgmcsizer: {error}", file=sys.stderr)
        return 1
    return 0

"""hodgmcsizer command line"""

import argparse
import sys
from pathlib import Path

from . import firstcut, layout, netlist, sim, sizes, spec
from .kit import KitError
from .layout import LayoutError
from .sim import SimError
from .sizes import SizeError
from .spec import SpecError


def build_dir(design):
    return Path("build") / design.name


def cmd_firstcut(design):
    calc = firstcut.from_spec(design)
    out = build_dir(design)
    sizes.dump(out / "sizing.json", calc.sizes, {"tail_current_a": calc.id, "input_cm_v": design.input_cm_v})
    (out / "handcalc.txt").write_text(firstcut.describe(calc) + "\n")
    print(firstcut.describe(calc))
    print(f"wrote {out / 'sizing.json'}")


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
                                        iref=extra["tail_current_a"], vcm=extra["input_cm_v"])
    report = sim.describe_op(figures, extracted)
    (out / "gm_op.txt").write_text(report + "\n")
    print(report)


STAGES = {"firstcut": cmd_firstcut, "netlist": cmd_netlist, "layout": cmd_layout, "op": cmd_op}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hodgmcsizer", description="gm-C filters on SKY130")
    parser.add_argument("stage", choices=[*STAGES, "build"])
    parser.add_argument("spec", nargs="?", default="specs/rxlpf.toml")
    args = parser.parse_args(argv)
    try:
        design = spec.load(args.spec)
        stages = ["firstcut", "netlist", "layout"] if args.stage == "build" else [args.stage]
        for stage in stages:
            STAGES[stage](design)
    except (SpecError, SizeError, KitError, LayoutError, SimError) as error:
        print(f"hodgmcsizer: {error}", file=sys.stderr)
        return 1
    return 0

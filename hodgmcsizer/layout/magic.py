"""Magic Tcl writer: the script and GDS of a cell"""

import os
import subprocess
from pathlib import Path

from .. import kit
from ..cells import bias, bias_layout, core_layout, gm, replica_layout
from ..cells import load, load_layout
from ..render import render
from .drawing import LayoutError

# Reader of the sizes and placer of each cell
PLACERS = {
    "rxlpf_gm": (gm.gm_from_dict, gm.place),
    "rxlpf_gmt": (gm.gm_from_dict, gm.place),
    **{f"rxlpf_load{node}": (load.load_from_dict, load_layout.place) for node in (1, 2, 3)},
    "rxlpf_replica": (replica_layout.layout_from_dict, replica_layout.place),
    "rxlpf_bias": (bias.from_dict, bias_layout.place),
    "rxlpf_core": (core_layout.parts_from_dict, core_layout.place),
}


def tcl(drawing, gds_path):
    return render("layout.tcl.j2", drawing=drawing, gds=str(gds_path))


def run_magic(script_path, work, timeout=300):
    rc = kit.magicrc()
    env = dict(os.environ)
    try:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(Path(script_path).resolve())],
                                cwd=work, env=env, capture_output=True, text=True, timeout=timeout,
                                stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise LayoutError("magic is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise LayoutError(f"magic did not finish {script_path.name} in {timeout} s") from error
    log = Path(work) / (Path(script_path).stem + ".magic.log")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "LAYOUT DONE" not in result.stdout:
        raise LayoutError(f"magic failed on {script_path} (see {log})")
    return log


def write(sizes, kit_name, out_dir, cell="rxlpf_gm", run=True):
    """Write the cell's Magic Tcl and, with run, its GDS"""
    if cell not in PLACERS:
        raise LayoutError(f"no placer for cell {cell}; known: {', '.join(PLACERS)}")
    read, place = PLACERS[cell]
    if isinstance(sizes, dict):
        sizes = read(sizes)
    drawing = place(sizes, kit_name, cell)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    gds = out_dir / f"{cell}.gds"
    script = out_dir / f"{cell}.tcl"

    # Magic makes an empty sub-cell where its .mag is missing, so refuse the run instead
    missing = [use.cell for use in drawing.uses if not (out_dir / f"{use.cell}.mag").is_file()]
    if run and missing:
        raise LayoutError(f"{cell} uses {', '.join(missing)}, which has no .mag in {out_dir}; write it first")
    script.write_text(tcl(drawing, gds.resolve()))
    if run:
        run_magic(script, out_dir)
        if not gds.is_file():
            raise LayoutError(f"magic wrote no {gds}")
    return script, gds

"""Layout stage: Magic Tcl and GDS of a cell"""

from pathlib import Path

from . import place_gm
from .drawing import LayoutError, run_magic, tcl
from .sizes import gm_from_dict

# Reader of the sizes and placer of each cell
PLACERS = {
    "rxlpf_gm": (gm_from_dict, place_gm.place),
    "rxlpf_gmt": (gm_from_dict, place_gm.place),
}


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
    script.write_text(tcl(drawing, gds.resolve()))
    if run:
        run_magic(script, out_dir)
        if not gds.is_file():
            raise LayoutError(f"magic wrote no {gds}")
    return script, gds

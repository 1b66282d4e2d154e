"""Bounding boxes of a GDS top cell and of its generator devices, for klayout -b -r"""

# Run as klayout -b -r gds_boxes.py -rd gds=CELL.gds; KLayout's own Python provides klayout.db,
# and the script prints one JSON line
import json

import klayout.db as db

PREFIX = "sky130_fd_pr__"


def boxes(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        return {"error": f"cannot read {path}: {error}"}
    tops = layout.top_cells()
    if len(tops) != 1:
        return {"error": f"{path} has {len(tops)} top cells"}
    top = tops[0]
    box = top.dbbox()
    devices = []
    found = top.begin_instances_rec()
    while not found.at_end():
        cell = layout.cell(found.inst_cell().cell_index())
        if cell.name.startswith(PREFIX):
            placed = cell.bbox().transformed(found.trans() * found.inst_trans()).to_dtype(layout.dbu)
            devices.append({"cell": cell.name, "box": [placed.left, placed.bottom, placed.right, placed.top]})
        found.next()
    return {"cell": top.name, "box": [box.left, box.bottom, box.right, box.top], "devices": devices}


print(json.dumps(boxes(gds)))  # noqa: F821, gds is set by -rd

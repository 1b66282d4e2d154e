"""A small GDS of known boxes for the area tests, for klayout -b -r"""

# Run as klayout -b -r area_cell.py -rd out=FILE.gds. The top cell area_test is 40 x 20 um and
# places the nfet box (2 x 3 um) twice and the pfet box (4 x 5 um) once, with one resistor box.
import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
metal = layout.layer(68, 20)
top = layout.create_cell("area_test")
top.shapes(metal).insert(db.DBox(0, 0, 40, 20))
boxes = {"sky130_fd_pr__nfet_01v8_lvt_TEST": (2, 3), "sky130_fd_pr__pfet_01v8_lvt_TEST": (4, 5),
         "sky130_fd_pr__res_high_po_0p69_TEST": (1, 10)}
cells = {}
for name, (w, h) in boxes.items():
    cell = layout.create_cell(name)
    cell.shapes(metal).insert(db.DBox(0, 0, w, h))
    cells[name] = cell
for name, x in (("sky130_fd_pr__nfet_01v8_lvt_TEST", 1), ("sky130_fd_pr__nfet_01v8_lvt_TEST", 5),
                ("sky130_fd_pr__pfet_01v8_lvt_TEST", 10), ("sky130_fd_pr__res_high_po_0p69_TEST", 20)):
    top.insert(db.DCellInstArray(cells[name].cell_index(), db.DTrans(db.DVector(x, 1))))
layout.write(out)  # noqa: F821, out is set by -rd
print("wrote", out)  # noqa: F821

"""A picture of a GDS cell with the kit's layer colours, for klayout -b -r"""

# Run as klayout -b -r gds_picture.py -rd gds=CELL.gds -rd png=CELL.png -rd lyp=KIT.lyp -rd width=PIXELS.
# The height follows the cell's aspect ratio. Prints "saved PNG" when done.
import klayout.db as db
import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(gds, False)  # noqa: F821, set by -rd
view.load_layer_props(lyp)  # noqa: F821
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
pixels = int(width)  # noqa: F821
height = max(200, int(pixels * box.height() / max(box.width(), 1e-3)))
view.save_image(png, pixels, height)  # noqa: F821
print("saved", png)  # noqa: F821

# PNG of the drawn blocks side by side, in the kit's layer colours:
# klayout -zz -rd files='A.gds B.gds' -rd png=doc/core.png -r layout/picture.py
import os
import tempfile
import pya

core = pya.Layout()
top = core.create_cell("core")
x = 0
for path in files.split():
    block = pya.Layout()
    block.read(path)
    cell = core.create_cell(block.top_cell().name)
    cell.copy_tree(block.top_cell())
    box = cell.bbox()
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x - box.left, -box.bottom)))
    x += box.width() + int(5 / core.dbu)

handle, merged = tempfile.mkstemp(suffix=".gds")
os.close(handle)
core.write(merged)
view = pya.LayoutView()
view.load_layout(merged, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1200, 700)
os.remove(merged)

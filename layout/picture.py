# PNG of a drawn block from its GDS, in the kit's layer colours:
# klayout -zz -rd gds=build/layout/CELL.gds -rd png=doc/CELL.png -r layout/picture.py
import os
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, int(width) if "width" in globals() else 900, int(height) if "height" in globals() else 900)

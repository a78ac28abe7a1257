# Magic's tech for the kit writes an rppd without its EXTBlock marker (111/0), which the kit's
# LVS needs to see the resistor, so the marker is added here over each resistor cell, with
# the margins of the kit's own PCell around its bodies (PolyRes, 128/0).
import pya

# klayout -zz -rd files='A.gds B.gds' -r layout/extblock.py
for path in files.split():
    layout = pya.Layout()
    layout.read(path)
    body = layout.find_layer(128, 0)
    if body is None:
        continue
    marker = layout.layer(111, 0)
    scale = layout.dbu
    for cell in layout.each_cell():
        region = pya.Region(cell.shapes(body))
        if region.is_empty():
            continue
        grown = region.sized(int(round(0.2 / scale)), int(round(0.61 / scale)), 2)
        cell.shapes(marker).insert(grown.bbox())
    layout.write(path)

# Picture of a drawn cell, in the kit's layer colours
import os

import pya

layers = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
if not os.path.isfile(layers):
    raise SystemExit(f"error: no layer properties at {layers}")

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()

# a part of the cell alone, as x0,y0,x1,y1 in um
if "clip" in globals():
    x0, y0, x1, y1 = (float(value) for value in clip.split(","))
    window = pya.DBox(x0, y0, x1, y1).to_itype(layout.dbu)
    top = layout.cell(layout.clip(top.cell_index(), window))
bounds = top.bbox()

# A strip is too tall for one picture, so it is cut into bands laid side by side,
# the top band on the left.
bands = int(globals().get("fold", "1"))
if bands > 1:
    picture = layout.create_cell("picture")
    band = (bounds.height() + bands - 1) // bands
    gap = bounds.width() // 2
    for k in range(bands):
        top_edge = bounds.top - k * band
        piece = layout.clip(top.cell_index(), pya.Box(bounds.left, top_edge - band, bounds.right, top_edge))
        shift = pya.Trans(k * (bounds.width() + gap) - bounds.left, band - top_edge)
        picture.insert(pya.CellInstArray(piece, shift))
    top = picture

view = pya.LayoutView()
view.show_layout(layout, False)
view.load_layer_props(layers)
view.active_cellview().cell = top
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
box = top.dbbox()
width = 1200
height = max(200, min(1600, int(width * box.height() / max(box.width(), 1e-9))))
view.save_image_with_options(png, width, height, 0, 0, 0, pya.DBox(), False)
print(f"picture: {png}")

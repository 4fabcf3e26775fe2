# Picture of the drawn core, in the kit's layer colours
import os

import pya

layers = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
if not os.path.isfile(layers):
    raise SystemExit(f"error: no layer properties at {layers}")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image_with_options(png, 300, 1000, 0, 0, 0, pya.DBox(), False)
print(f"core picture: {png}")

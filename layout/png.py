# Layout picture

import os

import pya

gds = globals().get("gds") or "build/layout/chain.gds"
path = globals().get("out") or "doc/chain_layout.png"
width, height = int(globals().get("width") or 900), int(globals().get("height") or 420)

# draw with the kit's layer colours, every layer shown
view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(path, width, height)
print(f"png.py: wrote {path}")

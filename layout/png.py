"""Picture of a GDS with the kit's layer colours, for the docs."""

import os
import pya

gds = globals().get("gds", "build/layout/mcore.gds")
out = globals().get("out", "doc/mcore_layout.png")
width = int(globals().get("width", "1200"))
height = int(globals().get("height", "900"))

if not os.path.exists(gds):
    raise SystemExit(f"no layout at {gds}")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(out, width, height)
print(f"wrote {out}")

# KLayout batch script: a PNG of the pair cell with the kit's layer colours.
#   klayout -zz -rd gds=build/layout/rings_pair.gds -rd png=OUT.png -r layout/picture.py
import os
import sys

import pya

for name in ("gds", "png"):
    if name not in globals():
        sys.exit(f"picture.py: -rd {name}=... is missing")
if not os.path.isfile(gds):
    sys.exit(f"picture.py: no layout {gds}")

props = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(props)
view.max_hier()

# Fill, wells and implants hide the devices at this scale
hidden = {"31/0", "14/0", "7/0", "40/0", "46/21"}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    node.visible = node.source.split("@")[0] not in hidden
    layer.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 2000, 1000)

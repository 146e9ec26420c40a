# Layout picture from a GDS

import os
import sys

import klayout.lay as lay

# Render one GDS to a PNG with the kit's layer colours
if len(sys.argv) != 3:
    sys.exit("usage: render.py GDS PNG")
source, target = sys.argv[1:]
if not os.path.isfile(source):
    sys.exit(f"render: no GDS at {source}")
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
if not os.path.isfile(properties):
    sys.exit(f"render: no layer properties at {properties}")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(source)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(target, 800, 450)
print(f"render: wrote {target}")

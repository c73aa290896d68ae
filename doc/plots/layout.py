# Sub-ADC layout plot
# Run with KLayout's Python after make layout: $PYTHON_EXE doc/plots/layout.py
import os
import sys

import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
gds = os.path.join(root, "build", "layout", "pigmet_subadc.gds")
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
png = os.path.join(root, "doc", "plots", "layout.png")

# load the layout that make layout wrote
if not os.path.exists(gds):
    sys.exit(f"layout.py: {gds} is missing, run make layout first")
print(f"layout.py: reading {gds}")
view = lay.LayoutView()
view.load_layout(gds, True)
if os.path.exists(layers):
    view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# write a small image on white
view.set_config("background-color", "#ffffff")
view.save_image(png, 1000, 820)
print(f"layout.py: wrote {png}")

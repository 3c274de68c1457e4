# Core layout picture
# Writes docs/core-layout.png from build/layout/core.gds with the kit's layer colours.
# Run: klayout -zz -r layout/png.py (KLAYOUT_PATH set to the kit's klayout folder)
import os
import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout("build/layout/core.gds", "sg13g2", False)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image_with_options("docs/core-layout.png", 900, 680, 0, 1, 0, pya.DBox(), False)
print("docs/core-layout.png: %d bytes" % os.path.getsize("docs/core-layout.png"))

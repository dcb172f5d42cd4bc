# Picture of a drawn cell for the docs, with the PDK's layer colours
#
# Run as: klayout -zz -rd gds=build/gds/int1.gds -rd png=doc/int1_layout.png -r layout/plot.py
import os

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 800, 800)

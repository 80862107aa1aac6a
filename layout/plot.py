import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()

# text, marker and outline layers would cover the devices
for layer in view.each_layer():
    if layer.source_layer in (189, 63, 52, 51, 26):
        layer.visible = False

box = view.box()
width = 800
view.save_image(png, width, round(width * box.height() / box.width()))

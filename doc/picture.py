import os

import pya

lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

for name in cells.split():
    view = pya.LayoutView()
    view.load_layout(os.path.join(gds_dir, name + ".gds"), 0)
    view.load_layer_props(lyp)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(os.path.join(out_dir, name + ".png"), 1200, 1000)
    print("wrote " + os.path.join(out_dir, name + ".png"))

import os
import sys

import klayout.lay as lay

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def main(gds=os.path.join(ROOT, "build", "layout", "switch_core.gds"),
         png=os.path.join(ROOT, "doc", "switch_core_layout.png")):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.save_image(png, 1000, 440)
    print(png)


if __name__ == "__main__":
    main(*sys.argv[1:])

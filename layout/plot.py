"""Layout picture of the drawn core"""
import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYERS = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "gds", "fescue_amp.gds")
    png = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "doc", "plots", "fescue_amp_layout.png")
    if not os.path.exists(gds):
        sys.exit("plot: no layout at %s, run make gds first" % gds)
    if not os.path.exists(LAYERS):
        sys.exit("plot: no layer properties under $PDK_ROOT")

    # load the layout with the kit's colours
    print("plot: reading", os.path.relpath(gds, ROOT))
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()

    # write a small picture for the docs
    os.makedirs(os.path.dirname(png), exist_ok=True)
    view.save_image(png, 900, 700)
    print("plot: wrote", os.path.relpath(png, ROOT))


if __name__ == "__main__":
    main()

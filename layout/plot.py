"""Layout picture of the drawn core"""
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYERS = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
WIDTH = 1100
CAPTION_HEIGHT = 30
MARGIN = 8.0
SCALE_BAR = 20.0
CAPTION = "Drawn by make layout-plot from build/gds/fescue_amp.gds"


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
    extent = view.active_cellview().cell.dbbox()

    # render a box of the picture's own aspect, so that pixels map to microns exactly
    per_um = WIDTH / (extent.width() + 2 * MARGIN)
    height = round((extent.height() + 2 * MARGIN) * per_um)
    shown = db.DBox(extent.left - MARGIN, extent.bottom - MARGIN,
                    extent.right + MARGIN, extent.bottom - MARGIN + height / per_um)
    with tempfile.TemporaryDirectory() as scratch:
        raw = os.path.join(scratch, "raw.png")
        view.save_image_with_options(raw, WIDTH, height, 0, 0, 0, shown, False)
        image = plt.imread(raw)

    # add a scale bar and the caption
    figure = plt.figure(figsize=(WIDTH / 100, (height + CAPTION_HEIGHT) / 100), dpi=100)
    axes = figure.add_axes((0, CAPTION_HEIGHT / (height + CAPTION_HEIGHT), 1, height / (height + CAPTION_HEIGHT)))
    axes.imshow(image)
    axes.set_axis_off()
    x0 = MARGIN * per_um
    y0 = height - MARGIN * per_um / 2
    axes.plot([x0, x0 + SCALE_BAR * per_um], [y0, y0], color="black", linewidth=3)
    axes.text(x0 + SCALE_BAR * per_um + 6, y0, "%g um" % SCALE_BAR, va="center", fontsize=9)
    figure.text(0.01, 0.5 * CAPTION_HEIGHT / (height + CAPTION_HEIGHT),
                "fescue_amp, %.1f x %.1f um. %s" % (extent.width(), extent.height(), CAPTION),
                va="center", fontsize=9)

    os.makedirs(os.path.dirname(png), exist_ok=True)
    figure.savefig(png, dpi=100)
    print("plot: wrote %s, %d kB" % (os.path.relpath(png, ROOT), os.path.getsize(png) // 1024))


if __name__ == "__main__":
    main()

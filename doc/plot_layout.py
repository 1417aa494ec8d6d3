"""Render the drawn core's GDS to a small PNG for the datasheet, with the kit's layer colours."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                                "tech", "sg13g2.lyp")


def render(gds, png, width=900):
    if not os.path.isfile(gds):
        sys.exit(f"plot_layout: no layout at {gds}")
    view = lay.LayoutView()
    view.load_layout(gds)
    if os.path.isfile(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(png, width, height)
    print(f"plot_layout: {png} ({box.width():.1f} x {box.height():.1f} um)")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py FILE.gds OUT.png")
    render(sys.argv[1], sys.argv[2])

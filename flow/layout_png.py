"""Render the routed pll_ctrl from the flow's final GDS to doc/flow_layout.png, a generated file."""
import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

FINAL_GDS = Path("results/ihp-sg13g2/pll_ctrl/base/6_final.gds")
LAYER_PROPERTIES = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/ihp-sg13g2/sg13g2.lyp"
SIZE_LIMIT = 200_000  # bytes


def render(gds, png, width):
    if not gds.is_file():
        sys.exit(f"layout_png: no GDS at {gds}")
    if not LAYER_PROPERTIES.is_file():
        sys.exit(f"layout_png: no layer properties at {LAYER_PROPERTIES}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(str(gds))
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(200, round(width * box.height() / box.width()))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)

    # Each retry halves the pixel count, since a dense routed block compresses poorly.
    if png.stat().st_size > SIZE_LIMIT:
        if width <= 300:
            sys.exit(f"layout_png: {png} stays over {SIZE_LIMIT} bytes")
        render(gds, png, round(width / 1.41))
        return
    print(f"layout_png: {png} ({box.width():.1f} x {box.height():.1f} um, {png.stat().st_size} bytes)")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", type=Path, default=Path(__file__).resolve().parent.parent / "build/flow")
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parent.parent / "doc/flow_layout.png")
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args()
    render(args.work / FINAL_GDS, args.out, args.width)


if __name__ == "__main__":
    main()

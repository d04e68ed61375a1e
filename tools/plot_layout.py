"""Render the stage-1 layout to a small PNG with KLayout's layout view."""
import argparse
import os
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="GDS written by layout/stage1.tcl")
    parser.add_argument("png", help="image to write")
    parser.add_argument("--width", type=int, default=1000)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)
    size = os.path.getsize(args.png)
    print(f"wrote {args.png}: {args.width} x {height} px, {size / 1000:.0f} kB, {box.width():.1f} x {box.height():.1f} um")
    if size > 300_000:
        sys.exit(f"{args.png} is over 300 kB")


if __name__ == "__main__":
    main()

# Layout picture
import argparse
import os
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Write a PNG of a GDS with the PDK's layer colours.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=600)
    parser.add_argument("--height", type=int, default=700)
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        print(f"plot_layout: error: {args.gds} is missing, run make layout first", file=sys.stderr)
        return 1
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(properties):
        print(f"plot_layout: error: layer properties {properties} are missing", file=sys.stderr)
        return 1

    # draw every layer of the top cell
    view = lay.LayoutView()
    view.load_layout(args.gds)
    view.load_layer_props(properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(args.png, args.width, args.height)
    print(f"plot_layout: wrote {args.png}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

# Routed controller layout image

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
IMAGE = ROOT / "doc" / "controller_layout.png"
SIZE = 640
SIZE_LIMIT_BYTES = 200_000

# Routing layers (GDS layer, colour)
METALS = [("M2", 20, 0x4a7fd0), ("M3", 30, 0x4fa35a), ("M4", 40, 0xd08a2c),
          ("M5", 50, 0xb04fb0), ("M6", 60, 0x2fb0b0), ("M7", 70, 0xc84040)]


def main():
    parser = argparse.ArgumentParser(description="Draw the routed controller from a flow folder.")
    parser.add_argument("out", help="output folder that flow/run.py was given")
    parser.add_argument("--image", default=str(IMAGE), help="PNG to write")
    args = parser.parse_args()

    gds = Path(args.out) / "orfs" / "results" / "asap7" / "dll_ctrl" / "base" / "6_final.gds"
    if not gds.is_file():
        sys.exit(f"layout: missing {gds}")

    # Draw the routing layers only
    # The cells' own layers and the fill cover the core evenly and hide the wires.
    print(f"layout: reading {gds}", flush=True)
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.clear_layers()
    for name, layer, colour in METALS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/0@1"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 1
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.image, SIZE, SIZE)

    size = Path(args.image).stat().st_size
    print(f"layout: wrote {args.image}, {size} bytes", flush=True)
    if size > SIZE_LIMIT_BYTES:
        sys.exit(f"layout: the image is over {SIZE_LIMIT_BYTES} bytes")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Layout picture"""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# layers shown, as (layer, datatype, colour); the wells and implants are left out
LAYERS = [
    (66, 20, 0x9a9a9a),   # poly
    (65, 20, 0x2e8b57),   # diffusion
    (68, 20, 0x1f77b4),   # metal1
    (69, 20, 0xd62728),   # metal2
    (70, 20, 0x9467bd),   # metal3
    (71, 20, 0xff7f0e),   # metal4
    (89, 44, 0x8c564b),   # MIM capacitor
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--height", type=int, default=700)
    args = parser.parse_args(argv)

    # load the cell and show the routing layers only
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(args.gds, True)
    view.max_hier()
    layout = view.cellview(index).layout()
    for layer, datatype, colour in LAYERS:
        if layout.find_layer(layer, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    view.save_image(args.png, args.width, args.height)
    print(f"layout_png: wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# render_png.py    Plot of the core layout for the documents
# ----------------------------------------------------------------------------

import argparse

import klayout.lay as lay

# layer, datatype, fill colour, dither pattern
STYLE = [
    (65, 20, 0x00cc66, 5), (65, 44, 0x66aa33, 5), (66, 20, 0xdd2222, 5),
    (67, 20, 0x9966ff, 9), (68, 20, 0x3366ff, 9), (69, 20, 0xff33cc, 10),
    (70, 20, 0x00cccc, 11), (89, 44, 0xffaa00, 2), (71, 20, 0xcccc00, 12),
    (72, 20, 0x888888, 13),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1000)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.clear_layers()
    for layer, datatype, colour, dither in STYLE:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()

    box = view.cellview(0).layout().top_cell().dbbox()
    height = int(args.width * box.height() / box.width())
    view.zoom_box(box.enlarged(2.0, 2.0))
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()

"""Render a GDS layout to a PNG, one colour a layer."""

import argparse

import klayout.db as db
import klayout.lay as lay

# LAYERS
# sky130 GDS layer, datatype and colour, drawn bottom first
LAYERS = [
    ((64, 20), 0x9FB8D8, "nwell"),
    ((65, 20), 0x3CB043, "diff"),
    ((65, 44), 0x3CB043, "tap"),
    ((66, 20), 0xD03030, "poly"),
    ((67, 20), 0x8A4FBF, "li1"),
    ((68, 20), 0x2F6FD0, "met1"),
    ((69, 20), 0xD08A2F, "met2"),
    ((70, 20), 0x2FB8B8, "met3"),
    ((71, 20), 0xB03090, "met4"),
    ((89, 44), 0x505050, "capm"),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=900)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.width, args.height)


if __name__ == "__main__":
    main()

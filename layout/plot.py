#!/usr/bin/env python3
# ==============================================================================
# plot.py  picture of the drawn core for doc/core_layout.png
# ==============================================================================

import sys

import klayout.lay as lay

WIDTH        = 1200
OVERSAMPLING = 2

# Drawn bottom up. Wells, implants and markers are left out, so the devices
# and the wiring stay readable at this scale.
LAYERS = [
    # layer      colour    fill
    ((64, 20), 0xe6e6e6, "solid"),     # nwell
    ((65, 20), 0x3cb043, "solid"),     # diffusion
    ((65, 44), 0x8fbc8f, "solid"),     # tap
    ((66, 20), 0xd62728, "solid"),     # poly
    ((68, 20), 0x1f5fbf, "dense"),     # met1
    ((69, 20), 0xc040c0, "dense"),     # met2
    ((70, 20), 0xff9a1f, "sparse"),    # met3
    ((89, 44), 0x7b3f1e, "solid"),     # MIM
    ((71, 20), 0x10b0c8, "sparse"),    # met4
]

STIPPLES = {
    "dense":  ["1101", "1011", "0111", "1110"],
    "sparse": ["1000", "0100", "0010", "0001"],
}


def save_picture(source, target, layers, width=WIDTH):
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.clear_layers()
    view.max_hier()
    patterns = {name: view.add_stipple(name, rows) for name, rows in STIPPLES.items()}
    patterns["solid"] = 0
    for (layer, datatype), colour, fill in layers:
        properties = lay.LayerProperties()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = patterns[fill]
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    height = round(width * box.height() / box.width())
    view.save_image_with_options(target, width, height, 0, OVERSAMPLING, 0, box, False)


def main():
    save_picture(sys.argv[1], sys.argv[2], LAYERS)


if __name__ == "__main__":
    main()

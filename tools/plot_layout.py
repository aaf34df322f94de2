#!/usr/bin/env python3
"""Writes doc/layout.png, a view of one corner of the drawn array with its pass row."""
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

# Front-end and first-metal layers filled, the node plates (capm) and the metal 4 straps of their
# top plates as outlines only, so that metal 2 and the plates do not hide the cells.
SHOWN = {
    (64, 20): ("nwell", 0x8080ff, 0x2020a0, 5),
    (65, 20): ("diff", 0x40c040, 0x107010, 0),
    (65, 44): ("tap", 0xc0a040, 0x705010, 0),
    (66, 20): ("poly", 0xff4040, 0xa01010, 0),
    (66, 44): ("licon", 0x202020, 0x000000, 0),
    (67, 20): ("li", 0xb040ff, 0x6010a0, 9),
    (68, 20): ("met1", 0x40a0ff, 0x1060a0, 10),
    (69, 20): ("met2", 0xff9020, 0xa05000, 11),
    (89, 44): ("capm", 0xffffff, 0x000000, 1),
    (71, 20): ("met4", 0xffffff, 0xd02090, 1),
}


def main():
    gds, png = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), (name, fill, frame, pattern) in SHOWN.items():
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = fill
        properties.frame_color = frame
        properties.dither_pattern = pattern
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    # two columns by two rows at the lower left, with the pass row and the pins
    view.zoom_box(db.DBox(-1.8, -2.6, 10.4, 7.4))
    view.save_image(png, 1100, 900)
    print(f"{png}: {os.path.getsize(png)} bytes")


if __name__ == "__main__":
    pathlib.Path(sys.argv[2]).parent.mkdir(parents=True, exist_ok=True)
    main()

"""Picture of a drawn layout, for the docs.

    $PYTHON_EXE layout/png.py build/gds/dunsar_comppair.gds doc/comppair-layout.png [HEIGHT]

Draws the GDS's top cell with the SKY130 layers that matter to a reader (wells, diffusion, poly,
local interconnect, metal 1 to 4, the vias), on a white ground, HEIGHT pixels tall (1600 unless given).
"""
import sys

import klayout.db as db
import klayout.lay as lay

# (layer, datatype, name, fill colour, dither pattern: 0 solid, 1 hollow, 2..  hatched)
LAYERS = [
    (64, 20, "nwell", 0xB0B0E0, 5),
    (65, 20, "diff", 0x40A040, 0),
    (65, 44, "tap", 0x70C070, 0),
    (66, 20, "poly", 0xD03030, 0),
    (67, 20, "li1", 0xB060E0, 0),
    (68, 20, "met1", 0x3070F0, 0),
    (69, 20, "met2", 0xE0A020, 0),
    (70, 20, "met3", 0x20C0C0, 0),
    (71, 20, "met4", 0x909090, 0),
    (68, 44, "via1", 0x000000, 0),
    (69, 44, "via2", 0x404040, 0),
]


def main(gds, png, height=1600):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    view.clear_layers()
    for (ln, dt, name, color, dither) in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{ln}/{dt}@{index + 1}"
        props.name = name
        props.fill_color = color
        props.frame_color = color
        props.dither_pattern = dither
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    width = max(200, int(height * box.width() / box.height()))
    view.save_image_with_options(png, width, height, 0, 0, 0, box.enlarged(1.0, 1.0), False)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: png.py LAYOUT.gds OUT.png [HEIGHT]")
    main(sys.argv[1], sys.argv[2], *(int(a) for a in sys.argv[3:]))

"""Writes doc/mt_core_layout.png, a picture of the mt_core layout, from its GDS."""

import sys

import klayout.lay as lay

SHOWN = {
    (64, 20): ("nwell", 0x808080),
    (65, 20): ("diff", 0x20a020),
    (66, 20): ("poly", 0xd02020),
    (67, 20): ("li", 0x9040c0),
    (68, 20): ("met1", 0x2060e0),
    (69, 20): ("met2", 0xe0a000),
    (70, 20): ("met3", 0x00b0b0),
}


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), (name, color) in SHOWN.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = color
        props.frame_color = color
        props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    view.save_image(png, 1600, round(1600 * box.height() / box.width()) + 40)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

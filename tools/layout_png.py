import sys

import klayout.db as db
import klayout.lay as lay

COLOURS = {
    (31, 0): 0x99c2ff, (1, 0): 0x33aa33, (14, 0): 0xffcc66, (5, 0): 0xdd2222, (6, 0): 0x000000,
    (8, 0): 0x3366ff, (19, 0): 0x222288, (10, 0): 0xaa44cc, (29, 0): 0x552266, (30, 0): 0x22aaaa,
    (49, 0): 0x115555, (50, 0): 0xcc8822, (66, 0): 0x664411, (67, 0): 0x888888, (36, 0): 0xff66aa,
    (129, 0): 0x883355, (125, 0): 0x444444, (126, 0): 0xbbbb22,
}


def main(gds, png, width=1200):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    for (layer, datatype), colour in COLOURS.items():
        if layout.find_layer(layer, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = props.frame_color = colour
        props.dither_pattern = 0 if (layer, datatype) in ((6, 0), (19, 0)) else 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

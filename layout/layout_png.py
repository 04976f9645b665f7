# ==============================================================================================
# layout_png.py  picture of a drawn block from its GDS
# ==============================================================================================
# Usage: python3 layout/layout_png.py GDS PNG [WIDTH HEIGHT]
import sys

import klayout.lay as lay

# ---- layers shown, IHP SG13G2 numbers --------------------------------------------------------

LAYERS = [
    ("NWell",  31, 0, "#c8e6c9"),
    ("Activ",   1, 0, "#66bb6a"),
    ("GatPoly", 5, 0, "#e53935"),
    ("PolyRes", 128, 0, "#e53935"),
    ("Metal1",  8, 0, "#1e88e5"),
    ("Metal2", 10, 0, "#8e24aa"),
    ("Metal3", 30, 0, "#fb8c00"),
    ("Metal4", 50, 0, "#00897b"),
    ("Metal5", 67, 0, "#6d4c41"),
]

WIDTH, HEIGHT = 1400, 540


def main(gds, png, width=WIDTH, height=HEIGHT):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, False)
    view.clear_layers()
    for name, layer, datatype, color in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = int(color[1:], 16)
        props.frame_color = int(color[1:], 16)
        props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 5):
        sys.exit("usage: layout_png.py GDS PNG [WIDTH HEIGHT]")
    main(sys.argv[1], sys.argv[2], *[int(size) for size in sys.argv[3:]])

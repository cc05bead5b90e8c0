"""Draw the controller's routed layout from the flow's GDS into a small PNG (run with $PYTHON_EXE)."""

import argparse

import klayout.db as db
import klayout.lay as lay

# ASAP7 drawing layers, bottom up, as in the kit's KLayout layer map
LAYERS = [
    (7, 0, 0x808080),    # gate
    (19, 0, 0x2a6fdb),   # M1
    (20, 0, 0xd94f38),   # M2
    (30, 0, 0x3aa655),   # M3
    (40, 0, 0xc79a1e),   # M4
    (50, 0, 0x8e44ad),   # M5
    (60, 0, 0x16a5a5),   # M6
    (70, 0, 0xe07bb0),   # M7
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    arguments = parser.parse_args()

    layout = db.Layout()
    layout.read(arguments.gds)
    top = layout.top_cell()
    box = top.dbbox()
    height = max(1, round(arguments.width * box.height() / box.width()))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(arguments.gds, False)
    view.max_hier()
    view.clear_layers()
    for layer, datatype, colour in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 1 if layer >= 19 else 3
        view.insert_layer(view.end_layers(), properties)
    view.zoom_box(box)
    view.save_image(arguments.png, arguments.width, height)


if __name__ == "__main__":
    main()

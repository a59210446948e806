# ----------------------------------------------------------------------------
# plot.py  Picture of the drawn EQ_Latch pair
# ----------------------------------------------------------------------------

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# SKY130 GDS layer, datatype, fill colour
LAYERS = (
    ("nwell",  64, 20, 0xd0d0d0),
    ("diff",   65, 20, 0x2e9e3e),
    ("tap",    65, 44, 0x7fbf6a),
    ("poly",   66, 20, 0xd02020),
    ("respoly", 66, 13, 0xff9c40),
    ("li",     67, 20, 0x9a6bd6),
    ("met1",   68, 20, 0x3f6fd8),
    ("met2",   69, 20, 0xd88a2a),
    ("met3",   70, 20, 0x2ab8c8),
    ("capm",   89, 44, 0x8a5a2a),
    ("met4",   71, 20, 0x9c9c2a),
    ("met5",   72, 20, 0x505050),
)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args(argv)

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    box = top.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    view.max_hier()
    view.clear_layers()
    for name, layer, datatype, colour in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 0 if name in ("nwell", "met5") else 5
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    view.save_image(args.png, args.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())

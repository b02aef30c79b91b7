# Writes a PNG picture of a GDS layout (doc/kd_allpass1_layout.png), with the PDK's KLayout colours.
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", help="top cell; default: the file's only top cell")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()

    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    view.load_layer_props(properties)

    # Magic marks every top cell larger than 500 um with an area-ID box (81/14),
    # which would hide the layout behind one outline.
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        if props.source_layer == 81:
            props.visible = False
            view.set_layer_properties(layer, props)
        layer.next()
    layout = view.cellview(index).layout()
    if args.cell:
        cell = layout.cell(args.cell)
        if cell is None:
            sys.exit(f"no cell {args.cell} in {args.gds}")
        view.cellview(index).cell = cell
    else:
        cell = view.cellview(index).cell
    view.max_hier()
    view.zoom_fit()

    box = cell.dbbox()
    height = max(1, int(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()

"""Render a drawn cell's GDS to a small PNG with the kit's layer colours."""

import argparse
import os
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=480)
    parser.add_argument("--height", type=int, default=640, help="largest height; a tall cell is drawn narrower")
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"layout_png: no layout at {args.gds}")
    tech = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(tech):
        sys.exit(f"layout_png: no layer properties at {tech}")

    view = lay.LayoutView()
    view.load_layout(args.gds)
    view.load_layer_props(tech)
    view.max_hier()
    view.zoom_fit()

    # hide the implant and marker layers, which cover the devices
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        if node.source_layer in (14, 7, 111, 52, 28, 40, 235, 63):
            node.visible = False
            view.set_layer_properties(iterator, node)
        iterator.next()

    box = view.active_cellview().cell.dbbox()
    width = args.width
    height = max(1, int(width * box.height() / box.width()))
    if height > args.height:
        width, height = max(1, int(args.height * box.width() / box.height())), args.height
    view.save_image(args.png, width, height)
    print(f"{args.png}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()

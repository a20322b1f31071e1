# Memory column picture

import argparse
import os
import pathlib

import klayout.lay as lay

# Show the layers that tell the floorplan apart, from the kit's layer properties
SHOWN = {"64/20", "65/20", "65/44", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "89/44", "86/20"}


def main():
    parser = argparse.ArgumentParser(description="Render the memory column to a PNG")
    parser.add_argument("--gds", default="build/layout/gc_column.gds")
    parser.add_argument("--out", default="doc/column_layout.png")
    parser.add_argument("--width", type=int, default=700)
    args = parser.parse_args()

    # load the layout with the kit's colours
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    properties = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view.load_layer_props(str(properties))
    view.max_hier()

    # hide the implants, markers and labels
    for layer in view.each_layer():
        layer.visible = f"{layer.source_layer}/{layer.source_datatype}" in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.zoom_fit()

    # write a picture with the column's aspect ratio
    box = view.box()
    height = int(args.width * box.height() / box.width())
    view.save_image(args.out, args.width, height)
    size = pathlib.Path(args.out).stat().st_size
    print(f"wrote {args.out}: {args.width} x {height} pixels, {size // 1024} kB")


if __name__ == "__main__":
    main()

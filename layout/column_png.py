# Memory column picture

import argparse
import os
import pathlib
import tempfile

import klayout.db as db
import klayout.lay as lay

# Show the layers that tell the floorplan apart, from the kit's layer properties
SHOWN = {"64/20", "65/20", "65/44", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "89/44", "86/20"}


def main():
    parser = argparse.ArgumentParser(description="Render the memory column to a PNG")
    parser.add_argument("--gds", default="build/layout/gc_column.gds")
    parser.add_argument("--out", default="doc/column_layout.png")
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args()

    # turn the column on its side, so that the picture is wide rather than tall
    layout = db.Layout()
    layout.read(args.gds)
    column = layout.top_cell()
    picture = layout.create_cell("picture")
    picture.insert(db.CellInstArray(column.cell_index(), db.Trans(db.Trans.R90, 0, 0)))
    turned = pathlib.Path(tempfile.mkdtemp()) / "picture.gds"
    layout.write(str(turned))

    # load the layout with the kit's colours
    view = lay.LayoutView()
    view.load_layout(str(turned), True)
    view.select_cell(picture.cell_index(), 0)
    properties = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view.load_layer_props(str(properties))
    view.max_hier()

    # hide the implants, markers and labels
    for layer in view.each_layer():
        layer.visible = f"{layer.source_layer}/{layer.source_datatype}" in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    # write a picture with the column's aspect ratio and a small margin
    box = picture.dbbox().enlarged(1.0, 1.0)
    height = int(args.width * box.height() / box.width())
    view.resize(args.width, height)
    view.zoom_box(box)
    view.save_image(args.out, args.width, height)
    size = pathlib.Path(args.out).stat().st_size
    print(f"wrote {args.out}: {args.width} x {height} pixels, {size // 1024} kB")


if __name__ == "__main__":
    main()

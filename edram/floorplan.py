"""Size of a drawn cell, from its GDS bounding box."""

import argparse
import os
import sys
from pathlib import Path

DEFAULT_GDS = "build/layout/gc_column.gds"
DEFAULT_CELL = "gc_column"


class FloorplanError(RuntimeError):
    """A layout that cannot give a size."""


def cell_size_um(path, name):
    """Width and height of the named cell's bounding box, in um."""
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise FloorplanError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise FloorplanError(f"cannot read {path}: {error}") from None
    cell = layout.cell(name)
    if cell is None:
        raise FloorplanError(f"{path} holds no cell {name}")
    box = cell.dbbox()
    if box.empty():
        raise FloorplanError(f"cell {name} in {path} is empty")
    return box.width(), box.height()


def check_netlist(path, name):
    """The extracted netlist that signoff hands over must define the cell that is measured."""
    path = Path(path)
    if not path.is_file():
        raise FloorplanError(f"no netlist at {path}")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return
    raise FloorplanError(f"{path} defines no subcircuit {name}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the width and height of a drawn cell.")
    parser.add_argument("--gds", default=DEFAULT_GDS)
    parser.add_argument("--cell", default=DEFAULT_CELL)
    options = parser.parse_args(argv)
    print(f"floorplan: reading {options.cell} from {options.gds}", file=sys.stderr)
    try:
        if os.environ.get("SIGNOFF_NETLIST"):
            check_netlist(os.environ["SIGNOFF_NETLIST"], options.cell)
        width, height = cell_size_um(options.gds, options.cell)
    except FloorplanError as error:
        print(f"floorplan: {error}", file=sys.stderr)
        return 1
    print(f"width_um = {width:.3f}")
    print(f"height_um = {height:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

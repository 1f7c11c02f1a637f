"""Width, height and area of each drawn cell, from the bounding box of the top cell in its GDS. Runs under $PYTHON_EXE."""

import argparse
import sys
from pathlib import Path


class AreaError(Exception):
    """The GDS is missing, unreadable, or does not hold exactly one non-empty top cell."""


def cell_box(path):
    """(top cell name, width in um, height in um)."""
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"{path} is missing: run make layout")
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise AreaError(f"{path} cannot be read ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise AreaError(f"{path} has {len(tops)} top cells, not one")
    box = tops[0].dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise AreaError(f"the top cell of {path} is empty")
    return tops[0].name, box.width(), box.height()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args()
    for path in args.gds:
        name, width, height = cell_box(path)
        print(f"{name}.width_um = {width:.3f}")
        print(f"{name}.height_um = {height:.3f}")
        print(f"{name}.area_um2 = {width * height:.1f}")


if __name__ == "__main__":
    try:
        main()
    except AreaError as error:
        sys.exit(f"area: {error}")

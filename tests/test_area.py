import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# A cell of 10 x 20 um drawn with a second box inside it, and a cell with two top cells.
WRITE = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("block")
metal = layout.layer(68, 20)
top.shapes(metal).insert(db.DBox(-2, 1, 8, 21))
top.shapes(metal).insert(db.DBox(0, 5, 3, 6))
layout.write(sys.argv[1])
layout.create_cell("stray").shapes(metal).insert(db.DBox(0, 0, 1, 1))
layout.write(sys.argv[2])
"""


def area(*paths):
    return subprocess.run([PYTHON_EXE, str(ROOT / "measure/area.py"), *map(str, paths)], capture_output=True, text=True)


def test_area_is_the_bounding_box_of_the_top_cell(tmp_path):
    one, two = tmp_path / "one.gds", tmp_path / "two.gds"
    subprocess.run([PYTHON_EXE, "-c", WRITE, str(one), str(two)], check=True)
    done = area(one)
    assert done.returncode == 0, done.stderr
    assert "block.width_um = 10.000" in done.stdout and "block.height_um = 20.000" in done.stdout
    assert "block.area_um2 = 200.0" in done.stdout
    assert area(two).returncode != 0


def test_area_fails_on_a_missing_or_garbled_file(tmp_path):
    assert area(tmp_path / "none.gds").returncode != 0
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    done = area(garbled)
    assert done.returncode != 0 and "Traceback" not in done.stderr

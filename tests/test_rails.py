"""Tests of the rail resistance script"""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "tools" / "rails.py"


def box(cell, layout, layer, datatype, x1, y1, x2, y2):
    cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))


def cut(cell, layout, layer, x, y):
    box(cell, layout, layer, 44, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def strip_layout(path, labels=("vrefn", "vrefp")):
    """Two rails, each a 1 um wide metal 2 strip from a via 2 to a via 1 on a transistor source."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("rails")

    # vrefn: metal 3 pin, 10 squares of metal 2
    box(cell, layout, 70, 20, 0, 0, 10, 2)
    cut(cell, layout, 69, 5, 1)
    box(cell, layout, 69, 20, 4.5, 0.5, 5.5, 12.5)
    cut(cell, layout, 68, 5, 11)
    box(cell, layout, 68, 20, 4.8, 10, 5.2, 13)
    box(cell, layout, 65, 20, 4, 10, 6, 13)

    # vrefp: metal 4 pin, metal 3 pad, 19.5 squares of metal 2
    box(cell, layout, 71, 20, 20, 0, 30, 2)
    cut(cell, layout, 70, 25, 1)
    box(cell, layout, 70, 20, 24.5, 0.5, 25.5, 1.5)
    cut(cell, layout, 69, 25, 1)
    box(cell, layout, 69, 20, 24.5, 0.5, 25.5, 21)
    cut(cell, layout, 68, 25, 20.5)
    box(cell, layout, 68, 20, 24.8, 19.5, 25.2, 22)
    box(cell, layout, 65, 20, 24, 19.5, 26, 22)

    for name, layer, x in (("vrefn", 70, 1), ("vrefp", 71, 21)):
        if name in labels:
            cell.shapes(layout.layer(layer, 5)).insert(db.DText(name, db.DTrans(db.DVector(x, 1))))
    layout.write(str(path))
    return path


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def figures(stdout):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in stdout.splitlines() if "=" in line)}


def test_strips_of_known_squares(tmp_path):
    result = run(strip_layout(tmp_path / "rails.gds"))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    # via 2 + 10 squares of metal 2 + via 1
    assert found["rail_vrefn_mohm"] == pytest.approx(3410 + 10 * 125 + 4500)
    # via 3 + via 2 + 19.5 squares of metal 2 + via 1
    assert found["rail_vrefp_mohm"] == pytest.approx(3410 + 3410 + 19.5 * 125 + 4500)


def test_missing_layout(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "no such layout" in result.stderr


def test_missing_rail_label(tmp_path):
    result = run(strip_layout(tmp_path / "rails.gds", labels=("vrefn",)))
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "no label vrefp" in result.stderr


def test_rail_that_reaches_no_source(tmp_path):
    path = strip_layout(tmp_path / "rails.gds")
    layout = db.Layout()
    layout.read(str(path))
    layout.top_cell().shapes(layout.layer(68, 44)).clear()
    layout.write(str(path))
    result = run(path)
    assert result.returncode != 0
    assert "=" not in result.stdout

import os
import subprocess

import klayout.db as db
import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "gds_extblock.py")


def run(gds):
    return subprocess.run(["klayout", "-zz", "-r", SCRIPT, "-rd", f"gds={gds}"], capture_output=True, text=True)


def write(path, with_resistor):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    resistor = layout.create_cell("rppd")
    poly = layout.layer(5, 0)
    resistor.shapes(poly).insert(db.Box(0, -500, 2000, 2500))
    if with_resistor:
        resistor.shapes(layout.layer(128, 0)).insert(db.Box(0, 0, 2000, 2000))
    top.insert(db.CellInstArray(resistor.cell_index(), db.Trans(10000, 0)))
    layout.write(str(path))


# KNOWN ANSWER
def test_extblock_covers_resistor_with_enclosure(tmp_path):
    gds = tmp_path / "r.gds"
    write(gds, True)
    assert run(gds).returncode == 0
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell("rppd")
    block = db.Region(cell.shapes(layout.layer(111, 0)))
    assert block.count() == 1
    assert block.bbox() == db.Box(-180, -680, 2180, 2680)


# MISSING INPUTS
def test_layout_without_resistor_fails(tmp_path):
    gds = tmp_path / "none.gds"
    write(gds, False)
    result = run(gds)
    assert result.returncode != 0
    assert "no rppd body" in result.stdout + result.stderr


def test_missing_file_fails(tmp_path):
    assert run(tmp_path / "absent.gds").returncode != 0

import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from extblock import add_extblock  # noqa: E402


def write_gds(path, cells):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    poly = layout.layer(5, 0)
    for name, box in cells.items():
        cell = layout.create_cell(name)
        if box:
            cell.shapes(poly).insert(db.Box(*box))
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    layout.write(str(path))


def blocks(path):
    layout = db.Layout()
    layout.read(str(path))
    layer = layout.layer(111, 0)
    return {cell.name: [s.box for s in cell.shapes(layer).each()] for cell in layout.each_cell()}


def test_rppd_gets_a_block_that_encloses_its_poly(tmp_path):
    gds = tmp_path / "core.gds"
    write_gds(gds, {"rppd_A": (-500, -3000, 500, 3000), "rsil_B": (0, 0, 2000, 9000)})
    assert add_extblock(str(gds)) == 1
    found = blocks(gds)
    assert found["rppd_A"] == [db.Box(-680, -3180, 680, 3180)]
    assert found["rsil_B"] == []
    assert found["top"] == []


def test_second_pass_adds_nothing(tmp_path):
    gds = tmp_path / "core.gds"
    write_gds(gds, {"rppd_A": (0, 0, 1000, 1000)})
    add_extblock(str(gds))
    assert add_extblock(str(gds)) == 0


def test_rppd_without_poly_fails(tmp_path):
    gds = tmp_path / "core.gds"
    write_gds(gds, {"rppd_A": None})
    with pytest.raises(SystemExit):
        add_extblock(str(gds))


def test_missing_file_fails(tmp_path):
    with pytest.raises(RuntimeError):
        add_extblock(str(tmp_path / "absent.gds"))

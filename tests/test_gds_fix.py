"""EXTBlock that the GDS post-step adds around resistors."""

import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
specification = importlib.util.spec_from_file_location("gds_fix", ROOT / "layout" / "gds_fix.py")
gds_fix = importlib.util.module_from_spec(specification)
specification.loader.exec_module(gds_fix)


def two_resistors(path, pitch_um):
    """Write a top cell with two resistor cells, each a 1 um wide poly strip, at a given pitch."""
    layout = db.Layout()
    layout.dbu = 0.001
    strip = layout.create_cell("rppd_strip")
    for key in (gds_fix.POLYRES, gds_fix.GATPOLY):
        strip.shapes(layout.layer(*key)).insert(db.DBox(0, 0, 1.0, 10.0))
    top = layout.create_cell("top")
    for index in range(2):
        top.insert(db.DCellInstArray(strip.cell_index(), db.DTrans(index * pitch_um, 0)))
    layout.write(str(path))


def extblock(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    return db.Region(top.begin_shapes_rec(layout.layer(*gds_fix.EXTBLOCK))).merged()


@pytest.mark.parametrize("pitch_um, pieces", [(1.5, 1), (2.0, 2)])
def test_close_resistors_share_one_extblock(tmp_path, pitch_um, pieces):
    path = tmp_path / "cell.gds"
    two_resistors(path, pitch_um)
    print(f"test_gds_fix: two strips at a {pitch_um} um pitch", flush=True)
    gds_fix.fix(path)
    region = extblock(path)

    # each strip grows by 0.18 um, so a 1.5 um pitch leaves a 0.14 um gap, under EXTB.b
    assert region.count() == pieces
    assert region.bbox().width() * 0.001 == pytest.approx(pitch_um + 1.0 + 2 * gds_fix.GROW_UM)
    if pieces == 2:
        assert region.space_check(round(gds_fix.EXTBLOCK_SPACE_UM / 0.001)).count() == 0


def test_missing_gds_fails(tmp_path):
    with pytest.raises(RuntimeError):
        gds_fix.fix(tmp_path / "none.gds")

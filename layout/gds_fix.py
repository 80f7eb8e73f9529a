"""Resistor layers that Magic leaves out."""

import sys

import klayout.db as db

POLYRES, GATPOLY, SALBLOCK, EXTBLOCK, NSD = (128, 0), (5, 0), (28, 0), (111, 0), (7, 0)
GROW_UM = 0.18
EXTBLOCK_SPACE_UM = 0.31


def fix(path):
    layout = db.Layout()
    layout.read(path)
    layer = {key: layout.layer(*key) for key in (POLYRES, GATPOLY, SALBLOCK, EXTBLOCK, NSD)}
    grow = round(GROW_UM / layout.dbu)
    added = []
    # grow EXTBlock over each resistor's poly (Rsil.e, Rppd.d, Rhi.e), joined with the body's SalBlock,
    # which is the shape of the kit's own PCells; Magic's rhigh needs nSD there too
    for cell in layout.each_cell():
        body = db.Region(cell.shapes(layer[POLYRES]))
        if body.is_empty():
            continue
        poly = (db.Region(cell.shapes(layer[GATPOLY])) + body).merged().interacting(body)
        wanted = {EXTBLOCK: (poly.sized(grow) + db.Region(cell.shapes(layer[SALBLOCK])).interacting(body)).merged()}
        if cell.name.lower().startswith("rhigh"):
            wanted[NSD] = poly.sized(grow)
        for key, region in wanted.items():
            missing = region - db.Region(cell.shapes(layer[key]))
            if not missing.is_empty():
                cell.shapes(layer[key]).insert(region.merged())
                added.append(f"{cell.name}: {key[0]}/{key[1]}")

    # fill EXTBlock gaps narrower than EXTB.b between resistors of different cells, which each cell's
    # own shapes can't see
    top = layout.top_cell()
    blocked = db.Region(top.begin_shapes_rec(layer[EXTBLOCK])).merged()
    half = round(EXTBLOCK_SPACE_UM / 2 / layout.dbu) + 1
    gaps = blocked.sized(half).sized(-half) - blocked
    if not gaps.is_empty():
        top.shapes(layer[EXTBLOCK]).insert(gaps)
        added.append(f"{top.name}: {EXTBLOCK[0]}/{EXTBLOCK[1]} between resistors")
    layout.write(path)
    return added


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: gds_fix.py CELL.gds [...]")
    for path in sys.argv[1:]:
        for line in fix(path):
            print(f"gds_fix {path}: added {line}")

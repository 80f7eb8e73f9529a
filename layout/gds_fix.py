"""Add the resistor layers that Magic leaves out of a drawn cell's GDS, in place.

usage: python gds_fix.py CELL.gds [...]

Magic writes the kit's poly resistors (rppd, rhigh, rsil) without EXTBlock (111/0), and rhigh without nSD
(7/0). The kit's DRC and LVS decks need both to recognise the devices. For each cell that holds a resistor
body (PolyRes, 128/0) this draws, where they are missing:
  - EXTBlock over the whole resistor poly (body and heads) grown by 0.18 um (Rsil.e, Rppd.d, Rhi.e), joined
    with the SalBlock over the body, which is the shape of the kit's own PCells;
  - nSD over the same grown poly in cells that Magic's generator named rhigh_*, as Magic's rhigh is
    otherwise the same as its rppd.
Cells that already have the layers, such as the kit's PCells read in with 'gds readonly', are left as
they are. Run it with $PYTHON_EXE (the Python that has the klayout module).
"""
import sys

import klayout.db as db

POLYRES, GATPOLY, SALBLOCK, EXTBLOCK, NSD = (128, 0), (5, 0), (28, 0), (111, 0), (7, 0)
GROW_UM = 0.18


def fix(path):
    layout = db.Layout()
    layout.read(path)
    layer = {key: layout.layer(*key) for key in (POLYRES, GATPOLY, SALBLOCK, EXTBLOCK, NSD)}
    grow = round(GROW_UM / layout.dbu)
    added = []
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
    layout.write(path)
    return added


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    for path in sys.argv[1:]:
        for line in fix(path):
            print(f"gds_fix {path}: added {line}")

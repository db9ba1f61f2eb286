import math
import os
import sys

import klayout.db as db

# LU.b as its rule text states it: each part of N+Activ outside NWell within 20 um of a pSD tie. The kit's
# deck flags only a shape wholly out of reach, so a long device half in reach passes there.
# The reach is a 64-gon inscribed in the circle, so a part passes only where it is truly within 20 um.
REACH_UM = 20.0
SIDES = 64

# IHP SG13G2 layers (layer, datatype)
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)


def reach_polygon(dbu):
    r = REACH_UM / dbu
    return db.Polygon([db.Point(round(r * math.cos(2 * math.pi * k / SIDES)),
                                round(r * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)])


def far_parts(path, top=None):
    """Boxes (um) of the parts of N+Activ outside NWell beyond the reach of every substrate tie."""
    if not os.path.isfile(path):
        raise OSError(f"no layout {path}")
    top = top or os.path.splitext(os.path.basename(path))[0]
    ly = db.Layout()
    ly.read(path)
    if not ly.has_cell(top):
        raise ValueError(f"{path}: no cell {top}")
    cell = ly.cell(top)

    def layer(spec):
        index = ly.find_layer(*spec)
        return db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()

    activ = layer(ACTIV)
    if activ.is_empty():
        raise ValueError(f"{path}: no Activ in {top}")
    pwell = db.Region(cell.bbox()) - layer(PWELL_BLOCK) - layer(NWELL)
    psd = layer(PSD)
    nact = (activ - psd - layer(NSD_BLOCK)) & pwell
    ties = (activ & psd) & pwell
    covered = ties.minkowski_sum(reach_polygon(ly.dbu)) if not ties.is_empty() else db.Region()
    far = (nact - covered).merged()
    return [tuple(round(v * ly.dbu, 3) for v in (p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top))
            for p in far.each()]


def main(paths):
    if not paths:
        print("usage: latchup.py CELL.gds ...  (the top cell is the file's stem)")
        return 2
    status = 0
    for path in paths:
        try:
            parts = far_parts(path)
        except (OSError, ValueError, RuntimeError) as error:
            print(f"latchup: {error}")
            status = 2
            continue
        name = os.path.splitext(os.path.basename(path))[0]
        print(f"latchup {name}: {len(parts)} part(s) of N+Activ beyond {REACH_UM:g} um of a substrate tie")
        for box in parts:
            print("  at (%.3f, %.3f; %.3f, %.3f)" % box)
        if parts and status == 0:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

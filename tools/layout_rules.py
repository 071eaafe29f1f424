#!/usr/bin/env python3
"""LU.b and wide-metal spacing of an SG13G2 layout, measured with klayout.db."""
import os
import sys

import klayout.db as db

# layers of sg13g2.lyp
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
          "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}

LU_B_DISTANCE = 20.0

# rule, layer, width above, space, run above (um)
WIDE_SPACE_RULES = [("M1.e", "Metal1", 0.3, 0.22, 1.0),
                    ("M1.f", "Metal1", 10.0, 0.6, 10.0)]
for n in range(2, 6):
    WIDE_SPACE_RULES += [(f"M{n}.e", f"Metal{n}", 0.39, 0.24, 1.0),
                         (f"M{n}.f", f"Metal{n}", 10.0, 0.6, 10.0)]
WIDE_SPACE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))


class LayoutError(Exception):
    pass


def load(path, cell_name=None):
    if not os.path.isfile(path):
        raise LayoutError("no such file")
    if os.path.getsize(path) == 0:
        raise LayoutError("empty file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as e:
        raise LayoutError(f"cannot read the layout ({e})") from None
    if cell_name is None:
        tops = layout.top_cells()
        if not tops:
            raise LayoutError("no cells")
        if len(tops) > 1:
            raise LayoutError(f"{len(tops)} top cells, name the cell to check")
        return layout, tops[0]
    cell = layout.cell(cell_name)
    if cell is None:
        raise LayoutError(f"no cell {cell_name}")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def location(box, dbu):
    center = box.center()
    return f"({center.x * dbu:.3f}, {center.y * dbu:.3f})"


def lu_b(layout, cell):
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    wells = region(layout, cell, NWELL) + region(layout, cell, PWELL_BLOCK)

    # N+ is Activ left open by pSD and the nSD block, and a substrate tie is
    # Activ under pSD. Both count only outside NWell and the PWell block,
    # which leave no p-well, as in the kit's derivation.
    nplus = activ - psd - region(layout, cell, NSD_BLOCK) - wells
    ties = (activ & psd) - wells

    # Size mode 1 cuts the corners to an octagon 20 um out in all eight
    # directions, which is what the kit's stepwise sizing of the ties gives.
    reach = ties.sized(round(LU_B_DISTANCE / dbu), 1)
    far = nplus - reach
    return [("LU.b", "N+Activ", location(p.bbox(), dbu)) for p in far.each()]


def wide_space(layout, cell):
    dbu = layout.dbu
    found = []
    for rule, name, width, space, run in WIDE_SPACE_RULES:
        metal = region(layout, cell, METALS[name])
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue

        # Wide against wide, then wide against the rest. A separation check
        # of the metal against its own wide part misses two wide lines,
        # because the coincident edges of the wide part shield them.
        args = (round(space / dbu), False, db.Metrics.Euclidian, None,
                round(run / dbu) + 1, None)
        pairs = wide.space_check(*args)
        pairs += wide.separation_check(metal - wide, *args)
        found += [(rule, name, location(p.bbox(), dbu)) for p in pairs.each()]
    return found


def check(path, cell_name=None):
    """The LU.b and wide-metal findings of one cell of one GDS."""
    layout, cell = load(path, cell_name)
    needed = [layout.find_layer(*layer) for layer in [ACTIV] + list(METALS.values())]
    if all(index is None or cell.bbox_per_layer(index).empty() for index in needed):
        raise LayoutError(f"cell {cell.name} has no shapes on Activ, "
                          "Metal1 to Metal5 or TopMetal2")
    return lu_b(layout, cell), wide_space(layout, cell)


def main(argv):
    if len(argv) >= 3 and argv[1] == "--blocks":
        folder, names = argv[2], argv[3:]
        if not names:
            print("usage: layout_rules.py --blocks FOLDER BLOCK [BLOCK ...]", file=sys.stderr)
            return 2
        jobs = [(os.path.join(folder, f"{name}.gds"), name, f" in {name}") for name in names]
    elif len(argv) in (2, 3):
        jobs = [(argv[1], argv[2] if len(argv) == 3 else None, "")]
    else:
        print("usage: layout_rules.py GDS [CELL] | --blocks FOLDER BLOCK [BLOCK ...]",
              file=sys.stderr)
        return 2

    lu_b_found, wide_found = [], []
    for path, cell_name, where in jobs:
        try:
            lu_b_cell, wide_cell = check(path, cell_name)
        except LayoutError as e:
            print(f"layout_rules: {path}: {e}", file=sys.stderr)
            return 1
        lu_b_found += [item + (where,) for item in lu_b_cell]
        wide_found += [item + (where,) for item in wide_cell]

    for rule, layer, place, where in lu_b_found + wide_found:
        print(f"{rule} {layer} at {place} um{where}")
    print(f"lu_b_violations = {len(lu_b_found)}")
    print(f"wide_space_violations = {len(wide_found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

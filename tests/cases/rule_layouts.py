# ============================================================================
# rule_layouts.py  small GDS cases for the own rule checks
# ============================================================================
# The tests call these at run time and write the GDS files into a temporary
# folder, so no GDS is committed.

import klayout.db as db

LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0),
          "Metal3": (30, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}


def write(path, shapes):
    """shapes: (layer name, x1, y1, x2, y2) in um, in one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for name, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


# ---------------------------------------------------------------- LU.b
def tie_case(dx, dy, in_well=False):
    """A 1 um substrate tie at the origin and a 1 um N+ square whose far
    corner lies (dx, dy) from the tie's near corner."""
    shapes = [("Activ", -1, -1, 0, 0), ("pSD", -1.1, -1.1, 0.1, 0.1),
              ("Activ", dx - 1, dy - 1, dx, dy)]
    if in_well:
        shapes.append(("NWell", dx - 2, dy - 2, dx + 1, dy + 1))
    return shapes


# ---------------------------------------------------------------- wide-metal spacing
def pair_case(layer, wide, narrow, space, run, narrow_left=False):
    """A wide line and a narrow one side by side, overlapping along y by run."""
    length = run + 2.0
    if narrow_left:
        return [(layer, 0, 0, wide, length),
                (layer, -space - narrow, length - run, -space, 2 * length - run)]
    return [(layer, 0, 0, wide, length),
            (layer, wide + space, length - run, wide + space + narrow, 2 * length - run)]

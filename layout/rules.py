#!/usr/bin/env python3
# ============================================================================
# rules.py  own checks of LU.b and wide-metal spacing
# ============================================================================
"""Measure two kit rules on a GDS and print every violation.

Usage: rules.py FILE.gds [TOP]

Exit status 0 when clean, 1 on a violation, 2 when the file or the kit's
layer map cannot be read.
"""

import math
import os
import pathlib
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

LAYER_MAP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# ---------------------------------------------------------------- rules
# name, layer, width above which a line is wide, parallel run above which
# the space applies, least space (um)
SPACING = [
    ("M1.e",   "Metal1",    0.30,  1.0, 0.22),
    ("M1.f",   "Metal1",    10.0, 10.0, 0.60),
    ("M2.e",   "Metal2",    0.39,  1.0, 0.24),
    ("M2.f",   "Metal2",    10.0, 10.0, 0.60),
    ("M3.e",   "Metal3",    0.39,  1.0, 0.24),
    ("M3.f",   "Metal3",    10.0, 10.0, 0.60),
    ("M4.e",   "Metal4",    0.39,  1.0, 0.24),
    ("M4.f",   "Metal4",    10.0, 10.0, 0.60),
    ("M5.e",   "Metal5",    0.39,  1.0, 0.24),
    ("M5.f",   "Metal5",    10.0, 10.0, 0.60),
    ("TM2.bR", "TopMetal2", 5.0,  50.0, 5.00),
]
TIE_REACH = 20.0        # LU.b, um
CIRCLE_POINTS = 256     # the reach polygon lies within 2 nm of the circle


class RuleError(Exception):
    pass


# ---------------------------------------------------------------- inputs
def kit_layers():
    """Drawing layers of the kit's layer map as {name: (layer, datatype)}."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the kit's layer map cannot be found")
    path = pathlib.Path(root) / LAYER_MAP
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as problem:
        raise RuleError(f"{path}: {problem}") from None
    layers = {}
    for entry in tree.getroot().iter("properties"):
        name, source = entry.findtext("name") or "", entry.findtext("source") or ""
        if "." not in name or "/" not in source:
            continue
        base, purpose = name.split(".", 1)
        number, datatype = source.split("@")[0].split("/")
        layers[f"{base}.{purpose}"] = (int(number), int(datatype))
    needed = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "TopMetal2.drawing"]
    needed += [f"Metal{index}.drawing" for index in range(1, 6)]
    missing = [name for name in needed if name not in layers]
    if missing:
        raise RuleError(f"{path}: no {', '.join(missing)}")
    return layers


def read(path, top_name=None):
    path = pathlib.Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise RuleError(f"{path}: unreadable ({problem})") from None
    tops = layout.top_cells()
    if top_name:
        tops = [cell for cell in tops if cell.name == top_name]
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in layout.top_cells()) or "none"
        raise RuleError(f"{path}: expected one top cell, found {names}")
    return layout, tops[0]


# ---------------------------------------------------------------- checks
def region(layout, cell, layers, name):
    index = layout.find_layer(*layers[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def wide_spacing(metal, width, run, space, dbu):
    """Edge pairs closer than space beside the parts of metal wider than width."""
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    return metal.separation_check(wide, round(space / dbu), False, db.Metrics.Euclidian,
                                  None, round(run / dbu) + 1, None)


def tie_reach(layout, cell, layers):
    """N+ area outside every N-well that lies farther than TIE_REACH from a substrate tie."""
    dbu = layout.dbu
    active = region(layout, cell, layers, "Activ.drawing")
    implant = region(layout, cell, layers, "pSD.drawing")
    block = region(layout, cell, layers, "nSD.block")
    well = region(layout, cell, layers, "NWell.drawing")
    n_plus = (active - implant - block) - well
    ties = (active & implant) - well
    radius = TIE_REACH / dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                  round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                         for k in range(CIRCLE_POINTS)])
    reach = db.Region()
    for tie in ties.each():
        reach.insert(db.Region(tie).minkowski_sum(circle))
    return n_plus - reach.merged()


def check(path, top_name=None):
    """Return {rule: [violation text]} for one GDS."""
    layers = kit_layers()
    layout, cell = read(path, top_name)
    dbu = layout.dbu
    findings = {}

    far = tie_reach(layout, cell, layers)
    findings["LU.b"] = [f"N+ at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to "
                        f"({box.right * dbu:.3f}, {box.top * dbu:.3f}) is more than "
                        f"{TIE_REACH:g} um from a substrate tie"
                        for box in (polygon.bbox() for polygon in far.each())]

    for name, layer, width, run, space in SPACING:
        metal = region(layout, cell, layers, f"{layer}.drawing")
        pairs = wide_spacing(metal, width, run, space, dbu)
        findings[name] = [f"{layer} space {pair.distance() * dbu:.3f} um at "
                          f"({pair.first.p1.x * dbu:.3f}, {pair.first.p1.y * dbu:.3f}) beside a "
                          f"line wider than {width:g} um (least {space:g} um over a run above {run:g} um)"
                          for pair in pairs.each()]
    return findings


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: rules.py FILE.gds [TOP]", file=sys.stderr)
        return 2
    try:
        findings = check(argv[1], argv[2] if len(argv) == 3 else None)
    except RuleError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 2

    total = 0
    for rule, items in findings.items():
        print(f"{rule:7s} {len(items)} violations")
        for item in items:
            print(f"        {item}")
        total += len(items)
    print(f"rules: {total} violations in {argv[1]}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

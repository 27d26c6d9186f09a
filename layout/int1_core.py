#!/usr/bin/env python3
# ============================================================================
# int1_core.py  int1_core layout from the kit's PCells
# ============================================================================

import os
import pathlib
import re
import sys

import klayout.db as db

sys.modules["pya"] = db
KIT = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = pathlib.Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "build/gds/int1_core.gds"

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("int1_core")
canvas = top

# ---------------------------------------------------------------- layers
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "TopMetal2": (134, 0), "TopVia1": (125, 0),
}
LAYER = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
TEXT = {"Metal4": layout.layer(50, 25), "Metal5": layout.layer(67, 25),
        "TopMetal1": layout.layer(126, 25)}

# ---------------------------------------------------------------- routing grid
TRACK_WIDTH  = 0.30    # Metal3 channel tracks
TRACK_PITCH  = 0.90
TRACK_MARGIN = 1.20    # least gap between two tracks on one level
STUB_WIDTH   = 0.20    # Metal2 stubs down and up to the tracks
RISER_WIDTH  = 0.30    # Metal4 links between channels
RISER_PITCH  = 0.80
DEVICE_GAP   = 0.90
ROW_GAP      = 1.20
UNIT         = 12.9    # capacitor array unit, um square
UNIT_PITCH   = 15.0


def box(layer, x1, y1, x2, y2):
    canvas.shapes(LAYER[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(layer, text, x, y):
    canvas.shapes(TEXT[layer]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


_cells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in _cells:
        _cells[key] = layout.create_cell(name, "SG13_dev", params)
    return _cells[key]


def place(cell, x, y):
    canvas.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


def shapes_of(cell, layer):
    region = db.Region(cell.begin_shapes_rec(LAYER[layer])).merged()
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]


def via(bottom, top_layer, x, y):
    place(pcell("via_stack", b_layer=bottom, t_layer=top_layer,
                vn_columns=1, vn_rows=1), x, y)


# ---------------------------------------------------------------- schematic
def read_subckt(path, name):
    """Devices of one subcircuit as {instance: (nodes, model, params)}."""
    text = re.sub(r"\n\+", " ", pathlib.Path(path).read_text())
    devices, inside = {}, False
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1] == name
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0].lower().startswith("x"):
            params = dict(field.split("=") for field in fields if "=" in field)
            words = [field for field in fields[1:] if "=" not in field]
            devices[fields[0]] = (words[:-1], words[-1], params)
    return devices


# ota ports to int1_core nets; inner nets keep their ota names
OTA_PORTS = {"inp": "gn", "inn": "gp", "outp": "outp", "outn": "outn", "cmc": "cmc",
             "ibf": "ibf", "ibs": "ibs", "speed": "speed", "rstb": "rstb", "vdd": "vdd", "vss": "vss"}
OTA = read_subckt(ROOT / "cells/ota.spice", "ota")


def net_of(node):
    return OTA_PORTS.get(node, node)


def um(value):
    return float(value.rstrip("u"))


# ---------------------------------------------------------------- row items
# Each placer draws one item at (x, y) and returns its width, its height, its
# stubs and its kind. A stub is (net, x, y, layer), where layer is the metal
# that the stub starts on. down(net) tells whether the net leaves the row
# downwards, so that the stub starts at the item's lower edge.

def mos(name, width=None, fingers=None):
    """One PCell of an ota transistor; a split device gives width and fingers of its part."""
    def placer(x, y, down):
        nodes, model, params = OTA[name]
        kind = "pmos" if "pmos" in model else "nmos"
        total = width if width is not None else params["w"]
        count = fingers if fingers is not None else int(params.get("ng", 1))
        cell = pcell(kind, w=total, l=params["l"], ng=count)
        place(cell, x, y)
        drain, gate, source = (net_of(node) for node in nodes[:3])

        strips = sorted(shapes_of(cell, "Metal1"), key=lambda strip: strip.left)
        active = db.DBox()
        for shape in shapes_of(cell, "Activ"):
            active += shape
        gates = shapes_of(cell, "GatPoly")
        stubs = []
        for index, strip in enumerate(strips):
            net = source if index % 2 == 0 else drain
            if down(net):
                height = min(strip.center().y, strip.bottom + 0.2)
            else:
                height = max(strip.center().y, strip.top - 0.2)
            stubs.append((net, x + strip.center().x, y + height, "Metal1"))

        # gate fingers joined in GatPoly above the active, contacted on the right
        poly_top = max(gate.top for gate in gates)
        contact_x = active.right + 0.35
        box("GatPoly", x + min(gate.left for gate in gates), y + poly_top,
            x + contact_x + 0.18, y + poly_top + 0.36)
        center_y = y + poly_top + 0.18
        box("Cont", x + contact_x - 0.08, center_y - 0.08, x + contact_x + 0.08, center_y + 0.08)
        box("Metal1", x + contact_x - 0.16, center_y - 0.16, x + contact_x + 0.16, center_y + 0.16)
        stubs.append((gate, x + contact_x, center_y, "Metal1"))
        return contact_x + 0.16, poly_top + 0.36, stubs, kind
    return placer


def tap(kind, net, height):
    def placer(x, y, down):
        width = 0.78 if kind == "ptap1" else 1.0
        cell = pcell(kind, w=f"{width}u", l=f"{height}u")
        place(cell, x, y)
        stub_y = y + 0.35 if down(net) else y + height - 0.35
        return width, height, [(net, x + width / 2, stub_y, "Metal1")], kind
    return placer


def gap(width):
    return lambda x, y, down: (width, 0, [], "gap")


# ---------------------------------------------------------------- resistors
# A block is a serpentine of equal rppd segments joined by Metal1 at
# alternate ends. Blocks of an even segment count have both ends at the
# bottom. Each head's stub sits off centre, so that a stub passes the other
# head of its own segment.

def resistor_block(name, start, end, segments, pitch, share=1):
    """share: the fraction of the device's segments that this block holds."""
    def placer(x, y, down):
        nodes, model, params = OTA[name]
        width, length = um(params["w"]), um(params["l"]) * share / segments
        cell = pcell("rppd", w=f"{width}u", l=f"{length:.4f}u", b=0)
        offset = width / 2 + 0.05
        stubs = []
        for index in range(segments):
            left = x + index * pitch
            center = left + width / 2
            place(cell, left, y + 0.61)
            bottom, head_top = y + 0.61 - 0.28, y + 0.61 + length + 0.28
            if index < segments - 1:
                joint = head_top if index % 2 == 0 else bottom
                box("Metal1", center, joint - 0.15, center + pitch, joint + 0.15)
            if index == 0:
                box("Metal1", center, bottom - 0.15, center + offset + 0.15, bottom + 0.15)
                stubs.append((start, center + offset, bottom, "Metal1"))
            if index == segments - 1:
                end_y = head_top if segments % 2 == 1 else bottom
                side = -offset if end_y == head_top else offset
                box("Metal1", center, end_y - 0.15, center + side, end_y + 0.15)
                stubs.append((end, center + side, end_y, "Metal1"))
        return (segments - 1) * pitch + width, length + 1.22, stubs, "rppd"
    return placer


# ---------------------------------------------------------------- capacitors
def mim(name):
    def placer(x, y, down):
        nodes, model, params = OTA[name]
        side = um(params["w"])
        place(pcell("cmim", w=params["w"], l=params["l"]), x + 0.6, y + 0.6)
        top_net, bottom_net = (net_of(node) for node in nodes[:2])
        stubs = [(bottom_net, x + 1.0, y + 0.3 if down(bottom_net) else y + side + 0.9, "Metal5"),
                 (top_net, x + side - 1.5, y + 2.2 if down(top_net) else y + side - 1.0, "TopMetal1")]
        return side + 1.2, side + 1.2, stubs, "cmim"
    return placer


# ---------------------------------------------------------------- input pair
# ABBA in a well of its own at the tail, ringed by substrate ties
RING = 0.78


def input_pair():
    def placer(x, y, down):
        inner_x, inner_y = x + RING + 1.9, y + RING + 1.3
        items = [tap("ntap1", "tail", 2.0), mos("xm1p", "10u", 2), mos("xm1n", "10u", 2),
                 mos("xm1n", "10u", 2), mos("xm1p", "10u", 2), tap("ntap1", "tail", 2.0)]
        cursor, height, stubs = inner_x, 0.0, []
        for item in items:
            width, item_height, item_stubs, _ = item(cursor, inner_y, down)
            cursor += width + DEVICE_GAP
            height = max(height, item_height)
            stubs += item_stubs
        right = cursor - DEVICE_GAP
        box("NWell", inner_x - 0.24, inner_y - 0.31, right + 0.24, inner_y + height + 0.05)

        ring_right, ring_top = right + 1.9 + RING, inner_y + height + 1.3 + RING
        for bar_x in (x, ring_right - RING):
            place(pcell("ptap1", w=f"{RING}u", l=f"{ring_top - y:.3f}u"), bar_x, y)
        for bar_y in (y, ring_top - RING):
            place(pcell("ptap1", w=f"{ring_right - x - 2 * RING:.3f}u", l=f"{RING}u"), x + RING, bar_y)
            box("Metal1", x + 0.14, bar_y + 0.14, ring_right - 0.14, bar_y + RING - 0.14)
        tie_y = y + RING / 2 if down("vss") else ring_top - RING / 2
        stubs.append(("vss", x + RING / 2, tie_y, "Metal1"))
        return ring_right - x, ring_top - y, stubs, "ring"
    return placer


# ---------------------------------------------------------------- rows
# Items are placed from x up and share their lower edge. Every stub runs to
# its net's track in the channel above the row, or, for the nets in down,
# in the channel below it.

def row(items, x, y, down=(), draw=True):
    """Return the row's top, its up stubs, its down stubs and the left edge of each item."""
    global canvas
    going_down = down if callable(down) else (lambda net: net in down)
    scratch = None
    if not draw:
        scratch = layout.create_cell("scratch")
        canvas = scratch
    cursor, height, stubs, lefts, clusters = x, 0.0, [], [], []
    for item in items:
        width, item_height, item_stubs, kind = item(cursor, y, going_down)
        lefts.append(cursor)
        if kind in ("pmos", "ntap1"):
            margin = 0.31 if kind == "pmos" else 0.24
            if clusters and clusters[-1][3]:
                left, _, top_edge, _ = clusters[-1]
                clusters[-1] = [left, cursor + width + margin, max(top_edge, item_height), True]
            else:
                clusters.append([cursor - margin, cursor + width + margin, item_height, True])
        elif clusters:
            clusters[-1][3] = False
        cursor += width + DEVICE_GAP
        height = max(height, item_height)
        stubs += item_stubs
    for left, right, cluster_height, _ in clusters:
        box("NWell", left, y - 0.31, right, y + cluster_height + 0.05)
    if scratch is not None:
        layout.delete_cell(scratch.cell_index())
        canvas = top
    up_stubs = [stub for stub in stubs if not going_down(stub[0])]
    down_stubs = [stub for stub in stubs if going_down(stub[0])]
    return y + height, up_stubs, down_stubs, lefts


# ---------------------------------------------------------------- channels
# Tracks are packed on levels by their extent, so that the two sides and the
# first stage share levels. Nets that only come from below fill the lower
# levels and nets that only come from above the upper ones. Pairs that must
# never run side by side keep a free level between them where they overlap:
# X beside Y of one side acts as a Miller capacitance across the second
# stage, and one side beside the other as positive feedback.
APART = [{"xp", "xn"}, {"xp", "yp"}, {"xn", "yn"}, {"xp", "yn"}, {"xn", "yp"},
         {"yp", "yn"}, {"outp", "outn"}, {"rp", "rn"}, {"xp", "rn"}, {"xn", "rp"},
         {"mp", "mn"}, {"qp", "qn"}]
tracks = {}            # net -> list of (y, x_left, x_right)
m4_keepout = []        # Metal4 shapes that risers must avoid: (x1, y1, x2, y2)


def channel(up_stubs, down_stubs, base, points=()):
    """Assign track heights; return {net: y} and the y above the channel.

    points: (net, x) where a net's track must reach, such as its link.
    """
    extent, sides = {}, {}
    for net, x, *_ in up_stubs + down_stubs + [point for point in points if point[0] in
                                               {stub[0] for stub in up_stubs + down_stubs}]:
        left, right = extent.get(net, (x, x))
        extent[net] = (min(left, x), max(right, x))
    for net, *_ in up_stubs:
        sides.setdefault(net, set()).add("below")
    for net, *_ in down_stubs:
        sides.setdefault(net, set()).add("above")

    up_x, down_x = {}, {}
    for net, x, *_ in up_stubs:
        up_x.setdefault(net, []).append(x)
    for net, x, *_ in down_stubs:
        down_x.setdefault(net, []).append(x)

    def near(ours, theirs):
        return any(abs(a - b) < 0.6 for a in ours for b in theirs)

    def pack(nets):
        levels, level_of = [], {}
        for net in nets:
            left, right = extent[net]
            # a stub from above must end above every stub from below that it passes
            low = max([level_of[other] + 1 for other in level_of
                       if near(down_x.get(net, []), up_x.get(other, []))], default=0)
            high = min([level_of[other] - 1 for other in level_of
                        if near(up_x.get(net, []), down_x.get(other, []))], default=10 ** 6)
            index = low - 1
            while True:
                index += 1
                if index > high:
                    below_it = [other for other in level_of if near(up_x.get(net, []), down_x.get(other, []))]
                    sys.exit(f"error: no level for {net} in the channel at {base:.2f} um, "
                             f"under {' '.join(below_it)}")
                while index >= len(levels):
                    levels.append([])
                near_nets = [other for level in levels[max(index - 1, 0):index + 2] for other in level]
                clash = any(left - TRACK_MARGIN < extent[other][1] and extent[other][0] < right + TRACK_MARGIN
                            for other in levels[index])
                apart = any({net, other} in APART and left - 3.0 < extent[other][1]
                            and extent[other][0] < right + 3.0 for other in near_nets)
                if not clash and not apart:
                    levels[index].append(net)
                    level_of[net] = index
                    break
        return [level for level in levels if level]

    def span(net):
        return extent[net][1] - extent[net][0]

    lower = pack(sorted((net for net in extent if sides[net] != {"above"}),
                        key=lambda net: (len(sides[net]), -span(net))))
    upper = pack(sorted((net for net in extent if sides[net] == {"above"}), key=lambda net: -span(net)))
    levels = lower + [[]] + upper[::-1] if lower and upper else lower + upper[::-1]
    heights = {}
    for index, level in enumerate(levels):
        for net in level:
            heights[net] = base + index * TRACK_PITCH
    for net, (left, right) in extent.items():
        tracks.setdefault(net, []).append((heights[net], left, right))
    return heights, base + max(len(levels) - 1, 0) * TRACK_PITCH


track_vias = {}         # track y -> x of its Metal2 to Metal3 vias


def stub(net, x, y, layer, track_y):
    if layer == "Metal1":
        box("Metal1", x - 0.15, y - 0.16, x + 0.15, y + 0.16)
        via("Metal1", "Metal2", x, y)
        box("Metal2", x - STUB_WIDTH / 2, y, x + STUB_WIDTH / 2, track_y)
        # a stub from the other side that lands beside a via shares it
        vias = track_vias.setdefault(round(track_y, 3), [])
        close = [other for other in vias if abs(other - x) < 0.5]
        if close:
            box("Metal2", min(x, close[0]) - 0.1, track_y - 0.1, max(x, close[0]) + 0.1, track_y + 0.1)
        else:
            vias.append(x)
            via("Metal2", "Metal3", x, track_y)
    elif layer == "Metal5":
        box("Metal5", x - 0.3, y, x + 0.3, track_y + (0.1 if track_y > y else -0.1))
        box("Metal4", x - 0.2, track_y - 0.2, x + 0.2, track_y + 0.2)
        m4_keepout.append((x - 0.2, track_y - 0.2, x + 0.2, track_y + 0.2))
        via("Metal3", "Metal5", x, track_y)
    elif layer == "TopMetal1":
        box("TopMetal1", x - 0.82, y, x + 0.82, track_y + (0.82 if track_y > y else -0.82))
        via("Metal5", "TopMetal1", x, track_y)
        box("Metal4", x - 0.2, track_y - 0.2, x + 0.2, track_y + 0.2)
        m4_keepout.append((x - 0.2, track_y - 0.2, x + 0.2, track_y + 0.2))
        via("Metal3", "Metal5", x, track_y)


def plan_links(members, avoid):
    """Choose the x of a Metal4 link for every net on more than one channel, and for vss."""
    where = {}
    for index, stubs in enumerate(members):
        for net, x, *_ in stubs:
            left, right = where.setdefault(net, {}).get(index, (x, x))
            where[net][index] = (min(left, x), max(right, x))
    links = {}
    for net, spans in sorted(where.items(), key=lambda item: -len(item[1])):
        if len(spans) < 2 and net != "vss":
            continue
        low = max(left for left, _ in spans.values())
        high = min(right for _, right in spans.values())
        middle = (low + high) / 2
        for step in range(400):
            x = middle + (step + 1) // 2 * 0.2 * (1 if step % 2 else -1)
            if (all(abs(x - other) > 1.4 for other in avoid)
                    and all(abs(x - other) >= RISER_PITCH for other in links.values())):
                links[net] = round(x, 3)
                break
        else:
            sys.exit(f"error: no room for the link of {net}")
    return links, where


def stack(specs, top_points):
    """Place rows from the bottom, each on the channel below it, and the channel above the last.

    Return the y above the last channel, that channel's heights and the links.
    """
    dry = [row(items, x, 0.0, down, draw=False) for items, x, down in specs]
    members = [dry[index][1] + (dry[index + 1][2] if index + 1 < len(dry) else [])
               for index in range(len(dry))]
    members[-1] = members[-1] + top_points
    avoid = [x for stubs in members for _, x, _, layer in stubs if layer in ("Metal5", "TopMetal1", "bus")]
    links, where = plan_links(members, avoid)
    points = list(links.items())

    y, below = 0.0, []
    for index, (items, x, down) in enumerate(specs):
        if index:
            base = y + ROW_GAP
            _, _, down_dry, _ = dry[index]
            heights, channel_top = channel(below, down_dry, base, points)
            for net, sx, sy, layer in below:
                stub(net, sx, sy, layer, heights[net])
            y = channel_top + ROW_GAP + 0.6
        top_y, above, down_stubs, _ = row(items, x, y, down)
        for net, sx, sy, layer in down_stubs:
            stub(net, sx, sy, layer, heights[net])
        if index:
            check_stubs(below + down_stubs, heights)
        y, below = top_y, above
    base = y + ROW_GAP
    heights, channel_top = channel(below, top_points, base, points)
    for net, sx, sy, layer in below:
        stub(net, sx, sy, layer, heights[net])
    check_stubs(below, heights)
    return channel_top, heights, links


def check_stubs(stubs, heights):
    """Stop on two stubs of different nets that would touch in a channel."""
    runs = [(net, x, min(y, heights[net]), max(y, heights[net]), layer) for net, x, y, layer in stubs]
    reach = {"Metal1": 0.5, "Metal5": 0.9, "TopMetal1": 2.5}
    for index, (net, x, low, high, layer) in enumerate(runs):
        for other, other_x, other_low, other_high, other_layer in runs[index + 1:]:
            if (other != net and other_layer == layer and abs(other_x - x) < reach[layer]
                    and low < other_high + 0.5 and other_low < high + 0.5):
                sys.exit(f"error: stubs of {net} and {other} touch at x = {x:.2f} um")


# ============================================================================
# Op-amp floorplan
# ============================================================================
# The first stage sits in the middle, each side's second stage beside it,
# p on the left and n on the right. X is kept inside the first stage: the
# loads and M3 send it up and the input pair and RCM down into one channel.
TIE = 2.0

# First-stage loads and common-mode devices in one common-centroid row, with
# the stack tops, which hold X, in the middle between the two M3
LOADS = ["tie", "xm2pd", "xcmpd", "xcmnc", "xm2nc", "tie", "xm2nb", "xcmnb", "tie",
         "xm3p", "xcmp", "xm2p", "xm2n", "xcmn", "xm3n",
         "tie", "xcmpb", "xm2pb", "tie", "xm2pc", "xcmpc", "xcmnd", "xm2nd", "tie"]
LOAD_ROW = [tap("ptap1", "vss", TIE) if name == "tie" else mos(name) for name in LOADS]


def second_stage(side):
    """One side's second stage, from the outer edge inwards."""
    s = side
    return [
        tap("ptap1", "vss", TIE), mim(f"xcc{s}"), gap(0.3),
        tap("ntap1", "vdd", TIE), mos(f"xrl{s}"), mos(f"xop{s}"), tap("ntap1", "vdd", TIE), gap(0.3),
        tap("ptap1", "vss", TIE), mos(f"xon{s}"), mim(f"xcb{s}"),
        resistor_block(f"xrc2{s}", f"q{s}", f"rc2{s}_mid", 2, 2.0, 0.5),
        resistor_block(f"xrc2{s}", f"rc2{s}_mid", f"m{s}", 2, 2.0, 0.5),
        mos(f"xsc{s}"), resistor_block(f"xrc1{s}", f"y{s}", f"q{s}", 2, 2.0), tap("ptap1", "vss", TIE),
        gap(0.3), tap("ntap1", "vdd", TIE), mos(f"xm4{s}"), mos(f"xm4c{s}"), tap("ntap1", "vdd", TIE),
    ]


# RCM beside the pair: the X ends, then the switches at rp and rn, then the
# upper segments in ABBA
FIRST_STAGE = [
    gap(0.6), input_pair(),
    resistor_block("xrcp", "xp", "rcp_mid", 2, 1.4, 0.5), resistor_block("xrcn", "xn", "rn", 4, 1.4),
    resistor_block("xrcp", "rcp_mid", "rp", 2, 1.4, 0.5), tap("ptap1", "vss", TIE),
    mos("xsrp"), mos("xsrn"),
    resistor_block("xrxp", "rp", "rxp_mid", 10, 1.4, 0.5), resistor_block("xrxn", "rn", "rxn_mid", 10, 1.4, 0.5),
    resistor_block("xrxn", "rxn_mid", "cm", 10, 1.4, 0.5), resistor_block("xrxp", "rxp_mid", "cm", 10, 1.4, 0.5),
    tap("ptap1", "vss", TIE), gap(0.6),
]
BIAS_DEVICES = ["xpf", "xptail", "xps", "xpnb", "xpcb", "xprl", "xnnb", "xncb", "xnrl"]

# Transistors of ota that no list above names join the inner end of their
# side's second stage (a name ending in p or n), or else the bias row.
PLACED = {"xm1p", "xm1n", "xrcp", "xrcn", "xrxp", "xrxn", "xsrp", "xsrn"} | set(LOADS) | set(BIAS_DEVICES)
PLACED |= {f"{name}{side}" for side in "pn" for name in
           ("xcc", "xrl", "xop", "xon", "xcb", "xrc2", "xsc", "xrc1", "xm4", "xm4c")}
EXTRA = [name for name, (_, model, _) in OTA.items() if name not in PLACED and "mos" in model]
UNPLACED = [name for name, (_, model, _) in OTA.items() if name not in PLACED and "mos" not in model]
if UNPLACED:
    sys.exit(f"error: no place for {' '.join(UNPLACED)}")


def with_extra(items, side):
    names = [name for name in EXTRA if name.endswith(side)]
    nmos = [mos(name) for name in names if "nmos" in OTA[name][1]]
    pmos = [mos(name) for name in names if "pmos" in OTA[name][1]]
    if nmos:
        items = items + [gap(0.3), tap("ptap1", "vss", TIE)] + nmos
    if pmos:
        items = items + [gap(0.3), tap("ntap1", "vdd", TIE)] + pmos + [tap("ntap1", "vdd", TIE)]
    return items


OUTER = with_extra(second_stage("p"), "p") + FIRST_STAGE + with_extra(second_stage("n"), "n")[::-1]

BIAS = [
    tap("ntap1", "vdd", TIE), *(mos(name) for name in BIAS_DEVICES[:6]), tap("ntap1", "vdd", TIE),
    gap(0.3), tap("ptap1", "vss", TIE), *(mos(name) for name in BIAS_DEVICES[6:]),
    *(mos(name) for name in EXTRA if name[-1] not in "pn"),
]


# ---------------------------------------------------------------- placement
# The middle of the load row lies under the input pair, and the bias devices
# lie beside the load row, so that no stub of one row stands in line with a
# stub of the other.
def stage_one_up(net):
    return net not in ("xp", "xn", "yp", "yn")


def not_output(net):
    return net not in ("outp", "outn")


pair_index = len(with_extra(second_stage("p"), "p")) + 1
_, _, _, outer_lefts = row(OUTER, 0.0, 0.0, (), draw=False)
pair_center = (outer_lefts[pair_index] + outer_lefts[pair_index + 1] - DEVICE_GAP) / 2
_, _, _, load_lefts = row(LOAD_ROW, 0.0, 0.0, (), draw=False)
middle = LOADS.index("xm2n")
load_x = pair_center - (load_lefts[middle] - DEVICE_GAP / 2)
_, _, outer_down, _ = row(OUTER, 0.0, 0.0, not_output, draw=False)
_, load_up, _, _ = row(LOAD_ROW, 0.0, 0.0, stage_one_up, draw=False)


def crossings(shift):
    return sum(1 for net, x, *_ in load_up for other, other_x, *_ in outer_down
               if net != other and abs(x + load_x + shift - other_x) < 0.7)


load_x += min((step * 0.1 for step in range(-8, 9)), key=lambda shift: (crossings(shift), abs(shift)))
_, _, _, bias_lefts = row(BIAS + [gap(0)], 0.0, 0.0, (), draw=False)
bias_x = load_x - bias_lefts[-1] - 3.0


ota_right = outer_lefts[-1] + 1.0
array_x = (ota_right - 8 * UNIT_PITCH) / 2
array_left, array_right = array_x - 0.3, array_x + 8 * UNIT_PITCH + 0.3
bus_x = {"botp": array_left - 2.0, "botn": array_left - 1.3,
         "outp": array_left - 4.5, "outn": array_right + 1.5}

channel_top, output_heights, links = stack([
    (BIAS, bias_x, ()),
    (LOAD_ROW, load_x, stage_one_up),
    (OUTER, 0.0, not_output),
], [(net, bus_x[net], 0.0, "bus") for net in ("outp", "outn")])

# ============================================================================
# Capacitor array
# ============================================================================
# Cs1 (A, B) and Ci1 (C, D) units of both sides in a common-centroid 6 x 6
# core, ringed by dummies. Row 0 is at the bottom. Each Ci1 row holds one
# side only, so that an output line never runs under the other output's
# plates.
PATTERN = ["CCCCCC", "DDDDDD", "ABABAB", "BABABA", "DDDDDD", "CCCCCC"]
UNITS = {"A": ("topp", "botp"), "B": ("topn", "botn"), "C": ("vgp", "outp"), "D": ("vgn", "outn")}
LINE_Y = (3.5, 9.4)                 # bottom-plate Metal4 lines, from the unit's corner
ROUTE_Y = (3.2, 9.7)                # top-plate TopMetal2 lines

array_y = channel_top + 3.0
unit_cell = pcell("cmim", w=f"{UNIT}u", l=f"{UNIT}u")


def corner(row_index, column):
    return array_x + column * UNIT_PITCH + 0.6, array_y + row_index * UNIT_PITCH + 0.6


for row_index in range(8):
    for column in range(8):
        place(unit_cell, *corner(row_index, column))

# dummies: each ring neighbour pair joined on both plates, top to bottom
# through TopVia1 in the gap
ring = [(0, c) for c in range(8)] + [(r, 7) for r in range(1, 8)] + \
       [(7, c) for c in range(6, -1, -1)] + [(r, 0) for r in range(6, 0, -1)]
for (r1, c1), (r2, c2) in zip(ring, ring[1:]):
    x1, y1 = corner(r1, c1)
    x2, y2 = corner(r2, c2)
    if r1 == r2:
        gap_x = max(x1, x2) - (UNIT_PITCH - UNIT) / 2
        box("Metal5", gap_x - 0.5, y1 - 0.6, gap_x + 0.5, y1 + UNIT + 0.6)
        box("TopMetal1", gap_x - 1.3, y1 + UNIT / 2 - 1.5, gap_x + 1.3, y1 + UNIT / 2 + 1.5)
        via("Metal5", "TopMetal1", gap_x, y1 + UNIT / 2)
    else:
        gap_y = max(y1, y2) - (UNIT_PITCH - UNIT) / 2
        box("Metal5", x1 - 0.6, gap_y - 0.5, x1 + UNIT + 0.6, gap_y + 0.5)
        box("TopMetal1", x1 + UNIT / 2 - 1.5, gap_y - 1.3, x1 + UNIT / 2 + 1.5, gap_y + 1.3)
        via("Metal5", "TopMetal1", x1 + UNIT / 2, gap_y)

# core units onto their row lines: Cs1 and outp to the left, outn to the right
tm1_bus_x = {net: array_right + 5.0 + index * 5.0 for index, net in enumerate(["vgp", "topp", "vgn", "topn"])}
lines = {}
for row_index, pattern in enumerate(PATTERN):
    ux, uy = corner(row_index + 1, 1)
    order = sorted({UNITS[letter] for letter in pattern})
    for slot, (top_net, bottom_net) in enumerate(order):
        lines.setdefault(bottom_net, []).append(uy + LINE_Y[slot])
        lines.setdefault(top_net, []).append(uy + ROUTE_Y[slot])
        first = min(ux + column * UNIT_PITCH for column, letter in enumerate(pattern)
                    if UNITS[letter] == (top_net, bottom_net))
        box("TopMetal2", first + UNIT / 2 - 1.2, uy + ROUTE_Y[slot] - 1.2,
            tm1_bus_x[top_net] + 1.2, uy + ROUTE_Y[slot] + 1.2)
        via("TopMetal1", "TopMetal2", tm1_bus_x[top_net], uy + ROUTE_Y[slot])
    for column, letter in enumerate(pattern):
        top_net, bottom_net = UNITS[letter]
        slot = order.index(UNITS[letter])
        cx = ux + column * UNIT_PITCH + UNIT / 2
        via("Metal4", "Metal5", cx, uy + LINE_Y[slot])
        via("TopMetal1", "TopMetal2", cx, uy + ROUTE_Y[slot])

# bottom-plate lines, each from its own units only, to Metal5 buses beside
# the array
for net in ("botp", "botn", "outp", "outn"):
    for line_y in lines[net]:
        ends = [corner(0, 1)[0] + UNIT / 2, corner(0, 6)[0] + UNIT / 2]
        ends[0 if net != "outn" else 1] = bus_x[net]
        box("Metal4", ends[0] - 0.3, line_y - 0.3, ends[1] + 0.3, line_y + 0.3)
        via("Metal4", "Metal5", bus_x[net], line_y)

# top-plate buses on the right
for net, x in tm1_bus_x.items():
    box("TopMetal1", x - 1.0, min(lines[net]) - 1.2, x + 1.0, max(lines[net]) + 1.2)
    label("TopMetal1", net, x, max(lines[net]))

# ============================================================================
# Outputs, links and ports
# ============================================================================
# output buses down to the output channel
for net in ("botp", "botn", "outp", "outn"):
    low = output_heights.get(net, min(lines[net]))
    if net in output_heights:
        via("Metal3", "Metal5", bus_x[net], low)
        box("Metal4", bus_x[net] - 0.2, low - 0.2, bus_x[net] + 0.2, low + 0.2)
    box("Metal5", bus_x[net] - 0.2, low - 0.3, bus_x[net] + 0.2, max(lines[net]) + 0.3)
    label("Metal5", net, bus_x[net], max(lines[net]))

# Nets on more than one channel are joined by a Metal4 link across the rows
# between, at an x that every track of the net reaches.
for net, x in links.items():
    heights = [y for y, *_ in tracks[net]]
    low, high = min(heights), max(heights)
    if net == "vss":
        high = array_y + 7.0
    box("Metal4", x - RISER_WIDTH / 2, low - 0.15, x + RISER_WIDTH / 2, max(high + 0.15, low + 0.6))
    for y in heights:
        via("Metal3", "Metal4", x, y)

# dummy ring to vss under the bottom-left dummy
dummy_y = array_y + 7.0
via("Metal4", "Metal5", array_x + 7.0, dummy_y)
box("Metal4", min(links["vss"], array_x + 7.0) - 0.3, dummy_y - 0.3,
    max(links["vss"], array_x + 7.0) + 0.3, dummy_y + 0.3)

for net, runs in tracks.items():
    for track_y, left, right in runs:
        box("Metal3", left - 0.15, track_y - TRACK_WIDTH / 2, right + 0.15, track_y + TRACK_WIDTH / 2)

# ports on Metal4: on the link, or on a pad at an end of the one track
for net in (net for net in OTA_PORTS.values() if net not in ("outp", "outn")):
    if net in links:
        label("Metal4", net, links[net], min(y for y, *_ in tracks[net]))
        continue
    track_y, left, right = tracks[net][0]
    end = left if all(abs(left - x) > 1.2 for x in links.values()) else right
    box("Metal4", end - 0.3, track_y - 0.3, end + 0.3, track_y + 0.3)
    via("Metal3", "Metal4", end, track_y)
    label("Metal4", net, end, track_y)

OUTPUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUTPUT))
print(f"{OUTPUT.relative_to(ROOT)}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")

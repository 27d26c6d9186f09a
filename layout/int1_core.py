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
STUB_WIDTH   = 0.20    # Metal2 stubs up to the tracks
SPINE_WIDTH  = 0.30    # Metal4 spines on the left
SPINE_PITCH  = 1.00
DEVICE_GAP   = 0.90
ROW_GAP      = 1.20
UNIT         = 12.9    # capacitor array unit, um square
UNIT_PITCH   = 15.0


def box(layer, x1, y1, x2, y2):
    top.shapes(LAYER[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(layer, text, x, y):
    top.shapes(TEXT[layer]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


_cells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in _cells:
        _cells[key] = layout.create_cell(name, "SG13_dev", params)
    return _cells[key]


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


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
             "ibf": "ibf", "ibs": "ibs", "speed": "speed", "vdd": "vdd", "vss": "vss"}
OTA = read_subckt(ROOT / "cells/ota.spice", "ota")


def net_of(node):
    return OTA_PORTS.get(node, node)


def um(value):
    return float(value.rstrip("u"))


# ---------------------------------------------------------------- row items
# Each placer draws one item at (x, y) and returns its width and its stubs:
# (net, x, y, layer) where layer is the metal that the stub starts on.

def mos(name, width=None, fingers=None):
    """One PCell of an ota transistor; a split device gives width and fingers of its part."""
    def placer(x, y):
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
            height = max(strip.center().y, strip.top - 0.2)
            stubs.append((source if index % 2 == 0 else drain,
                          x + strip.center().x, y + height, "Metal1"))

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
    def placer(x, y):
        width = 0.78 if kind == "ptap1" else 1.0
        cell = pcell(kind, w=f"{width}u", l=f"{height}u")
        place(cell, x, y)
        return width, height, [(net, x + width / 2, y + height - 0.35, "Metal1")], kind
    return placer


def gap(width):
    return lambda x, y: (width, 0, [], "gap")


# ---------------------------------------------------------------- channel routing
# Every stub climbs in Metal2 (Metal5 or TopMetal1 for capacitors) to its
# net's Metal3 track in the channel above its row. Nets that leave a channel
# run to a Metal4 spine on the left. Tracks and spines are grouped by
# signal side and stage, with shared nets and vss shield tracks between the
# groups: coupling from X to Y of one side acts as a Miller capacitance
# across the second stage, and from one side to the other as positive
# feedback.
tracks = {}            # net -> list of (y, x_left, x_right)
SHARED = {"vbn"}
FIRST_STAGE = {"g", "x", "s", "c", "r", "rc", "rx"}


def group(net):
    """0 and 1: second and first stage of the p side; 2: shared; 3 and 4: n side."""
    match = re.fullmatch(r"([a-z0-9]*?)([pn])[0-9]?(_mid)?", net)
    if net in SHARED or not match:
        return 2
    first = match.group(1) in FIRST_STAGE
    return (1 if first else 0) if match.group(2) == "p" else (3 if first else 4)


def route(stubs, base):
    nets = []
    for net, *_ in stubs:
        if net not in nets:
            nets.append(net)
    nets.sort(key=group)
    order = []
    for index, net in enumerate(nets):
        if index and {group(nets[index - 1]), group(net)} in ({0, 1}, {3, 4}, {0, 2}, {2, 4}):
            order.append(None)
        order.append(net)
    left = min(stub_x for _, stub_x, *_ in stubs)
    right = max(stub_x for _, stub_x, *_ in stubs)
    for index, net in enumerate(order):
        if net is None:
            tracks.setdefault("vss", []).append((base + index * TRACK_PITCH, left, right))
    heights = {net: base + index * TRACK_PITCH for index, net in enumerate(order) if net}
    for net, x, y, layer in stubs:
        track_y = heights[net]
        if layer == "Metal1":
            box("Metal1", x - 0.15, y - 0.16, x + 0.15, y + 0.16)
            via("Metal1", "Metal2", x, y)
            box("Metal2", x - STUB_WIDTH / 2, y, x + STUB_WIDTH / 2, track_y)
            via("Metal2", "Metal3", x, track_y)
        elif layer == "Metal5":
            box("Metal5", x - 0.3, y, x + 0.3, track_y + 0.1)
            box("Metal4", x - 0.2, track_y - 0.2, x + 0.2, track_y + 0.2)
            via("Metal3", "Metal5", x, track_y)
        elif layer == "TopMetal1":
            box("TopMetal1", x - 0.82, y, x + 0.82, track_y + 0.82)
            via("Metal5", "TopMetal1", x, track_y)
            box("Metal4", x - 0.2, track_y - 0.2, x + 0.2, track_y + 0.2)
            via("Metal3", "Metal5", x, track_y)
    for net in nets:
        xs = [stub_x for stub_net, stub_x, *_ in stubs if stub_net == net]
        tracks.setdefault(net, []).append((heights[net], min(xs), max(xs)))
    return base + len(order) * TRACK_PITCH


def row(items, y, well=False, clearance=0.0, extra=()):
    """Place items from x = 0 up; return the row's top, the y above its channel and its width."""
    x, height, stubs, span = 0.0, 0.0, list(extra), None
    for item in items:
        width, item_height, item_stubs, kind = item(x, y)
        if kind in ("pmos", "ntap1"):
            margin = 0.31 if kind == "pmos" else 0.24
            span = (min(span[0], x - margin) if span else x - margin, x + width + margin)
        x += width + DEVICE_GAP
        height = max(height, item_height)
        stubs += item_stubs
    if well:
        box("NWell", span[0], y - 0.31, span[1], y + height + 0.05)
    above = route(stubs, y + height + clearance + ROW_GAP) + ROW_GAP
    return y + height, above, x - DEVICE_GAP


# ---------------------------------------------------------------- resistors
# A block is a serpentine of equal rppd segments joined by Metal1 at
# alternate ends; its two ends climb to tracks. Each head's stub sits off
# centre, so that a bottom stub passes the top head of its own segment.

def resistor_block(name, start, end, segments, pitch, share=1):
    """share: the fraction of the device's segments that this block holds."""
    def placer(x, y):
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
    def placer(x, y):
        nodes, model, params = OTA[name]
        side = um(params["w"])
        place(pcell("cmim", w=params["w"], l=params["l"]), x + 0.6, y + 0.6)
        top_net, bottom_net = (net_of(node) for node in nodes[:2])
        stubs = [(bottom_net, x + 1.0, y + side + 1.2, "Metal5"),
                 (top_net, x + side - 1.5, y + side - 1.0, "TopMetal1")]
        return side + 1.2, side + 1.2, stubs, "cmim"
    return placer


# ============================================================================
# Op-amp floorplan
# ============================================================================
TIE = 2.0
y = 0.0

# second stage, output devices and bias
_, y, width_bias = row([
    tap("ptap1", "vss", TIE), mos("xnnb"), mos("xncb"), mos("xnrl"), tap("ptap1", "vss", TIE),
    mos("xm3p"), mos("xonp"), mos("xsrp"), mos("xscp"), tap("ptap1", "vss", TIE),
    mos("xscn"), mos("xsrn"), mos("xonn"), mos("xm3n"), tap("ptap1", "vss", TIE),
], y)

# first-stage loads and common-mode devices, one common-centroid group
GROUP = [["xm2p", "xm2n", "xcmp", "xcmn", "xcmnb", "xcmpb", "xm2nb", "xm2pb"],
         ["xm2pc", "xm2nc", "xcmpc", "xcmnc", "xcmnd", "xcmpd", "xm2nd", "xm2pd"]]
for names in GROUP:
    items = [mos(name) for name in names]
    _, y, _ = row([tap("ptap1", "vss", TIE)] + items[:4] + [tap("ptap1", "vss", TIE)]
                  + items[4:] + [tap("ptap1", "vss", TIE)], y)

# input pair, ABBA in a well of its own at the tail, ringed by substrate ties
RING = 0.78
ring_bottom = y
pair = [mos("xm1p", "10u", 2), mos("xm1n", "10u", 2), mos("xm1n", "10u", 2), mos("xm1p", "10u", 2)]
pair_y = y + RING + 1.3
pair_top, y, pair_right = row([tap("ntap1", "tail", 2.0)] + pair + [tap("ntap1", "tail", 2.0)],
                              pair_y, well=True, clearance=RING + 1.3,
                              extra=[("vss", -1.9 - RING / 2, pair_y + 1.0, "Metal1")])
ring_top = pair_top + 1.3
ring_left, ring_right = -1.9 - RING, pair_right + 1.9
for bar_x in (ring_left, ring_right - RING):
    place(pcell("ptap1", w=f"{RING}u", l=f"{ring_top + RING - ring_bottom:.3f}u"), bar_x, ring_bottom)
for bar_y in (ring_bottom, ring_top):
    place(pcell("ptap1", w=f"{ring_right - ring_left - 2 * RING:.3f}u", l=f"{RING}u"),
          ring_left + RING, bar_y)
    box("Metal1", ring_left + 0.14, bar_y + 0.14, ring_right - 0.14, bar_y + RING - 0.14)

# PMOS mirrors, cascodes, RLarge and output devices
_, y, width_pmos = row([
    tap("ntap1", "vdd", TIE), mos("xpf"), mos("xptail"), mos("xps"), mos("xpnb"), mos("xpcb"),
    mos("xprl"), mos("xrlp"), mos("xrln"), tap("ntap1", "vdd", TIE),
    mos("xm4p"), mos("xm4cp"), mos("xm4cn"), mos("xm4n"), tap("ntap1", "vdd", TIE),
    mos("xopp"), mos("xopn"), tap("ntap1", "vdd", TIE),
], y, well=True)

# RCM and Rc, common-centroid blocks of matched segments
_, y, width_res = row([
    resistor_block("xrxp", "rp", "rxp_mid", 10, 1.4, 0.5), resistor_block("xrxn", "rn", "rxn_mid", 10, 1.4, 0.5),
    resistor_block("xrcp", "xp", "rcp_mid", 2, 1.4, 0.5), resistor_block("xrcn", "xn", "rn", 4, 1.4),
    resistor_block("xrcp", "rcp_mid", "rp", 2, 1.4, 0.5), resistor_block("xrxn", "rxn_mid", "cm", 10, 1.4, 0.5),
    resistor_block("xrxp", "rxp_mid", "cm", 10, 1.4, 0.5), gap(1.1),
    resistor_block("xrc2p", "qp", "rc2p_mid", 2, 2.0, 0.5), resistor_block("xrc2n", "qn", "rc2n_mid", 2, 2.0, 0.5),
    resistor_block("xrc1p", "yp", "qp", 1, 2.0), resistor_block("xrc1n", "yn", "qn", 1, 2.0),
    resistor_block("xrc2n", "rc2n_mid", "mn", 2, 2.0, 0.5), resistor_block("xrc2p", "rc2p_mid", "mp", 2, 2.0, 0.5),
], y)

# CBAT and Cc
_, y, width_caps = row([mim("xccp"), mim("xcbp"), mim("xcbn"), mim("xccn")], y)
ota_top = y

# ============================================================================
# Capacitor array
# ============================================================================
# Cs1 (A, B) and Ci1 (C, D) units of both sides in a common-centroid 6 x 6
# core, ringed by dummies. Row 0 is at the bottom.
PATTERN = ["CDCDCD", "ABABAB", "DCDCDC", "CDCDCD", "BABABA", "DCDCDC"]
UNITS = {"A": ("topp", "botp"), "B": ("topn", "botn"), "C": ("vgp", "outp"), "D": ("vgn", "outn")}
LINE_Y = (3.5, 9.4)                 # bottom-plate Metal4 lines, from the unit's corner
ROUTE_Y = (3.2, 9.7)                # top-plate TopMetal2 lines

array_x, array_y = 0.5, ota_top + 3.0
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

# core units onto their row lines
bus_x = {"botp": -2.2, "botn": -1.5}
tm1_bus_x = {net: array_x + 8 * UNIT_PITCH + 2.5 + index * 4.0
             for index, net in enumerate(["vgp", "vgn", "topp", "topn"])}
lines = {}
for row_index, pattern in enumerate(PATTERN):
    ux, uy = corner(row_index + 1, 1)
    order = sorted({UNITS[letter] for letter in pattern})
    for slot, (top_net, bottom_net) in enumerate(order):
        lines[bottom_net] = lines.get(bottom_net, []) + [uy + LINE_Y[slot]]
        lines[top_net] = lines.get(top_net, []) + [uy + ROUTE_Y[slot]]
        box("TopMetal2", ux + UNIT / 2 - 1.2, uy + ROUTE_Y[slot] - 1.2,
            tm1_bus_x[top_net] + 1.2, uy + ROUTE_Y[slot] + 1.2)
        via("TopMetal1", "TopMetal2", tm1_bus_x[top_net], uy + ROUTE_Y[slot])
    for column, letter in enumerate(pattern):
        top_net, bottom_net = UNITS[letter]
        slot = order.index(UNITS[letter])
        cx = ux + column * UNIT_PITCH + UNIT / 2
        via("Metal4", "Metal5", cx, uy + LINE_Y[slot])
        via("TopMetal1", "TopMetal2", cx, uy + ROUTE_Y[slot])

# ============================================================================
# Spines, buses and ports
# ============================================================================
PORTS = ["vdd", "vss", "gp", "gn", "outp", "outn", "cmc", "ibf", "ibs", "speed"]
spined = [net for net in PORTS if net in tracks]
spined += sorted(net for net, runs in tracks.items() if len(runs) > 1 and net not in spined)
shared = [net for net in spined if group(net) == 2]
spined = ([net for net in spined if group(net) == 0] + shared[::2]
          + [net for net in spined if group(net) in (1, 3)] + shared[1::2]
          + [net for net in spined if group(net) == 4])
spine_x = {net: -4.0 - index * SPINE_PITCH for index, net in enumerate(spined)}
bus_x.update({net: spine_x[net] for net in ("outp", "outn")})

for net, runs in tracks.items():
    for track_y, left, right in runs:
        if net in spine_x:
            left = spine_x[net]
            via("Metal3", "Metal4", left, track_y)
        box("Metal3", left - 0.15, track_y - TRACK_WIDTH / 2, right + 0.15, track_y + TRACK_WIDTH / 2)

# dummy ring to vss under the bottom-left dummy
dummy_y = array_y + 7.0
via("Metal4", "Metal5", array_x + 7.0, dummy_y)
box("Metal4", spine_x["vss"] - 0.3, dummy_y - 0.3, array_x + 7.0, dummy_y + 0.3)
spine_top = {net: max(track_y for track_y, *_ in runs) for net, runs in tracks.items()}
spine_top["vss"] = dummy_y
for net in ("outp", "outn"):
    spine_top[net] = ota_top + 1.0
    via("Metal4", "Metal5", spine_x[net], spine_top[net])

for net, x in spine_x.items():
    bottom = min(track_y for track_y, *_ in tracks[net])
    box("Metal4", x - SPINE_WIDTH / 2, bottom - 0.15, x + SPINE_WIDTH / 2,
        max(spine_top[net] + 0.15, bottom + 0.6))
    if net in PORTS:
        label("Metal4", net, x, bottom)

# bottom-plate lines to Metal5 buses on the left
right_end = array_x + 7 * UNIT_PITCH
for net in ("botp", "botn", "outp", "outn"):
    for line_y in lines[net]:
        box("Metal4", bus_x[net] - 0.3, line_y - 0.3, right_end, line_y + 0.3)
        via("Metal4", "Metal5", bus_x[net], line_y)
    low = spine_top[net] if net in spine_top else min(lines[net])
    box("Metal5", bus_x[net] - 0.2, low - 0.3, bus_x[net] + 0.2, max(lines[net]) + 0.3)
for net in ("botp", "botn"):
    label("Metal5", net, bus_x[net], max(lines[net]))

# top-plate buses on the right
for net, x in tm1_bus_x.items():
    box("TopMetal1", x - 1.0, min(lines[net]) - 1.2, x + 1.0, max(lines[net]) + 1.2)
    label("TopMetal1", net, x, max(lines[net]))

OUTPUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUTPUT))
print(f"{OUTPUT.relative_to(ROOT)}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")

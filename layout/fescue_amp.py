#!/usr/bin/env python3
# Amplifier core layout

import argparse
import math
import os
import sys

import gdstk

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import pcells  # noqa: E402
from draw import BOUNDARY, CONT, GATPOLY, METAL, METAL_NAMES, NWELL, PIN, TEXT, VIA, box, check_active, check_frame, port, via  # noqa: E402

ROOT = os.path.dirname(HERE)
GDS = os.path.join(ROOT, "build", "gds", "fescue_amp.gds")

# Stage 1 frame and pins, from layout/stage1.py
import stage1  # noqa: E402
STAGE1_SIZE = (stage1.WIDTH, stage1.HEIGHT)
RAIL = stage1.RAIL
STAGE1_PINS = dict(stage1.PINS)
STAGE1_NETS = {"N1": "N1", "NB": "IBIAS", "PB": "PB", "PCAS": "PCAS"}

# Frame: stages 2 and 3 start at LEFT, and every x below is taken from there
LEFT = STAGE1_SIZE[0] + 10.0
TOP = STAGE1_SIZE[1]

# Rows: Activ edge on the rail side, taps and well. The NMOS row sits on a VSS rail of its own
# close under the buses, which keeps N1 and N2 short. A Metal2 strap takes that rail to VSS.
PMOS_Y = TOP - RAIL - 5.0
NMOS_Y = 119.0
ROW_X = 8.0
NMOS_RAIL_Y = (113.0, 116.0)
STRAP = 2.0
NTAP_Y = TOP - 2.0
NWELL_Y = (TOP - 18.5, TOP - 0.4)

# Space between the extents of neighbouring PCells in a row. Act.b asks only 0.21 um, but at
# 1.0 um the Metal2 drops of two neighbours on different nets came closer than drop() allows.
ROW_SPACE = 1.7

# Horizontal Metal3 buses between the rows, and the Metal2 trunks from the stage 1 pins
BUS = {"N1": 128.0, "N2": 131.0, "D11": 134.0, "OUT": 137.0, "IBIAS": 140.0, "PB": 143.0, "PCAS": 146.0}
BUS_WIDTH = 0.6
DROP_WIDTH = 0.3
TRUNK = {"N1": -8.0, "IBIAS": -6.0, "PB": -4.0, "PCAS": -2.0}

# Devices, left to right: name as in the schematic's hierarchy, kind, w, l, ng, drain, gate, source
NMOS_ROW = [
    ("XS23/XM11", "nmos", 2, 10, 1, "D11", "N1", "VSS"),
    ("XS23/XM17", "nmos", 5.4, 10, 1, "OUT", "N1", "VSS"),
    ("XS23/XM14", "nmos", 6, 4, 6, "N2", "IBIAS", "VSS"),
    ("XS23/XM16", "nmos", 16, 4, 16, "OUT", "IBIAS", "VSS"),
    ("XMB0", "nmos", 4, 4, 4, "IBIAS", "IBIAS", "VSS"),
    ("XMB1", "nmos", 2, 4, 2, "PB", "IBIAS", "VSS"),
    ("XMB3", "nmos", 2, 4, 2, "PCAS", "IBIAS", "VSS"),
]
PMOS_ROW = [
    ("XS23/XM12", "pmos", 3, 4, 1, "D11", "D11", "VDD"),
    ("XS23/XM13", "pmos", 3, 4, 1, "N2", "D11", "VDD"),
    ("XS23/XM15", "pmos", 16, 1, 2, "OUT", "N2", "VDD"),
    ("XMB2C", "pmos", 7.5, 10, 1, "SBB", "PB", "VDD"),
    ("XMB2B", "pmos", 7.5, 10, 1, "SBA", "PB", "SBB"),
    ("XMB2A", "pmos", 7.5, 10, 1, "PB", "PB", "SBA"),
    ("XMB4", "pmos", 0.3, 10, 1, "PCAS", "PCAS", "VDD"),
]

# Damping network: Ra upright at the left with both ends under the buses, Ca at the bottom
# Ra takes five bends, so that its model length (b + 1) l + b (2 w / 1.85 + ps) equals the
# 300 um of the schematic while its centre line, which LVS compares, stays within 1 % of it.
RA = dict(w="0.5u", l="49.395u", b="5", ps="0.18u")
RA_ORIGIN = (5.0, 126.0)
NA_PATH = [(-0.5, None), (-0.5, 25.0), (5.5, 25.0)]
CA = 30.0
CA_ORIGIN = (8.0, 10.0)
CA_GROUND = (30.0, 11.0)

# Compensation squares under the NMOS row, their top plates bridged on TopMetal1
CC = 56.6
CC_Y = 52.6
CC_X = [8.0, 67.0]
CC_RISERS = [40.0, 100.0]
CC_LANDING = 22.0


# Drawing primitives

def wire(cell, metal, x0, y0, x1, y1, width):
    half = width / 2
    box(cell, METAL[metal], min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def rects(cell, layer):
    found = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]
    return sorted({(round(a[0], 3), round(a[1], 3), round(b[0], 3), round(b[1], 3)) for a, b in found})


# Size table

def size_table():
    """Every drawn device of the core by its path in the schematic: model, w and l (um) and ng.
    Ra's l is its model length, (b + 1) l + b (2 w / 1.85 + ps)."""
    table = {"XS1/" + name: sizes for name, sizes in stage1.size_table().items()}
    for name, kind, w, l, ng, *nets in NMOS_ROW + PMOS_ROW:
        table[name] = (stage1.MODELS[kind], w, l, ng)
    w, l, bends, ps = (float(RA[key].rstrip("u")) for key in ("w", "l", "b", "ps"))
    table["XS23/XRA"] = ("rppd", w, (bends + 1) * l + bends * (2 * w / 1.85 + ps), 1)
    table["XS23/XCA"] = ("cap_cmim", CA, CA, 1)
    for name in ("XCCA", "XCCB"):
        table[name] = ("cap_cmim", CC, CC, 1)
    return table


# Kit cells

CELLS = {}


def kit_cell(kind, **params):
    name = "amp_" + kind + "_" + "_".join(k + str(v).replace(".", "p") for k, v in sorted(params.items()))
    if name not in CELLS:
        CELLS[name] = pcells.pcell(kind, name, **params)
    return CELLS[name]


# Runs to the buses

ATTACH = {net: [] for net in BUS}
RUNS = []


def drop(cell, net, x, y):
    wire(cell, 2, x, y, x, BUS[net], DROP_WIDTH)
    via(cell, x, BUS[net], 2, 3)
    ATTACH[net].append(x)
    low, high = sorted((y, BUS[net]))
    for other, ox, olow, ohigh in RUNS:
        if other != net and abs(ox - x) < 0.65 and low < ohigh and olow < high:
            sys.exit(f"fescue_amp: the {net} run at x={x:.2f} meets {other} at x={ox:.2f}")
    RUNS.append((net, x, low, high))


# MOS rows

def row_places(row):
    """x of each device's origin, from the PCell extents and ROW_SPACE, and the row's end"""
    x, places = ROW_X, []
    for name, kind, w, l, ng, *nets in row:
        (x0, _), (x1, _) = kit_cell(kind, w=f"{w}u", l=f"{l}u", ng=str(ng)).bounding_box()
        places.append(x - x0)
        x += x1 - x0 + ROW_SPACE
    return places, x - ROW_SPACE


def mos_row(cell, row, rail_y, side, rail, rail_edge):
    """Place a row with its sources at rail_y; side is +1 when the gates face up, -1 when down."""
    bars = []
    previous_drain = None
    places, _ = row_places(row)
    for (name, kind, w, l, ng, drain, gate, source), x in zip(row, places):
        device = kit_cell(kind, w=f"{w}u", l=f"{l}u", ng=str(ng))
        x += LEFT
        finger = w / ng
        y0 = rail_y if side > 0 else rail_y - finger
        cell.add(gdstk.Reference(device, (x, y0)))
        edge = y0 + finger if side > 0 else y0
        middle = y0 + finger / 2
        strips = sorted({round(x + (a + c) / 2, 3) for a, b, c, d in rects(device, METAL[1])})
        fingers = sorted({(x + a, x + c) for a, b, c, d in rects(device, GATPOLY)})
        sources, drains = strips[0::2], strips[1::2]
        bar = edge + side * 0.41

        # draw the gate bar, one contact a finger
        box(cell, GATPOLY, fingers[0][0], edge + side * 0.15, fingers[-1][1], edge + side * 0.65)
        for a, b in fingers:
            box(cell, CONT, (a + b) / 2 - 0.08, bar - 0.08, (a + b) / 2 + 0.08, bar + 0.08)
        bars.append([gate, x, strips[-1] + 0.15, bar, (fingers[0][0] + fingers[0][1]) / 2, drain == gate])

        # tie the sources to the rail, or across to the drain before them in a stack
        if source == rail:
            for s in sources:
                box(cell, METAL[1], s - 0.08, rail_y, s + 0.08, rail_edge)
        else:
            jump = rail_y - side * 0.5
            for s in (sources[0], previous_drain):
                box(cell, METAL[1], s - 0.08, rail_y, s + 0.08, jump)
            box(cell, METAL[1], previous_drain - 0.08, jump - 0.15, sources[0] + 0.08, jump + 0.15)
        previous_drain = drains[-1]

        # take the drains on Metal2 to their bus
        if drain in BUS:
            for d in drains:
                box(cell, METAL[1], d - 0.145, middle - 0.195, d + 0.145, middle + 0.195)
                box(cell, VIA[1], d - 0.095, middle - 0.095, d + 0.095, middle + 0.095)
            wire(cell, 2, drains[0], middle, drains[-1], middle, 0.39)
            drop(cell, drain, drains[-1], middle)
            if drain == gate:
                via(cell, drains[-1], bar, 1, 2)
                for metal in (1, 2):
                    box(cell, METAL[metal], drains[-1] - 0.195, bar, drains[-1] + 0.195, middle)

    # join neighbouring gate bars of one net, and take each group once to its bus
    groups = []
    for bar in bars:
        if groups and groups[-1][0] == bar[0] and abs(groups[-1][3] - bar[3]) < 1e-6:
            groups[-1][2] = bar[2]
            groups[-1][5] |= bar[5]
        else:
            groups.append(bar)
    for gate, left, right, y, first, diode in groups:
        box(cell, METAL[1], left, y - 0.15, right, y + 0.15)
        if gate in BUS and not diode:
            via(cell, first, y, 1, 2)
            drop(cell, gate, first, y)


# Stage 1

def stage1_cell(placeholder):
    """Stage 1 as drawn, or an empty frame with its pins."""
    if not placeholder:
        print("fescue_amp: stage 1 from layout/stage1.py", flush=True)
        return stage1.draw_stage1(), ["INP", "INN"]

    print("fescue_amp: stage 1 is a placeholder frame", flush=True)
    block = gdstk.Cell("amp_stage1_placeholder")
    box(block, BOUNDARY, 0, 0, *STAGE1_SIZE)
    for metal, (x0, y0, x1, y1) in STAGE1_PINS.values():
        box(block, METAL[METAL_NAMES[metal]], x0, y0, x1, y1)

    # label the inner pins too, so that stages 2 and 3 can be matched on their own
    return block, ["INP", "INN", "N1", "PB", "PCAS"]


def stage1_links(cell):
    """Run each inner pin of stage 1 out on Metal3 to its trunk, which climbs to its bus."""
    for pin, net in STAGE1_NETS.items():
        metal, (x0, y0, x1, y1) = STAGE1_PINS[pin]
        y = (y0 + y1) / 2
        trunk = LEFT + TRUNK[net]
        start = x1 - 0.2
        for other, column in TRUNK.items():
            if other != net and LEFT + column < trunk and abs(BUS[other] - y) < 1.0:
                sys.exit(f"fescue_amp: the stage 1 pin {pin} at y={y:.2f} meets the {other} bus")
        if METAL_NAMES[metal] == 2:
            wire(cell, 2, start, y, x1 + 0.8, y, 0.39)
            via(cell, x1 + 0.8, y, 2, 3)
        wire(cell, 3, start, y, trunk, y, 0.39)
        via(cell, trunk, y, 2, 3)
        drop(cell, net, trunk, y)


# Supplies

def frame():
    """Right edge, NMOS rail, taps and PMOS well, from the ends of the two rows"""
    global RIGHT, NMOS_RAIL, VSS_STRAP, PTAPS, NTAP, NWELL_BOX
    _, nmos_end = row_places(NMOS_ROW)
    _, pmos_end = row_places(PMOS_ROW)
    rail_end = nmos_end + 1.0 + STRAP
    RIGHT = LEFT + max(rail_end, CC_X[-1] + CC) + 4.0
    NMOS_RAIL = (6.0, NMOS_RAIL_Y[0], rail_end, NMOS_RAIL_Y[1])
    VSS_STRAP = (rail_end - STRAP, rail_end)
    PTAPS = [(7.0, NMOS_RAIL_Y[0] + 1.0, rail_end - STRAP - 9.0), (1.0, 1.0, RIGHT - LEFT - 6.0)]
    NTAP = (7.0, NTAP_Y, pmos_end - 7.0)
    NWELL_BOX = (6.5, NWELL_Y[0], pmos_end + 1.5, NWELL_Y[1])


def supplies(cell):
    start = STAGE1_SIZE[0] - 0.5
    for net, y0, y1 in (("VSS", 0, RAIL), ("VDD", TOP - RAIL, TOP)):
        for metal in (1, 2):
            box(cell, METAL[metal], start, y0, RIGHT, y1)
        x = LEFT
        while x < RIGHT - 0.5:
            via(cell, x, (y0 + y1) / 2, 1, 2)
            x += 2.0
        box(cell, PIN[1], RIGHT - 1.0, y0, RIGHT, y1)
        cell.add(gdstk.Label(net, (RIGHT - 0.5, (y0 + y1) / 2), layer=TEXT[1][0], texttype=TEXT[1][1]))

    # strap the NMOS rail down to VSS
    x0, y0, x1, y1 = NMOS_RAIL
    box(cell, METAL[1], LEFT + x0, y0, LEFT + x1, y1)
    x0, x1 = LEFT + VSS_STRAP[0], LEFT + VSS_STRAP[1]
    box(cell, METAL[2], x0, 0, x1, y1)
    for y in (y0 + 0.75, y1 - 0.75):
        for x in (x0 + 0.5, x1 - 0.5):
            via(cell, x, y, 1, 2)

    # place the taps and the PMOS well
    for x, y, length in PTAPS:
        cell.add(gdstk.Reference(kit_cell("ptap1", w=f"{length}u", l="1u"), (LEFT + x, y)))
    x, y, length = NTAP
    cell.add(gdstk.Reference(kit_cell("ntap1", w=f"{length}u", l="1u"), (LEFT + x, y)))
    x0, y0, x1, y1 = NWELL_BOX
    box(cell, NWELL, LEFT + x0, y0, LEFT + x1, y1)


# Damping network

def damping(cell):
    # The extraction leaves Ra's body on a floating node of its own, 22.4 fF to VSS and 23.6 fF
    # in all. Lumped, half of the body loads each end, about 11 fF on N2 and 11 fF on NA.
    resistor = kit_cell("rppd", **RA)
    ox, oy = LEFT + RA_ORIGIN[0], RA_ORIGIN[1]
    cell.add(gdstk.Reference(resistor, (ox, oy), rotation=math.pi))
    ends = sorted((ox - (a + c) / 2, oy - (b + d) / 2) for a, b, c, d in rects(resistor, METAL[1]))
    (xa, ya), (x2, y2) = ends

    # take the N2 end up to its bus
    via(cell, x2, y2, 1, 2)
    drop(cell, "N2", x2, y2)

    # take the NA end round to the top plate of Ca
    x, y = LEFT + CA_ORIGIN[0], CA_ORIGIN[1]
    cell.add(gdstk.Reference(kit_cell("cmim", w=f"{CA}u", l=f"{CA}u"), (x, y)))
    via(cell, xa, ya, 1, 2)
    points = [(xa, ya)] + [(LEFT + px, ya if py is None else py) for px, py in NA_PATH]
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        wire(cell, 2, x0, y0, x1, y1, 0.39)
    lx, ly = points[-1]
    via(cell, lx, ly, 2, 6)
    wire(cell, 6, lx, ly, x + 1.0, ly, 2.0)

    # take the bottom plate down to the VSS rail
    gx, gy = LEFT + CA_GROUND[0], CA_GROUND[1]
    via(cell, gx, gy, 4, 5)
    wire(cell, 4, gx, gy, gx, RAIL / 2, 0.39)
    via(cell, gx, RAIL / 2, 2, 4)


# Compensation capacitor

def compensation(cell):
    unit = kit_cell("cmim", w=f"{CC}u", l=f"{CC}u")
    for x, riser in zip(CC_X, CC_RISERS):
        x, riser = LEFT + x, LEFT + riser
        cell.add(gdstk.Reference(unit, (x, CC_Y)))

        # take the bottom plate up to OUT
        via(cell, riser, BUS["OUT"], 3, 4)
        wire(cell, 4, riser, BUS["OUT"], riser, CC_Y + CC - 2.0, 0.39)
        via(cell, riser, CC_Y + CC - 2.0, 4, 5)
        ATTACH["OUT"].append(riser)

    # bridge the top plates and take them up to N1
    middle = CC_Y + CC / 2
    wire(cell, 6, LEFT + CC_X[0] + CC - 2.0, middle, LEFT + CC_X[1] + 2.0, middle, 3.0)
    landing = LEFT + CC_LANDING
    via(cell, landing, BUS["N1"], 3, 6)
    wire(cell, 6, landing, BUS["N1"], landing, CC_Y + CC - 1.5, 2.0)
    ATTACH["N1"].append(landing)


# Buses and ports

def buses(cell):
    for net in ("OUT", "IBIAS"):
        ATTACH[net].append(RIGHT - 0.5)
    for net, y in BUS.items():
        wire(cell, 3, min(ATTACH[net]), y, max(ATTACH[net]), y, BUS_WIDTH)
    for net in ("OUT", "IBIAS"):
        port(cell, net, 3, RIGHT - 1.0, BUS[net] - BUS_WIDTH / 2, RIGHT, BUS[net] + BUS_WIDTH / 2)


def main():
    parser = argparse.ArgumentParser(description="Write the fescue_amp layout.")
    parser.add_argument("--placeholder", action="store_true",
                        help="draw stage 1 as an empty frame with labelled pins, which matches stages 2 and 3 "
                             "on their own")
    args = parser.parse_args()
    library = gdstk.Library("fescue_amp")
    top = gdstk.Cell("fescue_amp")

    # place stage 1 at the origin
    frame()
    block, labelled = stage1_cell(args.placeholder)
    top.add(gdstk.Reference(block, (0, 0)))
    for name in labelled:
        metal, corners = STAGE1_PINS[name]
        port(top, name, METAL_NAMES[metal], *corners)
    stage1_links(top)

    # draw stages 2 and 3 with the bias branches
    print("fescue_amp: stages 2 and 3, bias and capacitors", flush=True)
    supplies(top)
    mos_row(top, NMOS_ROW, NMOS_Y, +1, "VSS", NMOS_RAIL[3])
    mos_row(top, PMOS_ROW, PMOS_Y, -1, "VDD", TOP - RAIL)
    damping(top)
    compensation(top)
    buses(top)
    check_active(top)
    check_frame(top, RIGHT, TOP)

    # write the library
    library.add(top, *top.dependencies(True))
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    library.write_gds(GDS)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"fescue_amp: wrote {os.path.relpath(GDS, ROOT)}, {x1 - x0:.1f} x {y1 - y0:.1f} um", flush=True)


if __name__ == "__main__":
    main()

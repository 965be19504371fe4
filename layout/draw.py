"""Kit layers and drawing primitives of the core's layout scripts"""
import math
import sys

import gdstk

# Kit layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
THICK_GATE_OX = (44, 0)
BOUNDARY = (189, 4)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25)}
METAL_NAMES = {"Metal1": 1, "Metal2": 2, "Metal3": 3}

# Via cuts and their landing pads, by lower metal
CUT = {1: 0.19, 2: 0.19, 3: 0.19, 4: 0.19, 5: 0.42}
PAD = {1: 0.39, 2: 0.39, 3: 0.39, 4: 0.39, 5: 1.0, 6: 2.0}


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def via(cell, x, y, low, high):
    """Via stack at (x, y) from metal LOW up to metal HIGH"""
    for level in range(low, high):
        cut = CUT[level] / 2
        box(cell, VIA[level], x - cut, y - cut, x + cut, y + cut)
    for level in range(low, high + 1):
        pad = PAD[level] / 2
        box(cell, METAL[level], x - pad, y - pad, x + pad, y + pad)


def port(cell, name, metal, x0, y0, x1, y1):
    """Metal, pin shape and label of a port"""
    box(cell, METAL[metal], x0, y0, x1, y1)
    box(cell, PIN[metal], x0, y0, x1, y1)
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=TEXT[metal][0], texttype=TEXT[metal][1]))


# Activ space (Act.b)
ACTIV_SPACE = 0.21


def active_boxes(cell, offset=(0.0, 0.0)):
    """Activ extent of every placed PCell under CELL, as (name, x0, y0, x1, y1)"""
    found = []
    for ref in cell.references:
        if ref.cell.references:
            if ref.rotation or ref.x_reflection or ref.magnification != 1:
                sys.exit(f"draw: {ref.cell.name} is placed turned, which the Activ check does not follow")
            found += active_boxes(ref.cell, (offset[0] + ref.origin[0], offset[1] + ref.origin[1]))
            continue
        polygons = ref.get_polygons(layer=ACTIV[0], datatype=ACTIV[1])
        if polygons:
            (x0, y0), (x1, y1) = gdstk.Cell("activ").add(*polygons).bounding_box()
            found.append((ref.cell.name, x0 + offset[0], y0 + offset[1], x1 + offset[0], y1 + offset[1]))
    return found


def check_active(cell):
    """Stop when the Activ of two placed devices or taps overlaps or lies closer than Act.b"""
    boxes = active_boxes(cell)
    for k, (name, *a) in enumerate(boxes):
        for other, *b in boxes[k + 1:]:
            dx = max(b[0] - a[2], a[0] - b[2], 0.0)
            dy = max(b[1] - a[3], a[1] - b[3], 0.0)
            if math.hypot(dx, dy) < ACTIV_SPACE - 1e-6:
                sys.exit(f"draw: in {cell.name} the Activ of {name} at ({a[0]:.2f}, {a[1]:.2f}) and of {other} "
                         f"at ({b[0]:.2f}, {b[1]:.2f}) lie {math.hypot(dx, dy):.3f} um apart, under {ACTIV_SPACE} um")
    print(f"draw: {len(boxes)} Activ areas in {cell.name}, none closer than {ACTIV_SPACE} um", flush=True)


def check_frame(cell, width, height):
    """Stop when the drawing leaves its frame"""
    (x0, y0), (x1, y1) = cell.bounding_box()
    if x0 < -1e-6 or y0 < -1e-6 or x1 > width + 1e-6 or y1 > height + 1e-6:
        sys.exit(f"draw: {cell.name} spans ({x0:.2f}, {y0:.2f}) to ({x1:.2f}, {y1:.2f}), "
                 f"beyond its {width} x {height} um frame")

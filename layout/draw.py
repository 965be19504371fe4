"""Kit layers and drawing primitives of the core's layout scripts"""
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

#!/usr/bin/env python3
# Stage 1 drawing

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pcells  # noqa: E402
from draw import ACTIV, CONT, GATPOLY, METAL, METAL_NAMES, NWELL, PIN, PSD, THICK_GATE_OX, box, check_active, check_frame, port, via  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "fescue_stage1.gds")

# Frame and pins (um, origin at the lower-left corner)
WIDTH = 235.0
HEIGHT = 170.5
RAIL = 3.0
PINS = {
    "VDD": ("Metal2", (0.0, 167.5, 235.0, 170.5)),
    "VSS": ("Metal2", (0.0, 0.0, 235.0, 3.0)),
    "INP": ("Metal2", (0.0, 5.0, 1.0, 5.6)),
    "INN": ("Metal2", (0.0, 6.2, 1.0, 6.8)),
    "N1": ("Metal3", (234.0, 110.7, 235.0, 111.3)),
    "NB": ("Metal3", (234.0, 106.7, 235.0, 107.3)),
    "PB": ("Metal3", (234.0, 102.7, 235.0, 103.3)),
    "PCAS": ("Metal3", (234.0, 98.5, 235.0, 99.1)),
}

# Devices
DEVICES = {
    "pair": ("nmosHV", {"w": "250u", "l": "1u", "ng": "25"}),
    "pair_dummy": ("nmosHV", {"w": "10u", "l": "1u", "ng": "1"}),
    "tail": ("nmos", {"w": "48u", "l": "4u", "ng": "48"}),
    "mirror": ("nmos", {"w": "15u", "l": "10u", "ng": "2"}),
    "mirror_dummy": ("nmos", {"w": "7.5u", "l": "10u", "ng": "1"}),
    "source": ("pmos", {"w": "135u", "l": "10u", "ng": "18"}),
    "source_dummy": ("pmos", {"w": "7.5u", "l": "10u", "ng": "1"}),
    "cascode": ("pmos", {"w": "12u", "l": "2u", "ng": "2"}),
}

# Wiring around a device, from its active edge
BAR_GAP = 0.3
BAR = 0.5
POLY_GAP = 0.5
POLY_BAR = 0.6
TRACK = 0.4
CONT_SIZE = 0.16
CONT_PITCH = 1.0
STUB = 0.4
PLATE = 9.0

# Pair block
PAIR_X = 9.5
PAIR_SPACE = 1.2
PAIR_GATE_DROP = 1.6
PAIR_DRAIN_PAD = 1.6
PAIR_TAPS_Y = 7.7
TAP = 1.0
TAP_GAP = 0.6
PAIR_ROWS = ["ABBAAB", "BAABBA", "BAABBA", "ABBAAB"]
UNIT_VIA_COUNT = 8
UNIT_VIA_INSET = 1.66
GATE_SPINES = {"INP": 1.5, "INN": 2.9}
SPINE = 0.6
VSS_LINE = 2.0
VSS_GAP = 0.4

# Tail and centre line
TAIL_Y = 5.3
TAIL_SPINE = 1.0
F_OFFSET = 4.0
NB_X = 230.9

# Mirror and cascodes
# The mirror's four devices alternate 8B 7A 7B 8A, so both halves share one centroid, and a
# substrate tie row keeps their Activ 3.5 um from the cascodes' n-well. Well proximity is in
# neither the model nor the extraction, and C1, on whose level the common-mode null rests, sits here.
MIRROR_Y = 81.9
MIRROR_ORDER = ["XM8B", "XM7A", "XM7B", "XM8A"]
MIRROR_TAP_GAP = 0.6
CASCODE_Y = 93.7
CENTRE_GAP = 3.0
DEVICE_GAP = 0.6
N1_X = 212.0
DIODE_X = 0.5

# Folded sources, bottom row first: name, ends net, middle net
SOURCE_Y = 103.9
SOURCE_PITCH = 10.6
SOURCE_ROWS = [("XM4A", "S4A", "F2"), ("XM3A", "S3A", "F1"), ("XM3B", "S3B", "S3A"),
               ("XM4B", "S4B", "S4A"), ("XM4C", "VDD", "S4B"), ("XM3C", "VDD", "S3B")]
SOURCE_TAP_AFTER = 2
SOURCE_TAP_STEP = 1.6
SOURCE_SPINES = {"S3B": 1.5, "S4A": 3.5, "S4B": -5.5, "S3A": -3.5, "PB": -1.5}

# Kit models of the PCells
MODELS = {"nmosHV": "sg13_hv_nmos", "nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

_devices = {}


def microns(value):
    return float(value.rstrip("u"))


def size_table():
    """Every drawn device of stage 1 by its schematic name: model, w and l (um) and ng"""
    sides = {"A": "XM1", "B": "XM2"}
    units = {side: 0 for side in sides}
    drawn = {"tail": ["XM0"], "mirror": MIRROR_ORDER, "cascode": ["XM5", "XM6"],
             "source": [row[0] for row in SOURCE_ROWS], "pair": []}
    for order in PAIR_ROWS:
        for side in order:
            drawn["pair"].append(sides[side] + chr(ord("A") + units[side]))
            units[side] += 1
    table = {}
    for key, names in drawn.items():
        kind, params = DEVICES[key]
        for name in names:
            table[name] = (MODELS[kind], microns(params["w"]), microns(params["l"]), int(params["ng"]))
    return table


def device(key):
    """Kit PCell KEY with its active box, contact strips and gate fingers"""
    if key not in _devices:
        kind, params = DEVICES[key]
        cell = pcells.pcell(kind, "stage1_" + key, **params)
        strip_pins(cell)
        activ = max((p for p in cell.polygons if (p.layer, p.datatype) == ACTIV), key=lambda p: p.area())
        (x0, y0), (x1, y1) = activ.bounding_box()
        height = round(y1 - y0, 3)
        strips, gates = set(), set()
        for p in cell.polygons:
            (a, b), (c, d) = p.bounding_box()
            if (p.layer, p.datatype) == METAL[1] and round(d - b, 3) == height:
                strips.add((round(a, 3), round(c, 3)))
            if (p.layer, p.datatype) == GATPOLY:
                gates.add((round(a, 3), round(c, 3)))
        _devices[key] = {"cell": cell, "width": round(x1 - x0, 3), "height": height,
                         "strips": sorted(strips), "gates": sorted(gates)}
    return _devices[key]


def strip_pins(cell):
    # Drop the PCell's own texts and pin shapes, so that only the cell's pins name nets
    cell.remove(*cell.labels)
    cell.remove(*[p for p in cell.polygons if p.datatype == PIN[1][1]])


def contacts(cell, x0, x1, y):
    """Row of contacts along a poly bar"""
    count = int((x1 - x0 - CONT_SIZE - 0.2) // CONT_PITCH) + 1
    start = (x0 + x1) / 2 - (count - 1) * CONT_PITCH / 2
    for k in range(count):
        x = start + k * CONT_PITCH
        box(cell, CONT, x - CONT_SIZE / 2, y - CONT_SIZE / 2, x + CONT_SIZE / 2, y + CONT_SIZE / 2)


def mos(cell, key, x, y, flip=False, pad=BAR, drop=0.0):
    """Place device KEY with its active at (x, y) and return its ends bar, middle pad and gate strip.

    The even strips (both ends) go down to the bar, the odd ones up to the pad, and the
    fingers down past the bar to a contacted poly bar. FLIP turns all of it upside down.
    """
    dev = device(key)
    h = dev["height"]
    cell.add(gdstk.Reference(dev["cell"], (x, y + h) if flip else (x, y), x_reflection=flip))

    def shape(layer, a, v0, b, v1):
        y0, y1 = (y + h - v1, y + h - v0) if flip else (y + v0, y + v1)
        if layer:
            box(cell, layer, x + a, y0, x + b, y1)
        return (x + a, y0, x + b, y1)

    strips, gates = dev["strips"], dev["gates"]
    left, right = strips[0][0], strips[-1][1]
    ends_bar = shape(METAL[1], left, -BAR_GAP - BAR, right, -BAR_GAP)
    middle_pad = shape(METAL[1], left, h + BAR_GAP, right, h + BAR_GAP + pad)
    for k, (a, b) in enumerate(strips):
        if k % 2 == 0:
            shape(METAL[1], a, -BAR_GAP - BAR, b, 0)
        else:
            shape(METAL[1], a, h, b, h + BAR_GAP + pad)

    top = -BAR_GAP - BAR - POLY_GAP
    for a, b in gates:
        shape(GATPOLY, a, top - POLY_BAR, b, 0)
    shape(GATPOLY, gates[0][0], top - POLY_BAR, gates[-1][1], top)
    gate = shape(METAL[1], gates[0][0], top - POLY_BAR - drop, gates[-1][1], top)
    bar = shape(None, gates[0][0], top - POLY_BAR, gates[-1][1], top)
    contacts(cell, bar[0], bar[2], (bar[1] + bar[3]) / 2)
    return {"ends": ends_bar, "middle": middle_pad, "gate": gate}


def dummy(cell, key, x, y, y0, y1):
    """Dummy device with gate, source and drain on one M1 plate from Y0 to Y1"""
    dev = device(key)
    mos(cell, key, x, y)
    x0 = x + dev["strips"][0][0]
    box(cell, METAL[1], x0, y0, min(x + dev["strips"][-1][1], x0 + PLATE), y1)


def tap(cell, kind, x0, x1, y):
    """Horizontal ptap1 or ntap1 strip with its active from x0 to x1 and y to y + TAP"""
    length = round(x1 - x0, 3)
    name = "stage1_%s_%s" % (kind, ("%g" % length).replace(".", "p"))
    if name not in _devices:
        strap = pcells.pcell(kind, name, w="%gu" % length, l="%gu" % TAP)
        strip_pins(strap)
        _devices[name] = {"cell": strap}
    cell.add(gdstk.Reference(_devices[name]["cell"], (x0, y)))
    box(cell, METAL[1], x0, y + 0.08, x1, y + TAP - 0.08)


def centre(corners):
    return (corners[1] + corners[3]) / 2


def to_pin(cell, name, x, y):
    """Metal3 from (x, y) to the pin NAME on the right edge"""
    x0, y0, x1, y1 = PINS[name][1]
    h = (y1 - y0) / 2
    box(cell, METAL[3], x - STUB / 2, min(y, y0 + h) - h, x + STUB / 2, max(y, y0 + h) + h)
    box(cell, METAL[3], x - STUB / 2, y0, x1, y1)


def pin(cell, name):
    metal, corners = PINS[name]
    port(cell, name, METAL_NAMES[metal], *corners)


def row_pitch():
    """Tap, gate bar and drop, unit, drain pad and the two gaps to the taps"""
    stack = BAR_GAP + BAR + POLY_GAP + POLY_BAR + PAIR_GATE_DROP
    return TAP + 2 * TAP_GAP + stack + device("pair")["height"] + BAR_GAP + PAIR_DRAIN_PAD


def pair_pitch():
    return device("pair")["width"] + PAIR_SPACE


def pair_centre():
    return PAIR_X + (len(PAIR_ROWS[0]) * pair_pitch() - PAIR_SPACE) / 2


def unit_vias():
    """x of the track vias along a pair unit, spread evenly over its gate fingers"""
    gates = device("pair")["gates"]
    first, last = gates[0][0] + UNIT_VIA_INSET, gates[-1][1] - UNIT_VIA_INSET
    step = (last - first) / (UNIT_VIA_COUNT - 1)
    return [round(first + k * step, 3) for k in range(UNIT_VIA_COUNT)]


def draw_pair(cell):
    """Input pair rows with their taps, tracks and spines"""
    unit = device("pair")
    spare = device("pair_dummy")
    gap = PAIR_SPACE
    count = len(PAIR_ROWS[0])
    right = PAIR_X + count * pair_pitch() - gap
    xc = pair_centre()
    left_x = PAIR_X - gap - spare["width"]
    right_x = right + gap
    vss_lines = [(left_x - VSS_GAP - VSS_LINE, left_x - VSS_GAP),
                 (right_x + spare["width"] + VSS_GAP, right_x + spare["width"] + VSS_GAP + VSS_LINE)]
    tap_x0, tap_x1 = vss_lines[0][0], vss_lines[1][1]
    rows = []

    # ptap strips between rows, each under a Metal2 shield
    for k in range(len(PAIR_ROWS) + 1):
        y = PAIR_TAPS_Y + k * row_pitch()
        tap(cell, "ptap1", tap_x0, tap_x1, y)
        box(cell, METAL[2], tap_x0, y + 0.2, tap_x1, y + TAP - 0.2)
        for j in range(int((tap_x1 - tap_x0 - 2 * VSS_LINE - 4.0) // 10) + 1):
            via(cell, tap_x0 + VSS_LINE + 2.0 + 10 * j, y + TAP / 2, 1, 2)

    for r, order in enumerate(PAIR_ROWS):
        y = PAIR_TAPS_Y + TAP + TAP_GAP + BAR_GAP + BAR + POLY_GAP + POLY_BAR + PAIR_GATE_DROP + r * row_pitch()
        swap = r % 2 == 1
        gate_upper = y - BAR_GAP - BAR - POLY_GAP - POLY_BAR - 0.2 - TRACK
        gate_lower = gate_upper - TRACK - 0.3
        drain_lower = y + unit["height"] + BAR_GAP + 0.4
        drain_upper = drain_lower + TRACK + 0.3
        tracks = {"INN": gate_upper, "INP": gate_lower, "F1": drain_lower, "F2": drain_upper}
        if swap:
            tracks = {"INN": gate_lower, "INP": gate_upper, "F1": drain_upper, "F2": drain_lower}

        # units
        for k, side in enumerate(order):
            x = PAIR_X + k * pair_pitch()
            mos(cell, "pair", x, y, pad=PAIR_DRAIN_PAD, drop=PAIR_GATE_DROP)
            gate_net, drain_net = ("INN", "F1") if side == "A" else ("INP", "F2")
            for dx in unit_vias():
                via(cell, x + dx, tracks[gate_net] + TRACK / 2, 1, 2)
                via(cell, x + dx, tracks[drain_net] + TRACK / 2, 1, 2)

        # tail bar along the row
        ends = unit["strips"]
        box(cell, METAL[1], PAIR_X + ends[0][0], y - BAR_GAP - BAR,
             right - gap - unit["width"] + ends[-2][1], y - BAR_GAP)
        via(cell, xc, y - BAR_GAP - BAR / 2, 1, 3)

        # dummies at the row ends
        y0, y1 = y - BAR_GAP - BAR - POLY_GAP - POLY_BAR, y + unit["height"] + BAR_GAP + BAR
        dummy(cell, "pair_dummy", left_x, y, y0, y1)
        box(cell, METAL[1], vss_lines[0][1] - 0.1, y0, left_x + spare["strips"][0][0] + 0.1, y1)
        dummy(cell, "pair_dummy", right_x, y, y0, y1)
        box(cell, METAL[1], right_x + spare["strips"][-1][1] - 0.1, y0, vss_lines[1][0] + 0.1, y1)

        # gate and drain tracks
        for net in ("INN", "INP"):
            box(cell, METAL[2], GATE_SPINES["INP"], tracks[net], right, tracks[net] + TRACK)
            via(cell, GATE_SPINES[net] + SPINE / 2, tracks[net] + TRACK / 2, 2, 3)
        for net, dx in (("F1", -F_OFFSET), ("F2", F_OFFSET)):
            box(cell, METAL[2], PAIR_X, tracks[net], right, tracks[net] + TRACK)
            via(cell, xc + dx, tracks[net] + TRACK / 2, 2, 3)
        rows.append({"y": y, "tracks": tracks})

    # VSS lines joining taps and dummies
    top = PAIR_TAPS_Y + len(PAIR_ROWS) * row_pitch() + TAP
    for x0, x1 in vss_lines:
        box(cell, METAL[1], x0, PAIR_TAPS_Y, x1, top)
        box(cell, METAL[2], x0, 0, x1, PAIR_TAPS_Y + TAP)
        for dx in (0.5, 1.5):
            via(cell, x0 + dx, PAIR_TAPS_Y + TAP / 2, 1, 2)

    # thick oxide over the whole block
    box(cell, THICK_GATE_OX, tap_x0 - 0.3, PAIR_TAPS_Y - 0.3, tap_x1 + 0.3, top + 0.3)

    # gate spines and input pins
    low = min(PINS["INP"][1][1], PINS["INN"][1][1])
    high = max(rows[-1]["tracks"]["INN"], rows[-1]["tracks"]["INP"]) + TRACK
    for net, x in GATE_SPINES.items():
        pin_y0, pin_y1 = PINS[net][1][1], PINS[net][1][3]
        box(cell, METAL[3], x, low, x + SPINE, high)
        box(cell, METAL[2], 0, pin_y0, x + SPINE, pin_y1)
        via(cell, x + SPINE / 2, (pin_y0 + pin_y1) / 2, 2, 3)
    return rows


def draw_tail(cell, rows):
    """Tail device under the pair, its gate to NB and its drain up the centre line"""
    dev = device("tail")
    xc = pair_centre()
    bars = mos(cell, "tail", xc - dev["width"] / 2, TAIL_Y)

    # source to the rail
    x0, y0, x1, y1 = bars["ends"]
    box(cell, METAL[1], x0 - 1.5, y0, x0, y1)
    box(cell, METAL[1], x0 - 1.5, 0, x0 - 0.6, y1)

    # gate to the NB pin
    x0, y0, x1, y1 = bars["gate"]
    box(cell, METAL[1], x1, y0, NB_X + SPINE, y1)
    via(cell, NB_X + SPINE / 2, (y0 + y1) / 2, 1, 2)
    nb = centre(PINS["NB"][1])
    box(cell, METAL[2], NB_X, (y0 + y1) / 2 - STUB / 2, NB_X + SPINE, nb + STUB / 2)
    via(cell, NB_X + SPINE / 2, nb, 2, 3)
    to_pin(cell, "NB", NB_X + SPINE / 2, nb)

    # drain up the centre line to every row's tail bar
    x0, y0, x1, y1 = bars["middle"]
    via(cell, xc, (y0 + y1) / 2, 1, 3)
    top = rows[-1]["y"] - BAR_GAP - BAR / 2
    box(cell, METAL[3], xc - TAIL_SPINE / 2, (y0 + y1) / 2, xc + TAIL_SPINE / 2, top + STUB / 2)


def draw_mirror(cell, tap_y):
    """Mirror row on the centre line, the tie row over it and the cascodes above the tie"""
    mirror, spare, cascode = device("mirror"), device("mirror_dummy"), device("cascode")
    xc = pair_centre()
    width = mirror["width"]
    pitch = width + DEVICE_GAP
    left = xc - (len(MIRROR_ORDER) * pitch - DEVICE_GAP) / 2
    bars = {name: mos(cell, "mirror", left + k * pitch, MIRROR_Y) for k, name in enumerate(MIRROR_ORDER)}
    outer_left, outer_right = bars[MIRROR_ORDER[0]], bars[MIRROR_ORDER[-1]]

    # common gate C1 under the row
    g0, g1 = outer_left["gate"], outer_right["gate"]
    box(cell, METAL[1], g0[0], g0[1], g1[2], g1[3])
    box(cell, GATPOLY, g0[0], g0[1], g1[2], g1[3])

    # S7 between the inner pair, S8 on Metal2 between the outer pair
    b7a, b7b, b8a, b8b = bars["XM7A"], bars["XM7B"], bars["XM8A"], bars["XM8B"]
    inner = sorted((b7a["ends"], b7b["ends"]))
    box(cell, METAL[1], inner[0][0], inner[0][1], inner[1][2], inner[1][3])
    s8 = centre(b8a["ends"])
    ends = sorted((b8a["ends"], b8b["ends"]))
    for bar in ends:
        via(cell, (bar[0] + bar[2]) / 2, s8, 1, 2)
    box(cell, METAL[2], (ends[0][0] + ends[0][2]) / 2, s8 - STUB / 2, (ends[1][0] + ends[1][2]) / 2, s8 + STUB / 2)

    # diode: the gate up to the drain of XM7A on Metal3, clear of the F1 line
    pad = b7a["middle"]
    diode = pad[0] + DIODE_X
    via(cell, diode, centre(g0), 1, 3)
    via(cell, diode, centre(pad), 1, 3)
    box(cell, METAL[3], diode - STUB / 2, centre(g0), diode + STUB / 2, centre(pad))

    # tie row over the mirror, joined to both VSS drains and to the dummies
    xl = left - DEVICE_GAP - spare["width"]
    xr = left + len(MIRROR_ORDER) * pitch
    tie_y = pad[3] + MIRROR_TAP_GAP
    tap(cell, "ptap1", xl, xr + spare["width"], tie_y)
    for name in ("XM7B", "XM8B"):
        x0, y0, x1, y1 = bars[name]["middle"]
        box(cell, METAL[1], x0, y1, x1, tie_y + TAP / 2)
    dummy(cell, "mirror_dummy", xl, MIRROR_Y, tap_y + 0.5, tie_y + TAP / 2)
    dummy(cell, "mirror_dummy", xr, MIRROR_Y, tap_y + 0.5, tie_y + TAP / 2)
    x0, y0, x1, y1 = b8b["middle"]
    box(cell, METAL[1], xl + spare["strips"][-1][1] - 0.1, y0, x0, y1)

    # cascodes over the tie, drains on Metal2 down to XM7A and across to XM8A
    c5 = mos(cell, "cascode", xc - CENTRE_GAP / 2 - cascode["width"], CASCODE_Y, flip=True)
    c6 = mos(cell, "cascode", xc + CENTRE_GAP / 2, CASCODE_Y, flip=True)
    drains = centre(c5["middle"])
    x5 = (c5["middle"][0] + c5["middle"][2]) / 2
    via(cell, x5, drains, 1, 2)
    via(cell, x5, centre(pad), 1, 2)
    box(cell, METAL[2], x5 - STUB / 2, centre(pad), x5 + STUB / 2, drains)
    x6 = (c6["middle"][0] + c6["middle"][2]) / 2
    x8 = (b8a["middle"][0] + b8a["middle"][2]) / 2
    via(cell, x6, drains, 1, 2)
    via(cell, x8, centre(b8a["middle"]), 1, 2)
    box(cell, METAL[2], x8 - STUB / 2, centre(b8a["middle"]), x8 + STUB / 2, drains)
    landings = {}
    for net, dx, bars_of in (("F1", -F_OFFSET, c5), ("F2", F_OFFSET, c6)):
        landings[net] = centre(bars_of["ends"])
        via(cell, xc + dx, landings[net], 1, 3)

    # PCAS out to its pin
    g0, g1 = c5["gate"], c6["gate"]
    box(cell, GATPOLY, g0[0], g0[1], g1[2], g1[3])
    box(cell, METAL[1], g0[0], g0[1], WIDTH - 1.0, g0[3])
    via(cell, WIDTH - 1.3, centre(g0), 1, 3)
    to_pin(cell, "PCAS", WIDTH - 1.3, centre(g0))

    # N1 along the cascode drains and up to its pin
    n1 = centre(PINS["N1"][1])
    box(cell, METAL[2], x6 - STUB / 2, drains - TRACK / 2, N1_X + SPINE, drains + TRACK / 2)
    box(cell, METAL[2], N1_X, drains - TRACK / 2, N1_X + SPINE, n1 + STUB / 2)
    via(cell, N1_X + SPINE / 2, n1, 2, 3)
    to_pin(cell, "N1", N1_X + SPINE / 2, n1)
    return landings


def source_y(k):
    return SOURCE_Y + k * SOURCE_PITCH + (SOURCE_TAP_STEP if k > SOURCE_TAP_AFTER else 0)


def draw_sources(cell):
    """Folded PMOS stacks in six rows with dummies, n-well taps and the F lines"""
    dev, spare = device("source"), device("source_dummy")
    xc = pair_centre()
    x = xc - dev["width"] / 2
    xl = x - DEVICE_GAP - spare["width"]
    xr = x + dev["width"] + DEVICE_GAP
    end = x + dev["width"]
    spine_x = {net: (x + dx if dx > 0 else end + dx) for net, dx in SOURCE_SPINES.items()}
    reach, landings = {}, {}

    def join(net, x_at, bar):
        y = (bar[1] + bar[3]) / 2
        via(cell, x_at, y, 1, 2)
        low, high = reach.get(net, (y, y))
        reach[net] = (min(low, y), max(high, y))

    # rows with their dummies
    for k, (_, ends_net, middle_net) in enumerate(SOURCE_ROWS):
        y = source_y(k)
        bars = mos(cell, "source", x, y)
        mos(cell, "source_dummy", xl, y)
        mos(cell, "source_dummy", xr, y)
        box(cell, PSD, xl - 0.18, y - 0.3, xr + spare["width"] + 0.18, y + dev["height"] + 0.3)
        for net, bar in ((ends_net, bars["ends"]), (middle_net, bars["middle"])):
            if net == "VDD":
                box(cell, METAL[1], xl + spare["strips"][-1][1] - 0.1, bar[1], xr + spare["strips"][0][0] + 0.1, bar[3])
            elif net in spine_x:
                join(net, spine_x[net], bar)
        join("PB", spine_x["PB"], bars["gate"])
        if middle_net in ("F1", "F2"):
            landings[middle_net] = centre(bars["middle"])
            via(cell, xc + (-F_OFFSET if middle_net == "F1" else F_OFFSET), landings[middle_net], 1, 3)

    # dummy plates and VDD spines
    y0 = SOURCE_Y - BAR_GAP - BAR - POLY_GAP - POLY_BAR
    y1 = source_y(len(SOURCE_ROWS) - 1) + spare["height"] + BAR_GAP + BAR
    tap_y = CASCODE_Y + 1.0
    middle_tap_y = source_y(SOURCE_TAP_AFTER) + dev["height"] + BAR_GAP + BAR + 0.5
    for dx in (xl, xr):
        plate = dx + spare["strips"][0][0]
        box(cell, METAL[1], plate, y0, plate + PLATE, y1)
        spine = plate + PLATE / 2 + (1.5 if dx == xr else 0)
        box(cell, METAL[2], spine - SPINE / 2, tap_y + TAP / 2 - STUB / 2, spine + SPINE / 2, HEIGHT)
        via(cell, spine, tap_y + TAP / 2, 1, 2)
        for k in range(len(SOURCE_ROWS)):
            via(cell, spine, source_y(k) + spare["height"] / 2, 1, 2)
        via(cell, spine, HEIGHT - RAIL / 2, 1, 2)

    # n-well taps under the rail, between the stacks and beside the cascodes
    tap(cell, "ntap1", xl, xr + spare["width"], HEIGHT - RAIL + 1.0)
    tap(cell, "ntap1", xl, xr + spare["width"], middle_tap_y)
    tap(cell, "ntap1", xl, xc - 9.0, tap_y)
    tap(cell, "ntap1", xc + 9.0, xr + spare["width"], tap_y)
    box(cell, NWELL, xl - 1.0, CASCODE_Y - 0.8, xr + spare["width"] + 1.0, HEIGHT - 0.5)

    # spines, and PB out to its pin
    pb = centre(PINS["PB"][1])
    low, high = reach["PB"]
    reach["PB"] = (min(low, pb), high)
    for net, (low, high) in reach.items():
        sx = spine_x[net]
        box(cell, METAL[2], sx - SPINE / 2, low - STUB / 2, sx + SPINE / 2, high + STUB / 2)
    via(cell, spine_x["PB"], pb, 2, 3)
    to_pin(cell, "PB", spine_x["PB"], pb)
    return landings


def draw_f_lines(cell, rows, *landings):
    """F1 and F2 up the centre line, both as long, so that they load the two sides alike"""
    xc = pair_centre()
    low = min(min(row["tracks"]["F1"], row["tracks"]["F2"]) for row in rows)
    high = max(y for group in landings for y in group.values()) + STUB / 2
    for dx in (-F_OFFSET, F_OFFSET):
        box(cell, METAL[3], xc + dx - SPINE / 2, low, xc + dx + SPINE / 2, high)


def draw_stage1():
    """Return the cell fescue_stage1"""
    cell = gdstk.Cell("fescue_stage1")

    # supply rails, the VSS one over its tap
    for y in (0, HEIGHT - RAIL):
        box(cell, METAL[1], 0, y, WIDTH, y + RAIL)
        box(cell, METAL[2], 0, y, WIDTH, y + RAIL)
        for k in range(int(WIDTH // 2)):
            via(cell, 1.0 + 2 * k, y + 0.5, 1, 2)
            via(cell, 1.0 + 2 * k, y + RAIL - 0.5, 1, 2)
    tap(cell, "ptap1", 1.0, WIDTH - 1.0, 1.0)

    rows = draw_pair(cell)
    draw_tail(cell, rows)
    tap_y = PAIR_TAPS_Y + len(PAIR_ROWS) * row_pitch()
    draw_f_lines(cell, rows, draw_mirror(cell, tap_y), draw_sources(cell))

    for name in PINS:
        pin(cell, name)
    check_active(cell)
    check_frame(cell, WIDTH, HEIGHT)
    return cell


def main():
    print("drawing fescue_stage1", flush=True)
    cell = draw_stage1()
    library = gdstk.Library("fescue_stage1", unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    library.write_gds(GDS)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print("wrote %s, extent %.2f x %.2f um" % (os.path.relpath(GDS, ROOT), x1 - x0, y1 - y0))


if __name__ == "__main__":
    main()

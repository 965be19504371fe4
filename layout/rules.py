#!/usr/bin/env python3
# Latch-up and wide-line space figures

import argparse
import math
import os
import sys

import klayout.db as db

# Kit layers as GDS layer and datatype
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
UPPER_METALS = ["Metal2", "Metal3", "Metal4", "Metal5"]

# Wide-line rules: figure, rule, layers, width above, run above, search distance (um)
SPACE_RULES = [
    ("m1_e", "M1.e", ["Metal1"], 0.3, 1.0, 2.0),
    ("m1_f", "M1.f", ["Metal1"], 10.0, 10.0, 6.0),
    ("mn_e", "Mn.e", UPPER_METALS, 0.39, 1.0, 2.0),
    ("mn_f", "Mn.f", UPPER_METALS, 10.0, 10.0, 6.0),
    ("tm2_br", "TM2.bR", ["TopMetal2"], 5.0, 50.0, 20.0),
]

DISK_POINTS = 256
GDS_HEADER = b"\x00\x06\x00\x02"


def fail(message):
    sys.exit(f"{os.path.basename(sys.argv[0])}: error: {message}")


def read_top_cell(path, name):
    try:
        with open(path, "rb") as stream:
            head = stream.read(4)
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    if head != GDS_HEADER:
        fail(f"{path} is not a GDS file (no GDS header record)")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")

    if name:
        cell = layout.cell(name)
        if cell is None:
            fail(f"{path} has no cell {name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        fail(f"{path} has {len(tops)} top cells ({names}); name one with --cell")
    return layout, tops[0]


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def disk(radius):
    # Vertices lie on the circle, so the polygon sits inside it and the found distance is never short
    step = 2 * math.pi / DISK_POINTS
    points = [db.Point(round(radius * math.cos(step * k)), round(radius * math.sin(step * k)))
              for k in range(DISK_POINTS)]
    return db.Polygon(points)


def farthest_from_ties(nplus, ties):
    # Bisect on the radius that lets the grown ties cover every N+ point
    box = nplus.bbox() + ties.bbox()
    low = 0
    high = math.ceil(math.hypot(box.width(), box.height()) / math.cos(math.pi / DISK_POINTS)) + 2
    for _ in range(64):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        if (nplus - ties.minkowski_sum(disk(middle))).is_empty():
            high = middle
        else:
            low = middle
    return high


def latchup(layout, cell, path):
    activ = shapes(layout, cell, ACTIV)
    if activ.is_empty():
        fail(f"{path} has no Activ ({ACTIV[0]}/{ACTIV[1]}) in {cell.name}")

    # Derive N+ and ties as the kit's deck, apart from its 1 nm gap along Digisub edges
    outside_well = db.Region(cell.bbox()) - shapes(layout, cell, NWELL) - shapes(layout, cell, PWELL_BLOCK)
    psd = shapes(layout, cell, PSD)
    nplus = (activ - psd - shapes(layout, cell, NSD_BLOCK)) & outside_well
    ties = activ & psd & outside_well
    print(f"LU.b: N+ areas outside NWell {nplus.count()}, pSD-PWell ties {ties.count()}", flush=True)

    if nplus.is_empty():
        print("LU.b: no N+ Activ outside NWell, so nothing needs a tie and the figure is 0", flush=True)
        return 0.0
    if ties.is_empty():
        fail(f"{cell.name} has N+ Activ outside NWell but no pSD-PWell tie (LU.b)")

    # Measure every point of N+, not whole areas. The kit's deck passes an area that its grown
    # ties merely touch, although the rule covers any portion of N+ Activ.
    return farthest_from_ties(nplus, ties) * layout.dbu


def wide_line_space(metal, lines, width, run, search, dbu):
    # Open by half the width to keep the wide parts only, as the kit's deck
    half = round(width / 2 / dbu)
    wide = lines.sized(-half).sized(half)

    # Measure with shielding off. With it on, KLayout hides the space between two lines that are
    # both wide, because each wide line shields itself, and the kit's deck misses those pairs.
    pairs = metal.separation_check(wide, round(search / dbu), shielded=False,
                                   min_projection=round(run / dbu) + 1)
    spaces = [pair.distance() for pair in pairs.each()]
    return min(spaces) * dbu if spaces else None


def check_netlist(path, name):
    """Stop unless the netlist defines the cell that is measured."""
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        fail(f"cannot read netlist {path}: {error.strerror}")
    names = [line.split()[1].lower() for line in text.splitlines()
             if line.lower().startswith(".subckt") and len(line.split()) > 1]
    if name.lower() not in names:
        fail(f"netlist {path} defines no subcircuit {name}, so the GDS is not the simulated cell")
    print(f"netlist {path} defines {name}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spaces on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the only top cell)")
    parser.add_argument("--netlist", help="extracted netlist that must define the same cell")
    args = parser.parse_args()

    print(f"reading {args.gds}", flush=True)
    layout, cell = read_top_cell(args.gds, args.cell)
    print(f"top cell {cell.name}, database unit {layout.dbu} um", flush=True)
    if args.netlist:
        check_netlist(args.netlist, cell.name)

    # Check the metal layers first
    metals = {name: shapes(layout, cell, layer) for name, layer in METALS.items()}
    if metals["Metal1"].is_empty():
        fail(f"{args.gds} has no Metal1 (8/0) in {cell.name}")
    if all(metals[name].is_empty() for name in UPPER_METALS):
        fail(f"{args.gds} has no Metal2 to Metal5 in {cell.name}")
    for name in metals:
        if metals[name].is_empty():
            print(f"{name} is empty in {cell.name}, so no line on it is wide", flush=True)

    # Measure LU.b
    figures = [("lu_b_um", latchup(layout, cell, args.gds))]

    # Measure the wide-line spaces
    ind = shapes(layout, cell, IND)
    for figure, rule, layers, width, run, search in SPACE_RULES:
        print(f"{rule}: lines wider than {width} um, run above {run} um, "
              f"search distance {search} um", flush=True)
        worst = None
        for name in layers:
            lines = metals[name] - ind if name == "TopMetal2" else metals[name]
            space = wide_line_space(metals[name], lines, width, run, search, layout.dbu)
            if space is None:
                print(f"{rule}: no qualifying pair on {name} within {search} um, "
                      f"so the figure is the search distance", flush=True)
                space = search
            if len(layers) > 1:
                figures.append((f"{name.lower()}_{rule.split('.')[1]}_space_um", space))
            worst = space if worst is None else min(worst, space)
        figures.append((f"{figure}_space_um", worst))

    for name, value in figures:
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# Input pair and mirror matching figures

import argparse
import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rules import check_netlist, fail, read_top_cell  # noqa: E402

# Conductors from the diffusion up, with the cut that joins each to the next
ACTIV = (1, 0)
GATPOLY = (5, 0)
NWELL = (31, 0)
CONDUCTORS = {
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1"]
TEXTS = {(8, 25): "Metal1", (10, 25): "Metal2", (30, 25): "Metal3", (50, 25): "Metal4", (67, 25): "Metal5"}

# Layers whose wiring areas of INP and INN are compared
WIRING = ["GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"]

PAIR = {"INP": "P", "INN": "N"}
NWELL_SEARCH = 20.0
PROBE_STEP = 0.02


class Nets:
    """Flat connectivity of the cell, from diffusion and poly up to TopMetal1"""

    def __init__(self, layout, cell):
        self.dbu = layout.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.layers = {}
        for name, (number, datatype) in CONDUCTORS.items():
            self.layers[name] = self.l2n.make_layer(layout.layer(number, datatype), name)
        activ = self.l2n.make_layer(layout.layer(*ACTIV), "Activ")
        self.gate = activ & self.layers["GatPoly"]
        self.layers["Diffusion"] = activ - self.layers["GatPoly"]
        self.l2n.register(self.layers["Diffusion"], "Diffusion")

        # connect each layer to itself, and each cut to the layers on both sides
        for region in self.layers.values():
            self.l2n.connect(region)
        for name in ("Diffusion", "GatPoly", "Metal1"):
            self.l2n.connect(self.layers["Cont"], self.layers[name])
        for lower, cut, upper in zip(STACK[0::2], STACK[1::2], STACK[2::2]):
            self.l2n.connect(self.layers[lower], self.layers[cut])
            self.l2n.connect(self.layers[cut], self.layers[upper])
        self.l2n.extract_netlist()

        # labels with the conductor under them
        self.labels = {}
        for (number, datatype), name in TEXTS.items():
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            shapes = cell.begin_shapes_rec(index)
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_text():
                    point = shapes.trans() * db.Point(shape.text.x, shape.text.y)
                    self.labels.setdefault(shape.text.string, []).append((name, point))
                shapes.next()

    def probe(self, layer, point):
        # Key a net by its circuit too, because cluster ids repeat between circuits and a net
        # that stays inside a subcell is reported in that subcell's circuit.
        net = self.l2n.probe_net(self.layers[layer], db.DPoint(point.x * self.dbu, point.y * self.dbu))
        return (net.circuit().name, net.cluster_id) if net is not None else None

    def named(self, name):
        """Net of the labels NAME; all of them must sit on one net"""
        found = {self.probe(layer, point) for layer, point in self.labels.get(name, [])}
        found.discard(None)
        if not found:
            fail(f"no label {name} on a conductor")
        if len(found) > 1:
            fail(f"the labels {name} sit on {len(found)} different nets")
        return found.pop()

    def shapes(self, net, layer):
        circuit = self.l2n.netlist().top_circuit()
        name, cluster = net
        if name == circuit.name:
            for candidate in circuit.each_net():
                if candidate.cluster_id == cluster:
                    return self.l2n.shapes_of_net(candidate, self.layers[layer], True)
        fail(f"net {cluster} of {name} is not in the top circuit")

    def gates_of(self, net):
        return self.gate & self.shapes(net, "GatPoly")

    def sides(self, gate):
        """Nets of the diffusion beside a gate finger, whichever way it runs"""
        box = gate.bbox()
        step = round(PROBE_STEP / self.dbu)
        middle = box.center()
        points = [db.Point(box.left - step, middle.y), db.Point(box.right + step, middle.y),
                  db.Point(middle.x, box.bottom - step), db.Point(middle.x, box.top + step)]
        found = [self.probe("Diffusion", point) for point in points]
        return [net for net in found if net is not None]


def centroid(polygons):
    area = sum(p.area() for p in polygons)
    if area == 0:
        return None
    x = sum(p.area() * p.bbox().center().x for p in polygons) / area
    y = sum(p.area() * p.bbox().center().y for p in polygons) / area
    return x, y


def distance(a, b, dbu):
    return math.hypot(a[0] - b[0], a[1] - b[1]) * dbu


def pair(nets, layout, cell):
    """Unit order by row, centroid distance and wiring areas of the input pair"""
    dbu = layout.dbu
    inp, inn = nets.named("INP"), nets.named("INN")
    gates = {"INP": nets.gates_of(inp), "INN": nets.gates_of(inn)}
    for name, region in gates.items():
        if region.is_empty():
            fail(f"no gate on {name}")
        print(f"{name}: {region.count()} gate fingers, {region.area() * dbu * dbu:.1f} um2", flush=True)

    # units are the Activ islands under the pair's gates
    activ = db.Region(cell.begin_shapes_rec(layout.find_layer(*ACTIV)))
    activ.merge()
    units = []
    for island in activ.each():
        sides = [name for name, region in gates.items()
                 if not region.interacting(db.Region(island)).is_empty()]
        if len(sides) > 1:
            fail(f"one Activ island at {island.bbox().center()} holds gates of both INP and INN")
        if sides:
            units.append((island.bbox().center(), sides[0]))
    rows = {}
    for centre, side in units:
        rows.setdefault(round(centre.y * dbu), []).append((centre.x, side))
    for k, y in enumerate(sorted(rows)):
        order = " ".join(PAIR[side] for _, side in sorted(rows[y]))
        print(f"pair row {k + 1} at y {y} um: {order} (P on INP, N on INN)", flush=True)

    centres = {name: centroid(list(region.each())) for name, region in gates.items()}
    figures = [("pair_centroid_um", distance(centres["INP"], centres["INN"], dbu))]

    # wiring areas of the two nets by layer
    worst = 0.0
    for layer in WIRING:
        areas = {name: nets.shapes(net, layer).merged().area() * dbu * dbu
                 for name, net in (("INP", inp), ("INN", inn))}
        for name, area in areas.items():
            figures.append((f"{name.lower()}_{layer.lower()}_um2", area))
        high = max(areas.values())
        if high > 0:
            worst = max(worst, abs(areas["INP"] - areas["INN"]) / high * 100)
    figures.append(("pair_wiring_mismatch_pct", worst))
    return figures, gates["INP"] + gates["INN"]


def mirror(nets, layout, cell):
    """Centroid distance of the first-stage mirror's halves and their distance to NWell"""
    dbu = layout.dbu
    n1, vss = nets.named("N1"), nets.named("VSS")
    nwell = db.Region(cell.begin_shapes_rec(layout.find_layer(*NWELL)))
    nwell.merge()

    # the NMOS fingers with a drain on N1 give the mirror's gate net
    fingers = [(gate, nets.sides(gate)) for gate in (nets.gate - nwell).each()]
    on_n1 = [gate for gate, sides in fingers if n1 in sides]
    if not on_n1:
        fail("no NMOS finger has a diffusion on N1")
    common = {nets.probe("GatPoly", gate.bbox().center()) for gate in on_n1}
    if len(common) != 1:
        fail(f"the NMOS fingers on N1 have {len(common)} gate nets")
    common = common.pop()
    mirror_fingers = [(gate, sides) for gate, sides in fingers
                      if nets.probe("GatPoly", gate.bbox().center()) == common]
    print(f"mirror: {len(mirror_fingers)} fingers on the gate net of the N1 side", flush=True)

    # follow each half through its stack from its drain down to VSS
    halves = {}
    for name, start in (("N1 side", n1), ("diode side", common)):
        reached, members = {start}, []
        changed = True
        while changed:
            changed = False
            for gate, sides in mirror_fingers:
                if gate not in members and reached & set(sides):
                    members.append(gate)
                    reached |= set(sides) - {vss}
                    changed = True
        halves[name] = members
        print(f"mirror: {len(members)} fingers on the {name}", flush=True)
        if not members:
            fail(f"the mirror has no finger on the {name}")
    if set(map(str, halves["N1 side"])) & set(map(str, halves["diode side"])):
        fail("the mirror's two halves share a finger")
    if len(halves["N1 side"]) + len(halves["diode side"]) != len(mirror_fingers):
        fail("a finger on the mirror's gate belongs to neither half")

    centres = [centroid(members) for members in halves.values()]
    figures = [("mirror_centroid_um", distance(centres[0], centres[1], dbu))]

    # nearest NWell to the mirror's Activ
    gates = db.Region()
    for gate, _ in mirror_fingers:
        gates.insert(gate)
    activ = db.Region(cell.begin_shapes_rec(layout.find_layer(*ACTIV)))
    activ.merge()
    activ = activ.interacting(gates)
    if not (activ & nwell).is_empty():
        space = 0.0
    else:
        pairs = activ.separation_check(nwell, round(NWELL_SEARCH / dbu))
        spaces = [edge_pair.distance() * dbu for edge_pair in pairs.each()]
        if not spaces:
            print(f"mirror: no NWell within {NWELL_SEARCH} um, so the figure is the search distance", flush=True)
        space = min(spaces) if spaces else NWELL_SEARCH
    figures.append(("mirror_nwell_um", space))
    return figures, gates


def rows_of(units):
    """Unit boxes in rows whose Activ overlaps in y, each row from left to right"""
    rows = []
    for unit in sorted(units, key=lambda box: (box.center().y, box.left)):
        if rows and unit.bottom < rows[-1][0].top and unit.top > rows[-1][0].bottom:
            rows[-1].append(unit)
        else:
            rows.append([unit])
    return [sorted(row, key=lambda box: box.left) for row in rows]


def spacing(row):
    steps = [b.center().x - a.center().x for a, b in zip(row, row[1:])]
    return min(steps) if steps else None


def dummy_beside(unit, side, step, dummies):
    """Gap from UNIT's Activ to the nearest dummy gate on SIDE within STEP of its centre, or None"""
    middle = unit.center().x
    gaps = []
    for gate in dummies.each():
        box = gate.bbox()
        if box.top <= unit.bottom or box.bottom >= unit.top:
            continue
        if side == "left" and box.right <= unit.left and middle - box.right <= step:
            gaps.append(unit.left - box.right)
        if side == "right" and box.left >= unit.right and box.left - middle <= step:
            gaps.append(box.left - unit.right)
    return min(gaps) if gaps else None


def guards(nets, layout, cell, groups):
    """End units of the pair's and the mirror's rows with no dummy beside them"""
    dbu = layout.dbu
    dummies = nets.gates_of(nets.named("VSS"))
    print(f"dummies: {dummies.count()} gate fingers on VSS", flush=True)
    activ = db.Region(cell.begin_shapes_rec(layout.find_layer(*ACTIV)))
    activ.merge()

    unguarded = 0
    for group, gates in groups.items():
        units = [island.bbox() for island in activ.interacting(gates).each()]
        if not units:
            fail(f"no Activ under the gates of the {group}")
        rows = rows_of(units)

        # A row of one unit takes the smallest spacing of its group's other rows.
        known = [spacing(row) for row in rows if len(row) > 1]
        if not known:
            fail(f"no row of the {group} holds two units, so its unit spacing is unknown")

        for k, row in enumerate(rows):
            step = spacing(row) or min(known)
            ends = {"left": row[0], "right": row[-1]}
            words, missing = [], 0
            for side, unit in ends.items():
                gap = dummy_beside(unit, side, step, dummies)
                if gap is None:
                    missing += 1
                    words.append(f"{side} end unguarded")
                else:
                    words.append(f"{side} end dummy {gap * dbu:.2f} um out")
            if len(row) == 1:
                missing = min(missing, 1)
            unguarded += missing
            print(f"{group} row {k + 1} at y {row[0].center().y * dbu:.1f} um, {len(row)} units "
                  f"{step * dbu:.2f} um apart: " + ", ".join(words), flush=True)
    return [("unguarded_end_units", unguarded)]


def main():
    parser = argparse.ArgumentParser(description="Measure the input pair's and the mirror's matching on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the only top cell)")
    parser.add_argument("--netlist", help="extracted netlist that must define the same cell")
    args = parser.parse_args()

    print(f"reading {args.gds}", flush=True)
    layout, cell = read_top_cell(args.gds, args.cell)
    if args.netlist:
        check_netlist(args.netlist, cell.name)
    if layout.find_layer(*ACTIV) is None or layout.find_layer(*NWELL) is None:
        fail(f"{args.gds} has no Activ or no NWell")

    print("extracting the connectivity", flush=True)
    nets = Nets(layout, cell)
    figures, pair_gates = pair(nets, layout, cell)
    mirror_figures, mirror_gates = mirror(nets, layout, cell)
    figures += mirror_figures
    figures += guards(nets, layout, cell, {"pair": pair_gates, "mirror": mirror_gates})
    for name, value in figures:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()

"""Layout size table against the schematic"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "layout"))

import fescue_amp  # noqa: E402
from fescue.netlist import flatten, read_files  # noqa: E402

CIRCUITS = [ROOT / "circuits" / f"{name}.spice" for name in ("fescue_amp", "fescue_stage1", "fescue_stage23")]

# Ra's drawn length only approximates its model length through the bends
RA_TOLERANCE = 1e-3


def schematic():
    leaves = flatten(read_files(CIRCUITS), "fescue_amp")
    table = {}
    for leaf in leaves:
        ng = int(leaf.number("ng")) if "ng" in leaf.params else 1
        table[leaf.path.lower()] = (leaf.kind, leaf.number("w") * 1e6, leaf.number("l") * 1e6, ng)
    return table


def layout():
    return {name.lower().replace("/", "."): sizes for name, sizes in fescue_amp.size_table().items()}


def test_every_device_is_drawn_once():
    drawn, circuit = layout(), schematic()
    print(f"{len(drawn)} drawn devices, {len(circuit)} in the schematic")
    assert sorted(set(circuit) - set(drawn)) == [], "in the schematic but not drawn"
    assert sorted(set(drawn) - set(circuit)) == [], "drawn but not in the schematic"


@pytest.mark.parametrize("path", sorted(schematic()))
def test_sizes_match(path):
    drawn = layout()
    if path not in drawn:
        pytest.fail(f"{path} is not drawn")
    kind, w, l, ng = schematic()[path]
    drawn_kind, drawn_w, drawn_l, drawn_ng = drawn[path]
    tolerance = RA_TOLERANCE if kind == "rppd" else 1e-9
    print(f"{path}: schematic {kind} w={w:g} l={l:g} ng={ng}, "
          f"layout {drawn_kind} w={drawn_w:g} l={drawn_l:g} ng={drawn_ng}")
    assert drawn_kind == kind
    assert drawn_w == pytest.approx(w, rel=1e-9)
    assert drawn_l == pytest.approx(l, rel=tolerance)
    assert drawn_ng == ng

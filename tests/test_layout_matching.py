"""Matching script tests on small drawn cases"""

import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from script_figures import run_script  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "matching.py"
CELL = "fescue_amp"

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "nwell": (31, 0)}
TEXT = (8, 25)


def contact(x, y, label=None, pad=0.3):
    shapes = [("cont", (x - 0.08, y - 0.08, x + 0.08, y + 0.08)), ("metal1", (x - pad, y - pad, x + pad, y + pad))]
    return shapes, [(label, x, y)] if label else []


def pair_unit(x, net, pad=0.3):
    """One finger with its gate contact labelled NET"""
    shapes, labels = contact(x + 2.0, 3.1, net, pad)
    shapes += [("activ", (x, 0, x + 4, 2)), ("poly", (x + 1.8, -0.5, x + 2.2, 3.5))]
    return shapes, labels


def mirror(right=10.0):
    """N1 side finger at x 0 and diode side finger at x RIGHT, both gates on one poly strip"""
    shapes = [("activ", (0, 20, 4, 22)), ("activ", (right, 20, right + 4, 22)),
              ("poly", (1.8, 18.5, 2.2, 22.5)), ("poly", (right + 1.8, 18.5, right + 2.2, 22.5)),
              ("poly", (1.8, 18.4, right + 2.2, 19.0))]
    labels = []
    for part in (contact(0.5, 21.0, "N1"), contact(3.5, 21.0, "VSS"), contact(right + 3.5, 21.0),
                 contact(right + 0.5, 21.0), contact(right + 0.5, 18.7)):
        shapes += part[0]
        labels += part[1]

    # diode from the diode side's drain to the poly strip, and VSS joined above the row
    shapes += [("metal1", (right + 0.2, 18.4, right + 0.8, 21.3)),
               ("metal1", (3.2, 20.7, 3.8, 24.0)), ("metal1", (right + 3.2, 20.7, right + 3.8, 24.0)),
               ("metal1", (3.2, 23.6, right + 3.8, 24.0))]
    return shapes, labels


def write_case(path, parts):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(CELL)
    for shapes, labels in parts:
        for layer, (x0, y0, x1, y1) in shapes:
            top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=LAYERS[layer][0], datatype=LAYERS[layer][1]))
        for text, x, y in labels:
            top.add(gdstk.Label(text, (x, y), layer=TEXT[0], texttype=TEXT[1]))
    library.write_gds(str(path))
    return path


def run(path):
    return run_script(SCRIPT, path, "--cell", CELL)


def nwell(x0):
    return [("nwell", (x0, 20, x0 + 5, 25))], []


def test_known_case(tmp_path):
    parts = [pair_unit(0, "INP"), pair_unit(10, "INN"), mirror(), nwell(20)]
    result, figures = run(write_case(tmp_path / "case.gds", parts))
    assert result.returncode == 0, result.stderr
    assert "pair row 1 at y 1 um: P N" in result.stdout
    assert figures["pair_centroid_um"] == pytest.approx(10.0, abs=1e-3)
    assert figures["pair_wiring_mismatch_pct"] == 0
    assert figures["mirror_centroid_um"] == pytest.approx(10.0, abs=1e-3)
    assert figures["mirror_nwell_um"] == pytest.approx(6.0, abs=1e-3)


def test_centroids_follow_the_units(tmp_path):
    parts = [pair_unit(0, "INP"), pair_unit(6, "INN"), mirror(right=7.0), nwell(20)]
    result, figures = run(write_case(tmp_path / "case.gds", parts))
    assert result.returncode == 0, result.stderr
    assert figures["pair_centroid_um"] == pytest.approx(6.0, abs=1e-3)
    assert figures["mirror_centroid_um"] == pytest.approx(7.0, abs=1e-3)
    assert figures["mirror_nwell_um"] == pytest.approx(9.0, abs=1e-3)


def test_wiring_difference(tmp_path):
    # A Metal1 pad of 0.8 um against 0.6 um: (0.64 - 0.36) / 0.64
    parts = [pair_unit(0, "INP"), pair_unit(10, "INN", pad=0.4), mirror(), nwell(20)]
    result, figures = run(write_case(tmp_path / "case.gds", parts))
    assert result.returncode == 0, result.stderr
    assert figures["inn_metal1_um2"] == pytest.approx(0.64, abs=1e-6)
    assert figures["pair_wiring_mismatch_pct"] == pytest.approx(43.75, abs=1e-3)


def test_mirror_overlapping_nwell(tmp_path):
    parts = [pair_unit(0, "INP"), pair_unit(10, "INN"), mirror(), nwell(13.5)]
    result, figures = run(write_case(tmp_path / "case.gds", parts))
    assert result.returncode == 0, result.stderr
    assert figures["mirror_nwell_um"] == 0


def test_mirror_half_in_nwell_fails(tmp_path):
    # The diode side's gate lies in the well, so it is no NMOS and its half is empty
    parts = [pair_unit(0, "INP"), pair_unit(10, "INN"), mirror(), nwell(9)]
    result, figures = run(write_case(tmp_path / "case.gds", parts))
    assert result.returncode != 0
    assert "no finger on the diode side" in result.stderr
    assert figures == {}


@pytest.mark.parametrize("missing", ["INN", "N1"])
def test_missing_net_fails(tmp_path, missing):
    parts = [pair_unit(0, "INP"), pair_unit(10, "INN"), mirror(), nwell(20)]
    parts = [(shapes, [label for label in labels if label[0] != missing]) for shapes, labels in parts]
    result, figures = run(write_case(tmp_path / "case.gds", parts))
    assert result.returncode != 0
    assert f"no label {missing}" in result.stderr
    assert figures == {}


def test_missing_file(tmp_path):
    result, figures = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "error" in result.stderr
    assert figures == {}

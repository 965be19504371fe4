"""Matching script tests on small drawn cases and on stage 1"""

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from script_figures import run_script  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "matching.py"
CELL = "fescue_amp"
STAGE1_CELL = "fescue_stage1"
DUMMY_MISSING = ROOT / "tests" / "faults" / "dummy_missing.patch"

sys.path.insert(0, str(ROOT / "layout"))
import stage1  # noqa: E402

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "nwell": (31, 0)}
TEXT = (8, 25)


def contact(x, y, label=None, pad=0.3):
    shapes = [("cont", (x - 0.08, y - 0.08, x + 0.08, y + 0.08)), ("metal1", (x - pad, y - pad, x + pad, y + pad))]
    return shapes, [(label, x, y)] if label else []


def pair_unit(x, net, pad=0.3, y=0.0):
    """One finger with its gate contact labelled NET"""
    shapes, labels = contact(x + 2.0, y + 3.1, net, pad)
    shapes += [("activ", (x, y, x + 4, y + 2)), ("poly", (x + 1.8, y - 0.5, x + 2.2, y + 3.5))]
    return shapes, labels


def pair_dummies(*xs):
    """Dummy fingers in the pair row, their gates on a Metal1 bus at y 10 that joins the mirror's VSS"""
    shapes = []
    for x in xs:
        shapes += contact(x + 2.0, 3.1)[0]
        shapes += [("activ", (x, 0, x + 4, 2)), ("poly", (x + 1.8, -0.5, x + 2.2, 3.5)),
                   ("metal1", (x + 1.7, 2.8, x + 2.3, 10.4))]
    shapes += [("metal1", (min(xs) + 1.7, 10.0, max(xs) + 2.3, 10.4)), ("metal1", (3.2, 10.0, 3.8, 21.3))]
    return shapes, []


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


def write_stage1(path, module=stage1):
    """Stage 1 as MODULE draws it, on its own in a GDS"""
    print(f"drawing {STAGE1_CELL} with {module.__name__} into {path}", flush=True)
    cell = module.draw_stage1()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    library.write_gds(str(path))
    return path


def run_stage1(path):
    return run_script(SCRIPT, path, "--cell", STAGE1_CELL)


def test_known_case(tmp_path):
    parts = [pair_unit(0, "INP"), pair_unit(10, "INN"), mirror(), nwell(20)]
    result, figures = run(write_case(tmp_path / "case.gds", parts))
    assert result.returncode == 0, result.stderr
    assert "pair row 1 at y 1 um: P N" in result.stdout
    assert figures["pair_centroid_um"] == pytest.approx(10.0, abs=1e-3)
    assert figures["pair_wiring_mismatch_pct"] == 0
    assert figures["mirror_centroid_um"] == pytest.approx(10.0, abs=1e-3)
    assert figures["mirror_nwell_um"] == pytest.approx(6.0, abs=1e-3)
    assert figures["unguarded_end_units"] == 4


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


def test_pair_dummies_guard_the_ends(tmp_path):
    # The mirror has no dummies, so its two ends stay unguarded
    parts = [pair_unit(0, "INP"), pair_unit(10, "INN"), pair_dummies(-6, 16), mirror(), nwell(20)]
    result, figures = run(write_case(tmp_path / "case.gds", parts))
    assert result.returncode == 0, result.stderr
    assert "pair row 1 at y 1.0 um, 2 units 10.00 um apart: left end dummy 3.80 um out, right end dummy 3.80 um out" \
        in result.stdout
    assert figures["unguarded_end_units"] == 2


def test_dummy_beyond_the_spacing(tmp_path):
    # The right dummy's gate starts 10.8 um from the last unit's centre, past the 10 um spacing
    parts = [pair_unit(0, "INP"), pair_unit(10, "INN"), pair_dummies(-6, 21), mirror(), nwell(20)]
    result, figures = run(write_case(tmp_path / "case.gds", parts))
    assert result.returncode == 0, result.stderr
    assert "right end unguarded" in result.stdout
    assert figures["unguarded_end_units"] == 3


def test_lone_units_fail(tmp_path):
    parts = [pair_unit(0, "INP"), pair_unit(10, "INN", y=6.0), mirror(), nwell(20)]
    result, figures = run(write_case(tmp_path / "case.gds", parts))
    assert result.returncode != 0
    assert "no row of the pair holds two units" in result.stderr
    assert figures == {}


def test_stage1_ends_are_guarded(tmp_path):
    result, figures = run_stage1(write_stage1(tmp_path / "stage1.gds"))
    assert result.returncode == 0, result.stderr
    assert "dummies: 10 gate fingers on VSS" in result.stdout
    assert figures["unguarded_end_units"] == 0


def test_planted_pair_dummy_fault(tmp_path, monkeypatch):
    # Draw from a patched copy of stage1.py, which finds pcells and draw already imported
    copy = tmp_path / "layout" / "stage1.py"
    copy.parent.mkdir()
    shutil.copy(ROOT / "layout" / "stage1.py", copy)
    print(f"applying {DUMMY_MISSING.name}", flush=True)
    applied = subprocess.run(["patch", "-p1", "-i", str(DUMMY_MISSING)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    monkeypatch.setattr(sys, "path", list(sys.path))
    spec = importlib.util.spec_from_file_location("stage1_dummy_missing", copy)
    patched = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(patched)

    result, figures = run_stage1(write_stage1(tmp_path / "stage1.gds", patched))
    assert result.returncode == 0, result.stderr
    assert "pair row 1 at y 17.8 um, 6 units 36.00 um apart: left end dummy 1.54 um out, right end unguarded" \
        in result.stdout
    assert figures["unguarded_end_units"] == 1


def test_mirror_dummy_left_out(tmp_path, monkeypatch):
    draw_dummy = stage1.dummy
    keys = []

    # skip the second mirror dummy, the right-hand one
    def some_dummies(cell, key, *args):
        keys.append(key)
        if key == "mirror_dummy" and keys.count(key) == 2:
            print("leaving out the right-hand mirror dummy", flush=True)
            return
        draw_dummy(cell, key, *args)

    monkeypatch.setattr(stage1, "dummy", some_dummies)
    result, figures = run_stage1(write_stage1(tmp_path / "stage1.gds"))
    assert result.returncode == 0, result.stderr
    assert "left end dummy 0.94 um out, right end unguarded" in result.stdout
    assert figures["unguarded_end_units"] == 1


@pytest.mark.parametrize("missing", ["INN", "N1", "VSS"])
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

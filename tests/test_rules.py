"""Layout rule script tests"""

import random
import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from script_figures import run_script  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
CELL = "fescue_amp"

LAYERS = {
    "activ": (1, 0),
    "nsd": (7, 0),
    "psd": (14, 0),
    "nwell": (31, 0),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "topmetal2": (134, 0),
    "ind": (27, 0),
}

# Background far from every case, so that each layer a rule needs has shapes
BACKGROUND = [
    ("activ", (-500, -500, -498, -498)),
    ("psd", (-500.5, -500.5, -497.5, -497.5)),
    ("metal1", (-500, -480, -499.8, -470)),
    ("metal2", (-500, -460, -499.8, -450)),
]


def tie(x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    return [("activ", (x0, y0, x1, y1)), ("psd", (x0 - 0.3, y0 - 0.3, x1 + 0.3, y1 + 0.3))]


def nplus(x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    return [("activ", (x0, y0, x1, y1)), ("nsd", (x0 - 0.3, y0 - 0.3, x1 + 0.3, y1 + 0.3))]


def line_pair(layer, width, run, space, y=0.0):
    return [(layer, (0, y, run, y + width)),
            (layer, (0, y + width + space, run, y + 2 * width + space))]


def write_gds(path, shapes, background=True):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(CELL)
    for layer, (x0, y0, x1, y1) in (BACKGROUND if background else []) + shapes:
        number, datatype = LAYERS[layer]
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    library.write_gds(str(path))
    return path


def run_rules(path, *options):
    return run_script(SCRIPT, path, *options)


def measure(tmp_path, shapes, **options):
    result, figures = run_rules(write_gds(tmp_path / "case.gds", shapes, **options))
    assert result.returncode == 0, result.stderr
    return figures, result.stdout


# LU.b known answers

def test_island_19um_from_tie_passes(tmp_path):
    figures, _ = measure(tmp_path, tie(0, 0, 2, 2) + nplus(20, 0, 21, 2))
    assert 19.0 <= figures["lu_b_um"] <= 19.005


def test_island_21um_from_tie_fails(tmp_path):
    figures, _ = measure(tmp_path, tie(0, 0, 2, 2) + nplus(22, 0, 23, 2))
    assert 21.0 <= figures["lu_b_um"] <= 21.005
    assert figures["lu_b_um"] > 20


def test_corner_distance_is_euclidean(tmp_path):
    # The far corner lies 12 um right and 16 um up from the tie's corner
    figures, _ = measure(tmp_path, tie(0, 0, 2, 2) + nplus(3, 3, 14, 18))
    assert 20.0 <= figures["lu_b_um"] <= 20.005


def test_tie_on_nsd_is_no_tie(tmp_path):
    # The near tie drawn on nSD becomes N+ itself, so only the far tie counts
    far_tie = tie(-30, 0, -28, 2)
    island = nplus(20, 0, 21, 2)
    near = [("activ", (0, 0, 2, 2))]
    right, _ = measure(tmp_path, far_tie + island + near + [("psd", (-0.3, -0.3, 2.3, 2.3))])
    wrong, _ = measure(tmp_path, far_tie + island + near + [("nsd", (-0.3, -0.3, 2.3, 2.3))])
    assert 19.0 <= right["lu_b_um"] <= 19.005
    assert 49.0 <= wrong["lu_b_um"] <= 49.01


def test_island_in_nwell_is_exempt(tmp_path):
    shapes = tie(0, 0, 2, 2) + nplus(10, 0, 11, 2) + nplus(40, 0, 41, 2)
    outside, _ = measure(tmp_path, shapes)
    inside, _ = measure(tmp_path, shapes + [("nwell", (39, -1, 42, 3))])
    assert 39.0 <= outside["lu_b_um"] <= 39.01
    assert 9.0 <= inside["lu_b_um"] <= 9.005


@pytest.mark.parametrize("far_first", [False, True])
@pytest.mark.parametrize("far_side", [-1, 1])
def test_worst_island_wins(tmp_path, far_first, far_side):
    near = nplus(12 * -far_side, -1, 13 * -far_side, 1)
    far = nplus(17 * far_side, -1, 18 * far_side, 1)
    islands = far + near if far_first else near + far
    figures, _ = measure(tmp_path, tie(-1, -1, 1, 1) + islands)
    assert 17.0 <= figures["lu_b_um"] <= 17.005


@pytest.mark.parametrize("near_first", [False, True])
def test_nearest_tie_counts(tmp_path, near_first):
    ties = [tie(-6, 0, -5, 1), tie(30, 0, 31, 1)]
    figures, _ = measure(tmp_path, nplus(0, 0, 1, 1) + sum(ties if near_first else ties[::-1], []))
    assert 6.0 <= figures["lu_b_um"] <= 6.005


def test_no_nplus_gives_zero(tmp_path):
    figures, output = measure(tmp_path, tie(0, 0, 2, 2))
    assert figures["lu_b_um"] == 0
    assert "no N+ Activ outside NWell" in output


def test_nplus_without_tie_fails(tmp_path):
    shapes = nplus(0, 0, 2, 2) + [("metal1", (0, 10, 0.2, 20)), ("metal2", (0, 30, 0.2, 40))]
    result, figures = run_rules(write_gds(tmp_path / "case.gds", shapes, background=False))
    assert result.returncode != 0
    assert "no pSD-PWell tie" in result.stderr
    assert figures == {}


# Wide-line spaces

@pytest.mark.parametrize("space", [0.23, 0.25])
def test_metal2_space(tmp_path, space):
    figures, output = measure(tmp_path, line_pair("metal2", 0.5, 2.0, space))
    assert figures["mn_e_space_um"] == pytest.approx(space, abs=1e-6)
    assert figures["metal2_e_space_um"] == pytest.approx(space, abs=1e-6)
    assert figures["mn_f_space_um"] == 6.0
    assert "Mn.f: no qualifying pair on Metal2 within 6.0 um" in output


def test_metal1_wide_line(tmp_path):
    shapes = [("metal1", (0, 0, 12, 12)), ("metal1", (0, 12.5, 12, 12.8))]
    figures, _ = measure(tmp_path, shapes)
    assert figures["m1_f_space_um"] == pytest.approx(0.5, abs=1e-6)
    assert figures["m1_e_space_um"] == pytest.approx(0.5, abs=1e-6)


def test_lines_on_metal1_are_not_metal2(tmp_path):
    metal2, _ = measure(tmp_path, line_pair("metal2", 0.5, 2.0, 0.23))
    metal1, _ = measure(tmp_path, line_pair("metal1", 0.5, 2.0, 0.23))
    assert metal2["mn_e_space_um"] == pytest.approx(0.23, abs=1e-6)
    assert metal2["m1_e_space_um"] == 2.0
    assert metal1["mn_e_space_um"] == 2.0
    assert metal1["m1_e_space_um"] == pytest.approx(0.23, abs=1e-6)


@pytest.mark.parametrize("width, run, expected", [
    (0.39, 2.0, 2.0),
    (0.40, 2.0, 0.23),
    (0.5, 1.0, 2.0),
    (0.5, 1.01, 0.23),
])
def test_width_and_run_thresholds(tmp_path, width, run, expected):
    figures, _ = measure(tmp_path, line_pair("metal2", width, run, 0.23))
    assert figures["mn_e_space_um"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("close_first", [False, True])
@pytest.mark.parametrize("close_y", [0.0, 5.0])
def test_worst_pair_wins(tmp_path, close_first, close_y):
    pairs = [line_pair("metal2", 0.5, 2.0, 0.23, y=close_y),
             line_pair("metal2", 0.5, 2.0, 0.30, y=5.0 - close_y)]
    figures, _ = measure(tmp_path, sum(pairs if close_first else pairs[::-1], []))
    assert figures["mn_e_space_um"] == pytest.approx(0.23, abs=1e-6)


@pytest.mark.parametrize("metal2_space, metal3_space", [(0.25, 0.30), (0.30, 0.25)])
def test_worst_layer_wins(tmp_path, metal2_space, metal3_space):
    shapes = line_pair("metal2", 0.5, 2.0, metal2_space) + line_pair("metal3", 0.5, 2.0, metal3_space)
    figures, _ = measure(tmp_path, shapes)
    assert figures["metal2_e_space_um"] == pytest.approx(metal2_space, abs=1e-6)
    assert figures["metal3_e_space_um"] == pytest.approx(metal3_space, abs=1e-6)
    assert figures["metal4_e_space_um"] == 2.0
    assert figures["mn_e_space_um"] == pytest.approx(0.25, abs=1e-6)


def test_topmetal2_wide_line(tmp_path):
    shapes = line_pair("topmetal2", 6.0, 60.0, 4.0)
    plain, _ = measure(tmp_path, shapes)
    inductor, _ = measure(tmp_path, shapes + [("ind", (-1, -1, 61, 17))])
    assert plain["tm2_br_space_um"] == pytest.approx(4.0, abs=1e-6)
    assert inductor["tm2_br_space_um"] == 20.0


# Bad input

def test_missing_file(tmp_path):
    result, figures = run_rules(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "error" in result.stderr
    assert figures == {}


def test_random_bytes(tmp_path):
    path = tmp_path / "random.gds"
    path.write_bytes(random.Random(1).randbytes(4096))
    result, figures = run_rules(path)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert figures == {}


def test_garbled_records(tmp_path):
    # Keep the GDS header record so that the reader itself must reject the rest
    path = write_gds(tmp_path / "case.gds", tie(0, 0, 2, 2))
    path.write_bytes(path.read_bytes()[:6] + random.Random(2).randbytes(4096))
    result, figures = run_rules(path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert figures == {}


def test_truncated_gds(tmp_path):
    path = write_gds(tmp_path / "case.gds", tie(0, 0, 2, 2) + nplus(10, 0, 11, 2))
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    result, figures = run_rules(path)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert figures == {}


def test_missing_top_cell(tmp_path):
    result, figures = run_rules(write_gds(tmp_path / "case.gds", tie(0, 0, 2, 2)), "--cell", "other")
    assert result.returncode != 0
    assert "no cell other" in result.stderr
    assert figures == {}


def test_empty_metal1_fails(tmp_path):
    shapes = tie(0, 0, 2, 2) + [("metal2", (0, 10, 0.2, 20))]
    result, figures = run_rules(write_gds(tmp_path / "case.gds", shapes, background=False))
    assert result.returncode != 0
    assert "no Metal1" in result.stderr
    assert figures == {}


def test_netlist_of_the_cell_is_accepted(tmp_path):
    gds = tmp_path / "case.gds"
    write_gds(gds, tie(0, 0, 2, 2) + nplus(5, 0, 6, 2))
    netlist = tmp_path / "case.spice"
    netlist.write_text(f"* extracted\n.subckt {CELL} VDD VSS\n.ends\n")
    result, figures = run_rules(gds, "--netlist", str(netlist))
    assert result.returncode == 0
    assert "lu_b_um" in figures


@pytest.mark.parametrize("text", [None, "* extracted\n.subckt other VDD VSS\n.ends\n"])
def test_netlist_of_another_cell_fails(tmp_path, text):
    gds = tmp_path / "case.gds"
    write_gds(gds, tie(0, 0, 2, 2) + nplus(5, 0, 6, 2))
    netlist = tmp_path / "case.spice"
    if text is not None:
        netlist.write_text(text)
    result, figures = run_rules(gds, "--netlist", str(netlist))
    assert result.returncode != 0
    assert "error" in result.stderr
    assert figures == {}

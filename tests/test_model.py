# Channel model equations and netlist reading

import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fescue import bench, model, netlist  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model"
UNIT = 200e-15


# Closed-loop gain and the capacitor network

def test_gain_with_infinite_loop_gain_is_the_capacitor_ratio():
    gain = model.closed_loop_gain(100 * UNIT, UNIT, 140 * UNIT, 1e30)
    print("gain with infinite A", gain)
    assert gain == pytest.approx(100, rel=1e-12)


def test_gain_falls_by_the_loop_gain():
    ctot = 140 * UNIT
    feedback = UNIT / ctot
    gain = model.closed_loop_gain(100 * UNIT, UNIT, ctot, 100 / feedback)
    print("gain with A b = 100", gain)
    assert gain == pytest.approx(100 / 1.01, rel=1e-9)


def test_differential_gain_of_a_balanced_network():
    ctot = 140 * UNIT
    open_loop = 100 * ctot / UNIT
    gain = model.differential_gain(100 * UNIT, 100 * UNIT, UNIT, ctot, ctot, open_loop)
    assert gain == pytest.approx(model.closed_loop_gain(100 * UNIT, UNIT, ctot, open_loop), rel=1e-12)
    assert gain == pytest.approx(100 / 1.01, rel=1e-9)


def test_balanced_network_has_no_common_mode_gain():
    ratio = model.cm_ratio(100 * UNIT, 100 * UNIT, UNIT, 140 * UNIT, 140 * UNIT)
    assert ratio == pytest.approx(0, abs=1e-15)


def test_one_balance_unit_short_gives_a_unit_over_ctot():
    ctot = 140 * UNIT
    ratio = model.cm_ratio(100 * UNIT, 100 * UNIT, UNIT, ctot - UNIT, ctot)
    print("k with one balance unit short", ratio)
    assert ratio == pytest.approx(UNIT / (ctot - UNIT), rel=1e-2)
    assert ratio > 0


def test_side_gains_follow_their_own_input():
    gain_p, gain_n = model.side_gains(101 * UNIT, 100 * UNIT, UNIT, 140 * UNIT, 140 * UNIT)
    assert gain_p == pytest.approx(101, rel=1e-12)
    assert gain_n == pytest.approx(100, rel=1e-12)


def test_cmrr_of_a_known_ratio():
    assert model.cmrr_db(np.array([1e-3, -1e-3, 1e-3j]))[0] == pytest.approx(60)
    assert np.allclose(model.cmrr_db(np.array([1e-3, -1e-3, 1e-3j])), 60)


# Noise terms

def noise(frequency, amplifier=0.0, resistance=1e40, shifter=0.0, temperature=27.0, ctot=140 * UNIT):
    return model.input_noise_density(np.asarray(frequency, dtype=float), np.full(len(frequency), amplifier),
                                     100 * UNIT, 100 * UNIT, UNIT, ctot, ctot, resistance, resistance,
                                     np.full(len(frequency), shifter), np.full(len(frequency), shifter), temperature)


def test_amplifier_noise_is_scaled_by_ctot_over_cin():
    density = noise([1, 10, 100], amplifier=10e-9)
    print("amplifier term", density)
    assert np.allclose(density, 10e-9 * 1.4, rtol=1e-9)


def test_pseudo_resistor_current_on_the_input_units():
    resistance = 1e12
    density = noise([1, 10], resistance=resistance)
    current = math.sqrt(4 * model.BOLTZMANN * 300.15 / resistance)
    expected = current / (2 * math.pi * np.array([1, 10]) * 100 * UNIT) * math.sqrt(2)
    print("pseudo-resistor term", density, expected)
    assert np.allclose(density, expected, rtol=1e-9)


def test_shifter_noise_through_the_pseudo_resistor():
    resistance = 1e12
    quiet = noise([1], resistance=resistance, temperature=-model.KELVIN)
    assert quiet[0] == pytest.approx(0, abs=1e-30)
    density = noise([1], resistance=resistance, shifter=1e-6, temperature=-model.KELVIN)
    expected = 1e-6 / resistance / (2 * math.pi * 100 * UNIT) * math.sqrt(2)
    assert density[0] == pytest.approx(expected, rel=1e-9)


def deck_response(frequency, open_loop, feedback_fraction, divider):
    """.ac of a closed-loop deck: VIN = 1 reaches INP through a divider, OUT = INP A/(1 + A b)."""
    inp = np.full(len(frequency), divider, dtype=complex)
    out = inp * open_loop / (1 + open_loop * feedback_fraction)
    return out, inp


def test_deck_noise_is_referred_by_the_deck_gain_from_its_input():
    frequency = np.array([1.0, 10.0, 100.0])
    density = np.array([30e-9, 12e-9, 8e-9])
    open_loop = 3e4 * np.exp(-1j * np.array([0.1, 0.5, 1.2]))
    feedback_fraction = 0.5e-12 / 54.7e-12
    for divider in (1.0, 0.18):
        out, inp = deck_response(frequency, open_loop, feedback_fraction, divider)
        onoise = density * np.abs(open_loop / (1 + open_loop * feedback_fraction))
        referred = model.refer_to_input(onoise, out, inp)
        print("divider", divider, "referred", referred)
        assert np.allclose(referred, density, rtol=1e-12)


def test_deck_referral_follows_the_deck_not_a_capacitance():
    # A deck whose feedback fraction differs from any assumed Ctot is referred by what it does
    frequency = np.array([1.0, 100.0])
    density = np.full(2, 10e-9)
    for ctot in (50.5e-12, 56.4e-12, 60e-12):
        out, inp = deck_response(frequency, np.full(2, 1e9), 0.5e-12 / ctot, 0.18)
        onoise = density * ctot / 0.5e-12
        assert np.allclose(model.refer_to_input(onoise, out, inp), density, rtol=1e-6)


def test_deck_referral_rejects_a_broken_gain():
    onoise = np.full(3, 1e-6)
    with pytest.raises(model.ModelError):
        model.refer_to_input(onoise, np.ones(2), np.ones(2))
    with pytest.raises(model.ModelError):
        model.refer_to_input(onoise, np.array([1.0, 0.0, 1.0]), np.ones(3))
    with pytest.raises(model.ModelError):
        model.refer_to_input(onoise, np.ones(3), np.array([1.0, 0.0, 1.0]))


def test_noise_error_is_a_magnitude_in_both_orders():
    assert model.noise_error_db(2.0, 1.0) == pytest.approx(6.0206, rel=1e-4)
    assert model.noise_error_db(1.0, 2.0) == pytest.approx(6.0206, rel=1e-4)


# Mismatch

def test_unit_sigma_of_the_array_unit():
    matching = {"cap_cmim": {"area": 0.01}}
    sigma = model.cap_sigma(11.5e-6, 11.5e-6, matching)
    print("unit sigma", sigma)
    assert sigma == pytest.approx(0.01 / 11.5, rel=1e-9)


def test_sum_of_drawn_units_has_the_expected_spread():
    rng = np.random.default_rng(3)
    total = model.draw_units(rng, 100, 20000, UNIT, 0.01)
    relative = total / (100 * UNIT) - 1
    print("sum of 100 units: mean", relative.mean(), "sigma", relative.std())
    assert abs(relative.mean()) < 3e-5
    assert relative.std() == pytest.approx(0.001, rel=0.03)


def test_mos_sigma_follows_the_area():
    matching = {"sg13_hv_nmos": {"delvto": 0.007, "factuo": 0.005, "dw": 3e-9, "dl": 3e-9}}
    sigma = model.mos_sigma("sg13_hv_nmos", 10e-6, 1e-6, matching)
    assert sigma["delvto"] == pytest.approx(0.007 / math.sqrt(10))
    assert sigma["factuo"] == pytest.approx(0.005 / math.sqrt(10))
    beta = model.beta_sigma("sg13_hv_nmos", 10e-6, 1e-6, matching)
    assert beta == pytest.approx(math.sqrt((0.005 / math.sqrt(10)) ** 2 + 3e-4 ** 2 + 3e-3 ** 2))


def test_kit_matching_reads_the_kit():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so the kit cannot be read"
    matching = model.kit_matching(os.environ["PDK_ROOT"])
    print("hv nmos", matching["sg13_hv_nmos"], "cap_cmim", matching["cap_cmim"])
    assert matching["sg13_hv_nmos"]["delvto"] > 0
    assert matching["cap_cmim"]["area"] == pytest.approx(0.01)


def test_kit_matching_without_the_kit_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.kit_matching(tmp_path)


def test_kit_matching_of_a_garbled_kit_fails(tmp_path):
    models = tmp_path / "ihp-sg13g2/libs.tech/ngspice/models"
    models.mkdir(parents=True)
    for name in ("sg13g2_moslv_mismatch.lib", "sg13g2_moshv_mismatch.lib", "capacitors_mod_mismatch.lib"):
        (models / name).write_text((CASES / "garbled_kit.lib").read_text())
    with pytest.raises(model.ModelError):
        model.kit_matching(tmp_path)


def test_pair_length_is_drawn_per_unit_and_width_per_finger():
    scales, bases = bench.pair_scales(300, 12)
    print("pair scales", scales, bases)
    assert bases == {"l": "drawn unit", "w": "finger"}
    assert scales["l"] == pytest.approx(1 / math.sqrt(12))
    assert scales["w"] == pytest.approx(1 / math.sqrt(300))


def test_pair_bases_agree_with_one_finger_a_unit():
    scales, _ = bench.pair_scales(12, 12)
    assert scales["l"] == pytest.approx(1 / math.sqrt(12))
    assert scales["w"] == pytest.approx(1 / math.sqrt(12))


def test_drawn_pair_reads_the_first_stage():
    drawn = bench.drawn_pair()
    print("drawn pair", drawn)
    assert drawn == {"xdut.xn": (12, 300), "xdut.xp": (12, 300)}


# Netlist reading

def read_case():
    subckts = netlist.read_files([CASES / "small_channel.spice"])
    return netlist.flatten(subckts, "top", "xdut", ["a", "b", "0"])


def test_flatten_names_nets_and_devices_by_path():
    leaves = read_case()
    kinds = sorted(leaf.kind for leaf in leaves)
    print("leaves", kinds)
    assert kinds == ["c", "cap_cmim", "cap_cmim", "cap_cmim", "sg13_hv_nmos"]
    device = next(leaf for leaf in leaves if leaf.is_mos)
    assert device.path == "xdut.xhalf.xm1"
    assert device.nets == {"d": "xdut.mid", "g": "a", "s": "0", "b": "0"}
    assert device.device == "n.xdut.xhalf.xm1.nsg13_hv_nmos"
    assert device.number("w") == pytest.approx(10e-6)


def test_capacitors_on_a_net_by_their_other_plate():
    leaves = read_case()
    found = bench.capacitances(leaves, "xdut.mid", {(11.5e-6, 11.5e-6): UNIT}, 1.1)
    print("capacitors on mid", found)
    assert found[("unit", "a")] == [2, pytest.approx(2 * UNIT)]
    assert found[("unit", "b")] == [1, pytest.approx(UNIT)]
    assert found[("wire", "0")] == [1, pytest.approx(5e-15)]


@pytest.mark.parametrize("case", ["no_ends.spice", "unknown_cell.spice", "bad_value.spice"])
def test_broken_netlists_fail(case):
    with pytest.raises(netlist.NetlistError):
        subckts = netlist.read_files([CASES / case])
        leaves = netlist.flatten(subckts, "top", "xdut", ["a", "b", "0"])
        bench.capacitances(leaves, "a", {}, 1.0)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(netlist.NetlistError):
        netlist.read_files([tmp_path / "absent.spice"])


# Simulator output

def test_echoed_values_and_a_garbled_line():
    log = "capacitance 0 2.00215E-13\nnoise total 2.7e-06\nother text\n"
    assert bench.echoed(log, "capacitance") == {"0": [2.00215e-13]}
    with pytest.raises(bench.SimulationError):
        bench.echoed("capacitance 0 not-a-number\n", "capacitance")


def test_printed_values_and_garbled_files(tmp_path):
    good = tmp_path / "nodes.txt"
    good.write_text("out = 6.0e-01\nxdut.xp = 8.3e-01\n")
    assert bench.printed(good) == {"out": 0.6, "xdut.xp": 0.83}
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("out = six\n")
    with pytest.raises(bench.SimulationError):
        bench.printed(garbled)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(bench.SimulationError):
        bench.printed(empty)
    with pytest.raises(bench.SimulationError):
        bench.printed(tmp_path / "absent.txt")

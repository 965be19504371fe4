"""Measurement function tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fescue.measure import (MeasurementError, corners_3db, gain_db_at, integrated_noise,  # noqa: E402
                            lowest_of_best, phase_deg_at, read_wrdata, value_at, worst,
                            worst_of_samples)

CASES = ROOT / "tests" / "cases" / "measure"
GAIN = 100.0
ZERO = 0.5
POLE = 12e3
F_PASS = 100.0

# Expected cause for each garbled file
GARBLED = {
    "empty.dat": "empty file",
    "header_only.dat": "0 data rows",
    "no_header.dat": "no header",
    "single_row.dat": "1 data rows",
    "truncated_row.dat": "fields",
    "non_numeric.dat": "not a number",
    "nan_value.dat": "non-finite",
    "infinite_value.dat": "non-finite",
    "overflow_value.dat": "infinity",
    "non_increasing.dat": "not strictly increasing",
    "repeated_frequency.dat": "not strictly increasing",
    "triple_column.dat": "more than a real and an imaginary",
}


def bandpass(frequency):
    s = 1j * np.asarray(frequency)
    return GAIN * (s / ZERO) / (1 + s / ZERO) / (1 + s / POLE)


def sweep(start, stop, per_decade):
    decades = math.log10(stop / start)
    return start * 10 ** (np.arange(round(decades * per_decade) + 1) / per_decade)


def write_wrdata(path, frequency, vectors):
    names = ["frequency"]
    columns = [np.asarray(frequency, dtype=float)]
    for name, values in vectors.items():
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(np.asarray(values, dtype=float))
    lines = ["".join(f" {name:<14}" for name in names)]
    for row in zip(*columns):
        lines.append("".join(f" {value: .7e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def bisect(function, low, high):
    # Bisect in log f, with the sign change of function between low and high
    for _ in range(200):
        middle = math.sqrt(low * high)
        if (function(middle) > 0) == (function(low) > 0):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


@pytest.fixture
def response(tmp_path):
    frequency = sweep(0.01, 1e6, 20)
    path = write_wrdata(tmp_path / "ac.dat", frequency, {"v(out)": bandpass(frequency)})
    vectors = read_wrdata(path)
    return vectors["frequency"], vectors["v(out)"]


def test_gain_at_passband(response):
    frequency, out = response
    value = gain_db_at(frequency, out, F_PASS)
    print("gain at 100 Hz", value)
    assert value == pytest.approx(20 * math.log10(abs(bandpass(F_PASS))), abs=0.01)
    assert value == pytest.approx(40.0, abs=0.01)


@pytest.mark.parametrize("f0", [F_PASS, 2.5e3, 0.37])
def test_phase_matches_analytic(response, f0):
    frequency, out = response
    value = phase_deg_at(frequency, out, f0)
    expected = math.degrees(np.angle(bandpass(f0)))
    print(f"phase at {f0:g} Hz", value, "expected", expected)
    assert value == pytest.approx(expected, abs=0.1)


def test_value_at_off_grid(response):
    frequency, out = response
    value = value_at(frequency, out, 2.5e3)
    print("value at 2.5 kHz", value)
    assert isinstance(value, complex)
    assert abs(value - bandpass(2.5e3)) < 2e-3 * abs(bandpass(2.5e3))


# Phase that wraps between two grid points: 170 degrees, then -170 degrees (190 unwrapped)
WRAP_HZ = [40.0, 45.0, 48.0, 50.0, 55.0, 60.0]
WRAP_DEG = [150.0, 160.0, 170.0, -170.0, -160.0, -150.0]
WRAP_MAGNITUDE = 2.0
WRAP_AT = 49.0


def wrapped_sweep(tmp_path, direction):
    # direction 1 turns up through 180 degrees, -1 turns down through -180 degrees
    phase = np.radians(direction * np.array(WRAP_DEG))
    path = write_wrdata(tmp_path / "wrap.dat", WRAP_HZ, {"v(out)": WRAP_MAGNITUDE * np.exp(1j * phase)})
    vectors = read_wrdata(path)
    return vectors["frequency"], vectors["v(out)"]


def wrapped_phase_deg(direction):
    # The phase at 49 Hz, interpolated in log f between 170 degrees at 48 Hz and 190 degrees at 50 Hz
    weight = math.log(WRAP_AT / 48.0) / math.log(50.0 / 48.0)
    return direction * (170.0 + 20.0 * weight)


@pytest.mark.parametrize("direction", [1, -1])
def test_value_at_interpolates_across_a_phase_wrap(tmp_path, direction):
    frequency, out = wrapped_sweep(tmp_path, direction)
    value = value_at(frequency, out, WRAP_AT)
    expected = WRAP_MAGNITUDE * np.exp(1j * math.radians(wrapped_phase_deg(direction)))
    print("value at 49 Hz across the wrap", value, "expected", expected)
    assert abs(value) == pytest.approx(WRAP_MAGNITUDE, rel=1e-6)
    assert value.real == pytest.approx(-WRAP_MAGNITUDE, rel=1e-3)
    assert abs(value - expected) < 1e-5 * WRAP_MAGNITUDE


@pytest.mark.parametrize("direction", [1, -1])
def test_phase_at_interpolates_across_a_phase_wrap(tmp_path, direction):
    frequency, out = wrapped_sweep(tmp_path, direction)
    value = phase_deg_at(frequency, out, WRAP_AT)
    print("phase at 49 Hz across the wrap", value, "expected", wrapped_phase_deg(direction))
    # Compare on the circle, so that 180 and -180 degrees are the same phase
    assert math.cos(math.radians(value)) == pytest.approx(-1, abs=1e-3)
    assert math.cos(math.radians(value - wrapped_phase_deg(direction))) == pytest.approx(1, abs=1e-9)


@pytest.mark.parametrize("direction", [1, -1])
def test_gain_at_across_a_phase_wrap_is_the_magnitude(tmp_path, direction):
    frequency, out = wrapped_sweep(tmp_path, direction)
    value = gain_db_at(frequency, out, WRAP_AT)
    print("gain at 49 Hz across the wrap", value)
    assert value == pytest.approx(20 * math.log10(WRAP_MAGNITUDE), abs=1e-6)


def test_value_at_a_real_sweep_across_a_sign_change(tmp_path):
    # A real vector that changes sign between grid points is a wrap of 180 degrees; the value stays real
    frequency = np.array([40.0, 48.0, 50.0, 60.0])
    path = write_wrdata(tmp_path / "real.dat", frequency, {"v(out)": np.array([-2.0, -2.0, -2.0, -2.0])})
    vectors = read_wrdata(path)
    value = value_at(vectors["frequency"], vectors["v(out)"], WRAP_AT)
    print("value of a negative real sweep", value)
    assert isinstance(value, float)
    assert value == pytest.approx(-2.0, rel=1e-9)


# A sweep read as the benches read theirs, with one point of a ratio of vectors made NaN or infinite,
# as 0/0 or x/0 makes it when a denominator vector is zero there
BAD_HZ = 100.0


def bad_ratio(tmp_path, bad, index):
    frequency = sweep(1, 1e4, 10)
    out = bandpass(frequency)
    reference = np.ones_like(out)
    if bad == "nan":
        out[index] = 0
    reference[index] = 0
    path = write_wrdata(tmp_path / "ratio.dat", frequency, {"v(out)": out, "v(ref)": reference})
    vectors = read_wrdata(path)
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = vectors["v(out)"] / vectors["v(ref)"]
    assert (np.isnan(ratio[index]) if bad == "nan" else np.isinf(ratio[index]))
    assert np.sum(~np.isfinite(ratio)) == 1
    return vectors["frequency"], ratio


def bad_density(tmp_path, bad, index):
    # Output noise over a gain read in the same run, as the model refers the deck's noise
    frequency = sweep(0.3, 3e3, 10) * 1.07
    onoise = np.full(len(frequency), 4e-7)
    gain = np.full(len(frequency), 100.0 + 0j)
    if bad == "nan":
        onoise[index] = 0
    gain[index] = 0
    path = write_wrdata(tmp_path / "noise.dat", frequency, {"onoise_spectrum": onoise, "v(out)": gain})
    vectors = read_wrdata(path)
    with np.errstate(divide="ignore", invalid="ignore"):
        density = vectors["onoise_spectrum"] / np.abs(vectors["v(out)"])
    assert (np.isnan(density[index]) if bad == "nan" else np.isinf(density[index]))
    return vectors["frequency"], density


# Bad point next to the frequency asked for, or at the far end of the sweep
BAD_PLACES = {"bracket": 20, "far": -1}
MEASURES = {
    "value_at": lambda frequency, values: value_at(frequency, values, BAD_HZ + 7),
    "gain_db_at": lambda frequency, values: gain_db_at(frequency, values, BAD_HZ + 7),
    "phase_deg_at": lambda frequency, values: phase_deg_at(frequency, values, BAD_HZ + 7),
}


@pytest.mark.parametrize("bad", ["nan", "inf"])
@pytest.mark.parametrize("place", sorted(BAD_PLACES))
@pytest.mark.parametrize("measure", sorted(MEASURES))
def test_non_finite_point_in_a_sweep_raises(tmp_path, measure, place, bad):
    frequency, ratio = bad_ratio(tmp_path, bad, BAD_PLACES[place])
    assert frequency[20] == pytest.approx(BAD_HZ)
    with pytest.raises(MeasurementError, match="NaN or infinite"):
        result = MEASURES[measure](frequency, ratio)
        print(measure, "returned", result, "with", bad, "at the", place, "point")


@pytest.mark.parametrize("bad", ["nan", "inf"])
@pytest.mark.parametrize("place", ["inside", "outside"])
def test_non_finite_point_in_a_noise_sweep_raises(tmp_path, place, bad):
    # Inside the band, or below 1 Hz where the band does not reach
    index = 10 if place == "inside" else 0
    frequency, density = bad_density(tmp_path, bad, index)
    assert (1 < frequency[index] < 1000) == (place == "inside")
    with pytest.raises(MeasurementError, match="NaN or infinite"):
        result = integrated_noise(frequency, density, 1, 1000)
        print("integrated noise returned", result, "with", bad, place, "the band")


@pytest.mark.parametrize("name", ["nan_value.dat", "infinite_value.dat"])
def test_non_finite_case_files_raise_in_the_reader(name):
    # The reader stops a NaN or an inf that ngspice writes before any figure is taken from it
    with pytest.raises(MeasurementError, match="non-finite"):
        vectors = read_wrdata(CASES / name)
        integrated_noise(vectors["frequency"], vectors["onoise_spectrum"], 10, 100)


def test_value_outside_sweep_raises(response):
    frequency, out = response
    for f0 in (0.005, 2e6):
        with pytest.raises(MeasurementError, match="outside the sweep"):
            value_at(frequency, out, f0)


def test_corners_match_exact_half_power(response):
    frequency, out = response
    target = abs(bandpass(F_PASS)) / math.sqrt(2)
    exact_low = bisect(lambda f: abs(bandpass(f)) - target, 0.01, F_PASS)
    exact_high = bisect(lambda f: abs(bandpass(f)) - target, F_PASS, 1e6)
    f_low, f_high = corners_3db(frequency, out, F_PASS)
    print("corners", f_low, f_high, "exact", exact_low, exact_high)
    assert f_low == pytest.approx(exact_low, rel=0.01)
    assert f_high == pytest.approx(exact_high, rel=0.01)


def test_corner_missing_on_one_side_raises():
    frequency = sweep(10, 1e6, 20)
    lowpass = GAIN / (1 + 1j * frequency / POLE)
    with pytest.raises(MeasurementError, match="lower"):
        corners_3db(frequency, lowpass, F_PASS)
    frequency = sweep(0.01, 1e6, 20)
    highpass = GAIN * (1j * frequency / 1.0) / (1 + 1j * frequency / 1.0)
    with pytest.raises(MeasurementError, match="upper"):
        corners_3db(frequency, highpass, F_PASS)
    print("one-sided responses raise")


def test_corner_ignores_peak_beyond_crossing():
    # Place a peak at 200 kHz that rises above the passband gain
    def peaked(f):
        return bandpass(f) / (1 - (f / 2e5) ** 2 + 1j * f / 2e5 / 50)

    frequency = sweep(0.01, 1e6, 20)
    target = abs(peaked(F_PASS)) / math.sqrt(2)
    exact_high = bisect(lambda f: abs(peaked(f)) - target, F_PASS, 1e5)
    f_high = corners_3db(frequency, peaked(frequency), F_PASS)[1]
    print("upper corner with a far peak", f_high, "exact", exact_high)
    assert abs(peaked(2e5)) > abs(peaked(F_PASS))
    assert f_high == pytest.approx(exact_high, rel=0.01)


@pytest.fixture
def noise_sweep():
    # Keep 1 Hz and 1 kHz off the grid so the clipping is exercised
    return sweep(0.3, 3e3, 5) * 1.07


def test_white_noise(noise_sweep):
    density = np.full_like(noise_sweep, 4e-9)
    value = integrated_noise(noise_sweep, density, 1, 1000)
    print("white noise", value)
    assert value == pytest.approx(4e-9 * math.sqrt(999), rel=1e-3)


def test_flicker_noise(noise_sweep):
    coefficient = 1e-14
    value = integrated_noise(noise_sweep, np.sqrt(coefficient / noise_sweep), 1, 1000)
    print("1/f noise", value)
    assert value == pytest.approx(math.sqrt(coefficient * math.log(1000)), rel=1e-3)


def test_brown_noise(noise_sweep):
    coefficient = 1e-14
    value = integrated_noise(noise_sweep, np.sqrt(coefficient) / noise_sweep, 1, 1000)
    print("1/f^2 noise", value)
    assert value == pytest.approx(math.sqrt(coefficient * (1 - 1 / 1000)), rel=1e-3)


def test_noise_outside_sweep_raises(noise_sweep):
    density = np.full_like(noise_sweep, 4e-9)
    for start, stop in ((0.1, 1000), (1, 1e4), (1000, 1)):
        with pytest.raises(MeasurementError):
            integrated_noise(noise_sweep, density, start, stop)
    print("noise bands outside the sweep raise")


def test_lowest_of_best_thousand():
    values = np.arange(1, 1001, dtype=float)
    np.random.default_rng(7).shuffle(values)
    value = lowest_of_best(values, 0.99)
    print("lowest of best 99 % of 1000", value)
    assert value == 11
    assert lowest_of_best(np.sort(values)) == lowest_of_best(np.sort(values)[::-1]) == 11


def test_lowest_of_best_by_hand():
    values = [5.0, 1.0, 4.0, 2.0, 3.0]
    print("lowest of best, small set")
    assert lowest_of_best(values, 0.8) == 2.0
    assert lowest_of_best(values, 1.0) == 1.0
    assert lowest_of_best(list(range(10)), 0.9) == 1


def test_lowest_of_best_errors():
    for values, fraction in (([], 0.99), ([1.0, math.nan], 0.99), ([1.0], 0.0), ([1.0], 1.5)):
        with pytest.raises(MeasurementError):
            lowest_of_best(values, fraction)
    print("lowest of best rejects bad input")


def test_worst_independent_of_order():
    figures = {"tt": 1.0, "ss_cold": 0.5, "ff_hot": 2.0}
    reverse = dict(reversed(list(figures.items())))
    for lower_is_worse, expected in ((True, ("ss_cold", 0.5)), (False, ("ff_hot", 2.0))):
        print("worst, lower is worse" if lower_is_worse else "worst, higher is worse", expected)
        assert worst(figures, lower_is_worse) == expected
        assert worst(reverse, lower_is_worse) == expected


def test_worst_tie_goes_to_first_key():
    assert worst({"tt": 1.0, "ff": 1.0})[0] == "ff"
    assert worst({"ff": 1.0, "tt": 1.0}, lower_is_worse=False)[0] == "ff"
    print("ties go to the first key")


def test_worst_errors():
    for figures in ({}, {"tt": 1.0, "ss": math.nan}):
        with pytest.raises(MeasurementError):
            worst(figures)
    for values in ([], [1.0, math.nan]):
        with pytest.raises(MeasurementError):
            worst_of_samples(values)
    print("worst rejects NaN and empty input")


def test_worst_of_samples():
    values = [3.0, -1.0, 7.5, 2.0]
    print("worst of samples", worst_of_samples(values), worst_of_samples(values, False))
    assert worst_of_samples(values) == -1.0
    assert worst_of_samples(values[::-1], lower_is_worse=False) == 7.5


# Extreme placed first, in the middle and last
PLACES = {"first": 0, "middle": 2, "last": 4}


def placed(extreme, place):
    values = [5.0, 6.0, 4.0, 5.5]
    values.insert(PLACES[place], extreme)
    return values


@pytest.mark.parametrize("place", sorted(PLACES))
def test_worst_of_samples_finds_the_lowest_wherever_it_is(place):
    values = placed(-3.0, place)
    print("lower is worse, lowest", place, values)
    assert worst_of_samples(values) == -3.0


@pytest.mark.parametrize("place", sorted(PLACES))
def test_worst_of_samples_finds_the_highest_wherever_it_is(place):
    values = placed(9.0, place)
    print("higher is worse, highest", place, values)
    assert worst_of_samples(values, lower_is_worse=False) == 9.0


# Keys in sorted order: ff_hot, ss_cold, tt, zz_last; the extreme never sits on ff_hot alone
KEY_PLACES = {"second": "ss_cold", "third": "tt", "last": "zz_last"}


def corner_figures(extreme, key):
    figures = {"tt": 5.0, "zz_last": 5.5, "ff_hot": 6.0, "ss_cold": 4.5}
    figures[key] = extreme
    return figures


@pytest.mark.parametrize("place", sorted(KEY_PLACES))
def test_worst_picks_the_lowest_key_off_the_first_sorted(place):
    key = KEY_PLACES[place]
    figures = corner_figures(-2.0, key)
    print("lower is worse on", key, figures)
    assert worst(figures) == (key, -2.0)
    assert worst(dict(reversed(list(figures.items())))) == (key, -2.0)


@pytest.mark.parametrize("place", sorted(KEY_PLACES))
def test_worst_picks_the_highest_key_off_the_first_sorted(place):
    key = KEY_PLACES[place]
    figures = corner_figures(8.0, key)
    print("higher is worse on", key, figures)
    assert worst(figures, lower_is_worse=False) == (key, 8.0)
    assert worst(dict(reversed(list(figures.items()))), lower_is_worse=False) == (key, 8.0)


def test_worst_picks_the_first_sorted_key_when_it_is_the_extreme():
    figures = corner_figures(-2.0, "ff_hot")
    assert worst(figures) == ("ff_hot", -2.0)
    figures = corner_figures(8.0, "ff_hot")
    assert worst(figures, lower_is_worse=False) == ("ff_hot", 8.0)
    print("first sorted key when it holds the extreme")


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasurementError, match="missing.dat"):
        read_wrdata(tmp_path / "missing.dat")
    print("missing file raises")


def test_every_garbled_case_is_listed():
    assert sorted(path.name for path in CASES.glob("*.dat")) == sorted(GARBLED)


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_file_raises(name):
    with pytest.raises(MeasurementError) as caught:
        read_wrdata(CASES / name)
    print(name, "->", caught.value)
    assert name in str(caught.value)
    assert GARBLED[name] in str(caught.value)


def test_ngspice_layout_round_trips(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(
        " frequency      v(b)           v(b)           v(a)           v(a)          \n"
        " 1.0000000e+01  9.9606768e-01 -6.2584778e-02  1.0000000e+00  0.0000000e+00 \n"
        " 3.1622777e+01  9.6202094e-01 -1.9114564e-01  1.0000000e+00  0.0000000e+00 \n")
    vectors = read_wrdata(path)
    print("vectors", {name: values.dtype for name, values in vectors.items()})
    assert list(vectors) == ["frequency", "v(b)", "v(a)"]
    assert vectors["frequency"].dtype == float
    np.testing.assert_array_equal(vectors["frequency"], [10.0, 31.622777])
    np.testing.assert_array_equal(vectors["v(b)"], [0.99606768 - 0.062584778j, 0.96202094 - 0.19114564j])
    np.testing.assert_array_equal(vectors["v(a)"], [1.0, 1.0])
    assert np.iscomplexobj(vectors["v(a)"])


def test_real_and_complex_round_trip(tmp_path):
    frequency = sweep(1, 1e5, 10)
    out = bandpass(frequency)
    density = 4e-9 * np.sqrt(1 + 10 / frequency)
    path = write_wrdata(tmp_path / "mixed.dat", frequency, {"v(out)": out, "onoise_spectrum": density})
    vectors = read_wrdata(path)
    print("round trip of", len(frequency), "points")
    assert not np.iscomplexobj(vectors["onoise_spectrum"])
    np.testing.assert_allclose(vectors["v(out)"], out, rtol=1e-6)
    np.testing.assert_allclose(vectors["onoise_spectrum"], density, rtol=1e-6)

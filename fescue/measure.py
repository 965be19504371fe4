"""Figures from ngspice wrdata output"""

import math
import re
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
NON_FINITE = {"nan", "inf", "infinity"}
HALF_POWER_DB = 10 * math.log10(2)


class MeasurementError(Exception):
    pass


def _is_number(token):
    return NUMBER.fullmatch(token) is not None or token.lstrip("+-").lower() in NON_FINITE


def read_wrdata(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None

    # Split header and rows
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")
    header = lines[0][1]
    if all(_is_number(token) for token in header):
        raise MeasurementError(f"{path}: no header line of vector names")

    # Group repeated names into complex vectors
    groups = []
    for column, name in enumerate(header):
        if groups and groups[-1][0] == name and len(groups[-1][1]) == 1:
            groups[-1][1].append(column)
        elif any(group[0] == name for group in groups):
            raise MeasurementError(f"{path}: vector {name} has more than a real and an imaginary column")
        else:
            groups.append((name, [column]))
    if len(groups[0][1]) != 1:
        raise MeasurementError(f"{path}: scale {groups[0][0]} is complex")

    # Parse rows
    rows = []
    for number, tokens in lines[1:]:
        if len(tokens) != len(header):
            raise MeasurementError(f"{path}: line {number} has {len(tokens)} fields, the header has {len(header)}")
        for token in tokens:
            if NUMBER.fullmatch(token) is None:
                cause = "non-finite value" if _is_number(token) else "token that is not a number"
                raise MeasurementError(f"{path}: line {number} has a {cause} ({token})")
        rows.append([float(token) for token in tokens])
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} data rows, at least 2 are needed")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: a value overflows to infinity")

    # Check the scale
    steps = np.diff(table[:, 0])
    if np.any(steps <= 0):
        number = lines[int(np.argmax(steps <= 0)) + 2][0]
        raise MeasurementError(f"{path}: scale {header[0]} is not strictly increasing at line {number}")

    vectors = {}
    for name, columns in groups:
        if len(columns) == 2:
            vectors[name] = table[:, columns[0]] + 1j * table[:, columns[1]]
        else:
            vectors[name] = table[:, columns[0]].copy()
    return vectors


def _sweep(frequency, values, what):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values)
    if frequency.ndim != 1 or values.shape != frequency.shape or len(frequency) < 2:
        raise MeasurementError(f"{what}: frequency and values must be 1-D of equal length, at least 2 points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise MeasurementError(f"{what}: NaN or infinite value in the sweep")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{what}: frequency must be positive and strictly increasing")
    return frequency, values


def _bracket(frequency, f0, what):
    if not frequency[0] <= f0 <= frequency[-1]:
        raise MeasurementError(f"{what}: {f0:g} Hz is outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    index = min(int(np.searchsorted(frequency, f0, side="right")) - 1, len(frequency) - 2)
    weight = math.log(f0 / frequency[index]) / math.log(frequency[index + 1] / frequency[index])
    return index, weight


def _polar_at(frequency, values, f0, what):
    frequency, values = _sweep(frequency, values, what)
    index, weight = _bracket(frequency, f0, what)
    magnitude = np.abs(values[index:index + 2])
    if np.any(magnitude == 0):
        raise MeasurementError(f"{what}: zero magnitude next to {f0:g} Hz")
    decibels = 20 * np.log10(magnitude)
    phase = np.unwrap(np.angle(values))[index:index + 2]
    return (decibels[0] + weight * (decibels[1] - decibels[0]),
            phase[0] + weight * (phase[1] - phase[0]))


def value_at(frequency, values, f0):
    decibels, phase = _polar_at(frequency, values, f0, f"value at {f0:g} Hz")
    value = 10 ** (decibels / 20) * complex(math.cos(phase), math.sin(phase))
    return value if np.iscomplexobj(values) else value.real


def gain_db_at(frequency, response, f0):
    return float(_polar_at(frequency, response, f0, f"gain at {f0:g} Hz")[0])


def phase_deg_at(frequency, response, f0):
    return math.degrees(_polar_at(frequency, response, f0, f"phase at {f0:g} Hz")[1])


def _corner(frequency, response, f_pass, step, what):
    frequency, response = _sweep(frequency, response, what)
    reference = gain_db_at(frequency, response, f_pass)
    target = reference - HALF_POWER_DB
    decibels = 20 * np.log10(np.maximum(np.abs(response), np.finfo(float).tiny))

    # Walk outward from the passband
    side = np.flatnonzero(frequency < f_pass)[::-1] if step < 0 else np.flatnonzero(frequency > f_pass)
    previous = (math.log(f_pass), reference)
    for index in side:
        point = (math.log(frequency[index]), decibels[index])
        if point[1] < target:
            fraction = (target - previous[1]) / (point[1] - previous[1])
            return math.exp(previous[0] + fraction * (point[0] - previous[0]))
        previous = point
    raise MeasurementError(f"{what}: the response does not fall 3 dB below its {f_pass:g} Hz gain "
                           f"within the sweep")


def lower_corner(frequency, response, f_pass):
    return _corner(frequency, response, f_pass, -1, "lower -3 dB corner")


def upper_corner(frequency, response, f_pass):
    return _corner(frequency, response, f_pass, 1, "upper -3 dB corner")


def corners_3db(frequency, response, f_pass):
    return lower_corner(frequency, response, f_pass), upper_corner(frequency, response, f_pass)


def integrated_noise(frequency, density, f_start, f_stop):
    what = f"noise from {f_start:g} to {f_stop:g} Hz"
    frequency, density = _sweep(frequency, density, what)
    if np.iscomplexobj(density) or np.any(density <= 0):
        raise MeasurementError(f"{what}: density must be real and positive")
    if not f_start < f_stop:
        raise MeasurementError(f"{what}: start must be below stop")
    _bracket(frequency, f_start, what)
    _bracket(frequency, f_stop, what)

    # Clip the sweep to the band
    inside = (frequency > f_start) & (frequency < f_stop)
    band = np.concatenate(([f_start], frequency[inside], [f_stop]))
    power = np.exp(np.interp(np.log(band), np.log(frequency), np.log(density ** 2)))

    # Integrate a power law per interval
    span = np.log(band[1:] / band[:-1])
    growth = np.log(power[1:] * band[1:] / (power[:-1] * band[:-1]))
    factor = np.ones_like(growth)
    nonzero = np.abs(growth) > 1e-12
    factor[nonzero] = np.expm1(growth[nonzero]) / growth[nonzero]
    return math.sqrt(float(np.sum(power[:-1] * band[:-1] * span * factor)))


def _samples(values, what):
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise MeasurementError(f"{what}: no samples")
    if np.any(np.isnan(values)):
        raise MeasurementError(f"{what}: NaN among the samples")
    return values


def lowest_of_best(values, fraction=0.99):
    what = f"lowest of the best {fraction:g}"
    if not 0 < fraction <= 1:
        raise MeasurementError(f"{what}: fraction must be in (0, 1]")
    ordered = np.sort(_samples(values, what))

    # Add 1e-9 before the floor, because n * (1 - fraction) can land just under an integer (10 * 0.1).
    dropped = math.floor(len(ordered) * (1 - fraction) + 1e-9)
    return float(ordered[min(dropped, len(ordered) - 1)])


def worst(figures, lower_is_worse=True):
    if not figures:
        raise MeasurementError("worst: no figures")
    keys = sorted(figures)
    values = _samples([figures[key] for key in keys], "worst")
    index = int(np.argmin(values) if lower_is_worse else np.argmax(values))
    return keys[index], float(values[index])


def worst_of_samples(values, lower_is_worse=True):
    values = _samples(values, "worst of samples")
    return float(values.min() if lower_is_worse else values.max())

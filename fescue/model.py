# Channel model

import math
import re
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


class ModelError(Exception):
    pass


# Kit matching

def kit_matching(pdk_root):
    """The kit's stated mismatch of each MOS type and of cap_cmim, read from its ngspice model files."""
    models = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/models"
    matching = {}
    for name in ("sg13g2_moslv_mismatch.lib", "sg13g2_moshv_mismatch.lib"):
        path = models / name
        if not path.is_file():
            raise ModelError(f"kit file {path} not found")
        for kind, quantity, value in re.findall(r"^\.param[ \t]+sg13g2_(\w+?_[np]mos)_(delvto|factuo|dw|dl)_mm[ \t]*=[ \t]*(\S+)",
                                                 path.read_text(), re.M):
            try:
                matching.setdefault(f"sg13_{kind}", {})[quantity] = float(value)
            except ValueError:
                raise ModelError(f"kit matching {kind} {quantity} is not a number: {value!r}") from None
    for kind in ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"):
        if sorted(matching.get(kind, {})) != ["delvto", "dl", "dw", "factuo"]:
            raise ModelError(f"kit matching of {kind} not found")

    path = models / "capacitors_mod_mismatch.lib"
    if not path.is_file():
        raise ModelError(f"kit file {path} not found")
    found = re.search(r"^\.param[ \t]+cap_carea_mm[ \t]*=[ \t]*'agauss\(1,[ \t]*([0-9.eE+-]+)", path.read_text(), re.M)
    if not found:
        raise ModelError("kit matching of cap_cmim not found")
    matching["cap_cmim"] = {"area": float(found[1])}
    return matching


def mos_sigma(kind, width, length, matching):
    """One device's sigma of threshold (V), current factor (relative), width and length (m)."""
    stated = matching[kind]
    area_um2 = width * length * 1e12
    return {
        "delvto": stated["delvto"] / math.sqrt(area_um2),
        "factuo": stated["factuo"] / math.sqrt(area_um2),
        "dw": stated["dw"],
        "dl": stated["dl"],
    }


def beta_sigma(kind, width, length, matching):
    """Current-factor sigma of a device whose capacitances do not matter, with its width and length errors."""
    sigma = mos_sigma(kind, width, length, matching)
    return math.sqrt(sigma["factuo"] ** 2 + (sigma["dw"] / width) ** 2 + (sigma["dl"] / length) ** 2)


def cap_sigma(width, length, matching):
    """Relative sigma of one cap_cmim unit: 1 % over the square root of its area in um2."""
    return matching["cap_cmim"]["area"] / math.sqrt(width * length * 1e12)


# Capacitor network

def side_gains(cin_p, cin_n, cf, ctot_p, ctot_n):
    """OUT = gain_p * INP - gain_n * INN for an amplifier of infinite gain."""
    gain_p = cin_p * ctot_n / (ctot_p * cf)
    gain_n = cin_n / cf
    return gain_p, gain_n


def loop_factor(cf, ctot, open_loop):
    """1 / (1 + 1/(A b)) with b = Cf/Ctot."""
    return 1 / (1 + 1 / (open_loop * cf / ctot))


def closed_loop_gain(cin, cf, ctot, open_loop):
    """G = (Cin/Cf) / (1 + 1/(A b))."""
    return cin / cf * loop_factor(cf, ctot, open_loop)


def differential_gain(cin_p, cin_n, cf, ctot_p, ctot_n, open_loop):
    """Gain for INP - INN: the mean of the two side gains, with the loop gain at XN."""
    gain_p, gain_n = side_gains(cin_p, cin_n, cf, ctot_p, ctot_n)
    return (gain_p + gain_n) / 2 * loop_factor(cf, ctot_n, open_loop)


def cm_ratio(cin_p, cin_n, cf, ctot_p, ctot_n):
    """Common-mode to differential gain ratio k of the capacitor network alone."""
    gain_p, gain_n = side_gains(cin_p, cin_n, cf, ctot_p, ctot_n)
    return (gain_p - gain_n) / ((gain_p + gain_n) / 2)


# Noise

def input_noise_density(frequency, amplifier, cin_p, cin_n, cf, ctot_p, ctot_n,
                        resistance_p, resistance_n, shifter_p, shifter_n, temperature):
    """Input-referred density (V/sqrt(Hz)) at INP from the amplifier, pseudo-resistor and shifter terms.

    The amplifier's own input density appears at OUT with the noise gain Ctot_n/Cf. Each
    pseudo-resistor adds the current 4kT/R, and the shifter's density drives the same node
    through R; on XN that current flows through Cf, on XP it sees Ctot_p and then the noise gain.
    """
    omega = 2 * math.pi * np.asarray(frequency)
    thermal = 4 * BOLTZMANN * (temperature + KELVIN)
    current_p = thermal / resistance_p + (np.asarray(shifter_p) / resistance_p) ** 2
    current_n = thermal / resistance_n + (np.asarray(shifter_n) / resistance_n) ** 2

    output = (np.asarray(amplifier) * ctot_n / cf) ** 2
    output = output + current_n / (omega * cf) ** 2
    output = output + current_p / (omega * ctot_p) ** 2 * (ctot_n / cf) ** 2

    gain_p, _ = side_gains(cin_p, cin_n, cf, ctot_p, ctot_n)
    return np.sqrt(output) / gain_p


def refer_to_input(output_noise, out, inp):
    """Input density of an amplifier from a deck's output density, over the deck's own gain |OUT/INP|.

    OUT and INP are the deck's .ac response on the grid of its .noise, so the referral holds no
    capacitance that the model also uses.
    """
    output_noise, out, inp = (np.asarray(values) for values in (output_noise, out, inp))
    if not (output_noise.shape == out.shape == inp.shape):
        raise ModelError("the deck's noise and gain are not on one frequency grid")
    if not (np.all(np.isfinite(out)) and np.all(np.isfinite(inp))) or np.any(out == 0) or np.any(inp == 0):
        raise ModelError("the deck's gain from its input is zero or not finite")
    return np.abs(output_noise) / np.abs(out / inp)


def noise_error_db(model_rms, transistor_rms):
    return abs(20 * math.log10(model_rms / transistor_rms))


# Mismatch samples

def draw_units(rng, count, samples, value, sigma):
    """Sum of `count` units of `value`, each drawn with relative sigma, for every sample."""
    if count == 0:
        return np.zeros(samples)
    return value * (1 + sigma * rng.standard_normal((samples, count))).sum(axis=1)


def cmrr_db(ratio):
    return -20 * np.log10(np.abs(ratio))

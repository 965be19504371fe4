#!/usr/bin/env python3
"""Input-pair gate leakage"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RUN_DIR = ROOT / "build" / "pair_leakage"
RECORD = ROOT / "build" / "pair_leakage.txt"

GATE_V = 0.9
DRAIN_V = 1.05
DRAIN_CURRENT = 6e-6
INPUT_CAP = 24e-12
BAND = (1.0, 1e3)

DEVICES = {
    "sg13_lv_nmos": ("w=40u l=10u ng=4", 400.0),
    "sg13_hv_nmos": ("w=2000u l=1u ng=200", 2000.0),
}
CORNERS = {"tt, 27 C": ("mos_tt", 27), "ff, 70 C": ("mos_ff", 70)}

NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"

BIAS_DECK = """\
pair leakage bias
.lib cornerMOSlv.lib {section}
.lib cornerMOShv.lib {section}
.temp {temp}
Vg g 0 dc {gate}
Vgsense g gi 0
Vd d 0 dc {drain}
Itail s 0 dc {current}
XM1 d gi s 0 {device} {size}
.control
set num_threads=1
op
print v(s)
.endc
.end
"""

NOISE_DECK = """\
pair leakage noise
.lib cornerMOSlv.lib {section}
.lib cornerMOShv.lib {section}
.temp {temp}
Vg g 0 dc {gate} ac 1
Vgsense g gi 0
Hsense out 0 Vgsense 1
Vd d 0 dc {drain}
Vs s 0 dc {source}
XM1 d gi s 0 {device} {size}
.control
set num_threads=1
set wr_singlescale
op
print i(vgsense) i(vd)
noise v(out) vg dec 20 {start} {stop}
setplot noise1
wrdata gate_noise.dat onoise_spectrum
echo "noise done"
.endc
.end
"""


def fail(message):
    print(f"pair_leakage: FAIL {message}", flush=True)
    sys.exit(1)


def run_deck(folder, name, text):
    deck = folder / name
    deck.write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, env=env,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{deck.stem}.log").write_text(output)
    if result.returncode != 0 or re.search(r"\berror\b|aborted", output, re.IGNORECASE):
        fail(f"ngspice failed on {folder.name}/{name}, see its log")
    return output


def read_value(output, vector, where):
    match = re.search(rf"^{re.escape(vector)}\s*=\s*{NUMBER}\s*$", output, re.MULTILINE)
    if not match:
        fail(f"no value for {vector} in {where}")
    return float(match.group(1))


def read_noise(path):
    if not path.is_file():
        fail(f"missing {path.relative_to(ROOT)}")
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append((float(fields[0]), float(fields[1])))
        except (ValueError, IndexError):
            fail(f"unparsed line in {path.relative_to(ROOT)}: {line!r}")
    if len(rows) < 2:
        fail(f"empty noise spectrum in {path.relative_to(ROOT)}")
    return np.array(rows)


def density_at(spectrum, frequency):
    index = int(np.argmin(np.abs(spectrum[:, 0] - frequency)))
    if abs(spectrum[index, 0] / frequency - 1) > 1e-6:
        fail(f"no noise point at {frequency:g} Hz")
    return float(spectrum[index, 1])


def input_noise(spectrum):
    # integrate over ln f to keep the 1/f^2 shape accurate on a log grid
    frequency, current = spectrum[:, 0], spectrum[:, 1]
    voltage_squared = (current / (2 * math.pi * frequency * INPUT_CAP)) ** 2
    return math.sqrt(np.trapezoid(voltage_squared * frequency, np.log(frequency)))


def simulate(device, size, area, corner):
    section, temp = CORNERS[corner]
    folder = RUN_DIR / f"{device}_{section}_{temp}c"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / "gate_noise.dat").unlink(missing_ok=True)
    common = dict(section=section, temp=temp, gate=GATE_V, drain=DRAIN_V,
                  device=device, size=size)

    # find the source voltage for the bias current
    output = run_deck(folder, "bias.sp", BIAS_DECK.format(current=DRAIN_CURRENT, **common))
    source = read_value(output, "v(s)", f"{folder.name}/bias.sp")

    # run the noise with the source held at that voltage
    output = run_deck(folder, "noise.sp", NOISE_DECK.format(
        source=f"{source:.6f}", start=BAND[0], stop=BAND[1], **common))
    if "noise done" not in output:
        fail(f"noise analysis did not finish in {folder.name}")
    gate_current = read_value(output, "i(vgsense)", f"{folder.name}/noise.sp")
    drain_current = -read_value(output, "i(vd)", f"{folder.name}/noise.sp")
    if abs(drain_current / DRAIN_CURRENT - 1) > 0.02:
        fail(f"{folder.name} carries {drain_current:.3g} A instead of {DRAIN_CURRENT:g} A")

    spectrum = read_noise(folder / "gate_noise.dat")
    return {
        "device": device,
        "corner": corner,
        "vgs": GATE_V - source,
        "gate_current": gate_current,
        "current_density": gate_current / area,
        "noise_1hz": density_at(spectrum, 1.0),
        "noise_10hz": density_at(spectrum, 10.0),
        "shot_noise": math.sqrt(2 * 1.602176634e-19 * abs(gate_current)),
        "input_noise": input_noise(spectrum),
    }


def rst_table(results):
    header = ("Device", "Corner", "Vgs (V)", "Ig (A)", "Ig/area (A/um2)", "i_n 1 Hz (A/rtHz)",
              "i_n 10 Hz (A/rtHz)", "sqrt(2qIg) (A/rtHz)", "v_n 1 Hz-1 kHz (uV rms)")
    rows = [(r["device"], r["corner"], f"{r['vgs']:.3f}", f"{r['gate_current']:.3e}",
             f"{r['current_density']:.2e}",
             f"{r['noise_1hz']:.3e}", f"{r['noise_10hz']:.3e}", f"{r['shot_noise']:.3e}",
             f"{r['input_noise'] * 1e6:.3g}") for r in results]
    widths = [max(len(row[i]) for row in (header, *rows)) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(h.ljust(w) for h, w in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(c.ljust(w) for c, w in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def main():
    global SPICEINIT
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set")
    SPICEINIT = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not SPICEINIT.is_file():
        fail("no .spiceinit in the PDK")
    if shutil.which("ngspice") is None:
        fail("ngspice not found")

    results = []
    for corner in CORNERS:
        for device, (size, area) in DEVICES.items():
            print(f"pair_leakage: simulating {device} ({size}) at {corner}", flush=True)
            results.append(simulate(device, size, area, corner))

    table = rst_table(results)
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text(
        f"Input device gate current at Vg = {GATE_V} V, Vd = {DRAIN_V} V, "
        f"ID = {DRAIN_CURRENT * 1e6:g} uA, bulk at 0 V.\n"
        f"v_n is the gate current noise integrated from {BAND[0]:g} Hz to "
        f"{BAND[1]:g} Hz into {INPUT_CAP * 1e12:g} pF.\n\n{table}\n")
    print(table)
    print(f"pair_leakage: wrote {RECORD.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    main()

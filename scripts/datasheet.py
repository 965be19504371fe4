#!/usr/bin/env python3
# Datasheet curves and table figures

import csv
import os
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fescue import measure  # noqa: E402

CONFIG = "signoff/fescue.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
OUT = ROOT / "build/datasheet"
PLOTS = ROOT / "doc/plots"
CORES = os.environ.get("RECORD_CORES", "3")
TABLE_BENCHES = ("psrr", "input_impedance", "tail_cm_range", "swing_20db", "distortion_20db", "block_release")
FIGURE_LINES = []


def simulate(bench, corners):
    """Run one bench at the given corners into its own folder, which signoff empties first, so a
    corner that failed leaves no file and stops the script when its curve is read."""
    folder = OUT / bench
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--samples", "0",
               "--out", str(folder.relative_to(ROOT)), "-j", CORES]
    print("running", " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout.strip().splitlines()[-1] if result.stdout.strip() else "(no output)", flush=True)
    FIGURE_LINES.extend(line for line in result.stdout.splitlines() if line.startswith(f"{bench} "))
    if result.returncode != 0:
        print(result.stdout + result.stderr, file=sys.stderr)
        raise SystemExit(f"{bench} failed")
    return {corner: folder / "spec" / bench / corner for corner in corners}


def response(folder, name="response.txt"):
    table = measure.read_wrdata(folder / name)
    gain = table["v(out)"] / (table["v(skinp)"] - table["v(skinn)"])
    return table["frequency"], gain


def figure(axes_count=1):
    fig, axes = plt.subplots(axes_count, 1, figsize=(6, 2.6 * axes_count + 0.6), sharex=True, squeeze=False)
    return fig, axes[:, 0]


def save(fig, name, source):
    fig.text(0.01, 0.005, source, fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    path = PLOTS / name
    fig.savefig(path, dpi=90)
    plt.close(fig)
    print("wrote", path.relative_to(ROOT), flush=True)


def main():
    PLOTS.mkdir(parents=True, exist_ok=True)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    if changed:
        commit += " with uncommitted changes"
    tag = f"commit {commit or 'unknown'}, extracted amplifier core, make datasheet"

    # Closed-loop gain of both ranges
    runs_40 = simulate("ac_40db", CORNERS)
    runs_20 = simulate("ac_20db", CORNERS)
    fig, (axis,) = figure()
    for runs, label in ((runs_40, "40 dB range"), (runs_20, "20 dB range")):
        for corner, style in zip(CORNERS, ("-", "--", ":")):
            frequency, gain = response(runs[corner])
            low, high = measure.corners_3db(frequency, gain, 100.0)
            axis.semilogx(frequency, 20 * np.log10(np.abs(gain)), style,
                          label=f"{label}, {corner}: {low:.2g} Hz to {high / 1e3:.1f} kHz")
    axis.set_xlim(1e-3, 1e6)
    axis.set_ylim(-10, 45)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Gain (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=6, ncol=2, loc="lower center")
    save(fig, "gain.png", tag)

    # Input-referred noise density, transistors and model
    noise = simulate("noise_40db", ("tt",))["tt"]
    model = simulate("model", ("tt",))["tt"]
    table = measure.read_wrdata(noise / "noise.txt")
    with open(model / "noise.csv") as handle:
        rows = np.array([[float(value) for value in row] for row in list(csv.reader(handle))[1:]])
    fig, (axis,) = figure()
    axis.loglog(table["frequency"], table["inoise_spectrum"] * 1e9, label="transistors (.noise), tt")
    axis.loglog(rows[:, 0], rows[:, 1] * 1e9, "--", label="model, tt")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Input noise (nV/sqrt(Hz))")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    save(fig, "noise.png", tag)

    # Loop gain of the 20 dB range
    loops = simulate("loop_20db", CORNERS)
    fig, (magnitude, phase) = figure(2)
    for corner in CORNERS:
        table = measure.read_wrdata(loops[corner] / "loop.txt")
        magnitude.semilogx(table["frequency"], 20 * np.log10(np.abs(table["loop"])), label=corner)
        phase.semilogx(table["frequency"], np.degrees(np.unwrap(np.angle(table["loop"]))), label=corner)
    magnitude.set_ylabel("Loop gain (dB)")
    phase.set_ylabel("Loop phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=7)
    save(fig, "loop_20db.png", tag)

    # Model histograms
    with open(model / "samples.csv") as handle:
        reader = csv.DictReader(handle)
        samples = {key: [] for key in reader.fieldnames}
        for row in reader:
            for key, value in row.items():
                samples[key].append(float(value))
    cmrr = np.array(samples["cmrr_db"])
    lowest = measure.lowest_of_best(cmrr, 0.99)
    fig, (axis,) = figure()
    axis.hist(cmrr, bins=40, color="0.5")
    axis.axvline(lowest, color="k", linestyle="--", label=f"lowest of the best 99 %: {lowest:.1f} dB")
    axis.axvline(50, color="r", label="limit 50 dB")
    axis.set_xlabel("CMRR at 50 Hz (dB), model, 1,000 samples, tt")
    axis.set_ylabel("Samples")
    axis.legend(fontsize=7)
    save(fig, "model_cmrr.png", tag.replace("extracted amplifier core", "model on the extracted core"))

    fig, (axis,) = figure()
    for key, nominal, label in (("gain_40db_db", 40, "40 dB range"), ("gain_20db_db", 20, "20 dB range")):
        axis.hist(np.array(samples[key]) - nominal, bins=40, alpha=0.6, label=label)
    axis.set_xlabel("Gain error at 100 Hz (dB), model, 1,000 samples, tt")
    axis.set_ylabel("Samples")
    axis.legend(fontsize=7)
    save(fig, "model_gain_error.png", tag.replace("extracted amplifier core", "model on the extracted core"))

    # Figures of the datasheet's tables
    for bench in TABLE_BENCHES:
        simulate(bench, CORNERS)
    path = OUT / "figures.txt"
    path.write_text(f"Figures printed by signoff sim at {commit or 'unknown'}\n" + "\n".join(FIGURE_LINES) + "\n")
    print("wrote", path.relative_to(ROOT), flush=True)


if __name__ == "__main__":
    main()

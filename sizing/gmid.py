#!/usr/bin/env python3
"""gm/ID tables"""

import csv
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "sizing" / "gmid.sp"
RUN_DIR = ROOT / "build" / "sizing"
PLOT = ROOT / "doc" / "plots" / "gmid.png"

WIDTH_UM = 10.0
VDS_STEP = 0.01
SWEEPS = ("low", "mid", "high")
DEVICES = {"lvn": "sg13_lv_nmos", "lvp": "sg13_lv_pmos", "hvn": "sg13_hv_nmos"}
REPORT_DENSITIES = (0.005, 0.05, 0.5, 5.0)
REPORT_LENGTHS = (1.0, 4.0)


def fail(message):
    print(f"gmid: FAIL {message}", flush=True)
    sys.exit(1)


def run_ngspice():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        fail(f"no .spiceinit in the PDK ({spiceinit.name})")
    if shutil.which("ngspice") is None:
        fail("ngspice not found")

    # clear old results so a failed run cannot reuse them
    RUN_DIR.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, RUN_DIR / ".spiceinit")
    for sweep in SWEEPS:
        (RUN_DIR / f"gmid_vds_{sweep}.dat").unlink(missing_ok=True)

    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    print("gmid: running ngspice on sizing/gmid.sp", flush=True)
    with open(RUN_DIR / "gmid.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=RUN_DIR, env=env,
                                stdout=log, stderr=subprocess.STDOUT)
    text = (RUN_DIR / "gmid.log").read_text(errors="replace")
    if result.returncode != 0:
        fail(f"ngspice exited with {result.returncode}, see build/sizing/gmid.log")
    if "gmid sweep done" not in text or "aborted" in text:
        fail("ngspice did not finish the sweeps, see build/sizing/gmid.log")


def read_sweep(sweep):
    path = RUN_DIR / f"gmid_vds_{sweep}.dat"
    if not path.is_file():
        fail(f"missing {path.name}")
    with open(path) as handle:
        names = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        fail(f"{path.name} is empty or has ragged rows")
    data = np.array(rows, dtype=float)
    return names, data


def split_name(name):
    match = re.fullmatch(r"i\(v(lvn|lvp|hvn)(\d+)(?:p(\d+))?\)", name)
    if not match:
        fail(f"unexpected vector {name}")
    prefix, whole, fraction = match.groups()
    length = float(f"{whole}.{fraction}" if fraction else whole)
    return DEVICES[prefix], length


def build_tables():
    sweeps = {sweep: read_sweep(sweep) for sweep in SWEEPS}
    names, mid = sweeps["mid"]
    for sweep in ("low", "high"):
        if sweeps[sweep][0] != names or sweeps[sweep][1].shape != mid.shape:
            fail(f"sweep {sweep} does not match the mid sweep")

    vgs = mid[:, 0]
    step = vgs[1] - vgs[0]
    tables = {device: [] for device in DEVICES.values()}
    for column, name in enumerate(names[1:], start=1):
        device, length = split_name(name)
        sign = -1.0 if device.endswith("pmos") else 1.0
        current = sign * mid[:, column]
        current_low = sign * sweeps["low"][1][:, column]
        current_high = sign * sweeps["high"][1][:, column]

        # drop the sweep ends and any point without forward current
        for k in range(1, len(vgs) - 1):
            if min(current[k - 1], current[k], current[k + 1]) <= 0:
                continue
            gm_id = (np.log(current[k + 1]) - np.log(current[k - 1])) / (2 * step)
            gm = gm_id * current[k]
            gds = (current_high[k] - current_low[k]) / VDS_STEP
            tables[device].append({
                "l_um": length,
                "vgs_v": sign * vgs[k],
                "id_a": current[k],
                "id_w_ua_um": current[k] * 1e6 / WIDTH_UM,
                "gm_s": gm,
                "gds_s": gds,
                "gm_id_per_v": gm_id,
                "gm_gds": gm / gds if gds > 0 else float("nan"),
            })
    for device, rows in tables.items():
        if not rows:
            fail(f"table for {device} is empty")
    return tables


def write_tables(tables):
    for device, rows in tables.items():
        path = RUN_DIR / f"gmid_{device.removeprefix('sg13_')}.csv"
        with open(path, "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
            writer.writeheader()
            for row in rows:
                writer.writerow({key: f"{value:.6g}" for key, value in row.items()})
        print(f"gmid: wrote {path.relative_to(ROOT)} ({len(rows)} rows)", flush=True)


def curve(rows, length):
    points = [row for row in rows if row["l_um"] == length]
    density = np.array([row["id_w_ua_um"] for row in points])
    return points, density


def lengths(rows):
    return sorted({row["l_um"] for row in rows})


def at_density(rows, length, key, target):
    points, density = curve(rows, length)
    if not points or not density[0] <= target <= density[-1]:
        return None
    if np.any(np.diff(density) <= 0):
        fail(f"ID/W is not monotonic in Vgs at L = {length} um")
    values = np.array([row[key] for row in points])
    return float(np.interp(np.log(target), np.log(density), values))


def draw_plot(tables):
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.4), sharey=True)
    for axis, (device, rows) in zip(axes, tables.items()):
        colors = plt.cm.viridis(np.linspace(0, 0.9, len(lengths(rows))))
        for color, length in zip(colors, lengths(rows)):
            points, density = curve(rows, length)
            axis.semilogx(density, [row["gm_id_per_v"] for row in points],
                          color=color, linewidth=1.2, label=f"L = {length:g} um")
        axis.set_title(device, fontsize=10)
        axis.set_xlabel("ID/W (uA/um)")
        axis.set_xlim(1e-4, 1e2)
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(fontsize=7)
    axes[0].set_ylabel("gm/ID (1/V)")
    axes[0].set_ylim(0, 35)
    figure.suptitle("gm/ID at |Vds| = 0.3 V, Vsb = 0, tt, 27 C", fontsize=10)
    figure.text(0.01, 0.01, "Drawn by make sizing from the kit's models", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(PLOT, dpi=90)
    plt.close(figure)
    print(f"gmid: wrote {PLOT.relative_to(ROOT)} ({PLOT.stat().st_size // 1024} kB)", flush=True)


def print_summary(tables):
    def cell(value, digits):
        return "n/a" if value is None else f"{value:.{digits}f}"

    header = "ID/W (uA/um)".ljust(14) + "".join(f"{d:>9g}" for d in REPORT_DENSITIES)
    for device, rows in tables.items():
        print(f"\n{device}")
        print(header)
        for length in REPORT_LENGTHS:
            if length not in lengths(rows):
                fail(f"no L = {length} um for {device}")
            gm_id = [at_density(rows, length, "gm_id_per_v", d) for d in REPORT_DENSITIES]
            gm_gds = [at_density(rows, length, "gm_gds", d) for d in REPORT_DENSITIES]
            print(f"gm/ID L={length:g}".ljust(14) + "".join(f"{cell(v, 1):>9}" for v in gm_id))
            print(f"gm/gds L={length:g}".ljust(14) + "".join(f"{cell(v, 0):>9}" for v in gm_gds))


def main():
    run_ngspice()
    tables = build_tables()
    write_tables(tables)
    draw_plot(tables)
    print_summary(tables)
    print("\ngmid: done", flush=True)


if __name__ == "__main__":
    main()

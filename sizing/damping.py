#!/usr/bin/env python3
"""Damping network sweep"""

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "loop_20db.sp"
FIXTURE = ROOT / "benches" / "fixture.inc"
STAGE23 = ROOT / "circuits" / "fescue_stage23.spice"
CELLS = ["fescue_bias", "fescue_stage1", "fescue_amp", "fescue_caparray", "fescue_pseudores", "fescue_cmshift"]
RUN_DIR = ROOT / "build" / "damping"

# Ra as rppd of 0.5 um width, Ca as a square cap_cmim; the drawn values are 300 um and 30 um
RA_LENGTHS_UM = (100, 150, 200, 250, 300, 400, 500)
CA_SIDES_UM = (20, 25, 30, 35, 40)
CORNER = {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "temp": 27, "vdd": 1.2}
OPTIONS = "method=gear gmin=1e-15 itl1=1000 vntol=1e-3"
JOBS = 2

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RA_LINE = re.compile(r"^(XRA\s+N2\s+NA\s+VSS\s+rppd\s+w=0\.5u\s+)l=\S+", re.M)
CA_LINE = re.compile(r"^(XCA\s+NA\s+VSS\s+cap_cmim\s+)w=\S+\s+l=\S+", re.M)

MARGINS = """
* damping sweep figures
meas ac f_180 when loop_deg=-180 fall=1
meas ac loop_180 find loop_db at=f_180
let gain_margin = -loop_180
echo "gain_margin_db = $&gain_margin"
echo "f_cross_hz = $&f_cross"
let ra = 0.1/abs(op1.vratest#branch)
echo "ra_ohm = $&ra"
let ca = abs(imag(ac1.vcatest#branch[0]))/(2*pi*real(ac1.frequency[0]))
echo "ca_f = $&ca"
"""

TESTS = """
* lone copies of Ra and Ca to read their values at this corner
Vratest ratest 0 dc 0.1
XRAtest ratest 0 0 rppd w=0.5u l={ra}u
Vcatest catest 0 dc 0 ac 1
XCAtest catest 0 cap_cmim w={ca}u l={ca}u
"""


def fail(message):
    print(f"damping: FAIL {message}", flush=True)
    sys.exit(1)


def deck(ra, ca):
    """The 20 dB loop bench on the schematic core with Ra and Ca replaced."""
    stage23, count_ra = RA_LINE.subn(rf"\g<1>l={ra}u", STAGE23.read_text())
    stage23, count_ca = CA_LINE.subn(rf"\g<1>w={ca}u l={ca}u", stage23)
    if count_ra != 1 or count_ca != 1:
        fail(f"{STAGE23.name}: the XRA or XCA line is not as this sweep expects")

    bench = BENCH.read_text()
    title, body = bench.split("\n", 1)
    if ".include benches/fixture.inc" not in body or ".endc" not in body:
        fail(f"{BENCH.name} is not as this sweep expects")
    body = body.replace(".include benches/fixture.inc", f".include {FIXTURE}")
    body = body.replace(".endc", MARGINS + ".endc", 1)
    body = body.replace(".control", TESTS.format(ra=ra, ca=ca) + "\n.control", 1)

    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    header = "\n".join([
        f".lib {models}/cornerMOSlv.lib {CORNER['mos']}",
        f".lib {models}/cornerMOShv.lib {CORNER['mos']}",
        f".lib {models}/cornerRES.lib {CORNER['res']}",
        f".lib {models}/cornerCAP.lib {CORNER['cap']}",
        f".option {OPTIONS}",
        f".temp {CORNER['temp']}",
        f".param vdd={CORNER['vdd']}",
    ])
    cells = "\n".join(f".include {ROOT / 'circuits' / (cell + '.spice')}" for cell in CELLS)
    return f"{title} with Ra l={ra}u and Ca {ca}u square\n{header}\n{cells}\n{stage23}\n{body}"


def run(point):
    ra, ca = point
    folder = RUN_DIR / f"ra{ra}_ca{ca}"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(RUN_DIR / ".spiceinit", folder / ".spiceinit")
    (folder / "loop.sp").write_text(deck(ra, ca))
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / "loop.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "loop.log").read_text(errors="replace")
    figures = dict(re.findall(rf"^(\w+) = ({NUMBER})\s*$", text, re.M))
    wanted = ("pm_deg", "gain_margin_db", "f_cross_hz", "ra_ohm", "ca_f")
    if done.returncode != 0 or re.search(r"^\s*error|simulation\(s\) aborted|timestep too small", text, re.I | re.M) \
            or any(name not in figures for name in wanted):
        return point, None
    return point, {name: float(figures[name]) for name in wanted}


def main():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file() or shutil.which("ngspice") is None:
        fail("no .spiceinit in the PDK, or no ngspice")
    if RUN_DIR.exists():
        shutil.rmtree(RUN_DIR)
    RUN_DIR.mkdir(parents=True)
    shutil.copy(spiceinit, RUN_DIR / ".spiceinit")
    with open(RUN_DIR / ".spiceinit", "a") as handle:
        handle.write("\nset num_threads=1\n")

    # Run every point of the grid, two at a time
    points = [(ra, ca) for ra in RA_LENGTHS_UM for ca in CA_SIDES_UM]
    print(f"damping: {len(points)} points of loop_20db at tt on the schematic core, {JOBS} at a time", flush=True)
    results = {}
    with ThreadPoolExecutor(JOBS) as pool:
        for point, figures in pool.map(run, points):
            results[point] = figures
            state = "no figures, see its loop.log" if figures is None else "done"
            print(f"damping: Ra l={point[0]}u, Ca {point[1]}u square: {state}", flush=True)

    # Print the grid
    print("\n| Ra l (um) | Ra (kOhm) | Ca side (um) | Ca (pF) | Phase margin (deg) | Gain margin (dB) | Crossover (kHz) |")
    print("|---|---|---|---|---|---|---|")
    for (ra, ca), figures in results.items():
        if figures is None:
            print(f"| {ra} | | {ca} | | failed | failed | failed |")
            continue
        print(f"| {ra} | {figures['ra_ohm'] / 1e3:.1f} | {ca} | {figures['ca_f'] * 1e12:.3f} | "
              f"{figures['pm_deg']:.1f} | {figures['gain_margin_db']:.1f} | {figures['f_cross_hz'] / 1e3:.1f} |")
    if any(figures is None for figures in results.values()):
        fail("some points gave no figures")


if __name__ == "__main__":
    main()

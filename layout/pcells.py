"""Kit PCells as gdstk cells"""
import json
import os
import subprocess
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "pcells")
KLAYOUT_PATH = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout")

# KLayout runs this in batch: one PCell, written to its own GDS
GENERATOR = r"""
import json, pya
request = json.loads(open(REQUEST).read())
layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell(request["name"])
device = layout.create_cell(request["pcell"], "SG13_dev", request["params"])
if device is None:
    raise SystemExit("no PCell " + request["pcell"])
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
top.flatten(True)
layout.write(request["gds"])
"""


def pcell(kind, name, **params):
    """Return the kit's PCell KIND with PARAMS as a flat gdstk cell called NAME."""
    os.makedirs(BUILD, exist_ok=True)
    gds = os.path.join(BUILD, name + ".gds")
    request = {"pcell": kind, "name": name, "params": {k: str(v) for k, v in params.items()}, "gds": gds}
    stamp = os.path.join(BUILD, name + ".json")

    # reuse a PCell only when it was made from the same request
    if not (os.path.exists(gds) and os.path.exists(stamp) and json.load(open(stamp)) == request):
        if not os.path.isdir(KLAYOUT_PATH):
            sys.exit("pcells: no kit under $PDK_ROOT/ihp-sg13g2")
        script = os.path.join(BUILD, name + ".py")
        with open(script, "w") as f:
            f.write("REQUEST = %r\n" % stamp.replace(".json", ".req"))
            f.write(GENERATOR)
        json.dump(request, open(stamp.replace(".json", ".req"), "w"))
        # Give KLayout a temporary folder of its own, because the kit's PCell library writes a
        # fixed file name under TMPDIR and two drawings at once (planted faults) would race on it.
        scratch = os.path.join(BUILD, "tmp")
        os.makedirs(scratch, exist_ok=True)
        env = dict(os.environ, KLAYOUT_PATH=KLAYOUT_PATH, TMPDIR=scratch)
        result = subprocess.run(["klayout", "-zz", "-r", script], env=env, capture_output=True, text=True)
        if result.returncode != 0 or not os.path.exists(gds):
            sys.exit("pcells: KLayout failed on %s %s\n%s%s" % (kind, params, result.stdout, result.stderr))
        json.dump(request, open(stamp, "w"))

    library = gdstk.read_gds(gds)
    cells = [c for c in library.cells if c.name == name]
    if not cells:
        sys.exit("pcells: %s holds no cell %s" % (gds, name))
    return cells[0]

"""Runs of signoff sim for the records"""

import fnmatch
import hashlib
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# Parallel runs, two unless RECORD_CORES says otherwise
CORES = int(os.environ.get("RECORD_CORES", "2"))
INPUTS = ["circuits/*.spice", "benches/*.sp", "benches/*.inc", "benches/blocks/*.sp", "benches/crossings/*.sp",
          "signoff/fescue.toml", "signoff/fescue.limits.toml", "crossings/*.toml", "build/gds/*.gds",
          "layout/*.py"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
GROUP = re.compile(r"^(\S+) (\S+)( mismatch)?: (.*)$")
FIGURE = re.compile(rf"^(\w+)=({NUMBER})(?:\.\.({NUMBER})\(sigma ({NUMBER})\))?$")
ROW = re.compile(r"^row (\w+), ([^:]+): (.*)$")
FAULT = re.compile(r"^(.*); see (\S+/run\.log)$")
NETLISTS = re.compile(r"^Not a sign-off\. (.+); runs in (\S+)$")


class RunFailed(Exception):
    pass


def commit(inputs=INPUTS):
    """The short commit, every changed path, and the changed paths that bear on the figures."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True, check=True)
    changed = [line[3:] for line in status.stdout.splitlines()]
    bearing = [path for path in changed if any(fnmatch.fnmatch(path, pattern) or path.rstrip("/") == pattern.rsplit("/", 1)[0]
                                               for pattern in inputs)]
    return head.stdout.strip(), changed, bearing


def snapshot(inputs=INPUTS):
    """The content of every file that the runs read, by path."""
    found = {}
    for pattern in inputs:
        for path in sorted(ROOT.glob(pattern)):
            if path.is_file():
                found[str(path.relative_to(ROOT))] = hashlib.sha1(path.read_bytes()).hexdigest()
    return found


def check_unchanged(before, inputs=INPUTS):
    """Fail when a circuit, bench or configuration changed during the runs."""
    after = snapshot(inputs)
    moved = sorted(path for path in before.keys() | after.keys() if before.get(path) != after.get(path))
    if moved:
        fail("these files changed during the runs, so the record would mix two trees: " + ", ".join(moved))


def tree_note(head, changed, inputs):
    if not changed:
        return f"It ran on commit {head} with a clean tree."
    if not inputs:
        return f"It ran on commit {head}, with uncommitted changes outside the circuits, benches and configurations."
    listed = ", ".join(f"`{path}`" for path in sorted(inputs))
    return (f"It ran on commit {head} with uncommitted changes, so the figures belong to that commit plus these files "
            f"as they were at the time: {listed}.")


def parse_figures(text, where):
    figures = {}
    for word in text.split(", "):
        found = FIGURE.match(word)
        if not found:
            raise RunFailed(f"{where}: cannot parse '{word}' in signoff's line")
        name, least, greatest, sigma = found.groups()
        if greatest is None:
            figures[name] = (float(least), float(least), 0.0 if "mismatch" in where else None)
        else:
            figures[name] = (float(least), float(greatest), float(sigma))
    return figures


def sim(config, bench, corners, out, samples=None, keep_faults=False, schematic=False):
    """Run one bench at the given corners and return its groups, rows, netlist line and failed runs.

    With keep_faults, a run that ngspice or the deck ended is returned as a fault of its corner.
    """
    command = ["signoff", "sim", config, bench, "--corner", ",".join(corners)]
    if samples is not None:
        command += ["--samples", str(samples)]
    if schematic:
        command.append("--schematic")
    shown = " ".join(command)
    command += ["-j", str(CORES), "--out", str(out)]
    print(f"running: {shown}", flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    lines = done.stdout.splitlines()

    # Stop on anything signoff did not run to the end
    if done.returncode not in (0, 1):
        raise RunFailed(f"{shown} exited with {done.returncode}:\n{done.stdout}{done.stderr}")
    if not any(NETLISTS.match(line) for line in lines):
        raise RunFailed(f"{shown} printed no closing line:\n{done.stdout}{done.stderr}")

    groups, rows, netlists, faults = {}, [], None, {}
    for line in lines:
        if found := NETLISTS.match(line):
            netlists = found.group(1)
        elif found := ROW.match(line):
            rows.append(found.groups())
        elif found := GROUP.match(line):
            name, corner, sampled, text = found.groups()
            where = f"{name} {corner}" + (" mismatch" if sampled else "")
            if name != bench or corner not in corners:
                raise RunFailed(f"{shown}: unexpected group '{where}'")
            fault = FAULT.match(text)
            if fault and keep_faults and not sampled:
                faults[corner] = fault.group(1)
                continue
            if fault or re.search(r"runs failed|no line 'name = number'", text) or " and " in text:
                raise RunFailed(f"{shown}: {where}: {text}")
            groups[(corner, bool(sampled))] = parse_figures(text, where)
        elif line.strip():
            raise RunFailed(f"{shown}: cannot parse the line '{line}'")

    # Check that every corner printed its figures
    for corner in corners:
        if not any(key[0] == corner for key in groups) and corner not in faults:
            raise RunFailed(f"{shown}: no figures for corner {corner}")
    if done.returncode == 1 and not faults and all(status.startswith("met") for _, status, _ in rows):
        raise RunFailed(f"{shown} exited with 1 with every row met:\n{done.stdout}{done.stderr}")
    return {"command": shown, "groups": groups, "rows": rows, "netlists": netlists, "folder": out,
            "faults": faults}


def fail(error):
    print(f"FAILED: {error}", file=sys.stderr, flush=True)
    sys.exit(1)

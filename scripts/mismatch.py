#!/usr/bin/env python3
"""Mismatch record of the channel"""

import argparse
import time

from sim_record import CORES, INPUTS, ROOT, RunFailed, check_unchanged, commit, fail, snapshot, tree_note
from sim_record import sim as run_bench

CONFIG = "signoff/fescue.toml"
BENCHES = ["ac_40db", "ac_20db", "open_loop", "noise_40db", "cm_50hz", "op_point", "release"]
CORNERS = ["tt", "ss_cold", "ff_hot"]
CORES_OF = {False: "extracted core", True: "schematic core"}
CORE_KINDS = (False, True)
SAMPLES = 20
RECORD = ROOT / "doc" / "mismatch.md"
RUN_DIR = ROOT / "build" / "mismatch"
READS = [pattern for pattern in INPUTS if "crossings" not in pattern]


def number(value):
    return "" if value is None else f"{value:.5g}"


def sim(bench, corner, schematic):
    """Run one bench at one corner with mismatch samples; return its figures, rows and netlist line."""
    out = RUN_DIR / f"{bench}.{corner}.{'schematic' if schematic else 'extracted'}"
    result = run_bench(CONFIG, bench, [corner], out, samples=SAMPLES, schematic=schematic)
    figures = result["groups"].get((corner, True))
    if figures is None:
        raise RunFailed(f"{result['command']} printed no mismatch line")
    return {"command": result["command"], "figures": figures, "rows": result["rows"], "netlists": result["netlists"]}


def write(path, results, benches, corners, head, changed, inputs, minutes):
    lines = [
        "# Mismatch record",
        "",
        f"The tables give the spread of every figure of the channel's benches over {SAMPLES} mismatch samples "
        "with fixed seeds, at each sign-off corner, once with the amplifier core simulated from its extracted "
        "layout and once from its schematic. They are the figures that "
        f"`signoff sim {CONFIG} BENCH --corner CORNER --samples {SAMPLES}` printed, with `--schematic` for the "
        "schematic core, as its least, greatest and sigma. op_point's output_offset_mv is OUT - VREF at the "
        "operating point with SETTLE high, and release's released_v is OUT - VREF in volts 1 ms after the settle "
        "switches open, the offset that the channel keeps in use. "
        f"You can make the record again with `make mismatch`, which took {minutes:.1f} minutes on {CORES} cores "
        f"for this one. {tree_note(head, changed, inputs)}",
        "",
        "The kit draws a MOS device's w and l once per instance. The schematic's input pair is twelve "
        "instances a side and the extraction one instance a finger, so the extracted core averages the "
        "pair's length error over more draws and reads better. Judge the CMRR on the worse of the two.",
        "",
        "| Bench | Core | Netlists, as signoff printed them |",
        "|---|---|---|",
    ]
    for bench in benches:
        for schematic in CORE_KINDS:
            lines.append(f"| {bench} | {CORES_OF[schematic]} | {results[(bench, corners[0], schematic)]['netlists']} |")

    # List the rows that signoff judged on the same runs
    missed = [(bench, corner, schematic, row) for (bench, corner, schematic), result in results.items()
              for row in result["rows"] if not row[1].startswith("met")]
    lines += ["", "## Rows", ""]
    if missed:
        lines.append("signoff judged the rows of these benches on the same runs. These were not met:")
        lines += ["", "| Bench | Corner | Core | Row | Status | As printed |", "|---|---|---|---|---|---|"]
        lines += [f"| {bench} | {corner} | {CORES_OF[schematic]} | {name} | {status} | {text} |"
                  for bench, corner, schematic, (name, status, text) in missed]
    else:
        lines.append("signoff judged the rows of these benches on the same runs, and every one of them was met.")

    # Write one table for each bench
    for bench in benches:
        lines += ["", f"## {bench}", ""]
        commands = [results[(bench, corner, schematic)]["command"] for corner in corners for schematic in CORE_KINDS]
        lines.append("Made by " + ", ".join(f"`{command}`" for command in commands) + ".")
        lines += ["", "| Figure | Corner | Core | Least | Greatest | Sigma |", "|---|---|---|---|---|---|"]
        for name in results[(bench, corners[0], False)]["figures"]:
            for corner in corners:
                for schematic in CORE_KINDS:
                    least, greatest, sigma = results[(bench, corner, schematic)]["figures"][name]
                    lines.append(f"| {name} | {corner} | {CORES_OF[schematic]} | {number(least)} | "
                                 f"{number(greatest)} | {number(sigma)} |")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Record mismatch samples of the channel benches")
    parser.add_argument("--corner", choices=CORNERS, help="one corner only, recorded in build/mismatch")
    parser.add_argument("--bench", choices=BENCHES, action="append", help="this bench only (repeatable)")
    args = parser.parse_args()
    corners = [args.corner] if args.corner else CORNERS
    benches = args.bench or BENCHES
    # Keep a partial record out of doc/ so it never stands for the whole one
    record = RECORD if corners == CORNERS and benches == BENCHES else RUN_DIR / "mismatch.md"

    head, changed, inputs = commit(READS)
    before = snapshot(READS)
    start = time.monotonic()
    results = {}
    try:
        for bench in benches:
            for corner in corners:
                for schematic in CORE_KINDS:
                    result = sim(bench, corner, schematic)
                    first = results.get((bench, corners[0], False))
                    if first and set(result["figures"]) != set(first["figures"]):
                        raise RunFailed(f"{result['command']} printed other figures than {first['command']}")
                    results[(bench, corner, schematic)] = result
                    print(f"done: {bench} at {corner} on the {CORES_OF[schematic]}", flush=True)
    except RunFailed as error:
        fail(error)

    check_unchanged(before, READS)
    write(record, results, benches, corners, head, changed, inputs, (time.monotonic() - start) / 60)
    print(f"wrote {record.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    main()

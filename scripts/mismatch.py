#!/usr/bin/env python3
"""Mismatch record of the channel"""

import time

from sim_record import CORES, INPUTS, ROOT, RunFailed, check_unchanged, commit, fail, sim, snapshot, tree_note

CONFIG = "signoff/fescue.toml"
BENCHES = ["ac_40db", "ac_20db", "open_loop", "noise_40db", "cm_50hz"]
CORNERS = ["tt", "ss_cold", "ff_hot"]
SAMPLES = 20
RECORD = ROOT / "doc" / "mismatch.md"
RUN_DIR = ROOT / "build" / "mismatch"
READS = [pattern for pattern in INPUTS if "crossings" not in pattern]


def number(value):
    return "" if value is None else f"{value:.5g}"


def netlist_sentence(results):
    said = [result["netlists"] for result in results.values()]
    if not all(line.startswith("Schematic of ") for line in said):
        return "Some figures come from other netlists than the schematics, as the closing line of signoff shows for each bench:"
    if any("fescue_amp" in line.split(";")[0] for line in said):
        return "Every figure comes from the schematic netlists, as the closing line of signoff shows for each bench:"
    return ("The closing line of signoff names, for each bench, the blocks simulated from their schematic netlists. "
            "It never names the amplifier core fescue_amp, which is simulated from its extracted layout:")


def write(results, head, changed, inputs, minutes):
    lines = [
        "# Mismatch record",
        "",
        f"The tables give the spread of every figure of the channel's benches over {SAMPLES} mismatch samples "
        "with fixed seeds, at each sign-off corner. They are the figures that "
        f"`signoff sim {CONFIG} BENCH --corner CORNER --samples {SAMPLES}` printed, as its least, greatest "
        "and sigma, for each bench and corner. You can make the record again with `make mismatch`, "
        f"which took {minutes:.1f} minutes on {CORES} cores for this one. {tree_note(head, changed, inputs)}",
        "",
        netlist_sentence(results),
        "",
        "| Bench | Netlists, as signoff printed them |",
        "|---|---|",
    ]
    for bench in BENCHES:
        lines.append(f"| {bench} | {results[(bench, CORNERS[0])]['netlists']} |")

    # List the rows that signoff judged on the same runs
    missed = [(bench, corner, row) for (bench, corner), result in results.items()
              for row in result["rows"] if not row[1].startswith("met")]
    lines += ["", "## Rows", ""]
    if missed:
        lines.append("signoff judged the rows of these benches on the same runs. These were not met:")
        lines += ["", "| Bench | Corner | Row | Status | As printed |", "|---|---|---|---|---|"]
        lines += [f"| {bench} | {corner} | {name} | {status} | {text} |" for bench, corner, (name, status, text) in missed]
    else:
        lines.append("signoff judged the rows of these benches on the same runs, and every one of them was met.")

    # Write one table for each bench
    for bench in BENCHES:
        lines += ["", f"## {bench}", ""]
        commands = [results[(bench, corner)]["command"] for corner in CORNERS]
        lines.append("Made by " + ", ".join(f"`{command}`" for command in commands) + ".")
        lines += ["", "| Figure | Corner | Least | Greatest | Sigma |", "|---|---|---|---|---|"]
        names = list(results[(bench, CORNERS[0])]["groups"][(CORNERS[0], True)])
        for name in names:
            for corner in CORNERS:
                least, greatest, sigma = results[(bench, corner)]["groups"][(corner, True)][name]
                lines.append(f"| {name} | {corner} | {number(least)} | {number(greatest)} | {number(sigma)} |")
    RECORD.write_text("\n".join(lines) + "\n")


def main():
    head, changed, inputs = commit(READS)
    before = snapshot(READS)
    start = time.monotonic()
    results = {}
    try:
        for bench in BENCHES:
            for corner in CORNERS:
                result = sim(CONFIG, bench, [corner], RUN_DIR / f"{bench}.{corner}", samples=SAMPLES)
                if (corner, True) not in result["groups"]:
                    raise RunFailed(f"{result['command']} printed no mismatch line")
                names = set(result["groups"][(corner, True)])
                first = results.get((bench, CORNERS[0]))
                if first and names != set(first["groups"][(CORNERS[0], True)]):
                    raise RunFailed(f"{result['command']} printed other figures than at {CORNERS[0]}")
                results[(bench, corner)] = result
                print(f"done: {bench} at {corner}", flush=True)
    except RunFailed as error:
        fail(error)

    check_unchanged(before, READS)
    write(results, head, changed, inputs, (time.monotonic() - start) / 60)
    print(f"wrote {RECORD.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    main()

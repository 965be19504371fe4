#!/usr/bin/env python3
"""Crossing runs of the channel"""

import math
import re
import time
import tomllib
from pathlib import Path

from sim_record import CORES, ROOT, RunFailed, check_unchanged, commit, fail, sim, snapshot, tree_note

CONFIG = "crossings/crossings.toml"
RECORD = ROOT / "doc" / "crossings.md"
RUN_DIR = ROOT / "build" / "crossings"

REFERENCE = "tt"
CROSSINGS = ["ss_lowv_cold", "ff_lowv_hot", "ss_bcs", "ff_wcs"]

# Blocks and their shortest benches
BLOCKS = [
    ("fescue_bias", "block_bias"),
    ("fescue_caparray", "block_caparray"),
    ("fescue_pseudores", "block_pseudores"),
    ("fescue_cmshift", "block_cmshift"),
    ("fescue_amp", "open_loop"),
    ("fescue_channel", "op_point"),
    ("fescue_channel", "ac_20db"),
]

# Channel cases, and the plain benches they are read against
CASES = [
    ("0.2 V of 50 Hz common mode, 40 dB transient", "tran_40db_cm200", ["ss_cold"]),
    ("Plain 100 kOhm source, 20 dB loop", "loop_20db_100k", ["ss_cold", "ff_hot"]),
    ("Plain 1 MOhm source, 20 dB loop", "loop_20db_1meg", ["ss_cold", "ff_hot"]),
]
BLOCK_BENCHES = {bench for _, bench in BLOCKS}
REFERENCES = [("tran_40db", ["ss_cold"]), ("loop_20db", ["ss_cold", "ff_hot"])]

# Checks: bench, figure, the row that gives the limit, and what the figure stands for
CHECKS = [
    ("block_bias", "t_start_us", "bias_startup", "start-up after the fast ramp"),
    ("block_bias", "t_start_slow_us", "bias_startup", "start-up after the slow ramp"),
    ("block_bias", "t_start_leak_us", "bias_startup", "start-up with the 20 nA gate sink"),
    ("block_caparray", "unit_gain_40db", "gain_40db", "20 log(n_in_n / n_fb_40db)"),
    ("block_caparray", "unit_gain_20db", "gain_20db", "20 log(n_in_n / n_fb_20db)"),
    ("block_pseudores", "f_low_estimate_hz", "f_low_40db", "1/(2 pi r_pseudo C_unit), with C_unit from block_caparray"),
    ("open_loop", "a0_db", "open_loop_gain", "open-loop DC gain"),
    ("op_point", "n1_v", "n1_level", "N1 level"),
    ("op_point", "tail_margin_mv", "tail_headroom", "tail Vds over its vdsat"),
    ("ac_20db", "gain_100hz_db", "gain_20db", "gain at 100 Hz"),
    ("tran_40db_cm200", "gain_db", "function_40db", "transient gain at 100 Hz"),
    ("loop_20db_100k", "pm_deg", "phase_margin_20db", "phase margin"),
    ("loop_20db_1meg", "pm_deg", "phase_margin_20db", "phase margin"),
]

# Checks of a block's own, with no row behind them
OWN_CHECKS = [
    ("block_caparray", "SN switch states", "each sn_out_* within 0.1 of its state at tt"),
    ("block_pseudores", "operating point", "the bench prints no Error line"),
    ("block_cmshift", "operating point", "the bench prints no Error line"),
    ("block_cmshift", "headroom_mv", "at least 0 mV, as the bench defines it (VDD - 0.1 V - VCMP - 0.1 V)"),
]


def load_rows(path):
    """Every [[spec]] row of a configuration and the files it includes."""
    settings = tomllib.loads((ROOT / path).read_text())
    rows = {}
    if "include" in settings:
        for included in [settings["include"]] if isinstance(settings["include"], str) else settings["include"]:
            rows |= load_rows(included)
    for row in settings.get("spec", []):
        rows[row["name"]] = row
    return rows


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def within(value, row):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def figures(run, corner):
    return {name: least for name, (least, _, _) in run["groups"][(corner, False)].items()}


def run_log(run, bench, corner):
    """The ngspice log of one run, which must exist."""
    log = Path(run["folder"]) / "spec" / bench / corner / "run.log"
    if not log.is_file():
        raise RunFailed(f"no run log {log.relative_to(ROOT)}")
    return log.read_text(errors="replace")


def corner_line(run, bench, corner):
    """The corner and model sections that signoff wrote into the run deck."""
    deck = (Path(run["folder"]) / "spec" / bench / corner / "run.sp").read_text()
    title = re.search(r"^\* run at (.+)$", deck, re.M)
    passives = re.findall(r"corner(RES|CAP|HBT)\.lib (\w+)", deck)
    if not title or len(passives) != 3:
        raise RunFailed(f"cannot read the corner of {bench} at {corner} from its run deck")
    return title.group(1), ", ".join(section for _, section in passives)


def derived(values, bench, corner, every, failed):
    """Figures computed from the printed ones."""
    if bench == "block_caparray":
        values["unit_gain_40db"] = 20 * math.log10(values["n_in_n"] / values["n_fb_40db"])
        values["unit_gain_20db"] = 20 * math.log10(values["n_in_n"] / values["n_fb_20db"])
    if bench == "block_pseudores":
        if ("block_caparray", corner) in failed:
            return values
        unit = every["block_caparray"][corner]["c_unit_ff"] * 1e-15
        values["f_low_estimate_hz"] = 1 / (2 * math.pi * values["r_pseudo_tohm"] * 1e12 * unit)
    return values


def number(value):
    return f"{value:.5g}"


def figure_table(bench, corners, every, failed):
    names = list(dict.fromkeys(name for corner in corners if corner in every[bench] for name in every[bench][corner]))
    lines = ["| Figure | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for name in names:
        cells = ["run failed" if (bench, corner) in failed else number(every[bench][corner][name])
                 if name in every[bench][corner] else "not printed" for corner in corners]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return lines


def main():
    head, changed, inputs = commit()
    before = snapshot()
    rows = load_rows(CONFIG)
    start = time.monotonic()
    runs, every, errors, failed = {}, {}, {}, {}
    block_corners = [REFERENCE, *CROSSINGS]
    try:
        # Run every bench once, at all of its corners
        plan = [(bench, block_corners) for _, bench in BLOCKS] + [(bench, corners) for _, bench, corners in CASES] + REFERENCES
        corners_of = dict(plan)
        for bench, corners in plan:
            run = sim(CONFIG, bench, corners, RUN_DIR / bench, samples=0, keep_faults=True)
            runs[bench] = run
            every[bench] = {}
            for corner in corners:
                if corner in run["faults"]:
                    failed[(bench, corner)] = run["faults"][corner]
                    print(f"run failed: {bench} at {corner}: {run['faults'][corner]}", flush=True)
                    continue
                every[bench][corner] = figures(run, corner)
                errors[(bench, corner)] = [line.strip() for line in run_log(run, bench, corner).splitlines()
                                           if line.startswith("Error:")]
            print(f"done: {bench}", flush=True)

        for bench, corners in plan:
            for corner in every[bench]:
                derived(every[bench][corner], bench, corner, every, failed)
        corners_used = {corner: corner_line(runs["block_bias"], "block_bias", corner) for corner in block_corners}
        corners_used |= {corner: corner_line(runs["tran_40db_cm200"], "tran_40db_cm200", corner) for corner in ["ss_cold"]}
        corners_used |= {corner: corner_line(runs["loop_20db"], "loop_20db", corner) for corner in ["ff_hot"]}

        # Judge against the rows
        verdicts = []
        for bench, name, row_name, meaning in CHECKS:
            row = rows[row_name]
            limit = f"{limit_text(row)} ({row_name})"
            for corner in corners_of[bench]:
                if bench in BLOCK_BENCHES and corner == REFERENCE:
                    continue
                if (bench, corner) in failed:
                    verdicts.append((bench, corner, meaning, "run failed", limit, False))
                    continue
                values = every[bench][corner]
                if name not in values:
                    verdicts.append((bench, corner, meaning, "not computed, a run it needs failed", limit, False))
                    continue
                value = values[name]
                shown = number(value)
                passed = within(value, row)
                verdicts.append((bench, corner, meaning, shown, limit, passed))

        # Judge the blocks' own checks
        for bench, name, rule in OWN_CHECKS:
            for corner in CROSSINGS:
                if (bench, corner) in failed:
                    verdicts.append((bench, corner, name, "run failed", rule, False))
                    continue
                values = every[bench][corner]
                if name == "SN switch states":
                    states = [key for key in values if key.startswith("sn_out_")]
                    if len(states) != 4:
                        raise RunFailed("block_caparray printed no four sn_out_* figures")
                    if (bench, REFERENCE) in failed:
                        raise RunFailed(f"{bench} failed at {REFERENCE}, so there is nothing to compare with")
                    passed = all(abs(values[key] - round(every[bench][REFERENCE][key])) <= 0.1 for key in states)
                    shown = ", ".join(f"{key} {number(values[key])}" for key in sorted(states))
                elif name == "operating point":
                    passed = not errors[(bench, corner)]
                    shown = "; ".join(errors[(bench, corner)]) or "no Error line"
                else:
                    passed = values[name] >= 0
                    shown = number(values[name])
                verdicts.append((bench, corner, name, shown, rule, passed))
    except (RunFailed, KeyError) as error:
        fail(error)

    check_unchanged(before)
    write(runs, corners_of, every, errors, failed, verdicts, corners_used, head, changed, inputs, (time.monotonic() - start) / 60)
    missed = sum(not passed for *_, passed in verdicts)
    print(f"wrote {RECORD.relative_to(ROOT)}: {len(verdicts) - missed} checks met, {missed} missed", flush=True)

    # A failed run is recorded, and still fails the target
    if failed:
        fail(f"{len(failed)} runs failed, recorded in {RECORD.relative_to(ROOT)}: "
             + "; ".join(f"{bench} at {corner}" for bench, corner in failed))


def write(runs, corners_of, every, errors, failed, verdicts, corners_used, head, changed, inputs, minutes):
    said = {run["netlists"] for run in runs.values()}
    if not all(line.startswith("Schematic of ") for line in said):
        source = "some figures come from other netlists than the schematics, as the closing lines of signoff say"
    elif any("fescue_amp" in line for line in said):
        source = "every figure comes from the schematic netlists, as the closing line of signoff says for each bench"
    else:
        source = ("the closing line of signoff names the blocks simulated from their schematic netlists, and never "
                  "the amplifier core fescue_amp, which is simulated from its extracted layout")
    lines = [
        "# Crossing runs",
        "",
        "The crossing runs put each block of the channel through its shortest bench at the corners that the "
        "specification's supply, temperature and passive ranges allow beyond the three sign-off corners, and "
        "put the whole channel through cases that the sign-off benches leave out. "
        f"The configuration `{CONFIG}` includes `signoff/fescue.toml`, so it uses the same circuits, benches, "
        "sign-off corners and rows, and adds the crossing corners and the decks under `benches/crossings`. "
        "CI does not run it.",
        "",
        f"You can make this record again with `make crossings`, which took {minutes:.1f} minutes on {CORES} cores "
        f"for this one. {tree_note(head, changed, inputs)} Each figure is one run of `signoff sim` with no "
        f"mismatch, and {source}. A limit named by a row is that row's of the specification table, "
        "taken from the configuration.",
        "",
        "## Corners",
        "",
        "The models and conditions below are read from the decks that signoff wrote for the runs. "
        "Passives that a corner does not name are typical.",
        "",
        "| Corner | Transistors, supply, temperature | Passive sections |",
        "|---|---|---|",
    ]
    for corner, (title, passives) in corners_used.items():
        lines.append(f"| {corner} | {title} | {passives} |")

    # Summarize every check
    lines += ["", "## Results", "",
              "A block still works at a crossing corner when every check of its bench is met there. "
              "The blocks are compared with the same bench at tt in the figure tables further down.", "",
              "| Bench | Corner | Check | Figure | Limit | Result |", "|---|---|---|---|---|---|"]
    for bench, corner, meaning, shown, limit, passed in verdicts:
        lines.append(f"| {bench} | {corner} | {meaning} | {shown} | {limit} | {'met' if passed else 'missed'} |")

    # List the runs that ended without figures
    if failed:
        lines += ["", "## Failed runs", "",
                  "These runs ended without figures, so their checks count as missed. The message is signoff's.", "",
                  "| Bench | Corner | Message |", "|---|---|---|"]
        lines += [f"| {bench} | {corner} | {message} |" for (bench, corner), message in failed.items()]

    # List the figures of the blocks
    lines += ["", "## Blocks", ""]
    for block, bench in BLOCKS:
        run = runs[bench]
        corners = corners_of[bench]
        lines += [f"### {bench} ({block})", "", f"Made by `{run['command']}`. Netlists: {run['netlists']}.", ""]
        lines += figure_table(bench, corners, every, failed)
        found = [f"{corner}: {line}" for corner in corners for line in errors.get((bench, corner), [])]
        if found:
            lines += ["", "The bench printed these Error lines:", ""] + [f"- {line}" for line in found]
        lines.append("")

    # List the figures of the channel cases
    lines += ["## Channel cases", ""]
    for title, bench, corners in CASES:
        run = runs[bench]
        lines += [f"### {title}", "", f"Made by `{run['command']}` from `benches/crossings`. Netlists: {run['netlists']}.", ""]
        lines += figure_table(bench, corners, every, failed)
        lines.append("")
    lines += ["### Plain benches for comparison", "",
              "The same crossing configuration runs the sign-off decks of these cases, unchanged.", "",
              "| Bench | Corner | Figures | Command |", "|---|---|---|---|"]
    for bench, corners in REFERENCES:
        for corner in corners:
            shown = "run failed" if (bench, corner) in failed else ", ".join(
                f"{name} = {number(value)}" for name, value in every[bench][corner].items())
            lines.append(f"| {bench} | {corner} | {shown} | `{runs[bench]['command']}` |")
    RECORD.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()

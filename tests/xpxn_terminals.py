#!/usr/bin/env python3
"""Virtual-ground terminal check"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fescue.netlist import KIT_PORTS, NetlistError, flatten, parse_file  # noqa: E402

EXIT_PASS, EXIT_FAULT, EXIT_UNREADABLE = 0, 1, 2


@dataclass
class Terminal:
    net: str
    path: str
    device: str
    pin: str
    fault: str = ""

    def __str__(self):
        return f"{self.net.upper()}: {self.path} {self.device} {self.pin}"


def judge(device, pin):
    if device.startswith("sg13_") and pin == "b":
        return "MOS bulk"
    if device.startswith("sg13_lv_"):
        return "thin-oxide gate" if pin == "g" else "thin-oxide diffusion"
    if device.startswith("sg13_hv_"):
        return ""
    if device in ("cap_cmim", "cparasitic"):
        return ""
    if device in ("rppd", "rhigh", "rsil"):
        return "resistor"
    return "element that is not a kit device"


def terminals_on(library, global_nets, top, nets, errors):
    terminals = []
    for leaf in flatten(library, top, global_nets=global_nets, errors=errors):
        device = leaf.kind if leaf.kind in KIT_PORTS else f"{leaf.kind.upper()}-element"
        for pin, net in leaf.nets.items():
            if net in nets:
                terminals.append(Terminal(net, leaf.path, device, pin, judge(device, pin)))
    return terminals


def check(netlist_dir, top="fescue_channel", nets=("XP", "XN")):
    """Return (exit code, report lines) for the nets of the top cell."""
    report = []
    directory = Path(netlist_dir)
    files = sorted(directory.glob("*.spice"))
    if not files:
        return EXIT_UNREADABLE, [f"no *.spice files in {directory}"]

    # parse every netlist file
    library, global_nets, errors = {}, set(), []
    for path in files:
        try:
            parse_file(path, library, global_nets, errors, report)
        except (NetlistError, OSError) as error:
            errors.append(str(error))
    report.append(f"read {len(files)} files, {len(library)} subcircuits")

    # flatten from the top cell
    top = top.lower()
    nets = [net.lower() for net in nets]
    if top not in library:
        errors.append(f"top cell {top} is not defined")
        terminals = []
    else:
        ports = library[top].ports
        for net in nets:
            if net in ports:
                report.append(f"note: {net.upper()} is a port of {top}")
            if net in global_nets:
                errors.append(f"{net.upper()} is declared .global")
        terminals = terminals_on(library, global_nets, top, nets, errors)
        for net in nets:
            if not any(terminal.net == net for terminal in terminals):
                errors.append(f"no device terminal found on {net.upper()}")

    report.extend(str(terminal) for terminal in terminals)
    if errors:
        report.extend(f"error: {error}" for error in errors)
        report.append(f"xpxn_terminals: UNREADABLE ({len(errors)} errors)")
        return EXIT_UNREADABLE, report

    faults = [terminal for terminal in terminals if terminal.fault]
    report.extend(f"fault: {terminal} ({terminal.fault})" for terminal in faults)
    counts = ", ".join(f"{sum(t.net == net for t in terminals)} on {net.upper()}"
                       for net in nets)
    if faults:
        report.append(f"xpxn_terminals: FAIL ({len(faults)} faults, {counts})")
        return EXIT_FAULT, report
    report.append(f"xpxn_terminals: PASS ({counts})")
    return EXIT_PASS, report


def main(argv=None):
    parser = argparse.ArgumentParser(description="List device terminals on the "
                                     "virtual-ground nets and check their kind.")
    parser.add_argument("--netlist-dir", default="circuits")
    parser.add_argument("--top", default="fescue_channel")
    parser.add_argument("--nets", nargs="+", default=["XP", "XN"])
    args = parser.parse_args(argv)

    print(f"xpxn_terminals: checking {', '.join(args.nets)} of {args.top} "
          f"in {args.netlist_dir}", flush=True)
    code, report = check(args.netlist_dir, args.top, args.nets)
    for line in report:
        print(line)
    return code


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Virtual-ground terminal check"""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fescue.netlist import KIT_PORTS  # noqa: E402

PRIMITIVES = KIT_PORTS

IGNORED_CARDS = {
    ".param", ".include", ".inc", ".lib", ".endl", ".option", ".options",
    ".model", ".title", ".temp", ".func", ".csparam", ".end",
}

EXIT_PASS, EXIT_FAULT, EXIT_UNREADABLE = 0, 1, 2


class NetlistError(Exception):
    pass


@dataclass
class Line:
    text: str
    where: str


@dataclass
class Element:
    name: str
    nodes: list
    cell: str
    where: str


@dataclass
class Subckt:
    name: str
    ports: list
    where: str
    elements: list = field(default_factory=list)


@dataclass
class Terminal:
    net: str
    path: str
    device: str
    pin: str
    fault: str = ""

    def __str__(self):
        return f"{self.net.upper()}: {self.path} {self.device} {self.pin}"


def strip_comment(text):
    if text.lstrip().startswith("*"):
        return ""
    text = re.split(r"\s\$\s|\s\$$|;", text, maxsplit=1)[0]
    return text.rstrip()


def logical_lines(path):
    lines = []
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        text = strip_comment(raw)
        if not text.strip():
            continue
        where = f"{path.name}:{number}"
        if text.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"{where}: continuation line with nothing to continue")
            lines[-1].text += " " + text.lstrip()[1:]
        else:
            lines.append(Line(text.strip(), where))
    return lines


def tokenize(text, where):
    # keep braces and quotes whole and glue "name = value" into one token
    text = re.sub(r"\s*=\s*", "=", text)
    tokens = re.findall(r"(?:\{[^}]*\}|'[^']*'|\"[^\"]*\"|[^\s{'\"])+", text)
    if "".join(tokens).count("{") != "".join(tokens).count("}"):
        raise NetlistError(f"{where}: unbalanced braces")
    return tokens


def split_params(tokens):
    positional = []
    for token in tokens:
        if "=" in token or token.lower() == "params:":
            break
        positional.append(token)
    return positional


def parse_file(path, library, global_nets, errors, notes):
    current = None
    in_control = False
    for line in logical_lines(path):
        try:
            tokens = tokenize(line.text, line.where)
        except NetlistError as error:
            errors.append(str(error))
            continue
        keyword = tokens[0].lower()

        if in_control:
            in_control = keyword != ".endc"
            continue
        if keyword == ".control":
            in_control = True
            continue

        if keyword == ".subckt":
            if current is not None:
                errors.append(f"{line.where}: .subckt inside {current.name} "
                              f"({current.where}) without .ends")
            names = [name.lower() for name in split_params(tokens[1:])]
            if not names:
                errors.append(f"{line.where}: .subckt without a name")
                current = None
                continue
            if names[0] in library:
                errors.append(f"{line.where}: {names[0]} is defined twice "
                              f"(first at {library[names[0]].where})")
            current = Subckt(names[0], names[1:], line.where)
            library[current.name] = current
        elif keyword == ".ends":
            if current is None:
                errors.append(f"{line.where}: .ends without .subckt")
            elif len(tokens) > 1 and tokens[1].lower() != current.name:
                errors.append(f"{line.where}: .ends {tokens[1]} closes {current.name}")
            current = None
        elif keyword == ".global":
            global_nets.update(token.lower() for token in tokens[1:])
        elif keyword in IGNORED_CARDS:
            continue
        elif keyword.startswith("."):
            errors.append(f"{line.where}: unparsed line {line.text!r}")
        elif keyword[0].isalpha():
            if current is None:
                notes.append(f"note: {line.where}: element {tokens[0]} outside .subckt "
                             f"is ignored")
                continue
            positional = [token.lower() for token in split_params(tokens[1:])]
            if keyword[0] == "x":
                if len(positional) < 2:
                    errors.append(f"{line.where}: instance {tokens[0]} without nodes or cell")
                    continue
                element = Element(keyword, positional[:-1], positional[-1], line.where)
            else:
                # any positional token can be a node, so every one is checked
                element = Element(keyword, positional, "", line.where)
            current.elements.append(element)
        else:
            errors.append(f"{line.where}: unparsed line {line.text!r}")

    if in_control:
        errors.append(f"{path.name}: .control without .endc")
    if current is not None:
        errors.append(f"{path.name}: {current.name} ({current.where}) has no .ends")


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


def flatten(library, global_nets, top, nets, errors):
    terminals = []

    def walk(cell, path, mapping, stack):
        for element in cell.elements:
            here = f"{path}.{element.name}" if path else element.name
            local = [mapping.get(node) if node not in global_nets else None
                     for node in element.nodes]

            if not element.cell:
                for position, net in enumerate(local):
                    if net:
                        kind = f"{element.name[0].upper()}-element"
                        terminals.append(Terminal(net, here, kind, f"node{position + 1}",
                                                  judge(kind, "")))
                continue

            if element.cell in PRIMITIVES:
                pins = PRIMITIVES[element.cell]
                if len(element.nodes) != len(pins):
                    errors.append(f"{element.where}: {element.name} has {len(element.nodes)} "
                                  f"nodes, {element.cell} has {len(pins)}")
                    continue
                for pin, net in zip(pins, local):
                    if net:
                        terminals.append(Terminal(net, here, element.cell, pin,
                                                  judge(element.cell, pin)))
                continue

            child = library.get(element.cell)
            if child is None:
                errors.append(f"{element.where}: subcircuit {element.cell} is referenced "
                              f"but not defined")
                continue
            if child.name in stack:
                errors.append(f"{element.where}: {child.name} instantiates itself")
                continue
            if len(element.nodes) != len(child.ports):
                errors.append(f"{element.where}: {element.name} has {len(element.nodes)} "
                              f"nodes, {child.name} has {len(child.ports)} ports")
                continue
            inner = {port: net for port, net in zip(child.ports, local) if net}
            walk(child, here, inner, stack | {child.name})

    cell = library[top]
    walk(cell, "", {net: net for net in nets}, {top})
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
        terminals = flatten(library, global_nets, top, nets, errors)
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

# SPICE netlist reader

import re
from dataclasses import dataclass, field
from pathlib import Path

# Terminal names of the kit devices that the channel uses, in the kit's order
KIT_PORTS = {
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
    "cap_cmim": ("PLUS", "MINUS"),
    "cparasitic": ("PLUS", "MINUS"),
    "rppd": ("1", "2", "bn"),
    "rhigh": ("1", "2", "bn"),
    "rsil": ("1", "2", "bn"),
}

IGNORED_CARDS = {
    ".param", ".include", ".inc", ".lib", ".endl", ".option", ".options",
    ".model", ".title", ".temp", ".func", ".csparam", ".end",
}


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
    params: dict = field(default_factory=dict)


@dataclass
class Subckt:
    name: str
    ports: list
    where: str
    elements: list = field(default_factory=list)


@dataclass
class Leaf:
    """A kit device or a plain element, with its nets by terminal name."""
    path: str
    kind: str
    nets: dict
    params: dict
    tokens: list = field(default_factory=list)

    @property
    def is_mos(self):
        return self.kind.startswith("sg13_")

    @property
    def device(self):
        """Name of the kit's inner device, as ngspice's @ syntax reaches it."""
        return f"n.{self.path}.n{self.kind}"

    def number(self, key):
        if key not in self.params:
            raise NetlistError(f"{self.path}: no parameter {key}")
        return parse_value(self.params[key])


# Lines and tokens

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
    """Positional tokens up to the first parameter, and the parameters as raw strings."""
    positional = []
    for index, token in enumerate(tokens):
        if "=" in token or token.lower() == "params:":
            params = dict(item.lower().split("=", 1) for item in tokens[index:] if "=" in item)
            return positional, params
        positional.append(token)
    return positional, {}


def parse_value(token):
    """Number with an optional SPICE scale suffix (1.5u, 2p, 10meg)."""
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
              "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
    text = token.lower()
    for suffix in ("meg", "t", "g", "k", "m", "u", "n", "p", "f", "a"):
        if text.endswith(suffix):
            try:
                return float(text[: -len(suffix)]) * scales[suffix]
            except ValueError:
                break
    try:
        return float(text)
    except ValueError:
        raise NetlistError(f"not a number: {token!r}") from None


# Subcircuit library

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
            names = [name.lower() for name in split_params(tokens[1:])[0]]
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
            positional, params = split_params(tokens[1:])
            positional = [token.lower() for token in positional]
            if keyword[0] == "x":
                if len(positional) < 2:
                    errors.append(f"{line.where}: instance {tokens[0]} without nodes or cell")
                    continue
                element = Element(keyword, positional[:-1], positional[-1], line.where, params)
            else:
                # any positional token can be a node, so every one is kept as one
                element = Element(keyword, positional, "", line.where, params)
            current.elements.append(element)
        else:
            errors.append(f"{line.where}: unparsed line {line.text!r}")

    if in_control:
        errors.append(f"{path.name}: .control without .endc")
    if current is not None:
        errors.append(f"{path.name}: {current.name} ({current.where}) has no .ends")


def read_files(paths):
    """Subcircuits of the given files; any error in them fails the whole read."""
    library, global_nets, errors, notes = {}, set(), [], []
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise NetlistError(f"netlist {path} not found")
        parse_file(path, library, global_nets, errors, notes)
    if errors:
        raise NetlistError("; ".join(errors))
    return library


# Flattening

def flatten(library, top, instance="", port_nets=None, global_nets=frozenset(), errors=None):
    """Leaves of cell `top`, placed as `instance` with its ports on `port_nets`, or with its own
    net names when no instance is given. Errors go to the list `errors`, or raise without one."""
    def fail(message):
        if errors is None:
            raise NetlistError(message)
        errors.append(message)

    leaves = []

    def walk(cell, path, mapping, stack):
        prefix = f"{path}." if path else ""

        def net(name):
            if name in ("0", "gnd"):
                return "0"
            if name in global_nets:
                return name
            return mapping.get(name, prefix + name)

        for element in cell.elements:
            here = prefix + element.name
            nets = [net(node) for node in element.nodes]

            if not element.cell:
                leaves.append(Leaf(here, element.name[0], {f"node{index + 1}": name for index, name in enumerate(nets)},
                                   element.params, element.nodes))
                continue

            if element.cell in KIT_PORTS:
                pins = KIT_PORTS[element.cell]
                if len(nets) != len(pins):
                    fail(f"{element.where}: {element.name} has {len(nets)} nodes, {element.cell} has {len(pins)}")
                    continue
                leaves.append(Leaf(here, element.cell, dict(zip(pins, nets)), element.params))
                continue

            child = library.get(element.cell)
            if child is None:
                fail(f"{element.where}: subcircuit {element.cell} is referenced but not defined")
                continue
            if child.name in stack:
                fail(f"{element.where}: {child.name} instantiates itself")
                continue
            if len(nets) != len(child.ports):
                fail(f"{element.where}: {element.name} has {len(nets)} nodes, {child.name} has {len(child.ports)} ports")
                continue
            walk(child, here, dict(zip(child.ports, nets)), stack | {child.name})

    top = top.lower()
    if top not in library:
        fail(f"top cell {top} is not defined")
        return leaves
    cell = library[top]
    mapping = {}
    if port_nets is not None:
        if len(port_nets) != len(cell.ports):
            fail(f"{len(port_nets)} nets for the {len(cell.ports)} ports of {top}")
            return leaves
        mapping = dict(zip(cell.ports, (name.lower() for name in port_nets)))
    walk(cell, instance.lower(), mapping, {top})
    return leaves

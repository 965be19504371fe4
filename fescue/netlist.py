# SPICE netlist reader

from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(Exception):
    pass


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


@dataclass
class Subckt:
    name: str
    ports: list
    elements: list = field(default_factory=list)


@dataclass
class Leaf:
    path: str
    kind: str
    nets: dict
    params: dict
    raw: str = ""

    @property
    def is_mos(self):
        return self.kind.startswith("sg13_")

    @property
    def device(self):
        """Name of the kit's inner device, as ngspice's @ syntax reaches it."""
        return f"n.{self.path}.n{self.kind}"


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def parse(texts):
    """Read subcircuit definitions from netlist texts; the first title line of a deck is not expected."""
    subckts = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            tokens = line.lower().split()
            if tokens[0] == ".subckt":
                if current is not None:
                    raise NetlistError(f"subcircuit {current.name} has no .ends")
                ports = [token for token in tokens[2:] if "=" not in token]
                current = Subckt(tokens[1], ports)
            elif tokens[0] == ".ends":
                if current is None:
                    raise NetlistError(".ends outside a subcircuit")
                subckts[current.name] = current
                current = None
            elif current is not None and not tokens[0].startswith("."):
                current.elements.append(tokens)
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    return subckts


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


def split_params(tokens):
    params = {}
    positional = []
    for token in tokens:
        if "=" in token:
            key, value = token.split("=", 1)
            params[key] = value
        else:
            positional.append(token)
    return positional, params


def flatten(subckts, top, instance, port_nets):
    """Leaves of subcircuit `top` placed as `instance` with its ports on `port_nets`."""
    if top not in subckts:
        raise NetlistError(f"subcircuit {top} is not defined")
    leaves = []
    _flatten(subckts, subckts[top], instance.lower(), [net.lower() for net in port_nets], leaves)
    return leaves


def _flatten(subckts, subckt, path, port_nets, leaves):
    if len(port_nets) != len(subckt.ports):
        raise NetlistError(f"{path}: {len(port_nets)} nets for the {len(subckt.ports)} ports of {subckt.name}")
    mapping = dict(zip(subckt.ports, port_nets))

    def net(name):
        if name in ("0", "gnd"):
            return "0"
        return mapping.get(name, f"{path}.{name}")

    for tokens in subckt.elements:
        name = tokens[0]
        positional, params = split_params(tokens[1:])
        if name.startswith("x"):
            kind = positional[-1]
            nets = [net(token) for token in positional[:-1]]
            if kind in subckts:
                _flatten(subckts, subckts[kind], f"{path}.{name}", nets, leaves)
            elif kind in KIT_PORTS:
                ports = KIT_PORTS[kind]
                if len(nets) != len(ports):
                    raise NetlistError(f"{path}.{name}: {kind} takes {len(ports)} nets")
                values = {key: parse_value(value) for key, value in params.items() if key in ("w", "l", "ng", "c")}
                raw = " ".join(f"{key}={value}" for key, value in params.items())
                leaves.append(Leaf(f"{path}.{name}", kind, dict(zip(ports, nets)), values, raw))
            else:
                raise NetlistError(f"{path}.{name}: unknown subcircuit {kind}")
        elif name.startswith("c"):
            if len(positional) < 3:
                raise NetlistError(f"{path}.{name}: capacitor without a value")
            leaves.append(Leaf(f"{path}.{name}", "c", {"PLUS": net(positional[0]), "MINUS": net(positional[1])},
                               {"c": parse_value(positional[2])}))
        else:
            kinds = {"r": "r", "l": "l", "v": "v", "i": "i", "b": "b", "e": "e", "g": "g"}
            if name[0] not in kinds:
                raise NetlistError(f"{path}.{name}: element type not read")
            nets = [net(token) for token in positional[:2]]
            leaves.append(Leaf(f"{path}.{name}", kinds[name[0]], {"PLUS": nets[0], "MINUS": nets[1]}, {}))


def read_files(paths):
    texts = []
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise NetlistError(f"netlist {path} not found")
        texts.append(path.read_text())
    return parse(texts)

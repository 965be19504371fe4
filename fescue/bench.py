# Model bench

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from fescue import measure, model, netlist

ROOT = Path(__file__).resolve().parent.parent
CHANNEL = ROOT / "circuits/fescue_channel.spice"
FIXTURE = ROOT / "benches/fixture.inc"
HOLD = ROOT / "benches/hold.inc"

STAGE1 = ROOT / "circuits/fescue_stage1.spice"

SAMPLES = 1000
SEED = 7
CM_HZ = 50.0
GAIN_HZ = 100.0
BAND_HZ = (1.0, 1000.0)

# Further electrode in one lead for the CMRR
IMBALANCE_OHM = 51e3
IMBALANCE_F = 47e-9

# Noise deck around the amplifier alone; its capacitances differ from the channel's arrays on purpose,
# so that the model's Ctot/Cf scaling is tested by the comparison with the channel's .noise
DECK_INPUT_F = 10e-12
DECK_FEEDBACK_F = 0.5e-12
DECK_SHUNT_N_F = 50e-12
DECK_SHUNT_P_F = 40.5e-12


class SimulationError(Exception):
    pass


def say(text):
    print(f"model: {text}", flush=True)


# Simulator

FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|"
                     r"unable to open|no such command|is not a valid|undefined parameter", re.I | re.M)


def simulate(folder, name, text):
    """Run one deck in batch mode; any error in its log voids the bench."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    content = log.read_text(errors="replace")
    failure = FAILURE.search(content)
    if result.returncode != 0 or failure:
        reason = failure[0].strip() if failure else f"exit status {result.returncode}"
        raise SimulationError(f"{name}: {reason} (see {log})")
    return content


def echoed(log, tag):
    """Values that a deck echoed as 'TAG NAME VALUE ...'."""
    values = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == tag:
            try:
                values[words[1]] = [float(word) for word in words[2:]]
            except ValueError:
                raise SimulationError(f"unreadable line: {line!r}") from None
    return values


def printed(path):
    """'name = value' lines of an ngspice print into a file."""
    if not Path(path).is_file():
        raise SimulationError(f"{path} was not written")
    values = {}
    for line in Path(path).read_text().splitlines():
        if "=" not in line:
            continue
        name, _, value = line.partition("=")
        try:
            values[name.strip().lower()] = float(value.split()[0])
        except (ValueError, IndexError):
            raise SimulationError(f"unreadable line in {path}: {line!r}") from None
    if not values:
        raise SimulationError(f"{path} holds no values")
    return values


# Decks

def channel_deck(title, header, cells, control, extra=""):
    return f"""{title}
.include {header}
.include {cells}
.include {CHANNEL}
.include {FIXTURE}

Vdd vdd 0 {{vdd}}
Xref vdd vref reference
Vbody body 0 dc {{vdd/2}} ac 0
Vp skinp body dc 0.3 ac 0
Vn skinn body dc 0 ac 0
Xep skinp leadp electrode
Xen skinn leadn electrode
Rextrap leadp inp 1m noisy=0
Cextrap leadp inp 1p
Rextran leadn inn 1m noisy=0
Cextran leadn inn 1p
Xrange range level value=0
Xsettle settle level value=0
Xdut vdd 0 inp inn vref range settle out fescue_channel
Cadc out 0 2p
.include {HOLD}
{extra}
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
{control}
.endc
.end
"""


OPERATING_POINT = """op
let rest = abs(v(out) - v(vref))
if rest > 0.05
  echo "Error: OUT rests $&rest V away from VREF"
  quit 1
end
set width=400
print all > nodes.txt
"""


def rename_amplifier(name):
    """Channel node names of the amplifier and bias block, as instances Xamp and Xbias."""
    for prefix, instance in (("xdut.xa.", "xamp."), ("xdut.xb.", "xbias.")):
        if name.startswith(prefix):
            return instance + name[len(prefix):]
    return None


def nodesets(nodes, rename=None):
    lines = []
    for name, value in sorted(nodes.items()):
        target = rename(name) if rename else name
        if target:
            lines.append(f".nodeset v({target})={value:.9g}")
    return "\n".join(lines)


# Channel structure

def is_stage1(net):
    """Nets of the first stage, named xs1_* when extracted and xs1.* from the schematic."""
    return net.startswith("xdut.xa.xs1")


def drawn_pair():
    """Drawn units and fingers of each side of the input pair, from the first stage's schematic."""
    stage = netlist.read_files([STAGE1]).get("fescue_stage1")
    if stage is None:
        raise model.ModelError(f"fescue_stage1 not found in {STAGE1.name}")
    sides = {}
    for element in stage.elements:
        if element.cell == "sg13_hv_nmos" and len(element.nodes) == 4 and element.nodes[1] in ("inn", "inp"):
            units, fingers = sides.get(element.nodes[1], (0, 0))
            sides[element.nodes[1]] = (units + 1, fingers + round(netlist.parse_value(element.params.get("ng", "1"))))
    if sorted(sides) != ["inn", "inp"]:
        raise model.ModelError(f"input pair not found in {STAGE1.name}")
    return {"xdut.xn": sides["inn"], "xdut.xp": sides["inp"]}


def fingers_of(leaf):
    return round(leaf.number("ng")) if "ng" in leaf.params else 1


def pair_scales(fingers, units):
    """Factor from the step of every finger at once to one sigma of k, on the worse of two bases.

    Per finger, each finger draws its own l and w, as the extraction does. Per drawn unit, each
    schematic instance draws one l for all its fingers and one w of 3 nm on its whole width.
    """
    per_finger = 1 / math.sqrt(fingers)
    per_unit = {"l": 1 / math.sqrt(units), "w": math.sqrt(units) / fingers}
    scales, bases = {}, {}
    for parameter in ("l", "w"):
        unit_worse = per_unit[parameter] > per_finger
        scales[parameter] = per_unit[parameter] if unit_worse else per_finger
        bases[parameter] = "drawn unit" if unit_worse else "finger"
    return scales, bases


def matched_classes(leaves, matching):
    """Groups of identical parallel devices that set k: the first stage and the pseudo-resistors."""
    drawn = drawn_pair()
    groups = {}
    for leaf in leaves:
        if not leaf.is_mos:
            continue
        first_stage = leaf.path.startswith("xdut.xa.") and (is_stage1(leaf.nets["d"]) or is_stage1(leaf.nets["s"]))
        if not (first_stage or leaf.path.startswith(("xdut.xrp.", "xdut.xrn."))):
            continue
        channel = tuple(sorted((leaf.nets["d"], leaf.nets["s"])))
        # Each pseudo-resistor device is a group of its own, because the two sides share no nets
        alone = "" if first_stage else leaf.path
        key = (leaf.kind, leaf.nets["g"], channel, leaf.nets["b"], leaf.number("w"), leaf.number("l"), fingers_of(leaf), alone)
        groups.setdefault(key, []).append(leaf)

    classes = []
    for index, (key, devices) in enumerate(sorted(groups.items())):
        kind, gate, _, _, width, length, ng, _ = key
        pair = gate in ("xdut.xp", "xdut.xn") and kind == "sg13_hv_nmos"
        sigma = model.mos_sigma(kind, width, length, matching)
        scales = {parameter: 1 / math.sqrt(len(devices)) for parameter in ("delvto", "factuo")}
        bases = {}
        if pair:
            units, drawn_fingers = drawn[gate]
            fingers = len(devices) * ng
            if fingers != drawn_fingers:
                raise model.ModelError(f"{gate}: {fingers} pair fingers simulated, {drawn_fingers} drawn in {STAGE1.name}")
            # Widen every finger by the kit's sigma, so both bases read one step
            steps = {"delvto": (sigma["delvto"], 0.0), "factuo": (1 + sigma["factuo"], 1.0),
                     "l": (length + sigma["dl"], length), "w": (width + sigma["dw"] * ng, width)}
            pair_scale, bases = pair_scales(fingers, units)
            scales.update(pair_scale)
            bases["units"], bases["fingers"] = units, fingers
        else:
            steps = {"delvto": (sigma["delvto"], 0.0),
                     "factuo": (1 + model.beta_sigma(kind, width, length, matching), 1.0)}
        label = devices[0].path if len(devices) == 1 else f"{kind} gate {gate}"
        classes.append({"name": f"c{index:02d}", "label": label, "devices": devices, "steps": steps,
                        "scales": scales, "bases": bases})
    return classes


def capacitances(leaves, net, unit_value, parasitic_factor):
    """Capacitor elements on a net, by the net at their other plate."""
    found = {}
    for leaf in leaves:
        if leaf.kind in ("cap_cmim", "cparasitic"):
            plates = (leaf.nets["PLUS"], leaf.nets["MINUS"])
        elif leaf.kind == "c":
            if len(leaf.tokens) < 3:
                raise netlist.NetlistError(f"{leaf.path}: capacitor without a value")
            plates = (leaf.nets["node1"], leaf.nets["node2"])
        else:
            continue
        if net not in plates or plates[0] == plates[1]:
            continue
        other = plates[1] if plates[0] == net else plates[0]
        if leaf.kind == "cap_cmim":
            value = unit_value[(leaf.number("w"), leaf.number("l"))]
            kind = "unit"
        elif leaf.kind == "cparasitic":
            value = leaf.number("c") * parasitic_factor
            kind = "wire"
        else:
            value = netlist.parse_value(leaf.tokens[2])
            kind = "wire"
        entry = found.setdefault((kind, other), [0, 0.0])
        entry[0] += 1
        entry[1] += value
    return found


# Bench

def main():
    parser = argparse.ArgumentParser(description="Channel model at one corner")
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--dir", required=True)
    args = parser.parse_args()

    try:
        run(Path(args.header), Path(args.netlist), Path(args.dir))
    except (SimulationError, model.ModelError, measure.MeasurementError, netlist.NetlistError, KeyError) as error:
        print(f"model: failed: {error}", file=sys.stderr)
        return 1
    return 0


def run(header, cells, folder):
    for path in (header, cells):
        if not path.is_file():
            raise SimulationError(f"{path} not found")
    if "SPICE_USERINIT_DIR" not in os.environ:
        raise SimulationError("SPICE_USERINIT_DIR is not set; run the model through signoff")
    folder.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    temperature = float(os.environ["SIGNOFF_TEMP"])
    matching = model.kit_matching(os.environ["PDK_ROOT"])

    # Read the channel as simulated
    subckts = netlist.read_files([cells, CHANNEL])
    leaves = netlist.flatten(subckts, "fescue_channel", "xdut", ["vdd", "0", "inp", "inn", "vref", "range", "settle", "out"])
    classes = matched_classes(leaves, matching)
    grouped = sum(len(group["devices"]) for group in classes)
    say(f"{corner}: {len(leaves)} elements, {grouped} matched devices in {len(classes)} groups")
    for group in classes:
        bases = group["bases"]
        if bases:
            say(f"{corner}: mismatch basis of {group['label']}: l per {bases['l']}, w per {bases['w']} "
                f"({bases['units']} drawn units, {bases['fingers']} fingers, {len(group['devices'])} simulated devices), "
                f"the worse basis for each")

    # Solve the operating point once
    say(f"{corner}: channel operating point")
    simulate(folder, "operating_point", channel_deck("model operating point, 40 dB range", header, cells, OPERATING_POINT))
    nodes = {name: value for name, value in printed(folder / "nodes.txt").items() if "#" not in name}
    (folder / "nodeset.inc").write_text(nodesets(nodes) + "\n")
    rest = {name: nodes[name] for name in ("xdut.xp", "xdut.xn", "xdut.vcmn", "out")}

    blocks = block_runs(folder, header, cells, leaves, rest, nodes)
    arrays = network(leaves, blocks)
    say(f"{corner}: units at XN {arrays['counts_n']}, at XP {arrays['counts_p']}")
    amplifier = amplifier_runs(folder, header, cells, rest, nodes)
    channel = channel_runs(folder, header, cells, classes)

    figures = assemble(corner, temperature, matching, leaves, classes, blocks, arrays, amplifier, channel, folder)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def block_runs(folder, header, cells, leaves, rest, nodes):
    """Unit capacitors and wire-load factor, amplifier input capacitance, pseudo-resistor
    resistance and shifter noise at this corner."""
    sizes = sorted({(leaf.number("w"), leaf.number("l")) for leaf in leaves if leaf.kind == "cap_cmim"})
    units = "\n".join(f"Vcap{index} cap{index} 0 dc 0 ac 1\nXcap{index} cap{index} 0 cap_cmim w={w:.6g} l={l:.6g}"
                      for index, (w, l) in enumerate(sizes))
    echoes = "\n".join(f'let cap{index} = -imag(i(vcap{index})[0])/(2*pi*frequency[0])\necho "capacitance {index} $&cap{index}"'
                        for index in range(len(sizes)))
    deck = f"""model blocks
.include {header}
.include {cells}
.include {FIXTURE}

Vdd vdd 0 {{vdd}}
{units}
Vwire wire 0 dc 0 ac 1
Xwire wire 0 cparasitic c=1p

* amplifier input capacitance, N1 held at AC ground as in closed loop, DC loop as in the channel
Vgaten inn servo dc 0 ac 0
Vgatep inp restp dc 0 ac 0
Vrestp restp 0 dc {rest['xdut.xp']:.9g}
Cservo servo 0 1
Vshift shifted aout dc {rest['xdut.xn'] - rest['out']:.9g}
Lloop shifted servo 1e20
Cadc aout 0 2p
Chold xamp.n1 0 1
Xamp vdd 0 inp inn aout ibias fescue_amp

Vra ra 0 dc {rest['xdut.xn']:.9g} ac 1
Vrb rb 0 dc {rest['xdut.vcmn']:.9g}
Vsettle settle 0 dc 0
Xpr vdd 0 ra rb settle settle ibias fescue_pseudores

Xbias vdd 0 ibias pbias fescue_bias
Xref vdd vref reference
Vout sout 0 dc {rest['out']:.9g} ac 1
Xshift vdd 0 pbias vref sout scmp scmn fescue_cmshift
{nodesets(nodes, rename_amplifier)}

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
noise v(scmn) Vout dec 50 1 1k
setplot noise1
wrdata shifter_n.txt onoise_spectrum
noise v(scmp) Vout dec 50 1 1k
setplot noise3
wrdata shifter_p.txt onoise_spectrum
ac lin 3 1 2
{echoes}
let wire = -imag(i(vwire)[0])/(2*pi*frequency[0])
echo "wire 1p $&wire"
let conductance = -real(i(vra)[0])
echo "conductance pseudo $&conductance"
let across = imag(i(vrb)[0])/(2*pi*frequency[0])
echo "across pseudo $&across"
let follower = real(v(scmn)[0])
echo "follower shifter $&follower"
alter Vra acmag=0
alter Vout acmag=0
alter Vgaten acmag=1
ac lin 3 {GAIN_HZ} {GAIN_HZ * 1.2}
let gaten = -imag(i(vgaten)[0])/(2*pi*frequency[0])
echo "gate n $&gaten"
alter Vgaten acmag=0
alter Vgatep acmag=1
ac lin 3 {GAIN_HZ} {GAIN_HZ * 1.2}
let gatep = -imag(i(vgatep)[0])/(2*pi*frequency[0])
echo "gate p $&gatep"
.endc
.end
"""
    say("blocks: unit capacitor, amplifier input, pseudo-resistor, shifter noise")
    log = simulate(folder, "blocks", deck)
    capacitance = echoed(log, "capacitance")
    wire = echoed(log, "wire")
    conductance = echoed(log, "conductance")
    gate = echoed(log, "gate")
    across = echoed(log, "across")
    follower = echoed(log, "follower")
    if len(capacitance) != len(sizes) or "1p" not in wire or "pseudo" not in conductance or len(gate) != 2 \
            or "pseudo" not in across or "shifter" not in follower:
        raise SimulationError("blocks: a figure is missing from the log")
    shifter_n = measure.read_wrdata(folder / "shifter_n.txt")
    shifter_p = measure.read_wrdata(folder / "shifter_p.txt")
    return {
        "unit": {size: capacitance[str(index)][0] for index, size in enumerate(sizes)},
        "wire_factor": wire["1p"][0] / 1e-12,
        "gate_n": gate["n"][0],
        "gate_p": gate["p"][0],
        "resistance": 1 / conductance["pseudo"][0],
        "across": across["pseudo"][0],
        "follower": follower["shifter"][0],
        "shifter_frequency": shifter_n["frequency"],
        "shifter_n": shifter_n["onoise_spectrum"],
        "shifter_p": shifter_p["onoise_spectrum"],
    }


def amplifier_runs(folder, header, cells, rest, nodes):
    """Loop gain and input noise of the amplifier alone, closed by its own capacitors.

    The deck's output noise is referred to the amplifier's input by the deck's own gain from INP
    to OUT, read in the deck's own .ac on the .noise grid, so no measured capacitance enters the
    referral and a wrong Ctot of the channel shows as a noise disagreement instead of cancelling.
    In open loop N1 swings far from its closed-loop state and charges the gates through the
    cascode and the pair's drain overlap, so the input noise read that way is 0.65 dB low; the
    deck's noise gain is therefore kept near the channel's.
    """
    deck = f"""model amplifier, closed loop
.include {header}
.include {cells}

Vdd vdd 0 {{vdd}}
Xbias vdd 0 ibias pbias fescue_bias

* the deck's own capacitors; inductors hold the channel's rest levels and are open from 1 Hz
Vin source 0 dc 0 ac 1
Cinput source inp {DECK_INPUT_F:.9g}
Cshuntp inp 0 {DECK_SHUNT_P_F:.9g}
Vrestp restp 0 dc {rest['xdut.xp']:.9g}
Lrestp restp inp 1e20
Cfeedback out inn {DECK_FEEDBACK_F:.9g}
Cshuntn inn 0 {DECK_SHUNT_N_F:.9g}
Vshift shifted out dc {rest['xdut.xn'] - rest['out']:.9g}
Lloop shifted inn 1e20
Cadc out 0 2p

Xamp vdd 0 inp inn out ibias fescue_amp
{nodesets(nodes, rename_amplifier)}

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
op
let rest = v(out) - {rest['out']:.9g}
echo "rest out $&rest"
noise v(out) Vin dec 50 1 1k
setplot noise1
wrdata amplifier_noise.txt onoise_spectrum
ac dec 50 1 1k
wrdata amplifier_ac.txt v(out) v(inp) v(inn)
.endc
.end
"""
    say("amplifier: loop gain and input noise")
    log = simulate(folder, "amplifier", deck)
    offset = echoed(log, "rest")
    if "out" not in offset:
        raise SimulationError("amplifier: operating point not reported")
    if abs(offset["out"][0]) > 0.05:
        raise SimulationError(f"amplifier: OUT rests {offset['out'][0]:.3g} V from the channel's level")
    response = measure.read_wrdata(folder / "amplifier_ac.txt")
    noise = measure.read_wrdata(folder / "amplifier_noise.txt")
    if len(noise["frequency"]) != len(response["frequency"]) or not np.allclose(noise["frequency"], response["frequency"]):
        raise SimulationError("amplifier: .ac and .noise are not on one frequency grid")

    # Refer the output noise to the amplifier's input by the deck's own closed-loop gain from INP,
    # as its .ac reads it; VIN sits behind the deck's input divider, which holds the pair's gate
    gain = response["v(out)"] / (response["v(inp)"] - response["v(inn)"])
    noise = model.refer_to_input(noise["onoise_spectrum"], response["v(out)"], response["v(inp)"])
    # The deck's Ctot as its own .ac reads it, Cf over the feedback fraction v(inn)/v(out)
    feedback = measure.value_at(response["frequency"], response["v(inn)"] / response["v(out)"], GAIN_HZ)
    return {"frequency": response["frequency"], "gain": gain, "noise": noise, "ctot": DECK_FEEDBACK_F / abs(feedback)}


def channel_runs(folder, header, cells, classes):
    """Common-mode and differential response, XN and XP admittance, device capacitances, sensitivities and .noise."""
    control = ["op"]

    # Transistor noise, as the channel's own noise bench takes it
    control += ["alter Vp acmag=1",
                "noise v(out) Vp dec 50 1 1k",
                "setplot noise1", "wrdata channel_noise.txt inoise_spectrum",
                "setplot noise2", "let total = inoise_total", 'echo "noise total $&total"',
                "alter Vp acmag=0"]

    # Differential and common-mode response
    control += ["alter Vp acmag=0.5", "alter Vn acmag=0.5", "alter Vn acphase=180",
                f"ac lin 3 {CM_HZ} {CM_HZ * 1.2}", "wrdata differential.txt v(out) v(skinp) v(skinn)",
                f"ac lin 3 {GAIN_HZ} {GAIN_HZ * 1.2}", "wrdata differential_100.txt v(out) v(skinp) v(skinn)",
                "alter Vp acmag=0", "alter Vn acmag=0", "alter Vbody acmag=1",
                f"ac lin 3 {CM_HZ} {CM_HZ * 1.2}", "wrdata common.txt v(out)"]

    # Common mode with a further electrode in one lead, then in the other
    for lead in ("p", "n"):
        control += [f"alter Rextra{lead} {IMBALANCE_OHM:g}", f"alter Cextra{lead} {IMBALANCE_F:g}",
                    f"ac lin 3 {CM_HZ} {CM_HZ * 1.2}", f"wrdata common_extra_{lead}.txt v(out)",
                    f"alter Rextra{lead} 1m", f"alter Cextra{lead} 1p"]

    # Sensitivity of k to one sigma of every device in a group
    for group in classes:
        for parameter, (value, nominal) in group["steps"].items():
            control += [f"alter @{leaf.device}[{parameter}]={value:.9g}" for leaf in group["devices"]]
            # Drop each run's plot once written, because 106 plots of the extracted core take 8 GB
            control += [f"ac lin 3 {CM_HZ} {CM_HZ * 1.2}", f"wrdata {group['name']}_{parameter}.txt v(out)", "destroy all"]
            nominal_of = (lambda leaf: leaf.number(parameter)) if parameter in ("l", "w") else (lambda leaf: nominal)
            control += [f"alter @{leaf.device}[{parameter}]={nominal_of(leaf):.9g}" for leaf in group["devices"]]
    control += ["alter Vbody acmag=0"]

    # Admittance of each virtual ground with N1 held at AC ground, so the first stage's output
    # stays as quiet as in closed loop and no Miller charge reaches the gates
    control += ["alter Cshort 1",
                "alter Itestn acmag=1", f"ac lin 3 {GAIN_HZ} {GAIN_HZ * 1.2}", "wrdata admittance_xn.txt v(xdut.xn)",
                "alter Itestn acmag=0",
                "alter Itestp acmag=1", f"ac lin 3 {GAIN_HZ} {GAIN_HZ * 1.2}", "wrdata admittance_xp.txt v(xdut.xp)"]

    extra = """.include nodeset.inc
Cshort xdut.xa.n1 0 1e-18
Itestn 0 xdut.xn dc 0 ac 0
Itestp 0 xdut.xp dc 0 ac 0"""
    runs = sum(len(group["steps"]) for group in classes)
    say(f"channel: responses, .noise and {runs} sensitivity runs")
    log = simulate(folder, "channel", channel_deck("model channel runs, 40 dB range", header, cells,
                                                   "\n".join(control), extra))

    noise_total = echoed(log, "noise")
    if "total" not in noise_total:
        raise SimulationError("channel: .noise total not reported")
    results = {
        "noise": measure.read_wrdata(folder / "channel_noise.txt"),
        "noise_total": noise_total["total"][0],
        "differential": measure.read_wrdata(folder / "differential.txt"),
        "differential_100": measure.read_wrdata(folder / "differential_100.txt"),
        "common": measure.read_wrdata(folder / "common.txt"),
        "common_extra": {lead: measure.read_wrdata(folder / f"common_extra_{lead}.txt") for lead in ("p", "n")},
        "admittance_xn": measure.read_wrdata(folder / "admittance_xn.txt"),
        "admittance_xp": measure.read_wrdata(folder / "admittance_xp.txt"),
        "sensitivity": {},
    }
    for group in classes:
        for parameter in group["steps"]:
            name = f"{group['name']}_{parameter}"
            results["sensitivity"][name] = measure.read_wrdata(folder / f"{name}.txt")
    return results


def admittance_capacitance(table, frequency):
    voltage = measure.value_at(table["frequency"], table[next(name for name in table if name != "frequency")], frequency)
    return (1 / voltage).imag / (2 * math.pi * frequency)


def split_network(found, plates):
    """Unit counts and capacitance of the named plates; everything else at the node is lumped."""
    counts = {role: 0 for role in plates}
    values = {role: 0.0 for role in plates}
    rest = 0.0
    for (kind, other), (count, value) in found.items():
        role = next((role for role, (want_kind, net) in plates.items() if kind == want_kind and other == net), None)
        if role is None:
            rest += value
        else:
            counts[role] += count
            values[role] += value
    return counts, values, rest


def network(leaves, blocks):
    """Unit counts and capacitances at both virtual grounds, read from the netlist, with the
    amplifier's own input capacitance from its block run."""
    array_unit = next(leaf for leaf in leaves if leaf.kind == "cap_cmim" and leaf.nets["PLUS"] == "inn")
    unit_size = (array_unit.number("w"), array_unit.number("l"))
    found_n = capacitances(leaves, "xdut.xn", blocks["unit"], blocks["wire_factor"])
    found_p = capacitances(leaves, "xdut.xp", blocks["unit"], blocks["wire_factor"])
    counts_n, values_n, rest_n = split_network(found_n, {"input": ("unit", "inn"), "feedback": ("unit", "out"),
                                                         "range": ("unit", "xdut.xc.sn"), "feedback_wire": ("wire", "out")})
    counts_p, values_p, rest_p = split_network(found_p, {"input": ("unit", "inp"), "reference": ("unit", "vref")})
    outside = [leaf for leaf in leaves if not leaf.path.startswith("xdut.xa.")]
    outside_n = sum(value for count, value in capacitances(outside, "xdut.xn", blocks["unit"], blocks["wire_factor"]).values())
    outside_p = sum(value for count, value in capacitances(outside, "xdut.xp", blocks["unit"], blocks["wire_factor"]).values())
    elements_n = sum(values_n.values()) + rest_n
    elements_p = sum(values_p.values()) + rest_p
    # The shifter drives the pseudo-resistor's far end with OUT, so its capacitance feeds back too
    cf_fixed = values_n["feedback_wire"] + blocks["across"] * blocks["follower"]
    cf_40 = values_n["feedback"] + cf_fixed
    return {
        "unit_size": unit_size, "unit": blocks["unit"][unit_size],
        "counts_n": counts_n, "values_n": values_n, "rest_n": rest_n,
        "counts_p": counts_p, "values_p": values_p, "rest_p": rest_p,
        "elements_n": elements_n, "elements_p": elements_p,
        "outside_n": outside_n, "outside_p": outside_p,
        "ctot_n": outside_n + blocks["gate_n"], "ctot_p": outside_p + blocks["gate_p"],
        "cf_fixed": cf_fixed, "cf_40": cf_40, "cf_20": cf_40 + values_n["range"],
    }


def assemble(corner, temperature, matching, leaves, classes, blocks, arrays, amplifier, channel, folder):
    unit = arrays["unit"]
    unit_sigma = model.cap_sigma(*arrays["unit_size"], matching)
    counts_n, values_n, rest_n = arrays["counts_n"], arrays["values_n"], arrays["rest_n"]
    counts_p, values_p, rest_p = arrays["counts_p"], arrays["values_p"], arrays["rest_p"]

    gate_n, gate_p = blocks["gate_n"], blocks["gate_p"]
    ctot_n, ctot_p = arrays["ctot_n"], arrays["ctot_p"]

    # Test Ctot against the admittance of the biased channel
    measured_n = admittance_capacitance(channel["admittance_xn"], GAIN_HZ)
    measured_p = admittance_capacitance(channel["admittance_xp"], GAIN_HZ)
    ctot_error = measure.worst({"xn": abs(ctot_n / measured_n - 1) * 100, "xp": abs(ctot_p / measured_p - 1) * 100},
                               lower_is_worse=False)[1]

    # Loop gain from the amplifier's own run
    open_loop = measure.value_at(amplifier["frequency"], amplifier["gain"], GAIN_HZ)
    cf_40, cf_20 = arrays["cf_40"], arrays["cf_20"]

    # Transistor response of the channel
    differential = channel["differential"]
    dm = differential["v(out)"] / (differential["v(skinp)"] - differential["v(skinn)"])
    gain_dm = measure.value_at(differential["frequency"], dm, CM_HZ)
    k_nominal = measure.value_at(channel["common"]["frequency"], channel["common"]["v(out)"], CM_HZ) / gain_dm
    at_100 = channel["differential_100"]
    transistor_gain = measure.gain_db_at(at_100["frequency"], at_100["v(out)"] / (at_100["v(skinp)"] - at_100["v(skinn)"]), GAIN_HZ)

    # Sensitivity of k to each group, one sigma of every device at once
    rows = []
    for group in classes:
        for parameter in group["steps"]:
            table = channel["sensitivity"][f"{group['name']}_{parameter}"]
            shifted = measure.value_at(table["frequency"], table["v(out)"], CM_HZ) / gain_dm
            rows.append((group["label"], parameter, len(group["devices"]), (shifted - k_nominal) * group["scales"][parameter]))
    device_terms = np.array([row[3] for row in rows])

    # Draw the samples
    rng = np.random.default_rng(SEED)
    cin_p = model.draw_units(rng, counts_p["input"], SAMPLES, unit, unit_sigma)
    cref = model.draw_units(rng, counts_p["reference"], SAMPLES, unit, unit_sigma)
    cin_n = model.draw_units(rng, counts_n["input"], SAMPLES, unit, unit_sigma)
    cfb = model.draw_units(rng, counts_n["feedback"], SAMPLES, unit, unit_sigma)
    crange = model.draw_units(rng, counts_n["range"], SAMPLES, unit, unit_sigma)
    draws = rng.standard_normal((SAMPLES, len(rows)))

    sample_ctot_p = ctot_p + (cin_p - values_p["input"]) + (cref - values_p["reference"])
    sample_ctot_n = ctot_n + (cin_n - values_n["input"]) + (cfb - values_n["feedback"]) + (crange - values_n["range"])
    sample_cf_40 = cfb + arrays["cf_fixed"]
    k_caps = model.cm_ratio(cin_p, cin_n, sample_cf_40, sample_ctot_p, sample_ctot_n)
    k_caps_nominal = model.cm_ratio(values_p["input"], values_n["input"], cf_40, ctot_p, ctot_n)
    k_devices = draws @ device_terms
    k_balanced = k_nominal + (k_caps - k_caps_nominal) + k_devices
    cmrr_balanced = model.cmrr_db(k_balanced)

    # Add the electrode imbalance in the electrode lead that leaves the lower 1 % point
    k_extra = {}
    for lead, table in channel["common_extra"].items():
        k_extra[lead] = measure.value_at(table["frequency"], table["v(out)"], CM_HZ) / gain_dm - k_nominal
    lead = measure.worst({lead: measure.lowest_of_best(model.cmrr_db(k_balanced + shift), 0.99)
                          for lead, shift in k_extra.items()})[0]
    k_samples = k_balanced + k_extra[lead]
    cmrr = model.cmrr_db(k_samples)
    moves = ", ".join(f"IN{name.upper()} {shift.real:.3g}{shift.imag:+.3g}j" for name, shift in k_extra.items())
    say(f"{corner}: electrode imbalance of {IMBALANCE_OHM / 1e3:g} kOhm in parallel with {IMBALANCE_F * 1e9:g} nF "
        f"in one lead moves k by {moves}; the CMRR figures take it in the IN{lead.upper()} lead, the worse one")

    # Gain of both ranges at 100 Hz
    def range_gain(cf, cin_p_value, cin_n_value, ctot_p_value, ctot_n_value):
        gain = model.differential_gain(cin_p_value, cin_n_value, cf, ctot_p_value, ctot_n_value, open_loop)
        return 20 * np.log10(np.abs(gain))

    gain_40 = range_gain(sample_cf_40, cin_p, cin_n, sample_ctot_p, sample_ctot_n)
    gain_20 = range_gain(sample_cf_40 + crange, cin_p, cin_n, sample_ctot_p, sample_ctot_n)
    nominal_40 = float(range_gain(cf_40, values_p["input"], values_n["input"], ctot_p, ctot_n))
    nominal_20 = float(range_gain(cf_20, values_p["input"], values_n["input"], ctot_p, ctot_n))

    # Noise from the amplifier, pseudo-resistor and shifter terms
    frequency = channel["noise"]["frequency"]
    for other in (amplifier["frequency"], blocks["shifter_frequency"]):
        if len(other) != len(frequency) or not np.allclose(other, frequency, rtol=1e-6):
            raise model.ModelError("noise runs are not on one frequency grid")
    density = model.input_noise_density(frequency, amplifier["noise"], values_p["input"], values_n["input"], cf_40,
                                        ctot_p, ctot_n, blocks["resistance"], blocks["resistance"],
                                        blocks["shifter_p"], blocks["shifter_n"], temperature)
    noise_model = measure.integrated_noise(frequency, density, *BAND_HZ)
    noise_transistor = measure.integrated_noise(frequency, channel["noise"]["inoise_spectrum"], *BAND_HZ)

    # Records for the datasheet
    np.savetxt(folder / "samples.csv", np.column_stack([cmrr, k_samples.real, k_samples.imag, gain_40, gain_20]),
               delimiter=",", header="cmrr_db,k_real,k_imag,gain_40db_db,gain_20db_db", comments="")
    np.savetxt(folder / "noise.csv", np.column_stack([frequency, density, channel["noise"]["inoise_spectrum"]]),
               delimiter=",", header="frequency_hz,model_v_rthz,transistor_v_rthz", comments="")
    with open(folder / "sensitivity.csv", "w") as table:
        table.write("group,parameter,devices,k_real_per_sigma,k_imag_per_sigma\n")
        for label, parameter, count, term in rows:
            table.write(f"{label},{parameter},{count},{term.real:.6g},{term.imag:.6g}\n")

    largest = sorted(rows, key=lambda row: -abs(row[3]))[:3]
    for label, parameter, count, term in largest:
        say(f"{corner}: k moves {abs(term):.3g} per sigma of {parameter} in {label} ({count} devices)")

    return {
        "cmrr_p1_db": measure.lowest_of_best(cmrr, 0.99),
        "cmrr_p5_db": measure.lowest_of_best(cmrr, 0.95),
        "cmrr_lowest_db": measure.worst_of_samples(cmrr),
        "cmrr_median_db": float(np.median(cmrr)),
        "cmrr_balanced_p1_db": measure.lowest_of_best(cmrr_balanced, 0.99),
        "k_imbalance_abs": float(abs(k_extra[lead])),
        "k_sigma": float(np.std(k_samples.real)),
        "k_sigma_devices": float(np.std(k_devices.real)),
        "k_sigma_caps": float(np.std(k_caps.real)),
        "transistor_k": float(k_nominal.real),
        "noise_uvrms": noise_model * 1e6,
        "transistor_noise_uvrms": noise_transistor * 1e6,
        "transistor_noise_total_uvrms": channel["noise_total"] * 1e6,
        "noise_error_db": model.noise_error_db(noise_model, noise_transistor),
        "ctot_n_pf": ctot_n * 1e12,
        "ctot_p_pf": ctot_p * 1e12,
        "transistor_ctot_n_pf": measured_n * 1e12,
        "transistor_ctot_p_pf": measured_p * 1e12,
        "ctot_error_pct": ctot_error,
        "amplifier_input_pf": gate_n * 1e12,
        "noise_deck_ctot_pf": amplifier["ctot"] * 1e12,
        "pseudo_resistance_tohm": blocks["resistance"] / 1e12,
        "pseudo_across_ff": blocks["across"] * 1e15,
        "gain_40db_db": nominal_40,
        "gain_40db_sigma_db": float(np.std(gain_40)),
        "gain_20db_db": nominal_20,
        "gain_20db_sigma_db": float(np.std(gain_20)),
        "transistor_gain_40db_db": transistor_gain,
    }


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Switched-capacitance energy of each group of cells"""

import argparse
import ast
import dataclasses
import math
import operator
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import corners  # noqa: E402
import waveform  # noqa: E402

ROOT = corners.ROOT
CORNER = "tt"
POWER_DECK = ROOT / "benches" / "power.sp"
EXTRACTED = ROOT / "build" / "extracted" / "tda_stage1_merged.spice"
SCHEMATIC_STAGE1 = "ip/tda_stage1.sp"
CELLS = (pathlib.Path(corners.PDK_ROOT) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
         / "spice" / "sky130_fd_sc_hd.spice")
EPSILON_0 = 8.8541878128e-12
MICRO = 1e-6

# Rises smaller than this share of VDD are ripple coupled in from a neighbour, not a charge of the node
HYSTERESIS = 0.05
FULL_LOW, FULL_HIGH = 0.1, 0.9

MOSFETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8",
           "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__special_nfet_01v8",
           "sky130_fd_pr__special_pfet_01v8_hvt")
MIM = "sky130_fd_pr__cap_mim_m3_1"
RAMP_START, RAMP_STOP = 0.1e-9, 1.1e-9
MOSFET_PARAMETERS = ("w", "l", "nf", "ad", "as", "pd", "ps")
MODEL_PARAMETERS = ("toxe", "epsrox", "cgso", "cgdo", "cgbo", "cf", "dlc", "dwc",
                    "cjs", "cjd", "cjsws", "cjswd", "cjswgs", "cjswgd",
                    "mjs", "mjd", "mjsws", "mjswd", "mjswgs", "mjswgd",
                    "pbs", "pbd", "pbsws", "pbswd", "pbswgs", "pbswgd")
SOURCE = ("device capacitance from the kit's models at tt as ngspice evaluates them: the charge of a full "
          "gate swing from a transient of each MOSFET size, the overlap and junction capacitance from the "
          "BSIM4 parameters that ngspice selects (showmod of an operating-point run), and each MIM's value")


class EnergyError(Exception):
    pass


def progress(message):
    print(f"energy: {message}", file=sys.stderr, flush=True)


# Numbers and expressions

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


def number(text, where):
    match = NUMBER.match(text.lower())
    if not match:
        raise EnergyError(f"{where}: unparsed number {text!r}")
    value = float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
    if not math.isfinite(value):
        raise EnergyError(f"{where}: {text!r} is not finite")
    return value


def evaluate(text, scope, where):
    """A plain number or a {...} expression of numbers and parameters of the scope."""
    if not (text.startswith("{") and text.endswith("}")):
        return number(text, where)
    try:
        tree = ast.parse(text[1:-1], mode="eval")
    except SyntaxError:
        raise EnergyError(f"{where}: unparsed expression {text!r}") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in scope:
                raise EnergyError(f"{where}: unknown parameter {node.id!r} in {text!r}")
            return scope[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise EnergyError(f"{where}: unsupported expression {text!r}")

    try:
        value = walk(tree)
    except ZeroDivisionError:
        raise EnergyError(f"{where}: division by zero in {text!r}") from None
    if not math.isfinite(value):
        raise EnergyError(f"{where}: {text!r} is not finite")
    return value


# Netlist reading

@dataclasses.dataclass
class Element:
    name: str
    nets: list
    cell: str
    params: dict
    where: str


@dataclasses.dataclass
class Subckt:
    name: str
    ports: list
    params: dict
    elements: list
    where: str


def logical_lines(text, where):
    """Cards of a SPICE text with comments dropped and continuations joined, each with its line number."""
    joined = []
    for number_, line in enumerate(text.splitlines(), start=1):
        stripped = re.split(r"\s[$;]", line, maxsplit=1)[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise EnergyError(f"{where}:{number_}: continuation before any card")
            joined[-1][1] += " " + stripped[1:]
        else:
            joined.append([number_, stripped])
    return joined


def split_card(text, where):
    """Positional words and name=value parameters of one card, braces kept whole."""
    text = re.sub(r"\s*=\s*", "=", text)
    found, current, depth = [], "", 0
    for character in text:
        depth += {"{": 1, "}": -1}.get(character, 0)
        if depth < 0:
            raise EnergyError(f"{where}: unbalanced braces")
        if character.isspace() and depth == 0:
            if current:
                found.append(current)
            current = ""
        else:
            current += character
    if depth:
        raise EnergyError(f"{where}: unbalanced braces")
    if current:
        found.append(current)
    words, params = [], {}
    for token in found:
        if "=" in token:
            name, _, value = token.partition("=")
            if not name or not value:
                raise EnergyError(f"{where}: unparsed parameter {token!r}")
            params[name] = value
        elif params:
            raise EnergyError(f"{where}: {token!r} after the parameters")
        else:
            words.append(token)
    return words, params


# Two-terminal elements that a netlist of the project may hold
PLAIN = {"c": 2, "r": 2, "v": 2}
IGNORED_CARDS = (".option", ".options", ".temp", ".end", ".global")


def read_netlist(path, library, top=None, seen=None, text=None):
    """Subcircuits of a SPICE file and its includes into library, the first definition of each kept.

    Elements outside any subcircuit go to top, which must be given where a file may hold them.
    """
    path = pathlib.Path(path)
    seen = set() if seen is None else seen
    if text is None:
        path = path.resolve()
        if path in seen:
            return library
        if not path.is_file():
            raise EnergyError(f"{path}: no such netlist")
        seen.add(path)
        text = path.read_text()
    current = None
    control = False
    for number_, line in logical_lines(text, path):
        where = f"{path.name}:{number_}"
        lower = line.lower()
        card = lower.split()[0]

        # Skip the control block of a deck
        if card == ".control":
            control = True
            continue
        if card == ".endc":
            control = False
            continue
        if control or card in IGNORED_CARDS:
            continue

        if card == ".include":
            words = lower.split()
            if len(words) != 2:
                raise EnergyError(f"{where}: unparsed .include")
            included = pathlib.Path(words[1].strip("'\""))
            read_netlist(included if included.is_absolute() else path.parent / included, library, top, seen)
        elif card == ".subckt":
            if current is not None:
                raise EnergyError(f"{where}: .subckt inside {current.name}")
            names, params = split_card(lower[len(".subckt"):], where)
            if not names:
                raise EnergyError(f"{where}: .subckt without a name")
            current = Subckt(names[0], names[1:], params, [], where)
        elif card == ".ends":
            if current is None:
                raise EnergyError(f"{where}: .ends outside any .subckt")
            library.setdefault(current.name, current)
            current = None
        elif card == ".param" and current is None and top is not None:
            continue
        elif card.startswith("."):
            raise EnergyError(f"{where}: unparsed card {line[:60]!r}")
        else:
            names, params = split_card(lower, where)
            if card[0] == "x":
                if len(names) < 2:
                    raise EnergyError(f"{where}: instance without a cell")
                element = Element(names[0], names[1:-1], names[-1], params, where)
            elif card[0] in PLAIN:
                if len(names) < 3:
                    raise EnergyError(f"{where}: {card} has fewer than two nets")
                element = Element(names[0], names[1:3], " ".join(names[3:]), params, where)
            else:
                raise EnergyError(f"{where}: unparsed device {line[:60]!r}")
            if current is not None:
                current.elements.append(element)
            elif top is not None:
                top.append(element)
            else:
                raise EnergyError(f"{where}: {card} outside any .subckt")
    if current is not None:
        raise EnergyError(f"{path.name}: .subckt {current.name} has no .ends")
    return library


# Flattening

@dataclasses.dataclass
class Mosfet:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    size: dict
    where: str


@dataclasses.dataclass
class Capacitor:
    name: str
    nets: tuple
    kind: str
    value: float
    where: str
    size: tuple = ()


@dataclasses.dataclass
class Circuit:
    mosfets: list
    mims: list
    capacitors: list
    sources: list


def flatten(top, library, wiring_files=()):
    """Kit devices and capacitors of the top-level elements, with ngspice's hierarchical net names.

    A capacitor from one of wiring_files is extracted wiring, any other is a wire estimate or a load.
    """
    circuit = Circuit([], [], [], [])
    wiring_names = {pathlib.Path(path).name for path in wiring_files}

    def net_name(net, mapping, path):
        if net == "0" or net == "gnd":
            return "0"
        if net in mapping:
            return mapping[net]
        return f"{path}.{net}" if path else net

    def expand(elements, mapping, scope, path, depth):
        if depth > 20:
            raise EnergyError(f"{path}: hierarchy deeper than 20 levels")
        for element in elements:
            full = f"{path}.{element.name}" if path else element.name
            nets = [net_name(net, mapping, path) for net in element.nets]
            kind = element.name[0]
            if kind == "c":
                value = evaluate(element.cell, scope, element.where) if element.cell else None
                if value is None or value < 0:
                    raise EnergyError(f"{element.where}: capacitor {element.name} without a value")
                origin = "wiring" if element.where.split(":")[0] in wiring_names else "estimate"
                circuit.capacitors.append(Capacitor(full, tuple(nets), origin, value, element.where))
            elif kind in ("v", "r"):
                circuit.sources.append(Element(full, nets, element.cell, element.params, element.where))
            elif element.cell in MOSFETS:
                if len(nets) != 4:
                    raise EnergyError(f"{element.where}: {element.name} has {len(nets)} nets, a MOSFET four")
                unknown = sorted(set(element.params) - set(MOSFET_PARAMETERS))
                if unknown:
                    raise EnergyError(f"{element.where}: unparsed MOSFET parameter {', '.join(unknown)}")
                size = {"nf": 1.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
                size.update({name: evaluate(value, scope, element.where) for name, value in element.params.items()})
                if "w" not in size or "l" not in size or size["w"] <= 0 or size["l"] <= 0 or size["nf"] < 1:
                    raise EnergyError(f"{element.where}: {element.name} without a width, length or finger count")
                circuit.mosfets.append(Mosfet(full, element.cell, *nets, size, element.where))
            elif element.cell == MIM:
                unknown = sorted(set(element.params) - {"w", "l"})
                if len(nets) != 2 or unknown or set(element.params) != {"w", "l"}:
                    raise EnergyError(f"{element.where}: unparsed MIM {element.name}")
                size = {name: evaluate(value, scope, element.where) for name, value in element.params.items()}
                circuit.mims.append(Capacitor(full, tuple(nets), "mim", 0.0, element.where, (size["w"], size["l"])))
            elif element.cell in library:
                cell = library[element.cell]
                if len(nets) != len(cell.ports):
                    raise EnergyError(f"{element.where}: {element.name} has {len(nets)} nets, {cell.name} "
                                      f"{len(cell.ports)} ports")
                unknown = sorted(set(element.params) - set(cell.params))
                if unknown:
                    raise EnergyError(f"{element.where}: {cell.name} has no parameter {', '.join(unknown)}")
                inner = {name: evaluate(value, {}, cell.where) for name, value in cell.params.items()}
                inner.update({name: evaluate(value, scope, element.where) for name, value in element.params.items()})
                expand(cell.elements, dict(zip(cell.ports, nets)), inner, full, depth + 1)
            else:
                raise EnergyError(f"{element.where}: unparsed device {element.name} of cell {element.cell!r}")

    expand(top, {}, {}, "", 0)
    return circuit


def supply_nets(circuit, extra=()):
    """Nets held by a DC source, directly or through a zero-volt sense source, and the named rails."""
    supplies = {"0"}
    constant = [source for source in circuit.sources
                if source.name.rsplit(".", 1)[-1][0] == "v" and source.cell and "(" not in source.cell]
    changed = True
    while changed:
        changed = False
        for source in constant:
            if any(net in supplies for net in source.nets) and not set(source.nets) <= supplies:
                supplies.update(source.nets)
                changed = True
    if len(supplies) == 1:
        raise EnergyError("no DC supply source in the netlist")
    return supplies | set(extra)


# Kit capacitance

def device_key(mosfet):
    return (mosfet.model, mosfet.size["w"], mosfet.size["l"], mosfet.size["nf"])


def kit_deck(circuit, header):
    """Deck with one instance of every MOSFET size and MIM size: showmod and print at the operating
    point, then a transient whose gate ramps give the charge of each MOSFET's gate over a full swing."""
    mosfets = sorted({device_key(mosfet) for mosfet in circuit.mosfets})
    mims = sorted({mim.size for mim in circuit.mims})
    lines = ["Kit capacitance parameters", header, "vrail rail 0 {vdd}"]

    # Channel of an NMOS at ground and of a PMOS at the rail, so each gate ramp switches its device on or off
    for index, (model, width, length, fingers) in enumerate(mosfets):
        channel = "rail" if "pfet" in model else "0"
        lines.append(f"vgate{index} gate{index} 0 pwl(0 0 {RAMP_START} 0 {RAMP_STOP} {{vdd}})")
        lines.append(f"xdev{index} {channel} gate{index} {channel} {channel} {model} "
                     f"w={width:.6g} l={length:.6g} nf={fingers:.6g}")
    for index, (width, length) in enumerate(mims):
        lines.append(f"xmim{index} 0 0 {MIM} w={width:.6g} l={length:.6g}")
    lines += [".control", "op"]
    for index, (model, *_) in enumerate(mosfets):
        lines.append(f"showmod m.xdev{index}.m{model} : {' '.join(MODEL_PARAMETERS)}")
    for index in range(len(mims)):
        lines.append(f"print @c.xmim{index}.c1[capacitance]")
    lines.append(f"save {' '.join(f'i(vgate{index})' for index in range(len(mosfets)))}" if mosfets else "save none")
    lines.append(f"tran 5p {RAMP_STOP * 1.1:.4g}")
    for index in range(len(mosfets)):
        lines.append(f"meas tran gate{index} integ i(vgate{index}) from=0 to={RAMP_STOP * 1.1:.4g}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), mosfets, mims


def read_kit_log(log, mosfets, mims):
    """Model parameters of each MOSFET size and the capacitance of each MIM size from the kit run's log."""
    parameters = {}
    current = None
    for line in log.splitlines():
        match = re.match(r"\s*model\s+xdev(\d+):(\S+)\s*$", line)
        if match:
            current = int(match.group(1))
            if current >= len(mosfets) or current in parameters:
                raise EnergyError(f"kit run: unexpected model block for xdev{current}")
            parameters[current] = {"bin": match.group(2)}
            continue
        match = re.match(r"\s*([a-z0-9]+)\s+(\S+)\s*$", line)
        if current is not None and match and match.group(1) in MODEL_PARAMETERS:
            try:
                value = float(match.group(2))
            except ValueError:
                raise EnergyError(f"kit run: xdev{current} {match.group(1)} is {match.group(2)!r}") from None
            if not math.isfinite(value):
                raise EnergyError(f"kit run: xdev{current} {match.group(1)} is not finite")
            parameters[current][match.group(1)] = value
    by_key = {}
    for index, key in enumerate(mosfets):
        missing = [name for name in MODEL_PARAMETERS if name not in parameters.get(index, {})]
        if missing:
            raise EnergyError(f"kit run: no {', '.join(missing[:4])} for {key[0]} w={key[1]} l={key[2]}")
        by_key[key] = parameters[index]
    values = {}
    for index, size in enumerate(mims):
        found = re.findall(rf"^@c\.xmim{index}\.c1\[capacitance\]\s*=\s*(\S+)", log, re.MULTILINE)
        if len(found) != 1:
            raise EnergyError(f"kit run: {len(found)} values for the MIM of {size[0]} by {size[1]} um")
        value = number(found[0], "kit run")
        if value <= 0:
            raise EnergyError(f"kit run: MIM of {size[0]} by {size[1]} um is {value}")
        values[size] = value
    charges = waveform.read_measures(log, [f"gate{index}" for index in range(len(mosfets))], EnergyError) \
        if mosfets else {}
    for index, key in enumerate(mosfets):
        # The source delivers the gate charge, so its current is negative
        charge = -charges[f"gate{index}"]
        if charge <= 0:
            raise EnergyError(f"kit run: gate charge {charge} of {key[0]} w={key[1]} l={key[2]}")
        by_key[key]["gate_charge"] = charge
    return by_key, values


def kit_capacitance(circuit, folder, vdd):
    """Run the kit deck at tt and return the model parameters by MOSFET size and the MIM values by size."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(waveform.SPICEINIT)
    text, mosfets, mims = kit_deck(circuit, corners.header(CORNER))
    progress(f"kit parameters of {len(mosfets)} MOSFET sizes and {len(mims)} MIM sizes at {CORNER}")
    log = waveform.simulate(folder, "kit", text, EnergyError)
    return read_kit_log(log, mosfets, mims)


def junction_factor(grading, potential, swing):
    """Mean of a junction's capacitance over a reverse bias from 0 to swing, against its zero-bias value."""
    if swing <= 0:
        return 1.0
    exponent = 1.0 - grading
    if abs(exponent) < 1e-9:
        return potential / swing * math.log(1 + swing / potential)
    return potential * ((1 + swing / potential) ** exponent - 1) / (exponent * swing)


def junction(area, perimeter, width, side, parameters, swing):
    """Large-signal capacitance of one diffusion (BSIM4 perMod 1: the perimeter includes the gate edge)."""
    area_cap = parameters[f"cj{side}"] * area * MICRO ** 2
    area_cap *= junction_factor(parameters[f"mj{side}"], parameters[f"pb{side}"], swing)
    if perimeter < width:
        edge, sidewall = perimeter, 0.0
    else:
        edge, sidewall = width, perimeter - width
    sidewall_cap = parameters[f"cjsw{side}"] * sidewall * MICRO
    sidewall_cap *= junction_factor(parameters[f"mjsw{side}"], parameters[f"pbsw{side}"], swing)
    edge_cap = parameters[f"cjswg{side}"] * edge * MICRO
    edge_cap *= junction_factor(parameters[f"mjswg{side}"], parameters[f"pbswg{side}"], swing)
    return area_cap + sidewall_cap + edge_cap


def oxide_capacitance(mosfet, parameters):
    """Gate oxide capacitance over the channel, with the model's dwc and dlc (F)."""
    size = mosfet.size
    width = (size["w"] - 2 * parameters["dwc"] / MICRO * size["nf"]) * MICRO
    length = (size["l"] - 2 * parameters["dlc"] / MICRO) * MICRO
    if width <= 0 or length <= 0:
        raise EnergyError(f"{mosfet.where}: {mosfet.name} has no channel left after dwc and dlc")
    return parameters["epsrox"] * EPSILON_0 / parameters["toxe"] * width * length


def mosfet_capacitance(mosfet, parameters, swing):
    """Capacitance that a MOSFET adds to each of its nets, in F.

    The gate takes the charge of a full swing of the gate with the channel at the bulk's rail, from the
    kit run, which holds the channel, overlap and fringe parts. The drain and source take their overlap,
    fringe and junctions from the model parameters, so an overlap counts at both of its nets.
    """
    size = mosfet.size
    width = (size["w"] - 2 * parameters["dwc"] / MICRO * size["nf"]) * MICRO
    found = {}

    def add(net, value):
        found[net] = found.get(net, 0.0) + value

    if not mosfet.gate == mosfet.drain == mosfet.source == mosfet.bulk:
        gate = parameters["gate_charge"] / swing
        bound = oxide_capacitance(mosfet, parameters) + (parameters["cgso"] + parameters["cgdo"]) * width
        if not 0.3 * bound < gate < 1.5 * bound:
            raise EnergyError(f"{mosfet.where}: gate capacitance {gate * 1e15:.3f} fF of {mosfet.name} is far "
                              f"from its oxide and overlap capacitance, {bound * 1e15:.3f} fF")
        add(mosfet.gate, gate)
    for net, overlap in ((mosfet.drain, parameters["cgdo"]), (mosfet.source, parameters["cgso"])):
        if net != mosfet.gate:
            add(net, (overlap + parameters["cf"]) * width)
    for net, side, area, perimeter in ((mosfet.drain, "d", size["ad"], size["pd"]),
                                       (mosfet.source, "s", size["as"], size["ps"])):
        if net != mosfet.bulk:
            add(net, junction(area, perimeter, size["w"], side, parameters, swing))
    return found


def node_capacitance(circuit, parameters, mims, swing):
    """Capacitance on every net, split into devices, MIMs and explicit capacitors (F)."""
    nodes = {}

    def add(net, part, value):
        nodes.setdefault(net, {"devices": 0.0, "mim": 0.0, "wiring": 0.0, "estimate": 0.0})[part] += value

    for mosfet in circuit.mosfets:
        for net, value in mosfet_capacitance(mosfet, parameters[device_key(mosfet)], swing).items():
            add(net, "devices", value)
    for mim in circuit.mims:
        for net in set(mim.nets):
            if len(set(mim.nets)) == 2:
                add(net, "mim", mims[mim.size])
    for capacitor in circuit.capacitors:
        if capacitor.nets[0] != capacitor.nets[1]:
            for net in capacitor.nets:
                add(net, capacitor.kind, capacitor.value)
    for mosfet in circuit.mosfets:
        for net in (mosfet.drain, mosfet.gate, mosfet.source, mosfet.bulk):
            add(net, "devices", 0.0)
    return nodes


# Waveforms

def read_raw(path, names=()):
    """Vectors of an ngspice binary raw file of one real plot, by lower-case name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise EnergyError(f"{path}: no such raw file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise EnergyError(f"{path}: no 'Binary:' section (set filetype=binary)")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    variables = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise EnergyError(f"{path}: unparsed variable line {line!r}")
            variables.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        else:
            fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise EnergyError(f"{path}: no variable or point count in the header") from None
    if fields.get("Flags", "") != "real":
        raise EnergyError(f"{path}: flags {fields.get('Flags')!r}, a real plot expected")
    if len(variables) != count or not variables or variables[0] != "time":
        raise EnergyError(f"{path}: {len(variables)} variables listed, {count} declared, time first")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise EnergyError(f"{path}: {len(body)} bytes of data, {8 * count * points} expected")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise EnergyError(f"{path}: a value is not finite")
    if points < 2 or np.any(np.diff(table[:, 0]) < 0):
        raise EnergyError(f"{path}: time does not increase")
    vectors = {name: table[:, index] for index, name in enumerate(variables)}
    missing = [name for name in names if name not in vectors]
    if missing:
        raise EnergyError(f"{path}: no vector {', '.join(missing[:5])}")
    return vectors


def rises(values, hysteresis):
    """(low, high) of every rise of a waveform, turning points found with the given hysteresis."""
    found = []
    values = np.asarray(values, dtype=float)
    if len(values) == 0:
        return found
    low = high = values[0]
    trend = None
    for value in values[1:]:
        if trend is None:
            low, high = min(low, value), max(high, value)
            if value - low >= hysteresis:
                trend, valley, peak = "up", low, value
            elif high - value >= hysteresis:
                trend, valley = "down", value
        elif trend == "up":
            if value > peak:
                peak = value
            elif peak - value >= hysteresis:
                found.append((valley, peak))
                trend, valley = "down", value
        else:
            if value < valley:
                valley = value
            elif value - valley >= hysteresis:
                trend, peak = "up", value
    if trend == "up":
        found.append((valley, peak))
    return found


def swings(time, values, vdd, start, stop):
    """Full rising swings and the sum of rise heights in VDD, over the window."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise EnergyError(f"fewer than two samples between {start} and {stop}")
    found = rises(values[inside], HYSTERESIS * vdd)
    full = sum(1 for low, high in found if low < FULL_LOW * vdd and high > FULL_HIGH * vdd)
    return full, sum(high - low for low, high in found) / vdd


# Groups

HALF = re.compile(r"^x[abd][12]_(.+)$")
HALF_GROUPS = (
    (r"(xclamp_.*|c)$", "clamps"),
    (r"(xearly_.*|early|xset_.*|set|xreset_.*|reset)$", "AND2s and early taps"),
    (r"(xshort_.*|xlong_.*|fall_s|fall_l|short|long)$", "delay paths"),
    (r"(xlatch_.*|q|qb)$", "latches with resets"),
    (r"(xfilter_.*|out|done)$", "filters"),
)
STAGE1_GROUPS = (
    (r"(xgate_.*|clamp)$", "header and decap"),
    (r"(qa|qba|qb|qbb)$", "latches with resets"),
    (r"(lp|ln)_[12]$", "delay paths"),
)
STAGE2_GROUPS = (
    (r"xgate\..*|clamp$", "header and decap"),
    (r"xhold\..*|(hp|hn|rstp|rstn)$", "holds"),
    (r"(xlatch[ab]|xreset[ab])\..*|(qa|qba|qb|qbb)$", "latches with resets"),
    (r"xxor[ab]\..*|decided[ab]$", "filters"),
    (r"xdelay\.(xc[pn]\..*|c[pn])$|(cp|cn)$", "clamps"),
    (r"xdelay\.(xe[pn]\..*|e[pn]|xa[sr]\..*|xb[sr]\..*)$|(sa|ra|sb|rb)$", "AND2s and early taps"),
    (r"xdelay\.(x[sl][pn]\..*|fall_[sl][pn]|[sl][pn])$", "delay paths"),
)
TOP_GROUPS = {
    "s2p": ("stage 1", "filters"), "s2n": ("stage 1", "filters"),
    "out_p": ("stage 2", "filters"), "out_n": ("stage 2", "filters"),
    "sleep": ("top level", "sequencer"), "clamp1": ("top level", "sequencer"),
    "clamp2": ("top level", "sequencer"), "ready": ("top level", "sequencer"),
    "hold": ("top level", "output clamp driver"),
}
BENCH = re.compile(r"^(in_p|in_n|clk|rst_n|en|\w+_source|loadp|loadn|xload[pn]\..*)$")
STAGES = ("stage 1", "stage 2", "top level")
GROUP_ORDER = ("clamps", "delay paths", "AND2s and early taps", "latches with resets", "filters", "holds",
               "header and decap", "sequencer", "output clamp driver", "inputs, clock and output loads")


def group_of(net):
    """(block, group) of a net, by the cell that drives it."""
    if net in TOP_GROUPS:
        return TOP_GROUPS[net]
    if BENCH.match(net):
        return "bench", "inputs, clock and output loads"
    if net.startswith("xseq."):
        return "top level", "sequencer"
    if net.startswith("xhold."):
        return "top level", "output clamp driver"
    if net.startswith("xs1."):
        local = net[4:]
        half = HALF.match(local)
        rules = HALF_GROUPS if half else STAGE1_GROUPS
        name = half.group(1) if half else local
        for pattern, group in rules:
            if re.match(pattern, name):
                return "stage 1", group
    if net.startswith("xs2."):
        for pattern, group in STAGE2_GROUPS:
            if re.match(pattern, net[4:]):
                return "stage 2", group
    return None


def assign_groups(nets, circuit):
    """Group of every net; an unnamed net of the extraction takes the group of its channel neighbours."""
    groups = {net: group_of(net) for net in nets}
    unnamed = [net for net, group in groups.items() if group is None and re.match(r"^xs1\.net_", net)]
    for net in unnamed:
        found = set()
        for mosfet in circuit.mosfets:
            for one, other in ((mosfet.drain, mosfet.source), (mosfet.source, mosfet.drain)):
                neighbour = groups.get(other) or group_of(other)
                if one == net and neighbour is not None:
                    found.add(neighbour)
        if len(found) == 1:
            groups[net] = found.pop()
        elif found:
            raise EnergyError(f"net {net} sits between groups {sorted(found)}")
    missing = sorted(net for net, group in groups.items() if group is None)
    if missing:
        raise EnergyError(f"{len(missing)} nets with no group: {', '.join(missing[:8])}")
    return groups


# Decks

def power_deck(header, deck=POWER_DECK, netlist=EXTRACTED):
    """A deck's title, the corner's models, its lines above the control block and the control block.

    Includes become absolute, and where netlist is given it replaces the schematic stage 1.
    """
    if not pathlib.Path(deck).is_file():
        raise EnergyError(f"{deck}: no such deck")
    lines = pathlib.Path(deck).read_text().splitlines()
    body, control, in_control, replaced = [], [], False, 0
    for line in lines[1:]:
        stripped = line.strip().lower()
        if stripped == ".control":
            in_control = True
        if in_control:
            control.append(line)
            if stripped == ".endc":
                in_control = False
            continue
        match = re.match(r"\.include\s+(\S+)$", line.strip())
        if match:
            if netlist is not None and match.group(1) == SCHEMATIC_STAGE1:
                line = f".include {netlist}"
                replaced += 1
            else:
                included = pathlib.Path(match.group(1))
                base = ROOT if netlist is not None else pathlib.Path(deck).parent
                line = f".include {included if included.is_absolute() else base / included}"
        body.append(line)
    if netlist is not None and replaced != 1:
        raise EnergyError(f"{deck}: no '.include {SCHEMATIC_STAGE1}' to replace by the extracted netlist")
    if not control:
        raise EnergyError(f"{deck}: no control block")
    return lines[0], header, body, control


def read_deck(body, wiring_files=()):
    """Flattened circuit of a deck's lines, with the kit's standard cells available."""
    library, top = {}, []
    read_netlist(CELLS, library)
    read_netlist(ROOT / "deck.sp", library, top, text="\n".join(body))
    return flatten(top, library, wiring_files)


def switched(nodes, vectors, nets, vdd, start, stop, conversions):
    """Capacitance, swings and switched capacitance per conversion of each net."""
    time = vectors["time"]
    found = {}
    for net in nets:
        full, height = swings(time, vectors[f"v({net})"], vdd, start, stop)
        capacitance = sum(nodes[net].values())
        found[net] = {"net": net, "capacitance": capacitance, "full": full / conversions,
                      "rise": height / conversions, "switched": capacitance * height / conversions, **nodes[net]}
    return found


def window(control):
    """Start and stop of the power measures of the deck's control block (s)."""
    found = set()
    for line in control:
        match = re.match(r"\s*meas\s+tran\s+\w+\s+avg\s+\S+\s+from=(\S+)\s+to=(\S+)", line, re.IGNORECASE)
        if match:
            found.add((number(match.group(1), "power window"), number(match.group(2), "power window")))
    if len(found) != 1:
        raise EnergyError(f"the power deck's measures give {len(found)} windows, one expected")
    start, stop = found.pop()
    if not stop > start:
        raise EnergyError("the power window ends before it starts")
    return start, stop


def transient_deck(title, header, body, control, nets, raw_name="energy.raw"):
    """Deck text that saves the nets' voltages beside the power measures and writes them as a binary raw."""
    saves = [f"save {' '.join(f'v({net})' for net in nets[index:index + 16])}" for index in range(0, len(nets), 16)]
    text = [title, header, f".include {CELLS}"] + body
    added = False
    for line in control:
        stripped = line.strip().lower()
        text.append(line)
        if stripped.startswith("save "):
            text += saves
        if stripped.startswith("tran "):
            text += ["set filetype=binary", f"write {raw_name}"]
            added = True
    if not added or not any(line.strip().lower().startswith("save ") for line in control):
        raise EnergyError("the power deck's control block has no save or tran line")
    return "\n".join(text) + "\n"


# Table

@dataclasses.dataclass
class Row:
    block: str
    group: str
    nodes: int
    capacitance: float
    switched: float
    mim: float = 0.0
    wiring: float = 0.0


def group_rows(node_rows):
    """Sum of the nodes of each group, in the order of the stages and groups."""
    sums = {}
    for node in node_rows:
        key = (node["block"], node["group"])
        row = sums.setdefault(key, Row(node["block"], node["group"], 0, 0.0, 0.0))
        row.nodes += 1
        row.capacitance += node["capacitance"]
        row.switched += node["switched"]
        row.mim += node.get("mim", 0.0) * node.get("rise", 0.0)
        row.wiring += (node.get("wiring", 0.0) + node.get("estimate", 0.0)) * node.get("rise", 0.0)
    order = {name: index for index, name in enumerate(STAGES + ("bench",))}
    groups = {name: index for index, name in enumerate(GROUP_ORDER)}
    return sorted(sums.values(), key=lambda row: (order[row.block], groups.get(row.group, len(groups)), row.group))


def largest(rows):
    """The row with the most switched capacitance."""
    if not rows:
        raise EnergyError("no group to compare")
    return max(rows, key=lambda row: row.switched)


def table_text(rows, measured, vdd, rate, conversions):
    energy = vdd ** 2
    lines = [f"{'block':10} {'group':30} {'nets':>5} {'C fF':>8} {'switched fF':>11} {'MIM fF':>7} {'wire fF':>7} "
             f"{'C VDD^2 pJ':>10} {'mW':>7} {'measured mW':>11} {'not explained mW':>16}"]
    for block in STAGES + ("bench",):
        inside = [row for row in rows if row.block == block]
        if not inside:
            continue
        for row in inside:
            lines.append(f"{block:10} {row.group:30} {row.nodes:5d} {row.capacitance * 1e15:8.1f} "
                         f"{row.switched * 1e15:11.1f} {row.mim * 1e15:7.1f} {row.wiring * 1e15:7.1f} "
                         f"{row.switched * energy * 1e12:10.3f} {row.switched * energy * rate * 1e3:7.3f}")
        total = sum(row.switched for row in inside)
        power = total * energy * rate * 1e3
        name = "all" if block in measured else "all, from the bench"
        line = (f"{block:10} {name:30} {sum(row.nodes for row in inside):5d} {'':8} {total * 1e15:11.1f} "
                f"{sum(row.mim for row in inside) * 1e15:7.1f} {sum(row.wiring for row in inside) * 1e15:7.1f} "
                f"{total * energy * 1e12:10.3f} {power:7.3f}")
        if block in measured:
            line += f" {measured[block]:11.3f} {measured[block] - power:16.3f}"
        lines.append(line)
    lines.append(f"{conversions} conversions at {rate / 1e6:.1f} MS/s, VDD {vdd:.3f} V")
    return "\n".join(lines)


def rst_text(rows, measured, vdd, rate, conversions, run):
    energy = vdd ** 2
    origin = {"stage 1": "extracted", "stage 2": "schematic", "top level": "schematic", "bench": "schematic"}
    text = ["Energy per conversion at tt", "~~~~~~~~~~~~~~~~~~~~~~~~~~~", "",
            f"Generated by scripts/energy.py ({run}); do not edit.", "",
            "Every net of both stages, the sequencer and the bench's drivers is counted. Its capacitance is "
            "the sum of:", "",
            "- the gates on it, each with the charge of a full gate swing while its channel sits at the rail "
            "of its bulk, from a transient of the kit's models at tt",
            "- the overlap, fringe and junction capacitance of the drains and sources on it, from the BSIM4 "
            "parameters that ngspice selects at tt (showmod of an operating-point run), each junction averaged "
            "over the swing",
            "- the MIMs, at the value that ngspice evaluates from the kit",
            "- the extracted wiring of stage 1, the estimated wire loads of stage 2 and the bench's loads", "",
            "A capacitance between two nets is counted in full at each of them. Every rise of a net between "
            f"turning points more than {HYSTERESIS:.0%} of VDD apart draws its capacitance times the rise times "
            "VDD from the supply, so a full swing costs C VDD². The rises are read from a transient of the "
            f"power bench (benches/power.sp) at tt over its power window of {conversions} conversions, in the "
            "same run that measures the block powers beside them. Stage 1 is its extracted layout and the rest "
            "is schematic. The MIM and wire columns give the part of the switched capacitance that MIMs and "
            "wiring (extracted, estimated or bench loads) carry.", "",
            ".. list-table:: Switched capacitance and energy per conversion at tt, "
            f"{rate / 1e6:.0f} MS/s, VDD {vdd:.2f} V", "   :header-rows: 1", ""]

    def row_lines(cells):
        return [(("   * - " if index == 0 else "     - ") + cell).rstrip() for index, cell in enumerate(cells)]

    text += row_lines(["Block", "Group", "Nets", "Switched C (fF)", "MIM (fF)", "Wire (fF)", "C VDD² (pJ)",
                       "Power (mW)", "Measured (mW)", "Not explained (mW)", "From"])
    for block in STAGES + ("bench",):
        inside = [row for row in rows if row.block == block]
        if not inside:
            continue
        for row in inside:
            text += row_lines([block, row.group, str(row.nodes), f"{row.switched * 1e15:.1f}",
                               f"{row.mim * 1e15:.1f}", f"{row.wiring * 1e15:.1f}",
                               f"{row.switched * energy * 1e12:.3f}", f"{row.switched * energy * rate * 1e3:.3f}",
                               "", "", origin[block]])
        total = sum(row.switched for row in inside)
        power = total * energy * rate * 1e3
        cells = [block, "all", str(sum(row.nodes for row in inside)), f"{total * 1e15:.1f}",
                 f"{sum(row.mim for row in inside) * 1e15:.1f}", f"{sum(row.wiring for row in inside) * 1e15:.1f}",
                 f"{total * energy * 1e12:.3f}", f"{power:.3f}"]
        if block in measured:
            cells += [f"{measured[block]:.3f}", f"{measured[block] - power:.3f}", origin[block]]
        else:
            cells[1] = "all, drawn from the bench's own sources"
            cells += ["", "", origin[block]]
        text += row_lines(cells)
    return "\n".join(text) + "\n"


# Run

def run_commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise EnergyError("git cannot name the commit of the run")
    changed = subprocess.run(["git", "status", "--porcelain", "--", "ip", "layout", "benches"], cwd=ROOT,
                             capture_output=True, text=True)
    suffix = " with local changes" if changed.stdout.strip() else ""
    return f"make energy at tt, the circuit of commit {result.stdout.strip()}{suffix}"


def analyse(out, netlist=EXTRACTED, deck=POWER_DECK):
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    vdd = float(corners.corners()[CORNER]["vdd"])
    for path in (netlist, deck, CELLS):
        if not pathlib.Path(path).is_file():
            raise EnergyError(f"{path}: no such file")

    # Read and flatten the circuit of the power deck
    title, header, body, control = power_deck(corners.header(CORNER), deck, netlist)
    progress(f"reading {deck} with {netlist}")
    circuit = read_deck(body, wiring_files=[netlist])
    progress(f"{len(circuit.mosfets)} MOSFETs, {len(circuit.mims)} MIMs, {len(circuit.capacitors)} capacitors")

    # Capacitance of every net
    parameters, mims = kit_capacitance(circuit, out / "kit", vdd)
    nodes = node_capacitance(circuit, parameters, mims, vdd)
    rails = {net for net in nodes if net.endswith(".vddv")}
    supplies = supply_nets(circuit, rails)
    nets = sorted(net for net in nodes if net not in supplies)
    groups = assign_groups(nets, circuit)

    # Transient of the power deck, saving every net
    start, stop = window(control)
    progress(f"transient of {pathlib.Path(deck).name} at {CORNER}, {len(nets)} nets saved")
    folder = out / "transient"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(waveform.SPICEINIT)
    log = waveform.simulate(folder, "energy", transient_deck(title, header, body, control, nets), EnergyError)
    measures = waveform.read_measures(log, ["power_mw", "stage1_mw", "stage2_mw", "sequencer_mw", "top_mw"],
                                      EnergyError)
    vectors = read_raw(folder / "energy.raw", [f"v({net})" for net in nets])

    # Count rises and sum each group
    progress("counting rises")
    conversions, _ = swings(vectors["time"], vectors["v(in_p)"], vdd, start, stop)
    if conversions < 1:
        raise EnergyError("no input edge in the power window")
    rate = conversions / (stop - start)
    found = switched(nodes, vectors, nets, vdd, start, stop, conversions)
    node_rows = [dict(found[net], block=groups[net][0], group=groups[net][1]) for net in nets]
    rows = group_rows(node_rows)
    measured = {"stage 1": measures["stage1_mw"], "stage 2": measures["stage2_mw"],
                "top level": measures["sequencer_mw"] + measures["top_mw"]}
    parts = sum(measured.values())
    if abs(parts - measures["power_mw"]) > 0.01 * measures["power_mw"]:
        raise EnergyError(f"block powers add up to {parts:.3f} mW, the supply gives {measures['power_mw']:.3f} mW")

    # Write the nets, the table and the summary
    with open(out / "nodes.csv", "w") as handle:
        handle.write("net,block,group,capacitance_ff,devices_ff,mim_ff,wiring_ff,estimate_ff,"
                     "full_swings_per_conversion,rise_per_conversion_vdd,switched_ff\n")
        for node in sorted(node_rows, key=lambda node: -node["switched"]):
            handle.write(f"{node['net']},{node['block']},{node['group']},{node['capacitance'] * 1e15:.3f},"
                         f"{node['devices'] * 1e15:.3f},{node['mim'] * 1e15:.3f},{node['wiring'] * 1e15:.3f},"
                         f"{node['estimate'] * 1e15:.3f},{node['full']:.3f},{node['rise']:.3f},"
                         f"{node['switched'] * 1e15:.3f}\n")
    return rows, measured, vdd, rate, conversions, measures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "energy"))
    parser.add_argument("--doc", help="also write the generated table to this .rst file")
    arguments = parser.parse_args(argv)
    try:
        run = run_commit()
        rows, measured, vdd, rate, conversions, measures = analyse(arguments.out)
        text = table_text(rows, measured, vdd, rate, conversions)
        print(f"{SOURCE}; stage 1 extracted, stage 2 schematic")
        print(text)
        for block in STAGES:
            inside = [row for row in rows if row.block == block]
            print(f"largest group of {block}: {largest(inside).group}")
        print(f"supply {measures['power_mw']:.3f} mW, {measures['power_mw'] / rate * 1e9:.2f} pJ per conversion")
        rst = rst_text(rows, measured, vdd, rate, conversions, run)
        (pathlib.Path(arguments.out) / "energy.rst").write_text(rst)
        if arguments.doc:
            pathlib.Path(arguments.doc).write_text(rst)
            progress(f"wrote {arguments.doc}")
    except EnergyError as error:
        print(f"energy: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

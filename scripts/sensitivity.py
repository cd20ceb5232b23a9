#!/usr/bin/env python3
"""TDA offset sensitivity study"""

import argparse
import csv
import dataclasses
import json
import math
import pathlib
import re
import resource
import subprocess
import sys
import threading
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import corners  # noqa: E402
import waveform  # noqa: E402

ROOT = corners.ROOT
IP = ROOT / "ip"
STAGE_FILES = (IP / "tda_stage1.sp", IP / "tda_stage2.sp")
TOP_FILE = IP / "tda_top.sp"
CELLS = (pathlib.Path(corners.PDK_ROOT) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
         / "spice" / "sky130_fd_sc_hd.spice")

KIT = "sky130_fd_pr__"
MOS_TYPES = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt", "pfet_01v8_hvt")
MIM_TYPE = "cap_mim_m3_1"

PICO = 1e-12
NANO = 1e-9
FEMTO = 1e-15

# Stimulus (s)
FIRST_EDGE = 2e-9
CLAMP_RELEASE = 1e-9
PERIOD = 4e-9
HIGH = 2.5e-9
EDGE = 50e-12
SOURCE_OHMS = 200
LOAD_CAP = "20f"

# Conversions (ps of IN_N against IN_P), the warm-up not measured
WARM_UP = 0.0
MEASURED = (-2.0, 2.0)
PROBES = ("in_p", "in_n", "out_p", "out_n")

# Perturbations (V, F)
# Every net probe stays in the deck at 1e-21 F, so that one netlist serves every run.
SHIFT = 0.01
PROBE_CAP = 1e-15
IDLE_CAP = 1e-21

# Runs
STEP_PS = 5.0
FINE_STEP_PS = 1.0
PARTS = 2
STEP_CHECKED = 5
STEP_AGREEMENT = 0.03
STEP_FLOOR_PS = 0.005
RESTORED_PS = 1e-4

# Blocks of a stage and the group each one's devices go to
SKIPPED_BLOCKS = {"tda_gate": "power gate (header, decap, sleep and kick control, clamp driver), "
                              "static while the stage is awake"}
BLOCK_GROUPS = {"tda_delay": "delay paths", "tda_latch": "latches", "tda_latch_reset": "latches",
                "tda_xor": "filters", "tda_hold": "holds"}
CLAMP_BLOCK = "tda_delay"
HALF_BLOCK = "tda_half"
HALF_GROUPS = {"tda_nand2": "clamps", "tda_latch_core": "latches", "tda_xor": "filters"}
CLAMP_PORT = "clamp_n"

# Dummy halves of stage 1: a half with its input on ground is a dummy. Its clamp gate then holds its
# early tap low, so both latch inputs stay low whatever the other ports carry.
DUMMY = "dummy half"
DUMMY_REASON = "dummy halves of stage 1, static because their inputs (IN and LONG_OTHER) are held at ground"
DUMMY_INPUTS = ("in", "long_other")
DUMMY_OUTPUTS = ("long", "q", "qb", "out")
# largest swing of a dummy node after the first input edge, in VDD
DUMMY_SWING = 0.05

# Offset budgets (ps) and the groups each one covers
BUDGETS = (
    ("stage 1 clamps", 0.5, ("stage 1 clamps",)),
    ("stage 1 delay paths", 0.5, ("stage 1 delay paths",)),
    ("stage 1 latches and filters", 0.8, ("stage 1 latches", "stage 1 filters")),
    ("stage 2", 1.0, ("stage 2",)),
    ("total", 1.5, ("",)),
)


CONVENTION = ("Each MOSFET's threshold is moved by 10 mV in the direction that weakens it (delvto +10 mV on an "
              "NMOS, -10 mV on a PMOS), one device at a time, and each signal net gets 1 fF to ground, one net "
              "at a time. A sensitivity is the change of the input-referred offset, the input t(IN_N) - t(IN_P) "
              "at zero output, in ps. A device's offset sigma is its sensitivity times its sigma(Vth) from the "
              "kit's mismatch expression, or for a MIM its net's ps per fF times its sigma(C). Groups and the "
              "total add in RSS.")


class NetlistError(Exception):
    pass


class MeasureError(Exception):
    pass


def progress(message):
    print(f"sensitivity: {message}", file=sys.stderr, flush=True)


# Expressions

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
TOKEN = re.compile(r"(?P<number>(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?P<suffix>meg|mil|[tgkmunpfa])?[a-z]*"
                   r"|(?P<name>[a-z_][a-z0-9_]*)|(?P<operator>\*\*|[-+*/^(),])|(?P<space>\s+)")
FUNCTIONS = ("sqrt", "abs", "min", "max", "exp", "log", "agauss", "gauss")


def evaluate(text, lookup, draw=0.0):
    """Value of a SPICE number or {expression}, with names from lookup and AGAUSS at draw sigma."""
    source = text.strip().lower().replace("{", "").replace("}", "")
    if not source:
        raise NetlistError(f"empty value {text!r}")
    python = []
    position = 0
    while position < len(source):
        match = TOKEN.match(source, position)
        if not match:
            raise NetlistError(f"unparsed expression {text!r} at {source[position:]!r}")
        position = match.end()
        if match.group("number"):
            python.append(repr(float(match.group("number")) * SUFFIXES.get(match.group("suffix"), 1.0)))
        elif match.group("name"):
            name = match.group("name")
            if source[position:].lstrip().startswith("("):
                if name not in FUNCTIONS:
                    raise NetlistError(f"unknown function {name} in {text!r}")
                python.append(name)
            else:
                python.append(repr(float(lookup(name))))
        elif match.group("operator"):
            python.append({"^": "**"}.get(match.group("operator"), match.group("operator")))
    functions = {
        "sqrt": math.sqrt, "abs": abs, "min": min, "max": max, "exp": math.exp, "log": math.log,
        "agauss": lambda nominal, spread, sigmas: nominal + draw * spread / sigmas,
        "gauss": lambda nominal, spread, sigmas: nominal * (1 + draw * spread / sigmas),
    }
    try:
        value = eval(" ".join(python), {"__builtins__": {}}, functions)
    except (SyntaxError, TypeError, ZeroDivisionError, ValueError) as error:
        raise NetlistError(f"cannot evaluate {text!r}: {error}") from None
    value = float(value)
    if not math.isfinite(value):
        raise NetlistError(f"{text!r} is not finite")
    return value


class Scope:
    """Parameters evaluated on demand, with a fallback for names defined elsewhere."""

    def __init__(self, raw, fallback=None, draw=0.0):
        self.raw = raw
        self.fallback = fallback
        self.draw = draw
        self.values = {}
        self.busy = set()

    def __call__(self, name):
        if name in self.values:
            return self.values[name]
        if name in self.raw:
            if name in self.busy:
                raise NetlistError(f"parameter {name} depends on itself")
            self.busy.add(name)
            self.values[name] = evaluate(self.raw[name], self, self.draw)
            self.busy.discard(name)
            return self.values[name]
        if self.fallback is not None:
            return self.fallback(name)
        raise NetlistError(f"unknown parameter {name}")


# Netlist reading

def logical_lines(path):
    """Lines of a SPICE file with comments dropped and continuations joined, each with its line number."""
    joined = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
        text = re.split(r"\s[$;]|^;", line, maxsplit=1)[0].rstrip()
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}:{number}: continuation before any line")
            joined[-1][1] += " " + stripped[1:]
        else:
            joined.append([number, stripped])
    return [(number, text) for number, text in joined]


def tokens(text, where):
    """Split a card on blanks outside braces, with name=value kept as one token."""
    text = re.sub(r"\s*=\s*", "=", text)
    found, current, depth = [], "", 0
    for character in text:
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth < 0:
                raise NetlistError(f"{where}: unbalanced braces")
        if character.isspace() and depth == 0:
            if current:
                found.append(current)
            current = ""
        else:
            current += character
    if depth:
        raise NetlistError(f"{where}: unbalanced braces")
    if current:
        found.append(current)
    return found


def split_card(text, where):
    """Positional words and name=value parameters of one card."""
    words, params = [], {}
    for token in tokens(text, where):
        if "=" in token:
            name, _, value = token.partition("=")
            if not name or not value:
                raise NetlistError(f"{where}: unparsed parameter {token!r}")
            params[name] = value
        elif params:
            raise NetlistError(f"{where}: {token!r} after the parameters")
        else:
            words.append(token)
    return words, params


def assignments(text):
    """name = value pairs of a .param card, where a value may run over several words."""
    starts = list(re.finditer(r"([a-z_][a-z0-9_]*)\s*=(?!=)", text))
    found = {}
    for index, match in enumerate(starts):
        end = starts[index + 1].start() if index + 1 < len(starts) else len(text)
        found[match.group(1)] = text[match.end():end].strip()
    return found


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


# Terminal counts of the plain elements a stage may hold
PLAIN = {"c": 2, "r": 2, "l": 2, "v": 2, "i": 2, "d": 2}


def read_netlist(path, library=None, follow=True, seen=None):
    """Subcircuits of a SPICE file and its .include files, the first definition of each kept."""
    path = pathlib.Path(path).resolve()
    library = {} if library is None else library
    seen = set() if seen is None else seen
    if path in seen:
        return library
    seen.add(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    current = None
    for number, line in logical_lines(path):
        where = f"{path.name}:{number}"
        lower = line.lower()
        words = lower.split()
        card = words[0]
        if card == ".include":
            if len(words) != 2:
                raise NetlistError(f"{where}: unparsed .include")
            if follow:
                read_netlist(path.parent / words[1].strip("'\""), library, follow, seen)
        elif card == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside {current.name}")
            names, params = split_card(lower[len(".subckt"):], where)
            if not names:
                raise NetlistError(f"{where}: .subckt without a name")
            current = Subckt(names[0], names[1:], params, [], where)
        elif card == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends outside any .subckt")
            library.setdefault(current.name, current)
            current = None
        elif current is None:
            raise NetlistError(f"{where}: {card} outside any .subckt")
        elif card == ".param":
            current.params.update(assignments(lower[len(".param"):]))
        elif card[0] == "x":
            names, params = split_card(lower, where)
            if len(names) < 2:
                raise NetlistError(f"{where}: instance without a cell")
            current.elements.append(Element(names[0], names[1:-1], names[-1], params, where))
        elif card[0] in PLAIN:
            names, params = split_card(lower, where)
            count = PLAIN[card[0]]
            if len(names) < count + 1:
                raise NetlistError(f"{where}: {card} has fewer than {count} nets")
            current.elements.append(Element(names[0], names[1:count + 1], "", params, where))
        else:
            raise NetlistError(f"{where}: unparsed line {line[:60]!r}")
    if current is not None:
        raise NetlistError(f"{path.name}: .subckt {current.name} has no .ends")
    return library


# Flattening

@dataclasses.dataclass
class Device:
    path: str
    type: str
    w: float
    l: float
    nf: int
    nets: tuple
    chain: tuple
    group: str = ""
    sigma: float = math.nan

    @property
    def mos(self):
        return self.type in MOS_TYPES

    @property
    def pmos(self):
        return self.type.startswith("pfet")

    @property
    def spice_name(self):
        return f"m.{self.path}.m{KIT}{self.type}"


@dataclasses.dataclass(frozen=True)
class Level:
    name: str
    cell: str
    ports: tuple


GLOBAL_NETS = {"0": "0", "gnd": "0"}


def flatten(library, cell, path, nets, params, chain=(), found=None):
    """Kit devices below one instance, with their flattened nets and the chain of instances above them."""
    found = {"devices": [], "nets": {}} if found is None else found
    if cell not in library:
        raise NetlistError(f"{path}: unknown cell {cell}")
    subckt = library[cell]
    if len(nets) != len(subckt.ports):
        raise NetlistError(f"{path}: {len(nets)} nets for the {len(subckt.ports)} ports of {cell}")
    for name in params:
        if name not in subckt.params:
            raise NetlistError(f"{path}: {cell} has no parameter {name}")
    scope = Scope(dict(subckt.params, **{name: repr(value) for name, value in params.items()}))
    mapping = dict(zip(subckt.ports, nets))
    chain = chain + (Level(path, cell, tuple(nets)),)

    def net(name):
        if name in mapping:
            return mapping[name]
        return GLOBAL_NETS.get(name, f"{path}.{name}")

    for element in subckt.elements:
        child = f"{path}.{element.name}"
        child_nets = tuple(net(name) for name in element.nets)
        if not element.cell:
            for name in child_nets:
                found["nets"].setdefault(name, [])
            continue
        try:
            values = {name: evaluate(value, scope) for name, value in element.params.items()}
        except NetlistError as error:
            raise NetlistError(f"{element.where}: {error}") from None
        if element.cell.startswith(KIT):
            kind = element.cell[len(KIT):]
            if kind not in MOS_TYPES + (MIM_TYPE,):
                raise NetlistError(f"{element.where}: kit cell {element.cell} is not covered by the study")
            expected = 4 if kind in MOS_TYPES else 2
            if len(child_nets) != expected:
                raise NetlistError(f"{element.where}: {kind} needs {expected} nets, has {len(child_nets)}")
            for size in ("w", "l"):
                if size not in values:
                    raise NetlistError(f"{element.where}: {kind} without {size}")
            device = Device(child, kind, values["w"], values["l"], int(round(values.get("nf", 1))), child_nets,
                            chain + (Level(child, element.cell, child_nets),))
            index = len(found["devices"])
            found["devices"].append(device)
            for terminal, name in enumerate(child_nets):
                found["nets"].setdefault(name, []).append((index, terminal))
        else:
            flatten(library, element.cell, child, child_nets, values, chain, found)
    return found


# Design

@dataclasses.dataclass
class Design:
    lines: list
    stages: list
    devices: list
    skipped: list
    nets: list
    net_groups: dict
    quiet: list = dataclasses.field(default_factory=list)


def stage_group(device, stage, library):
    """Role group of one device from the block it sits in, or None for a skipped block."""
    if len(device.chain) < 3:
        return f"{stage} other"
    block = device.chain[1]
    if block.cell in SKIPPED_BLOCKS:
        return None
    if block.cell == HALF_BLOCK:
        if block.ports[library[HALF_BLOCK].ports.index("in")] == "0":
            return None
        part = device.chain[2].cell if len(device.chain) > 3 else ""
        return f"{stage} {HALF_GROUPS.get(part, 'delay paths')}"
    if block.cell == CLAMP_BLOCK:
        ports = library[CLAMP_BLOCK].ports
        if CLAMP_PORT not in ports:
            raise NetlistError(f"{CLAMP_BLOCK} has no port {CLAMP_PORT}")
        clamp = block.ports[ports.index(CLAMP_PORT)]
        if clamp in device.chain[2].ports:
            return f"{stage} clamps"
    return f"{stage} {BLOCK_GROUPS.get(block.cell, block.cell.removeprefix('tda_'))}"


def skip_reason(device):
    """Reason for leaving a skipped device out, one per kind of static block."""
    block = device.chain[1]
    if block.cell == HALF_BLOCK:
        return DUMMY, DUMMY_REASON
    if block.cell in SKIPPED_BLOCKS:
        return block.cell, SKIPPED_BLOCKS[block.cell]
    raise NetlistError(f"{device.path}: skipped in {block.cell}, which has no reason")


def skipped_text(skipped):
    """One sentence that counts the skipped devices and gives each block's reason."""
    kinds = {}
    for device in skipped:
        kinds.setdefault(skip_reason(device), set()).add(device.chain[1].name)
    parts = []
    for (kind, reason), paths in kinds.items():
        count = sum(1 for device in skipped if skip_reason(device)[0] == kind)
        noun = "devices in" if kind == DUMMY else f"devices of {kind} in"
        parts.append(f"{count} {noun} {', '.join(sorted(paths))}, the {reason}")
    return f"Skipped: {'; '.join(parts)}." if parts else "Skipped: no device."


def check_dummies(library, skipped, connections, devices):
    """Each dummy half must have both inputs on ground and drive no studied device."""
    ports = library[HALF_BLOCK].ports
    halves = {device.chain[1].name: device.chain[1] for device in skipped if device.chain[1].cell == HALF_BLOCK}
    quiet = []
    for path, level in sorted(halves.items()):
        for port in DUMMY_INPUTS:
            name = level.ports[ports.index(port)]
            if name != "0":
                raise NetlistError(f"dummy half {path}: {port.upper()} is on {name}, not on ground")
        for port in DUMMY_OUTPUTS:
            name = level.ports[ports.index(port)]
            if name == "0":
                raise NetlistError(f"dummy half {path}: {port.upper()} is on ground")
            touched = [devices[index].path for index, _ in connections.get(name, []) if devices[index].group]
            if touched:
                raise NetlistError(f"dummy half {path}: {port.upper()} ({name}) reaches {touched[0]}")
            quiet.append(name)
    return quiet


def format_value(value):
    return f"{value:.6g}"


def sort_devices(library, stages):
    """Flatten the stages and sort their devices into groups, their nets into studied and static ones."""
    devices, skipped, connections = [], [], {}
    for stage in stages:
        found = flatten(library, stage["cell"], stage["path"], tuple(stage["nets"]), stage["params"])
        offset = len(devices)
        for device in found["devices"]:
            group = stage_group(device, stage["name"], library)
            if group is None:
                skipped.append(device)
            else:
                device.group = group
            devices.append(device)
        for name, touches in found["nets"].items():
            connections.setdefault(name, []).extend((index + offset, terminal) for index, terminal in touches)

    # Check the dummies before their ports are taken as static, because a live net on a dummy's
    # port would otherwise drop out of the study.
    quiet = check_dummies(library, skipped, connections, devices)

    # Keep every net that a studied device touches, less supplies and the ports of skipped blocks
    static = {"0", "vdd"}
    for device in skipped:
        static.update(device.chain[1].ports)
    nets, net_groups = [], {}
    for name, touches in connections.items():
        live = [(devices[index], terminal) for index, terminal in touches if devices[index].group]
        if name in static or not live:
            continue
        drivers = [device for device, terminal in live if device.mos and terminal in (0, 2)]
        net_groups[name] = (drivers or [device for device, _ in live])[0].group
        nets.append(name)
    studied = [device for device in devices if device.group]
    for device in studied:
        if device.type == MIM_TYPE and not any(name in net_groups for name in device.nets):
            raise NetlistError(f"{device.path}: no studied net on the MIM")
    return studied, skipped, nets, net_groups, quiet


def read_design():
    """Stage instances of the top level, the deck lines that connect them and every device and net of the study."""
    library = {}
    stage_cells = []
    for path in STAGE_FILES:
        read_netlist(path, library)
        if path.stem not in library:
            raise NetlistError(f"{path.name} defines no subckt {path.stem}")
        stage_cells.append(path.stem)
    top_library = read_netlist(TOP_FILE, follow=False)
    if "tda_top" not in top_library:
        raise NetlistError(f"{TOP_FILE.name} defines no subckt tda_top")
    top = top_library["tda_top"]

    # Map the top level's nets onto the deck
    def deck_net(name):
        return "0" if name in ("vss", "0", "gnd") else name

    stages, lines = [], []
    for number, cell in enumerate(stage_cells, start=1):
        found = [element for element in top.elements if element.cell == cell]
        if len(found) != 1:
            raise NetlistError(f"tda_top holds {len(found)} instances of {cell}, one expected")
        element = found[0]
        ports = library[cell].ports
        if len(element.nets) != len(ports):
            raise NetlistError(f"{element.where}: {len(element.nets)} nets for the {len(ports)} ports of {cell}")
        for needed in ("sleep", "clamp_n", "in_p", "in_n", "out_p", "out_n"):
            if needed not in ports:
                raise NetlistError(f"{cell} has no port {needed}")
        nets = []
        for port, name in zip(ports, element.nets):
            nets.append({"sleep": "0", "clamp_n": "clamp"}.get(port, deck_net(name)))
        params = {name: evaluate(value, Scope(top.params)) for name, value in element.params.items()}
        stages.append({"name": f"stage {number}", "path": element.name, "cell": cell, "nets": nets,
                       "params": params, "ports": ports})
        settings = " ".join(f"{name}={format_value(value)}" for name, value in params.items())
        lines.append(f"{element.name} {' '.join(nets)} {cell} {settings}".rstrip())
    first, second = stages

    def pair(stage, a, b):
        return stage["nets"][stage["ports"].index(a)], stage["nets"][stage["ports"].index(b)]

    if pair(first, "out_p", "out_n") != pair(second, "in_p", "in_n"):
        raise NetlistError("tda_top does not feed stage 1's outputs to stage 2's inputs")

    # Copy the top level's output clamps with their gates held off
    outputs = pair(second, "out_p", "out_n")
    clamps = [element for element in top.elements if element.cell.startswith(KIT)
              and len(element.nets) == 4 and {element.nets[0], element.nets[2]} & set(outputs)]
    if len(clamps) != 2:
        raise NetlistError(f"tda_top holds {len(clamps)} kit devices on OUT_P and OUT_N, two clamps expected")
    for element in clamps:
        drain, _, source, bulk = (deck_net(name) for name in element.nets)
        settings = " ".join(f"{name}={format_value(evaluate(value, Scope(top.params)))}"
                            for name, value in element.params.items())
        lines.append(f"{element.name} {drain} 0 {source} {bulk} {element.cell} {settings}")

    studied, skipped, nets, net_groups, quiet = sort_devices(library, stages)
    return Design(lines, stages, studied, skipped, nets, net_groups, quiet)


# Kit mismatch

class Kit:
    """Mismatch expressions of the kit's devices, read from the combined continuous models."""

    def __init__(self, corner):
        folder = corners.COMBINED / "continuous"
        self.globals = {}
        for _, line in logical_lines(folder / "models_global.spice"):
            if line.lower().startswith(".param"):
                self.globals.update(assignments(line.lower()[len(".param"):]))
        cap = corners.corners()[corner].get("cap", "nom")
        self.cap = {}
        for _, line in logical_lines(folder / f"parameters_cap_{cap}.spice"):
            if line.lower().startswith(".param"):
                self.cap.update(assignments(line.lower()[len(".param"):]))
        self.devices = {}
        self.read_devices(folder / "models_fet.spice", MOS_TYPES, "delvto")
        self.read_devices(folder / "models_capacitors.spice", (MIM_TYPE,), "c")
        missing = [kind for kind in MOS_TYPES + (MIM_TYPE,) if kind not in self.devices]
        if missing:
            raise NetlistError(f"kit models without {', '.join(missing)}")

    def read_devices(self, path, kinds, wanted):
        current = None
        for number, line in logical_lines(path):
            lower = line.lower()
            words = lower.split()
            if words[0] == ".subckt" and words[1].removeprefix(KIT) in kinds:
                names, params = split_card(lower[len(".subckt"):], f"{path.name}:{number}")
                current = {"params": params, "expression": None}
                self.devices[names[0].removeprefix(KIT)] = current
            elif current is None:
                continue
            elif words[0] == ".ends":
                if current["expression"] is None:
                    raise NetlistError(f"{path.name}:{number}: no {wanted} in the device")
                current = None
            elif words[0] == ".param":
                current["params"].update(assignments(lower[len(".param"):]))
            elif current["expression"] is None and words[0][0] in "mc":
                current["expression"] = assignments(lower).get(wanted)

    def constant(self, name):
        if name in ("mismatch_factor", "mc_mm_switch", "corner_factor", "process_mc_factor"):
            return 1.0
        if name == "mc_pr_switch" or name.endswith("_mc") or name.startswith("sw_vth0_"):
            return 0.0
        if name in self.globals:
            return Scope(self.globals, self.constant)(name)
        if name in self.cap:
            return Scope(self.cap, self.constant)(name)
        raise NetlistError(f"kit parameter {name} is not known to the study")

    def value(self, kind, draw, **sizes):
        device = self.devices[kind]
        raw = dict(device["params"], **{name: repr(value) for name, value in sizes.items()})
        return evaluate(device["expression"], Scope(raw, self.constant, draw), draw)

    def sigma_vth(self, kind, w, l, nf=1):
        """sigma(Vth) in V: the part of delvto that multiplies AGAUSS, at one sigma."""
        return abs(self.value(kind, 1.0, w=w, l=l, nf=nf, mult=1) - self.value(kind, 0.0, w=w, l=l, nf=nf, mult=1))

    def mim(self, w, l):
        """Capacitance and sigma(C) in F of one MIM."""
        nominal = self.value(MIM_TYPE, 0.0, w=w, l=l, mult=1)
        return nominal, abs(self.value(MIM_TYPE, 1.0, w=w, l=l, mult=1) - nominal)


# Offset measurement

def conversions():
    return (WARM_UP,) + MEASURED


def stop_time():
    return FIRST_EDGE + len(conversions()) * PERIOD


def pulse_points(shifts_ps):
    points = ["0 0"]
    for index, shift in enumerate(shifts_ps):
        rise = FIRST_EDGE + index * PERIOD + shift * PICO
        fall = rise + HIGH
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {{vdd}}", f"{fall:.6e} {{vdd}}", f"{fall + EDGE:.6e} 0"]
    return " ".join(points)


def fit_offset(input_difference, output_difference):
    """Gain and input-referred offset (the input at zero output) of the best-fit line."""
    x, y = np.asarray(input_difference, float), np.asarray(output_difference, float)
    if len(x) < 2 or len(x) != len(y) or np.ptp(x) == 0:
        raise MeasureError(f"{len(x)} conversions with {len(set(x.tolist()))} inputs, two distinct inputs needed")
    slope, intercept = np.polyfit(x, y, 1)
    if not slope > 0:
        raise MeasureError(f"best-fit gain {slope:.3g} is not positive")
    return float(slope), float(-intercept / slope)


def conversion_edges(waves, vdd, count):
    """Rising VDD/2 crossing of every probe in each conversion window."""
    time = waves["time"]
    rises = {name: waveform.crossings(time, waves[f"v({name})"], vdd / 2, True) for name in PROBES}
    for name in ("in_p", "in_n"):
        if len(rises[name]) != count:
            raise MeasureError(f"{len(rises[name])} rising edges of {name}, {count} conversions expected")
    starts = np.minimum(rises["in_p"], rises["in_n"])
    stops = np.append(starts[1:], time[-1])
    edges = {name: rises[name] for name in ("in_p", "in_n")}
    for name in ("out_p", "out_n"):
        found = []
        for k, (start, stop) in enumerate(zip(starts, stops)):
            inside = rises[name][(rises[name] >= start) & (rises[name] < stop)]
            if len(inside) != 1:
                raise MeasureError(f"conversion {k}: {len(inside)} rising edges of {name} between "
                                   f"{start / NANO:.3f} and {stop / NANO:.3f} ns, one expected")
            found.append(inside[0])
        edges[name] = np.array(found)
    return edges


def measure(path, vdd):
    """Gain and offset (ps) of one run, from its conversions after the warm-up."""
    waves = waveform.read(path, MeasureError, columns=[f"v({name})" for name in PROBES], merge_repeats=True)
    edges = conversion_edges(waves, vdd, len(conversions()))
    skip = len(conversions()) - len(MEASURED)
    gain, offset = fit_offset((edges["in_n"] - edges["in_p"])[skip:] / PICO,
                              (edges["out_n"] - edges["out_p"])[skip:] / PICO)
    return gain, offset


# Jobs and decks

@dataclasses.dataclass
class Job:
    kind: str
    target: str
    device: Device = None
    probe: int = -1
    label: str = ""
    value: float = math.nan
    gain: float = math.nan
    error: str = ""

    @property
    def shift(self):
        return -SHIFT if self.device is not None and self.device.pmos else SHIFT


def deck(design, corner, step_ps, jobs):
    vdd = corners.corners()[corner]["vdd"]
    shifts = conversions()
    probes = "\n".join(f"cprobe{index} {name} 0 {IDLE_CAP:g}" for index, name in enumerate(design.nets))
    saved = " ".join(f"v({name})" for name in PROBES + tuple(design.quiet))

    # Write one run per job. The original delvto is kept in the const plot, which destroy all leaves, and
    # every perturbed parameter is echoed back, so that an alter that missed fails its run.
    control = []
    for number, job in enumerate(jobs):
        control.append(f"* run {number}: {job.kind} {job.target}")
        if job.kind == "device":
            name = f"@{job.device.spice_name}[delvto]"
            control += ["destroy all", f"let original = {name}", f"echo sensitivity run {number} original $&original",
                        f"let shifted = original {'-' if job.shift < 0 else '+'} {abs(job.shift):g}",
                        f"alter {name} = $&shifted",
                        f"let check = {name}", f"echo sensitivity run {number} set $&check"]
        elif job.kind == "net":
            name = f"cprobe{job.probe}"
            control += [f"alter {name} = {PROBE_CAP:g}", f"let check = @{name}[capacitance]",
                        f"echo sensitivity run {number} set $&check"]
        control += [f"tran {step_ps:g}p {stop_time():.6e}", f"wrdata run{number}.dat {saved}", "destroy all"]
        if job.kind == "device":
            control += [f"alter {name} = $&original", f"let check = {name}",
                        f"echo sensitivity run {number} back $&check"]
        elif job.kind == "net":
            control += [f"alter {name} = {IDLE_CAP:g}", f"let check = @{name}[capacitance]",
                        f"echo sensitivity run {number} back $&check"]
        control.append(f"echo sensitivity run {number} done")
    stage_lines = "\n".join(design.lines)
    return f"""* TDA offset sensitivity at {corner}
{corners.header(corner)}
.include {STAGE_FILES[0]}
.include {STAGE_FILES[1]}
.include {CELLS}

* supplies: the output load buffers have their own
vdd vdd 0 {{vdd}}
vload vload 0 {{vdd}}

* clamps released before the warm-up conversion, as the sequencer does, so stage 2's holds start cleared
vclamp clamp 0 pwl(0 0 {CLAMP_RELEASE:.6e} 0 {CLAMP_RELEASE + EDGE:.6e} {{vdd}})

* inputs through the source impedance
vinp in_p_source 0 pwl({pulse_points([0.0] * len(shifts))})
rinp in_p_source in_p {SOURCE_OHMS}
vinn in_n_source 0 pwl({pulse_points(shifts)})
rinn in_n_source in_n {SOURCE_OHMS}

* stages awake, output clamps held off, as connected in tda_top
{stage_lines}

* loads: a buf_4 input and 20 fF on each output
xloadp out_p 0 0 vload vload loadp sky130_fd_sc_hd__buf_4
xloadn out_n 0 0 vload vload loadn sky130_fd_sc_hd__buf_4
cloadp out_p 0 {LOAD_CAP}
cloadn out_n 0 {LOAD_CAP}

* net probes, idle until altered
{probes}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save {" ".join(PROBES + tuple(design.quiet))}
{chr(10).join(control)}
.endc
.end
""", vdd


MARKER = re.compile(r"^sensitivity run (\d+) (original|set|back|done)\s*(\S*)")


def run_part(design, corner, step_ps, jobs, folder, label, lock):
    """Run one list of jobs in one ngspice process, measuring each run as its waveform is written."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("run*.dat"):
        old.unlink()
    (folder / ".spiceinit").write_text(waveform.SPICEINIT)
    text, vdd = deck(design, corner, step_ps, jobs)
    (folder / "sensitivity.sp").write_text(text)
    checks = {}
    with open(folder / "sensitivity.log", "w") as log, open(folder / "sensitivity.err", "w") as errors:
        process = subprocess.Popen(["ngspice", "-b", "sensitivity.sp"], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=errors, text=True)
        for line in process.stdout:
            log.write(line)
            found = MARKER.match(line.strip())
            if not found:
                continue
            number, step, value = int(found.group(1)), found.group(2), found.group(3)
            job = jobs[number]
            if step != "done":
                try:
                    checks[(number, step)] = float(value)
                except ValueError:
                    checks[(number, step)] = math.nan
                continue
            settle(job, number, checks, folder, vdd, design.quiet)
            where = f"{label} run {number + 1}/{len(jobs)} {job.label}"
            with lock:
                if job.error:
                    progress(f"{where}: FAILED: {job.error}")
                elif number and not math.isnan(jobs[0].value):
                    progress(f"{where}: offset {job.value:+.4f} ps, {job.value - jobs[0].value:+.4f} ps")
                else:
                    progress(f"{where}: offset {job.value:+.4f} ps, gain {job.gain:.3f}")
        code = process.wait()
    stderr = (folder / "sensitivity.err").read_text()
    problems = [line for line in stderr.splitlines() if re.search(r"error|abort", line, re.I)]
    for number, job in enumerate(jobs):
        if code != 0:
            job.error = job.error or f"ngspice exited with {code} (see {folder}/sensitivity.err)"
        elif problems:
            job.error = job.error or f"ngspice reported {problems[0]!r} (see {folder}/sensitivity.err)"
        elif math.isnan(job.value) and not job.error:
            job.error = f"no run (see {folder}/sensitivity.log)"


def check_quiet(path, vdd, quiet):
    """Largest swing of the dummy halves' nodes from the first input edge on, which must stay small."""
    waves = waveform.read(path, MeasureError, columns=[f"v({name})" for name in quiet], merge_repeats=True)
    after = waves["time"] >= FIRST_EDGE
    for name in quiet:
        values = waves[f"v({name})"][after]
        if np.ptp(values) > DUMMY_SWING * vdd:
            raise MeasureError(f"dummy node {name} swings {1000 * np.ptp(values):.0f} mV, so the dummy is not static")


def settle(job, number, checks, folder, vdd, quiet=()):
    """Check that the perturbation was applied and undone, then measure the run."""
    if job.kind == "device":
        original = checks.get((number, "original"), math.nan)
        expected = {"set": original + job.shift, "back": original}
        tolerance = {"rel_tol": 1e-4, "abs_tol": 1e-7}
    elif job.kind == "net":
        expected = {"set": PROBE_CAP, "back": IDLE_CAP}
        tolerance = {"rel_tol": 1e-4}
    else:
        expected, tolerance = {}, {}
    for step, value in expected.items():
        seen = checks.get((number, step), math.nan)
        if not math.isclose(seen, value, **tolerance):
            job.error = f"the perturbed parameter reads {seen:g} at '{step}', {value:g} expected"
            return
    try:
        job.gain, job.value = measure(folder / f"run{number}.dat", vdd)
        if job.kind == "baseline" and quiet:
            check_quiet(folder / f"run{number}.dat", vdd, quiet)
    except MeasureError as error:
        job.error = str(error)


def run_parts(design, corner, step_ps, parts, runs):
    lock = threading.Lock()
    threads = []
    for index, jobs in enumerate(parts):
        label = f"part {index + 1}" if len(parts) > 1 else "step check"
        thread = threading.Thread(target=run_part,
                                  args=(design, corner, step_ps, jobs, pathlib.Path(runs) / label.replace(" ", "_"),
                                        label, lock))
        thread.start()
        threads.append(thread)
    for thread in threads:
        thread.join()


def baseline():
    return Job("baseline", "none", label="baseline")


def main_jobs(design, count=PARTS):
    """Every device and net job, split over the parts with a baseline at each end of each part."""
    work = []
    for device in design.devices:
        if device.mos:
            job = Job("device", device.path, device=device)
            job.label = f"{device.path} ({device.type}, {1000 * job.shift:+g} mV)"
            work.append(job)
    for index, name in enumerate(design.nets):
        work.append(Job("net", name, probe=index, label=f"net {name} (+1 fF)"))
    parts = [[baseline()] for _ in range(count)]
    for index, job in enumerate(work):
        parts[index % count].append(job)
    for part in parts:
        part.append(baseline())
    return parts, work


# Results

@dataclasses.dataclass
class Row:
    name: str
    kind: str
    type: str
    w: float
    l: float
    nf: int
    sigma: float
    sigma_unit: str
    sensitivity: float
    sensitivity_unit: str
    contribution: float
    group: str


def build_rows(design, jobs, reference):
    by_target = {(job.kind, job.target): job for job in jobs}
    rows, per_net = [], {}
    for name in design.nets:
        job = by_target[("net", name)]
        per_net[name] = job.value - reference
        rows.append(Row(name, "net", "", math.nan, math.nan, 0, math.nan, "", per_net[name], "ps/fF", math.nan,
                        design.net_groups[name]))
    for device in design.devices:
        if device.mos:
            job = by_target[("device", device.path)]
            sensitivity = job.value - reference
            rows.append(Row(device.path, "device", device.type, device.w, device.l, device.nf,
                            1000 * device.sigma, "mV", sensitivity, "ps/10mV",
                            abs(sensitivity) * device.sigma / SHIFT, device.group))
        else:
            net = next(name for name in device.nets if name in per_net)
            rows.append(Row(device.path, "device", device.type, device.w, device.l, device.nf,
                            device.sigma / FEMTO, "fF", per_net[net], "ps/fF",
                            abs(per_net[net]) * device.sigma / FEMTO, device.group))
    return rows


def group_table(rows):
    devices = [row for row in rows if row.kind == "device"]
    names = list(dict.fromkeys(row.group for row in devices))
    table = []
    for name in names:
        members = [row for row in devices if row.group == name]
        largest = max(members, key=lambda row: row.contribution)
        table.append((name, len(members), math.sqrt(sum(row.contribution ** 2 for row in members)), largest))
    return table


def budget_table(rows):
    devices = [row for row in rows if row.kind == "device"]
    table = []
    for name, budget, prefixes in BUDGETS:
        members = [row for row in devices if any(row.group.startswith(prefix) for prefix in prefixes)]
        table.append((name, math.sqrt(sum(row.contribution ** 2 for row in members)), budget))
    return table


def number(value, spec):
    return "" if isinstance(value, float) and math.isnan(value) else format(value, spec)


SUMMARY_KEYS = ("corner", "run", "skipped", "step", "cpu")
CSV_COLUMNS = ("name", "kind", "type", "w_um", "l_um", "nf", "sigma", "sigma_unit", "sensitivity",
               "sensitivity_unit", "offset_sigma_ps", "group")


def read_rows(path):
    """Rows of a sensitivity.csv written by an earlier run."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    with open(path, newline="") as handle:
        records = list(csv.reader(handle))
    if not records or tuple(records[0]) != CSV_COLUMNS:
        raise NetlistError(f"{path}:1: header is not {','.join(CSV_COLUMNS)}")

    def real(text, where):
        try:
            return float(text) if text else math.nan
        except ValueError:
            raise NetlistError(f"{where}: unparsed number {text!r}") from None

    rows = []
    for number, record in enumerate(records[1:], start=2):
        where = f"{path.name}:{number}"
        if len(record) != len(CSV_COLUMNS):
            raise NetlistError(f"{where}: {len(record)} fields, {len(CSV_COLUMNS)} expected")
        name, kind, kind_type, w, l, nf, sigma, sigma_unit, sensitivity, unit, contribution, group = record
        if kind not in ("device", "net") or not group:
            raise NetlistError(f"{where}: unparsed row {','.join(record)[:60]!r}")
        row = Row(name, kind, kind_type, real(w, where), real(l, where), int(nf or 0), real(sigma, where), sigma_unit,
                  real(sensitivity, where), unit, real(contribution, where), group)
        if kind == "device" and not (math.isfinite(row.contribution) and math.isfinite(row.sensitivity)):
            raise NetlistError(f"{where}: device {name} without its sensitivity and offset sigma")
        rows.append(row)
    if not any(row.kind == "device" for row in rows):
        raise NetlistError(f"{path}: no device rows")
    return rows


def ratio_table(rows, other_rows):
    """Offset sigma of each group against the same group of another corner's run."""
    other = {name: rss for name, _, rss, _ in group_table(other_rows)}
    missing = [name for name, _, _, _ in group_table(rows) if name not in other]
    if missing:
        raise NetlistError(f"group {missing[0]} is not in the other run")
    table = [(name, rss, other[name], rss / other[name]) for name, _, rss, _ in group_table(rows)]
    total, other_total = budget_table(rows)[-1][1], budget_table(other_rows)[-1][1]
    table.append(("total", total, other_total, total / other_total))
    return table


def write_outputs(out, rows, summary, against=None):
    out.mkdir(parents=True, exist_ok=True)
    (out / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    with open(out / "sensitivity.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(CSV_COLUMNS)
        for row in rows:
            writer.writerow([row.name, row.kind, row.type, number(row.w, ".4g"), number(row.l, ".4g"),
                             row.nf or "", number(row.sigma, ".4g"), row.sigma_unit, number(row.sensitivity, ".5g"),
                             row.sensitivity_unit, number(row.contribution, ".4g"), row.group])
    with open(out / "groups.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("group", "devices", "offset_sigma_ps", "largest"))
        for name, count, rss, largest in group_table(rows):
            writer.writerow((name, count, f"{rss:.4g}", largest.name))
        total = budget_table(rows)[-1][1]
        writer.writerow(("total", sum(1 for row in rows if row.kind == "device"), f"{total:.4g}", ""))
    (out / "table.rst").write_text(rst(rows, summary, against))
    progress(f"wrote {out / 'sensitivity.csv'}, {out / 'groups.csv'} and {out / 'table.rst'}")


def rst_table(caption, heads, body):
    lines = [f".. list-table:: {caption}", "   :header-rows: 1", ""]
    for cells in [heads] + body:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


SIZE_TABLE_FLOOR_PS = 0.05


def size_table(rows):
    """Each MOSFET type and size once, with its sigma(Vth) and the largest contribution among its devices."""
    sizes = {}
    for row in rows:
        if row.kind != "device" or row.sigma_unit != "mV":
            continue
        key = (row.type, f"{row.w:g}/{row.l:g}")
        count, sigma, worst = sizes.get(key, (0, row.sigma, 0.0))
        sizes[key] = (count + 1, sigma, max(worst, row.contribution))
    table = [(kind, size, count, sigma, worst) for (kind, size), (count, sigma, worst) in sizes.items()
             if worst >= SIZE_TABLE_FLOOR_PS]
    return sorted(table, key=lambda entry: -entry[4])


def rst(rows, summary, against=None):
    run = summary["run"]
    title = f"Offset sensitivity at {summary['corner']}"
    text = [title, "~" * len(title), "",
            f"Generated by scripts/sensitivity.py ({run}); do not edit.", "",
            CONVENTION, "",
            f"{summary['skipped']}", "",
            f"{summary['step']}", ""]
    body = [[name, str(count), f"{rss:.3f}", largest.name] for name, count, rss, largest in group_table(rows)]
    text.append(rst_table("Offset sigma per group (ps)", ["Group", "Devices", "Offset sigma", "Largest"], body))
    body = [[name, f"{rss:.3f}", f"{budget:g}"] for name, rss, budget in budget_table(rows)]
    text.append(rst_table("Offset sigma against the budgets (ps)", ["Budget", "Offset sigma", "Budget"], body))
    if against is not None:
        other, other_rows = against
        body = [[name, f"{rss:.3f}", f"{other_rss:.3f}", f"{ratio:.2f}"]
                for name, rss, other_rss, ratio in ratio_table(rows, other_rows)]
        text.append(rst_table(f"Offset sigma per group at {summary['corner']} against {other} (ps)",
                              ["Group", summary["corner"], other, "Ratio"], body))
    largest = sorted((row for row in rows if row.kind == "device"), key=lambda row: -row.contribution)[:10]
    body = [[row.name, row.type, f"{row.w:g}/{row.l:g}", f"{row.sigma:.3g} {row.sigma_unit}",
             f"{row.sensitivity:+.3f} {row.sensitivity_unit}", f"{row.contribution:.3f}"] for row in largest]
    text.append(rst_table("Largest contributors", ["Device", "Type", "W/L (um)", "Sigma", "Sensitivity",
                                                   "Offset sigma (ps)"], body))
    body = [[kind, size, str(count), f"{sigma:.3g} mV", f"{worst:.3f}"] for kind, size, count, sigma, worst in size_table(rows)]
    text.append(rst_table(f"sigma(Vth) from the kit's expression at each MOSFET size, for sizes that carry at least "
                          f"{SIZE_TABLE_FLOOR_PS:g} ps", ["Type", "W/L (um)", "Devices", "sigma(Vth)",
                                                          "Largest offset sigma (ps)"], body))
    text.append(f"{summary['cpu']}\n")
    return "\n".join(text)


def print_summary(rows):
    print(CONVENTION)
    print()
    print(f"{'group':40s} {'devices':>7s} {'sigma ps':>9s}  largest")
    for name, count, rss, largest in group_table(rows):
        print(f"{name:40s} {count:7d} {rss:9.3f}  {largest.name} ({largest.contribution:.3f} ps)")
    print()
    print(f"{'budget':40s} {'sigma ps':>9s} {'budget ps':>9s}")
    for name, rss, budget in budget_table(rows):
        print(f"{name:40s} {rss:9.3f} {budget:9.2f}")
    print()
    print("largest contributors:")
    largest = sorted((row for row in rows if row.kind == "device"), key=lambda row: -row.contribution)[:10]
    for row in largest:
        print(f"  {row.name:36s} {row.type:14s} {row.w:g}/{row.l:g} um  sigma {row.sigma:.3g} {row.sigma_unit}"
              f"  {row.sensitivity:+.3f} {row.sensitivity_unit}  {row.contribution:.3f} ps")


# Step check

def step_check(design, corner, runs, rows, jobs, reference, fine_step_ps):
    """Rerun the baseline and the largest device contributors at a finer step and compare."""
    by_target = {job.target: job for job in jobs if job.kind == "device"}
    largest = sorted((row for row in rows if row.kind == "device" and row.name in by_target),
                     key=lambda row: -row.contribution)[:STEP_CHECKED]
    fine = [baseline()] + [Job("device", row.name, device=by_target[row.name].device,
                               label=by_target[row.name].label) for row in largest]
    progress(f"step check: baseline and {len(largest)} devices at tran {fine_step_ps:g}p")
    run_parts(design, corner, fine_step_ps, [fine], runs)
    failed = [job for job in fine if job.error]
    if failed:
        return [f"step check {job.label}: {job.error}" for job in failed], "The step check failed.", len(fine)
    lines, worst, problems = [], 0.0, []
    for row, job in zip(largest, fine[1:]):
        coarse = row.sensitivity
        finer = job.value - fine[0].value
        difference = coarse - finer
        worst = max(worst, abs(difference) / max(abs(finer), STEP_FLOOR_PS / STEP_AGREEMENT))
        lines.append(f"{row.name} {coarse:+.4f} against {finer:+.4f} ps per 10 mV")
        if abs(difference) > max(STEP_AGREEMENT * abs(finer), STEP_FLOOR_PS):
            problems.append(f"step check {row.name}: {coarse:+.4f} ps at {STEP_PS:g} ps step, "
                            f"{finer:+.4f} ps at {fine_step_ps:g} ps")
    lines.append(f"baseline offset {reference:+.4f} against {fine[0].value:+.4f} ps")
    verdict = "agree" if not problems else "DISAGREE"
    text = (f"Step check: tran {STEP_PS:g}p and {fine_step_ps:g}p {verdict} on the baseline and the "
            f"{len(largest)} largest device contributors (largest difference {100 * worst:.1f}% against a limit "
            f"of {100 * STEP_AGREEMENT:g}% or {STEP_FLOOR_PS:g} ps): " + "; ".join(lines) + ".")
    return problems, text, len(fine)


# Main

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(corners.corners()))
    parser.add_argument("--out", default=str(ROOT / "build" / "sensitivity"))
    parser.add_argument("--runs", help="folder for the ngspice runs (default OUT/CORNER/runs)")
    parser.add_argument("--parts", type=int, default=PARTS, help="ngspice processes to share the runs")
    parser.add_argument("--list", action="store_true", help="print the devices and nets of the study and stop")
    parser.add_argument("--fine-step", type=float, default=FINE_STEP_PS, metavar="PS",
                        help=f"finer step of the step check (default {FINE_STEP_PS:g})")
    parser.add_argument("--against", metavar="CORNER", choices=sorted(corners.corners()),
                        help="add the ratio of each group to that corner's run in the same --out folder")
    parser.add_argument("--render", action="store_true",
                        help="write the tables again from this corner's saved results, without ngspice")
    arguments = parser.parse_args(argv)
    corner = arguments.corner
    out = pathlib.Path(arguments.out) / corner
    runs = pathlib.Path(arguments.runs or out / "runs")
    against = None
    if arguments.against:
        against = (arguments.against, read_rows(pathlib.Path(arguments.out) / arguments.against / "sensitivity.csv"))

    # Render the saved results again
    if arguments.render:
        rows = read_rows(out / "sensitivity.csv")
        try:
            summary = json.loads((out / "summary.json").read_text())
        except (OSError, ValueError) as error:
            raise NetlistError(f"{out / 'summary.json'}: {error}") from None
        missing = [key for key in SUMMARY_KEYS if not isinstance(summary.get(key), str)]
        if missing:
            raise NetlistError(f"{out / 'summary.json'}: no {', '.join(missing)}")
        if summary["corner"] != corner:
            raise NetlistError(f"{out / 'summary.json'} is of corner {summary['corner']}, not {corner}")
        write_outputs(out, rows, summary, against)
        print_summary(rows)
        return 0

    for old in ("sensitivity.csv", "groups.csv", "table.rst", "summary.json"):
        (out / old).unlink(missing_ok=True)
    started, used = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)

    # Read the design and the kit
    design = read_design()
    kit = Kit(corner)
    for device in design.devices:
        if device.mos:
            device.sigma = kit.sigma_vth(device.type, device.w, device.l, device.nf)
        else:
            device.sigma = kit.mim(device.w, device.l)[1]
    mos = sum(1 for device in design.devices if device.mos)
    progress(f"{mos} MOSFETs, {len(design.devices) - mos} MIMs and {len(design.nets)} nets in "
             f"{', '.join(stage['path'] for stage in design.stages)}")
    skipped = skipped_text(design.skipped)
    progress(skipped)
    if arguments.list:
        for device in design.devices:
            sigma = f"{1000 * device.sigma:.2f} mV" if device.mos else f"{device.sigma / FEMTO:.4f} fF"
            print(f"{device.path:36s} {device.type:14s} W {device.w:<6g} L {device.l:<5g} nf {device.nf:<3d} "
                  f"sigma {sigma:10s} {device.group}")
        for name in design.nets:
            print(f"net {name:32s} {design.net_groups[name]}")
        return 0

    # Share the jobs over the ngspice processes
    parts, work = main_jobs(design, arguments.parts)
    progress(f"{len(work)} runs and {2 * arguments.parts} baselines in {arguments.parts} ngspice processes, tran {STEP_PS:g}p, "
             f"runs in {runs}")
    run_parts(design, corner, STEP_PS, parts, runs)
    problems = [f"{job.label}: {job.error}" for part in parts for job in part if job.error]
    baselines = [job.value for part in parts for job in (part[0], part[-1])]
    if not problems and max(baselines) - min(baselines) > RESTORED_PS:
        problems.append("baselines differ ("
                        + ", ".join(f"{value:+.6f}" for value in baselines) + " ps), so a perturbation stayed")
    for device in design.devices:
        if device.mos and not any(job.device is device for job in work):
            problems.append(f"{device.path}: no run")
    if problems:
        for line in problems:
            print(f"FAIL {line}")
        return 1
    reference = baselines[0]
    progress(f"baseline offset {reference:+.4f} ps, gain {parts[0][0].gain:.3f}")

    # Tabulate, then check the step on the largest contributors
    rows = build_rows(design, work, reference)
    problems, step_text, checked = step_check(design, corner, runs, rows, work, reference, arguments.fine_step)
    progress(step_text)
    elapsed = time.monotonic() - started
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (used.ru_utime + used.ru_stime)
    cpu_text = (f"ngspice CPU time {cpu:.0f} s over {len(work) + 2 * arguments.parts + checked} runs, "
                f"{elapsed:.0f} s elapsed.")
    summary = {"corner": corner, "skipped": skipped, "step": step_text, "cpu": cpu_text,
               "run": f"schematic, corner {corner}, tran {STEP_PS:g}p, baseline offset {reference:+.4f} ps, "
                      f"gain {parts[0][0].gain:.2f}"}
    write_outputs(out, rows, summary, against)
    print_summary(rows)
    print()
    print(skipped)
    print(cpu_text)
    for line in problems:
        print(f"FAIL {line}")
    return 1 if problems else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (NetlistError, MeasureError) as error:
        print(f"sensitivity: error: {error}", file=sys.stderr)
        sys.exit(1)

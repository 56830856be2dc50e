"""Flat lists of the MOS devices and resistors of a SPICE netlist, with ngspice's hierarchical net names."""

import re
from dataclasses import dataclass
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
RESISTOR_MODELS = {"rppd", "rhigh", "rsil"}
KIT_DEVICES = MOS_MODELS | RESISTOR_MODELS | {"cap_cmim"}
GROUND = {"0", "gnd"}


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Mos:
    path: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str


@dataclass(frozen=True)
class Resistor:
    path: str
    model: str
    ends: tuple


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list


def read_lines(path, seen=()):
    """Logical lines of a file with its .include files read in, comments and continuations joined."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist file {path} is missing")
    text = path.read_text(errors="replace")
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s\$\s.*$|;.*$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    # read project includes, leave the kit's models out
    result = []
    inside_control = False
    for line in lines:
        first = line.split()[0].lower()
        if first == ".control":
            inside_control = True
        if inside_control:
            inside_control = first != ".endc"
            continue
        match = re.match(r"""\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if match:
            other = Path(match[1])
            if not other.is_absolute():
                other = path.parent / other
            if "/libs.tech/" in str(other) or other in seen:
                continue
            result += read_lines(other, (*seen, path))
        else:
            result.append(line)
    return result


def parse(lines):
    """The subcircuits and the top-level instances of a list of logical lines."""
    subcircuits, top, stack = {}, [], []
    for line in lines:
        words = line.split()
        first = words[0].lower()
        if first == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            stack.append(Subcircuit(words[1].lower(), ports, []))
        elif first == ".ends":
            if not stack:
                raise NetlistError(f"unmatched .ends: {line}")
            part = stack.pop()
            subcircuits[part.name] = part
        elif first[0] == "x":
            nodes = [word.lower() for word in re.split(r"\s+(?=\w+\s*=)", line)[0].split()[1:]]
            if len(nodes) < 2:
                raise NetlistError(f"instance with no subcircuit: {line}")
            (stack[-1].instances if stack else top).append((first, nodes[:-1], nodes[-1]))
    if stack:
        raise NetlistError(f".subckt {stack[-1].name} has no .ends")
    return subcircuits, top


def flatten(subcircuits, top, resistors=None):
    """Every MOS under the top-level instances, with nets named as ngspice names them.

    Kit resistors are appended to the list resistors where one is given.
    """
    devices = []

    def walk(instances, prefix, nets):
        for name, nodes, model in instances:
            path = prefix + name
            if model in MOS_MODELS:
                if len(nodes) != 4:
                    raise NetlistError(f"{path}: a MOS needs four nodes, has {nodes}")
                devices.append(Mos(path, model, *(nets(node) for node in nodes)))
                continue
            if model in RESISTOR_MODELS and resistors is not None:
                if len(nodes) != 3:
                    raise NetlistError(f"{path}: a resistor needs three nodes, has {nodes}")
                resistors.append(Resistor(path, model, (nets(nodes[0]), nets(nodes[1]))))
                continue
            if model in KIT_DEVICES:
                continue
            part = subcircuits.get(model)
            if part is None:
                raise NetlistError(f"{path}: {model} is neither a subcircuit of the netlist nor a kit device")
            if len(part.ports) != len(nodes):
                raise NetlistError(f"{path}: {model} has {len(part.ports)} ports, the instance {len(nodes)} nodes")
            mapping = dict(zip(part.ports, (nets(node) for node in nodes)))

            def inner(node, mapping=mapping, path=path):
                if node in GROUND:
                    return "0"
                return mapping.get(node, f"{path}.{node}")

            walk(part.instances, path + ".", inner)

    walk(top, "", lambda node: "0" if node in GROUND else node)
    return devices


def mos_devices(paths):
    lines = []
    for path in paths:
        lines += read_lines(path)
    return flatten(*parse(lines))


def resistors_of(paths, subcircuit, instance):
    """Every kit resistor of one subcircuit, as if it were placed as the given instance."""
    lines = []
    for path in paths:
        lines += read_lines(path)
    subcircuits, _ = parse(lines)
    part = subcircuits.get(subcircuit.lower())
    if part is None:
        raise NetlistError(f"no subcircuit {subcircuit} in {', '.join(map(str, paths))}")
    found = []
    flatten(subcircuits, [(instance, [f"{instance}.{port}" for port in part.ports], part.name)], found)
    return found

from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

from esguard.errors import InputError


# the kit's MOS models, 1 for a device that conducts with its gate high
MODELS = {"sg13_lv_nmos": 1, "sg13_hv_nmos": 1, "sg13_lv_pmos": 0, "sg13_hv_pmos": 0}
DIRECTIONS = ("I", "O", "B", "P", "G")


@dataclass
class Line:
    number: int
    text: str


class Transistor(NamedTuple):
    name: str
    on: int
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    parameters: tuple


class Element(NamedTuple):
    """A two-terminal device: a resistor or capacitor with its value, or a diode with its model."""
    name: str
    first: str
    second: str
    value: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    number: int
    directions: dict = field(default_factory=dict)
    transistors: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    diodes: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    spelling: dict = field(default_factory=dict)
    lines: dict = field(default_factory=dict)

    def net(self, name):
        return self.spelling.setdefault(name.lower(), name)


@dataclass
class Flat:
    name: str
    ports: list
    directions: dict
    transistors: list
    resistors: list
    capacitors: int
    diodes: int


def logical_lines(path):
    """The statements of a CDL file with their first line numbers, continuations joined, comments dropped."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: CDL file not found")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise InputError(f"{path}: not a UTF-8 text file") from None
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped:
            continue
        if stripped.startswith("+"):
            if not lines:
                raise InputError(f"{path}:{number}: continuation line with no statement before it")
            lines[-1].text += " " + stripped[1:].strip()
        elif stripped.upper().startswith("*.PININFO") or not stripped.startswith("*"):
            lines.append(Line(number, stripped))
    return lines


def split_parameters(tokens):
    """Tokens before the first NAME=VALUE, and whether every token after it is one too."""
    for index, token in enumerate(tokens):
        if "=" in token:
            return tokens[:index], all("=" in rest and not rest.startswith("=") for rest in tokens[index:])
    return tokens, True


def transistor(subcircuit, name, nets, model, parameters):
    drain, gate, source, bulk = (subcircuit.net(net) for net in nets)
    subcircuit.transistors.append(Transistor(name, MODELS[model.lower()], drain, gate, source, bulk, model,
                                             tuple(parameters)))


def read_device(subcircuit, line, where):
    tokens = line.text.split()
    name = tokens[0]
    if name.lower() in subcircuit.lines:
        raise InputError(f"{where}: device {name} is named twice in {subcircuit.name}")
    subcircuit.lines[name.lower()] = line
    head, tidy = split_parameters(tokens)
    if not tidy:
        raise InputError(f"{where}: cannot read {line.text!r}")
    kind = name[0].upper()
    parameters = tokens[len(head):]

    if kind == "M":
        if len(head) != 6:
            raise InputError(f"{where}: {name}: expected MNAME D G S B MODEL, got {line.text!r}")
        if head[5].lower() not in MODELS:
            raise InputError(f"{where}: {name}: model {head[5]} is not one of the kit's MOS models "
                             f"({', '.join(MODELS)})")
        transistor(subcircuit, name, head[1:5], head[5], parameters)
    elif kind in "RC":
        if not 3 <= len(head) <= 4:
            raise InputError(f"{where}: {name}: expected {kind}NAME N1 N2 [VALUE], got {line.text!r}")
        element = Element(name, subcircuit.net(head[1]), subcircuit.net(head[2]),
                          head[3] if len(head) == 4 else None)
        (subcircuit.resistors if kind == "R" else subcircuit.capacitors).append(element)
    elif kind == "D":
        if len(head) < 4:
            raise InputError(f"{where}: {name}: expected DNAME N+ N- MODEL, got {line.text!r}")
        subcircuit.diodes.append(Element(name, subcircuit.net(head[1]), subcircuit.net(head[2]), head[3]))
    elif kind == "X":
        nets = [token for token in head[1:] if token != "/"]
        if len(nets) < 2:
            raise InputError(f"{where}: {name}: expected XNAME NETS SUBCIRCUIT, got {line.text!r}")

        # an extracted netlist writes the kit's MOS devices as subcircuit calls
        if nets[-1].lower() in MODELS:
            if len(nets) != 5:
                raise InputError(f"{where}: {name}: expected XNAME D G S B MODEL, got {line.text!r}")
            transistor(subcircuit, name, nets[:4], nets[4], parameters)
        else:
            subcircuit.instances.append((name, [subcircuit.net(net) for net in nets[:-1]], nets[-1], line.number))
    else:
        raise InputError(f"{where}: cannot read {line.text!r} (devices M, X, R, C and D only)")


def read_pininfo(subcircuit, line, where):
    for entry in line.text.split()[1:]:
        port, colon, letter = entry.rpartition(":")
        letter = letter.upper()
        if not colon or not port or letter not in DIRECTIONS:
            raise InputError(f"{where}: *.PININFO entry {entry!r} is not PIN:DIRECTION with one of "
                             f"{', '.join(DIRECTIONS)}")
        key = port.lower()
        if key not in {name.lower() for name in subcircuit.ports}:
            raise InputError(f"{where}: *.PININFO names {port}, which is no port of {subcircuit.name}")
        if subcircuit.directions.get(key, letter) != letter:
            raise InputError(f"{where}: *.PININFO gives port {port} of {subcircuit.name} two directions")
        subcircuit.directions[key] = letter


def read_cdl(path):
    """The subcircuits of a CDL or SPICE netlist by lower-case name, in file order."""
    lines = logical_lines(path)
    if not any(line.text.split()[0].upper() == ".SUBCKT" for line in lines):
        raise InputError(f"{path}: no .SUBCKT in the file")
    subcircuits = {}
    current = None
    for line in lines:
        where = f"{path}:{line.number}"
        tokens = line.text.split()
        keyword = tokens[0].upper()

        # statements
        if keyword == ".SUBCKT":
            if current is not None:
                raise InputError(f"{path}:{current.number}: .SUBCKT {current.name} has no .ENDS")
            if len(tokens) < 2:
                raise InputError(f"{where}: .SUBCKT without a name")
            if any("=" in token for token in tokens[1:]):
                raise InputError(f"{where}: subcircuit parameters are not read: {line.text!r}")
            name, ports = tokens[1], tokens[2:]
            if name.lower() in subcircuits:
                raise InputError(f"{where}: subcircuit {name} is defined twice")
            if len({port.lower() for port in ports}) != len(ports):
                raise InputError(f"{where}: subcircuit {name} names a port twice")
            current = Subcircuit(name, ports, line.number)
            for port in ports:
                current.net(port)
        elif keyword == ".ENDS":
            if current is None:
                raise InputError(f"{where}: .ENDS with no open .SUBCKT")
            if len(tokens) > 2 or (len(tokens) == 2 and tokens[1].lower() != current.name.lower()):
                raise InputError(f"{where}: {line.text!r} does not close .SUBCKT {current.name}")
            subcircuits[current.name.lower()] = current
            current = None
        elif keyword == ".END" and len(tokens) == 1:
            continue
        elif keyword.startswith("*.PININFO"):
            if current is None:
                raise InputError(f"{where}: *.PININFO outside a subcircuit")
            read_pininfo(current, line, where)
        elif current is None:
            raise InputError(f"{where}: cannot read {line.text!r} outside a subcircuit")
        elif keyword.startswith("."):
            raise InputError(f"{where}: cannot read {line.text!r} (statements .SUBCKT and .ENDS only)")
        else:
            read_device(current, line, where)

    if current is not None:
        raise InputError(f"{path}:{current.number}: .SUBCKT {current.name} has no .ENDS")

    # instances
    for subcircuit in subcircuits.values():
        for name, nets, target, number in subcircuit.instances:
            found = subcircuits.get(target.lower())
            if found is None:
                raise InputError(f"{path}:{number}: {name} instantiates {target}, which is no subcircuit of "
                                 f"this file")
            if len(nets) != len(found.ports):
                raise InputError(f"{path}:{number}: {name} connects {len(nets)} nets to the {len(found.ports)} "
                                 f"ports of {found.name}")
    return subcircuits


def flatten(path, subcircuits, top):
    """One subcircuit with its instances flattened, inner nets named INSTANCE/NET."""
    transistors, resistors, capacitors, diodes = [], [], 0, 0

    def walk(subcircuit, nets, prefix, stack):
        nonlocal capacitors, diodes
        if subcircuit.name.lower() in stack:
            raise InputError(f"{path}: subcircuit {subcircuit.name} instantiates itself")
        outer = dict(zip(subcircuit.ports, nets))
        rename = lambda net: outer.get(net, prefix + net)
        for device in subcircuit.transistors:
            transistors.append(device._replace(name=prefix + device.name, drain=rename(device.drain),
                                               gate=rename(device.gate), source=rename(device.source),
                                               bulk=rename(device.bulk)))
        for device in subcircuit.resistors:
            resistors.append(device._replace(name=prefix + device.name, first=rename(device.first),
                                             second=rename(device.second)))
        capacitors += len(subcircuit.capacitors)
        diodes += len(subcircuit.diodes)
        for name, inner, target, _ in subcircuit.instances:
            walk(subcircuits[target.lower()], [rename(net) for net in inner], f"{prefix}{name}/",
                 stack | {subcircuit.name.lower()})

    walk(top, top.ports, "", frozenset())
    return Flat(top.name, top.ports, top.directions, transistors, resistors, capacitors, diodes)

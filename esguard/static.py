import fnmatch
import itertools
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from tabulate import tabulate

from esguard.errors import InputError
from esguard.pending import close, judge, read_rows


MODELS = {"sg13_lv_nmos": 1, "sg13_hv_nmos": 1, "sg13_lv_pmos": 0, "sg13_hv_pmos": 0}
DIRECTIONS = ("I", "O", "B", "P", "G")
SUPPLY_LEVELS = {"P": 1, "G": 0}
WORDS = "no static hold path"


@dataclass
class Line:
    number: int
    text: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    number: int
    directions: dict = field(default_factory=dict)
    transistors: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    capacitors: int = 0
    instances: list = field(default_factory=list)
    spelling: dict = field(default_factory=dict)
    devices: set = field(default_factory=set)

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


def read_device(subcircuit, line, where):
    tokens = line.text.split()
    name = tokens[0]
    if name.lower() in subcircuit.devices:
        raise InputError(f"{where}: device {name} is named twice in {subcircuit.name}")
    subcircuit.devices.add(name.lower())
    head, tidy = split_parameters(tokens)
    if not tidy:
        raise InputError(f"{where}: cannot read {line.text!r}")
    kind = name[0].upper()

    if kind == "M":
        if len(head) != 6:
            raise InputError(f"{where}: {name}: expected MNAME D G S B MODEL, got {line.text!r}")
        drain, gate, source, _, model = head[1:]
        if model.lower() not in MODELS:
            raise InputError(f"{where}: {name}: model {model} is not one of the kit's MOS models "
                             f"({', '.join(MODELS)})")
        subcircuit.transistors.append((name, MODELS[model.lower()], subcircuit.net(drain), subcircuit.net(gate),
                                       subcircuit.net(source)))
    elif kind in "RC":
        if not 3 <= len(head) <= 4:
            raise InputError(f"{where}: {name}: expected {kind}NAME N1 N2 [VALUE], got {line.text!r}")
        if kind == "R":
            subcircuit.resistors.append((name, subcircuit.net(head[1]), subcircuit.net(head[2])))
        else:
            subcircuit.capacitors += 1
    elif kind == "X":
        nets = [token for token in head[1:] if token != "/"]
        if len(nets) < 2:
            raise InputError(f"{where}: {name}: expected XNAME NETS SUBCIRCUIT, got {line.text!r}")
        subcircuit.instances.append((name, [subcircuit.net(net) for net in nets[:-1]], nets[-1], line.number))
    else:
        raise InputError(f"{where}: cannot read {line.text!r} (devices M, X, R and C only)")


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
    """The subcircuits of a CDL file by lower-case name, in file order."""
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
    transistors, resistors, capacitors = [], [], 0

    def walk(subcircuit, nets, prefix, stack):
        nonlocal capacitors
        if subcircuit.name.lower() in stack:
            raise InputError(f"{path}: subcircuit {subcircuit.name} instantiates itself")
        outer = dict(zip(subcircuit.ports, nets))
        rename = lambda net: outer.get(net, prefix + net)
        for name, on, drain, gate, source in subcircuit.transistors:
            transistors.append((prefix + name, on, rename(drain), rename(gate), rename(source)))
        for name, first, second in subcircuit.resistors:
            resistors.append((prefix + name, rename(first), rename(second)))
        capacitors += subcircuit.capacitors
        for name, inner, target, _ in subcircuit.instances:
            walk(subcircuits[target.lower()], [rename(net) for net in inner], f"{prefix}{name}/",
                 stack | {subcircuit.name.lower()})

    walk(top, top.ports, "", frozenset())
    return Flat(top.name, top.ports, top.directions, transistors, resistors, capacitors)


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name.lower())], name


class Circuit:
    """A flattened cell at switch level: nets by index, devices as switches closed at a gate level."""

    def __init__(self, flat, three_state):
        self.name = flat.name
        names = list(flat.ports)
        for _, _, *terminals in flat.transistors:
            names += terminals
        for _, *terminals in flat.resistors:
            names += terminals
        self.names = list(dict.fromkeys(names))
        index = {name: number for number, name in enumerate(self.names)}
        direction = {port: flat.directions[port.lower()] for port in flat.ports}

        self.fixed = {index[port]: SUPPLY_LEVELS[letter] for port, letter in direction.items() if letter in "PG"}
        self.inputs = [index[port] for port, letter in direction.items() if letter in "IB"]
        self.bidirectional = {index[port] for port, letter in direction.items() if letter == "B"}
        self.switches = [(index[gate], on, index[drain], index[source])
                         for _, on, drain, gate, source in flat.transistors]
        self.switches += [(None, None, index[first], index[second]) for _, first, second in flat.resistors]

        driven = set(self.fixed) | set(self.inputs)
        gates = {gate for gate, *_ in self.switches if gate is not None}
        outputs = {index[port] for port, letter in direction.items() if letter == "O"}
        order = lambda nets: sorted(nets, key=lambda net: natural(self.names[net]))
        self.variables = order(gates - driven)
        self.shown = order((gates - driven) | outputs)
        self.candidates = [net for net in self.shown if self.names[net] not in three_state]

    def settle(self, levels):
        """Propagates levels through closed switches in place; the groups of joined nets, or None on a fight."""
        while True:
            parent = list(range(len(self.names)))

            def find(net):
                while parent[net] != net:
                    parent[net] = parent[parent[net]]
                    net = parent[net]
                return net

            for gate, on, first, second in self.switches:
                if gate is None or levels[gate] == on:
                    parent[find(first)] = find(second)

            # every net joined by closed switches shares one level, driven or kept
            group_level, group_driven = {}, set()
            for net, level in enumerate(levels):
                if level is None:
                    continue
                root = find(net)
                if group_level.setdefault(root, level) != level:
                    return None
                if net in self.fixed or net in self.inputs:
                    group_driven.add(root)
            changed = False
            for net in self.variables:
                if levels[net] is None and find(net) in group_level:
                    levels[net] = group_level[find(net)]
                    changed = True
            if not changed:
                return [find(net) for net in range(len(self.names))], group_level, group_driven

    def states(self, vector):
        """Every stable state under one input vector, as (levels of the shown nets, floating candidates)."""
        start = [None] * len(self.names)
        for net, level in self.fixed.items():
            start[net] = level
        for net, level in zip(self.inputs, vector):
            start[net] = level
        found = []

        def search(levels):
            settled = self.settle(levels)
            if settled is None:
                return
            undecided = next((net for net in self.variables if levels[net] is None), None)
            if undecided is None:
                groups, group_level, group_driven = settled
                shown = tuple(group_level.get(groups[net]) for net in self.shown)
                floating = {net for net in self.candidates if groups[net] not in group_driven}
                found.append((shown, floating))
                return
            for level in (0, 1):
                trial = list(levels)
                trial[undecided] = level
                search(trial)

        search(start)
        return sorted(found, key=lambda state: [2 if level is None else level for level in state[0]])

    def describe(self, vector, shown):
        words = [f"{self.names[net]}={level}" for net, level in zip(self.inputs, vector)]
        words += [f"{self.names[net]}={'Z' if level is None else level}" for net, level in zip(self.shown, shown)]
        return " ".join(words)


@dataclass
class Verdict:
    cell: str
    node: str
    state: str
    states: int

    @property
    def held(self):
        return self.state is None


def judge_cell(circuit):
    """The first floating state of each candidate and the count of stable states."""
    first = {}
    count = 0
    stores = False
    by_inputs = {}
    for vector in itertools.product((0, 1), repeat=len(circuit.inputs)):
        states = circuit.states(vector)
        count += len(states)
        stores = stores or len(states) > 1
        for shown, floating in states:
            for net in floating:
                first.setdefault(net, circuit.describe(vector, shown))

        # a bidirectional port that the cell drives leaves out the vectors that fight it
        inputs = tuple((net, level) for net, level in zip(circuit.inputs, vector) if net not in circuit.bidirectional)
        by_inputs[inputs] = by_inputs.get(inputs, 0) + len(states)

    for inputs, number in by_inputs.items():
        if not number:
            words = " ".join(f"{circuit.names[net]}={level}" for net, level in inputs)
            raise InputError(f"{circuit.name}: no stable state under {words or 'its supplies alone'}: a 1 and a 0 "
                             f"are joined in every state, which switch level cannot judge")
    if stores and not circuit.candidates:
        raise InputError(f"{circuit.name}: stores state but has no candidate node (every output three-state and "
                         f"no inner net on a gate)")
    return [Verdict(circuit.name, circuit.names[net], first.get(net), count) for net in circuit.candidates]


def counted(number, noun):
    return f"{number} {noun}{'' if number == 1 else 's'}"


def check(path, cell=None, three_state=(), pending=None, out=sys.stdout):
    subcircuits = read_cdl(path)
    rows = read_rows(pending, "static")
    instantiated = {target.lower() for subcircuit in subcircuits.values() for *_, target, _ in
                    subcircuit.instances}
    if cell is not None:
        if cell.lower() not in subcircuits:
            raise InputError(f"{path}: no subcircuit {cell}")
        tops = [subcircuits[cell.lower()]]
    else:
        tops = [subcircuit for key, subcircuit in subcircuits.items() if key not in instantiated]
        if not tops:
            raise InputError(f"{path}: every subcircuit is instantiated by another, so none is a top cell")

    # cells
    for top in tops:
        for port in top.ports:
            if port.lower() not in top.directions:
                raise InputError(f"{path}:{top.number}: port {port} of {top.name} has no direction in *.PININFO")
    for pin in three_state:
        if not any(top.directions.get(pin.lower()) == "O" for top in tops):
            raise InputError(f"--three-state {pin}: no output port of that name in "
                             f"{', '.join(top.name for top in tops)}")
    named = {pin.lower() for pin in three_state}
    flats = [flatten(path, subcircuits, top) for top in tops]
    circuits = [Circuit(flat, {port for port in flat.ports if port.lower() in named}) for flat in flats]
    results = [judge_cell(circuit) for circuit in circuits]

    # verdicts
    rows = [row for row in rows if any(fnmatch.fnmatchcase(top.name, row.cell) for top in tops)]
    everything = [verdict for verdicts in results for verdict in verdicts]
    marks, stale = judge([(verdict.cell, verdict.node, verdict.held) for verdict in everything], rows)
    opened = {id(verdict) for verdict, mark in zip(everything, marks) if mark == "open"}
    word = lambda verdict: "held" if verdict.held else "floats (open)" if id(verdict) in opened else "floats"
    for flat, verdicts in zip(flats, results):
        table = [(verdict.node, word(verdict), verdict.state or "", str(verdict.states)) for verdict in verdicts]
        print(f"static: {flat.name}", file=out)
        print(tabulate(table, headers=("node", "verdict", "first state where it floats", "stable states"),
                       disable_numparse=True), file=out)
        print(f"note: {counted(len(flat.resistors), 'resistor')} read as closed switches, "
              f"{counted(flat.capacitors, 'capacitor')} left out", file=out)
        print(file=out)
    for verdict in everything:
        if not verdict.held:
            suffix = " (open)" if id(verdict) in opened else ""
            print(f"static: {verdict.cell}: {verdict.node}: {WORDS} in state {verdict.state}{suffix}", file=out)
    return close("static", marks, stale, out)


def run(args):
    return check(args.cdl, args.cell, args.three_state, args.pending)


def add_parser(commands):
    static = commands.add_parser("static", help="every storage node that has no static hold path in some state")
    static.add_argument("cdl")
    static.add_argument("--cell", help="the subcircuit to judge (default: every one that no other instantiates)")
    static.add_argument("--three-state", nargs="+", action="extend", default=[], metavar="PIN",
                        help="an output port that may float")
    static.add_argument("--pending", help="pending list whose decks:static:CELL/NODE rows are open misses")
    static.set_defaults(run=run)

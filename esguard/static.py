import fnmatch
import itertools
import re
import sys
from dataclasses import dataclass

from tabulate import tabulate

from esguard.cdl import flatten, read_cdl
from esguard.errors import InputError
from esguard.pending import close, judge, read_rows


SUPPLY_LEVELS = {"P": 1, "G": 0}
WORDS = "no static hold path"


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name.lower())], name


class Circuit:
    """A flattened cell at switch level: nets by index, devices as switches closed at a gate level."""

    def __init__(self, flat, three_state, supplies):
        self.name = flat.name
        names = list(flat.ports)
        for device in flat.transistors:
            names += [device.drain, device.gate, device.source]
        for device in flat.resistors:
            names += [device.first, device.second]
        self.names = list(dict.fromkeys(names))
        index = {name: number for number, name in enumerate(self.names)}
        signals = {port: flat.directions[port.lower()] for port in flat.ports if port not in supplies}

        self.fixed = {index[port]: level for port, level in supplies.items()}
        self.inputs = [index[port] for port, letter in signals.items() if letter in "IB"]
        self.bidirectional = {index[port] for port, letter in signals.items() if letter == "B"}
        self.switches = [(index[device.gate], device.on, index[device.drain], index[device.source])
                         for device in flat.transistors]

        # a MOS with its gate on one channel terminal and the other on a supply of its own type holds that net
        # at the supply's level; an extracted netlist writes source and drain in either order
        self.clamps = {}
        for gate, on, drain, source in self.switches:
            for terminal, other in ((drain, source), (source, drain)):
                if gate == terminal and terminal not in self.fixed and self.fixed.get(other) == 1 - on:
                    self.clamps[terminal] = self.fixed[other]
        self.switches += [(None, None, index[device.first], index[device.second]) for device in flat.resistors]

        driven = set(self.fixed) | set(self.inputs)
        gates = {gate for gate, *_ in self.switches if gate is not None}
        outputs = {index[port] for port, letter in signals.items() if letter == "O"}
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
                if net in self.fixed or net in self.inputs or self.clamps.get(net) == level:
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


def port_directions(path, tops, directions):
    """Fills in each top cell's port directions, from its own *.PININFO or from the cell of that name in the CDL
    given by --directions; a port with no direction in either cannot be judged."""
    sources = read_cdl(directions) if directions is not None else {}
    for top in tops:
        source = None
        if directions is not None:
            source = sources.get(top.name.lower())
            if source is None:
                raise InputError(f"{directions}: no subcircuit {top.name}, so the directions of its ports are "
                                 f"unknown")
        for port in top.ports:
            key = port.lower()
            if source is None:
                if key not in top.directions:
                    raise InputError(f"{path}:{top.number}: port {port} of {top.name} has no direction in "
                                     f"*.PININFO (an extracted netlist takes them from the cell's CDL with "
                                     f"--directions)")
                continue
            letter = source.directions.get(key)
            if letter is None:
                raise InputError(f"{directions}:{source.number}: port {port} of {top.name} has no direction in "
                                 f"*.PININFO")
            if top.directions.get(key, letter) != letter:
                raise InputError(f"{path}:{top.number}: port {port} of {top.name} is marked {top.directions[key]} "
                                 f"here and {letter} in {directions}")
            top.directions[key] = letter


DEFAULT_SUPPLIES = {"--power": ["VDD"], "--ground": ["VSS"]}


def supply_levels(top, power, ground):
    """The supplies of one cell with their levels: the ports marked P or G and the ports named as supplies,
    whatever direction those are marked with."""
    ports = {port.lower(): port for port in top.ports}
    marks = set(top.directions.values())
    levels = {port: SUPPLY_LEVELS[top.directions[port.lower()]] for port in top.ports
              if top.directions[port.lower()] in SUPPLY_LEVELS}
    for option, names, letter, other in (("--power", power, "P", "G"), ("--ground", ground, "G", "P")):
        level = SUPPLY_LEVELS[letter]
        given = names is not None
        for name in names if given else DEFAULT_SUPPLIES[option]:
            named = f"{option} {name}" + ("" if given else " (the default)")
            port = ports.get(name.lower())
            if port is None:
                if letter not in marks:
                    raise InputError(f"{named}: no port of {top.name}, which has no port marked {letter} either")
                continue
            if top.directions[port.lower()] == other:
                raise InputError(f"{named}: port {port} of {top.name} is marked {other} in *.PININFO")
            if levels.get(port, level) != level:
                raise InputError(f"port {port} of {top.name} is named by both --power and --ground")
            levels[port] = level
    return levels


def check(path, cell=None, three_state=(), pending=None, out=sys.stdout, directions=None, power=None,
          ground=None):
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
    port_directions(path, tops, directions)
    supplies = [supply_levels(top, power, ground) for top in tops]
    for pin in three_state:
        if not any(top.directions.get(pin.lower()) == "O" and pin.lower() not in map(str.lower, levels)
                   for top, levels in zip(tops, supplies)):
            raise InputError(f"--three-state {pin}: no output port of that name in "
                             f"{', '.join(top.name for top in tops)}")
    named = {pin.lower() for pin in three_state}
    flats = [flatten(path, subcircuits, top) for top in tops]
    circuits = [Circuit(flat, {port for port in flat.ports if port.lower() in named}, levels)
                for flat, levels in zip(flats, supplies)]
    results = [judge_cell(circuit) for circuit in circuits]

    # verdicts
    rows = [row for row in rows if any(fnmatch.fnmatchcase(top.name, row.cell) for top in tops)]
    everything = [verdict for verdicts in results for verdict in verdicts]
    marks, stale = judge([(verdict.cell, verdict.node, verdict.held) for verdict in everything], rows)
    opened = {id(verdict) for verdict, mark in zip(everything, marks) if mark == "open"}
    word = lambda verdict: "held" if verdict.held else "floats (open)" if id(verdict) in opened else "floats"
    for flat, circuit, verdicts in zip(flats, circuits, results):
        table = [(verdict.node, word(verdict), verdict.state or "", str(verdict.states)) for verdict in verdicts]
        print(f"static: {flat.name}", file=out)
        print(tabulate(table, headers=("node", "verdict", "first state where it floats", "stable states"),
                       disable_numparse=True), file=out)
        clamped = ", ".join(circuit.names[net] for net in sorted(circuit.clamps, key=lambda net:
                                                                 natural(circuit.names[net])))
        print(f"note: {counted(len(flat.resistors), 'resistor')} read as closed switches, "
              f"{counted(flat.capacitors, 'capacitor')} left out, {counted(flat.diodes, 'diode')} left out"
              + (f", held by a diode-connected MOS: {clamped}" if clamped else ""), file=out)
        print(file=out)
    for verdict in everything:
        if not verdict.held:
            suffix = " (open)" if id(verdict) in opened else ""
            print(f"static: {verdict.cell}: {verdict.node}: {WORDS} in state {verdict.state}{suffix}", file=out)
    return close("static", marks, stale, out)


def run(args):
    return check(args.cdl, args.cell, args.three_state, args.pending, directions=args.directions, power=args.power,
                 ground=args.ground)


def add_parser(commands):
    static = commands.add_parser("static", help="every storage node that has no static hold path in some state")
    static.add_argument("cdl", help="the CDL schematic, or a netlist that signoff extract wrote")
    static.add_argument("--cell", help="the subcircuit to judge (default: every one that no other instantiates)")
    static.add_argument("--three-state", nargs="+", action="extend", default=[], metavar="PIN",
                        help="an output port that may float")
    static.add_argument("--power", nargs="+", action="extend", metavar="PORT",
                        help="ports held at 1 whatever their direction (default: VDD)")
    static.add_argument("--ground", nargs="+", action="extend", metavar="PORT",
                        help="ports held at 0 whatever their direction (default: VSS)")
    static.add_argument("--directions", metavar="CDL",
                        help="CDL whose *.PININFO gives the port directions of an extracted netlist")
    static.add_argument("--pending", help="pending list whose decks:static:CELL/NODE rows are open misses")
    static.set_defaults(run=run)

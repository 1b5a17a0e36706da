import re
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from esguard.errors import InputError


NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
SENSES = ("positive_unate", "negative_unate", "non_unate")
ARC_TYPES = ("combinational", "rising_edge", "falling_edge")
CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "setup_falling", "hold_falling")
EDGES = ("rise", "fall")
KEYS = {"footprint", "inputs", "outputs", "clock", "statetable", "latch", "arcs", "constraints", "quiet", "leakage",
        "filler"}
CONSTANTS = ("0", "1")
# keys that a cell without inputs may not give
TIMED_KEYS = ("clock", "statetable", "latch", "arcs", "constraints", "quiet", "leakage")


@dataclass(frozen=True)
class Route:
    """Input vectors from power-up; the last step makes the edge that is measured. start is the stored level at
    power-up where the first vector does not set it, given as 00/1 and set in ngspice by nodesets on the outputs."""

    text: str
    vectors: tuple
    start: int = None
    nodes: tuple = ()  # (net of the netlist, level) pairs, set as nodesets where a leakage state needs them

    @property
    def steps(self):
        return len(self.vectors) - 1


@dataclass(frozen=True)
class Arc:
    related: str
    pin: str
    sense: str
    paths: dict  # edge of the output: routes
    type: str = "combinational"

    @property
    def key(self):
        return (self.related, self.pin, self.type)


@dataclass(frozen=True)
class Constraint:
    """A setup, hold or pulse width. Each route ends in the two edges, in their due order; edge names the
    constrained pin's edge (for a pulse: rise for a high pulse, fall for a low one)."""

    type: str
    pin: str
    related: str
    routes: dict  # edge: route

    @property
    def key(self):
        return (self.pin, self.related, self.type)


@dataclass
class CellSpec:
    name: str
    footprint: str
    inputs: list
    outputs: dict  # pin: function
    statetable: tuple = None  # (internal node, rows)
    latch: tuple = None  # (enable, data_in)
    clock: list = field(default_factory=list)
    arcs: list = field(default_factory=list)
    constraints: list = field(default_factory=list)
    quiet: dict = field(default_factory=dict)  # pin: {edge of the input: routes}
    leakage: list = field(default_factory=list)
    filler: bool = False

    @property
    def physical(self):
        return not self.inputs and not self.outputs

    @property
    def constant(self):
        """A tie cell: outputs at 0 or 1 and no inputs."""
        return not self.inputs and bool(self.outputs)

    @property
    def node(self):
        return self.statetable[0] if self.statetable else "IQ" if self.latch else None

    def walk(self, route):
        """[{output: level}] after each vector of the route, None where the stored level is not known yet."""
        node, before, found = route.start, None, []
        for vector in route.vectors:
            levels = dict(zip(self.inputs, vector))
            if self.statetable:
                node = _next_state(self.statetable[1], self.inputs, before, levels, node)
            elif self.latch:
                node = levels[self.latch[1]] if levels[self.latch[0]] else node
            if self.node:
                levels[self.node] = node
            found.append({pin: _evaluate(function, levels, self.name) for pin, function in self.outputs.items()})
            before = levels
        return found

    def switches(self, route):
        """Whether any output moves (or first becomes known) at each step of the route, first step first."""
        levels = self.walk(route)
        return [before != after for before, after in zip(levels, levels[1:])]


def _evaluate(function, levels, cell):
    """A Liberty expression of !, &, *, |, +, ^ and parentheses, or None where it names an unknown level."""
    names = set(NAME.findall(function))
    if names - set(levels) or not re.fullmatch(r"[A-Za-z0-9_!&*|+^()\s]+", function):
        raise InputError(f"{cell}: cannot read the function {function!r}")
    if any(levels[name] is None for name in names):
        return None
    text = NAME.sub(lambda match: str(levels[match[0]]), function)
    text = text.replace("!", "~").replace("*", "&").replace("+", "|")
    try:
        return int(eval(text, {"__builtins__": {}}, {})) & 1
    except (SyntaxError, TypeError):
        raise InputError(f"{cell}: cannot read the function {function!r}") from None


def _fits(word, before, now):
    """Whether an input's statetable entry holds; R and F need the level before."""
    if word == "-":
        return True
    if word in ("L", "H"):
        return now == (word == "H")
    edge = None if before is None else {(0, 1): "R", (1, 0): "F"}.get((before, now))
    if word in ("R", "F"):
        return edge == word
    if word in ("~R", "~F"):
        return before is not None and edge != word[1]
    raise InputError(f"cannot read the statetable entry {word!r}")


def _next_state(table, inputs, before, levels, node):
    """The statetable's next value of its one node, or None where no row decides it."""
    for row in table.split(","):
        words = row.replace(":", " ").split()
        if len(words) != len(inputs) + 2:
            raise InputError(f"cannot read the statetable row {row.strip()!r}")
        fits = all(_fits(word, before and before[pin], levels[pin]) for pin, word in zip(inputs, words))
        current = words[-2]
        if fits and (current == "-" or node is not None and (current == "H") == bool(node) and current in "LH"):
            return {"L": 0, "H": 1, "N": node}.get(words[-1])
    return None


def _route(text, inputs, where):
    if not isinstance(text, str):
        raise InputError(f"{where}: a route is a string of input vectors, got {text!r}")
    words = text.split()
    wrong = [word for word in words if "=" in word and not re.fullmatch(r"[a-z]\w*=[01]", word)]
    if wrong:
        raise InputError(f"{where}: route {text!r} sets {wrong[0]!r}; a net is set as name=0 or name=1, "
                         "with the netlist's lower-case name")
    nodes = tuple((word.split("=")[0], int(word.split("=")[1])) for word in words if "=" in word)
    words = [word for word in words if "=" not in word]
    start = None
    if words and re.fullmatch(r"[01]+/[01]", words[0]):
        words[0], level = words[0].split("/")
        start = int(level)
    if not words or any(len(word) != len(inputs) or set(word) - {"0", "1"} for word in words):
        raise InputError(f"{where}: route {text!r} must hold vectors of {len(inputs)} digits 0 or 1 "
                         f"({' '.join(inputs)}), the first with an optional /0 or /1")
    if any(a == b for a, b in zip(words, words[1:])):
        raise InputError(f"{where}: route {text!r} repeats a vector")
    return Route(text, tuple(tuple(int(digit) for digit in word) for word in words), start, nodes)


def _moved(route, inputs, step=None):
    step = route.steps if step is None else step
    before, after = route.vectors[step - 1], route.vectors[step]
    return [(pin, new) for pin, old, new in zip(inputs, before, after) if old != new]


def _routes(value, inputs, where):
    if not isinstance(value, list) or not value:
        raise InputError(f"{where}: expected a list of routes")
    routes = [_route(text, inputs, where) for text in value]
    if any(route.steps < 1 for route in routes):
        raise InputError(f"{where}: a route needs two vectors or more")
    if len({route.start for route in routes}) > 1:
        raise InputError(f"{where}: the routes of one table must start from the same stored level")
    return routes


def _mapping(data, key, path):
    value = data.get(key, {})
    if not isinstance(value, dict):
        raise InputError(f"{path}: {key} must be a mapping")
    return value


def _arc(entry, spec, where):
    if not isinstance(entry, dict) or set(entry) - {"related", "pin", "sense", "type", *EDGES}:
        raise InputError(f"{where}: expected related, pin, sense, type, rise and fall")
    related, pin, kind = entry.get("related"), entry.get("pin"), entry.get("type", "combinational")
    sense = entry.get("sense", "non_unate" if kind != "combinational" else None)
    if related not in spec.inputs or pin not in spec.outputs or sense not in SENSES or kind not in ARC_TYPES:
        raise InputError(f"{where}: related must be an input, pin an output, sense one of {', '.join(SENSES)} "
                         f"and type one of {', '.join(ARC_TYPES)}")
    paths = {edge: _routes(entry[edge], spec.inputs, f"{where} {edge}") for edge in EDGES if edge in entry}
    if not paths:
        raise InputError(f"{where}: no rise or fall routes")
    for edge, routes in paths.items():
        for route in routes:
            moved = _moved(route, spec.inputs)
            wanted = {"rising_edge": 1, "falling_edge": 0}.get(kind)
            if [pin for pin, _ in moved] != [related] or wanted is not None and moved[0][1] != wanted:
                raise InputError(f"{where} {edge}: the last step of {route.text!r} must move {related} alone"
                                 + (f", {'up' if wanted else 'down'}" if wanted is not None else ""))
            levels = spec.walk(route)
            level = int(edge == "rise")
            if (levels[-2][pin], levels[-1][pin]) != (1 - level, level):
                raise InputError(f"{where}: route {route.text!r} does not make {pin} {edge}")
    return Arc(related, pin, sense, paths, kind)


def _constraint(entry, spec, where):
    kind = entry.get("type") if isinstance(entry, dict) else None
    pulse = kind == "min_pulse_width"
    names = ("high", "low") if pulse else EDGES
    if kind not in (*CONSTRAINT_TYPES, "min_pulse_width") or set(entry) - {"type", "pin", "related", *names}:
        raise InputError(f"{where}: expected type ({', '.join(CONSTRAINT_TYPES)} or min_pulse_width), pin, "
                         f"related and {' and '.join(names)}")
    pin = entry.get("pin")
    related = pin if pulse else entry.get("related")
    if pin not in spec.inputs or related not in spec.inputs or pulse and entry.get("related", pin) != pin:
        raise InputError(f"{where}: pin and related must be inputs, the same one for a pulse width")
    routes = {}
    for name in names:
        if name not in entry:
            continue
        route = _route(entry[name], spec.inputs, f"{where} {name}")
        edge = {"high": "rise", "low": "fall"}.get(name, name)
        if route.steps < 2:
            raise InputError(f"{where} {name}: a route needs the two edges")
        level = int(edge == "rise")
        clock = int(kind.endswith("rising")) if not pulse else 1 - level
        if pulse:
            wanted = [[(pin, level)], [(pin, 1 - level)]]
        elif kind.startswith("setup"):
            wanted = [[(pin, level)], [(related, clock)]]
        else:
            wanted = [[(related, clock)], [(pin, level)]]
        if [_moved(route, spec.inputs, step) for step in (route.steps - 1, route.steps)] != wanted:
            raise InputError(f"{where} {name}: the last two steps of {route.text!r} must be "
                             + " then ".join(f"{pin} {'up' if up else 'down'}" for (pin, up), in wanted))
        levels = spec.walk(route)
        if any(level is None for level in levels[-3].values()) or any(level is None for level in levels[-1].values()):
            raise InputError(f"{where} {name}: the outputs of {route.text!r} are not known before the two edges")
        routes[edge] = route
    if not routes:
        raise InputError(f"{where}: no routes")
    return Constraint(kind, pin, related, routes)


def load_cell(folder):
    folder = Path(folder)
    name = folder.name
    path = folder / "char.yaml"
    if not path.is_file():
        raise InputError(f"{name} has no characterisation file {path}")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise InputError(f"{path} cannot be read: {error}") from None
    if not isinstance(data, dict):
        raise InputError(f"{path}: expected a mapping")
    unknown = set(data) - KEYS
    if unknown:
        raise InputError(f"{path}: unknown keys {', '.join(sorted(unknown))}")
    footprint = data.get("footprint")
    if not isinstance(footprint, str) or not NAME.fullmatch(footprint):
        raise InputError(f"{path}: footprint must be a name, got {footprint!r}")

    inputs = data.get("inputs", [])
    outputs = _mapping(data, "outputs", path)
    if not isinstance(inputs, list) or not all(isinstance(pin, str) and NAME.fullmatch(pin) for pin in inputs):
        raise InputError(f"{path}: inputs must be a list of pin names")
    if not all(isinstance(pin, str) and NAME.fullmatch(pin) and isinstance(function, str)
               for pin, function in outputs.items()):
        raise InputError(f"{path}: outputs must map pin names to functions")
    if inputs and not outputs:
        raise InputError(f"{path}: a cell with inputs needs outputs")
    constants = [pin for pin, function in outputs.items() if function in CONSTANTS]
    if inputs and constants:
        raise InputError(f"{path}: output {constants[0]} is constant; only a cell without inputs has a constant "
                         "output")
    if outputs and not inputs:
        varying = [pin for pin in outputs if pin not in constants]
        if varying:
            raise InputError(f"{path}: output {varying[0]} of a cell without inputs must be 0 or 1, got "
                             f"{outputs[varying[0]]!r}")
        given = [key for key in TIMED_KEYS if key in data]
        if given:
            raise InputError(f"{path}: a cell without inputs has one state and no {', '.join(given)}")
    statetable = data.get("statetable")
    if statetable is not None:
        if (not isinstance(statetable, dict) or set(statetable) != {"nodes", "table"}
                or not all(isinstance(value, str) for value in statetable.values())):
            raise InputError(f"{path}: statetable must give nodes and table, each as one string")
        statetable = (statetable["nodes"], statetable["table"])
    latch = data.get("latch")
    if latch is not None:
        if (not isinstance(latch, dict) or set(latch) != {"enable", "data_in"}
                or not all(value in inputs for value in latch.values())):
            raise InputError(f"{path}: latch must give enable and data_in, each an input pin")
        latch = (latch["enable"], latch["data_in"])
    if statetable and latch:
        raise InputError(f"{path}: a cell has a statetable or a latch, not both")
    clock = data.get("clock", [])
    if not isinstance(clock, list) or not all(pin in inputs for pin in clock):
        raise InputError(f"{path}: clock must list input pins")
    spec = CellSpec(name, footprint, inputs, outputs, statetable, latch, clock, filler=bool(data.get("filler", False)))

    spec.arcs = [_arc(entry, spec, f"{path} arc {at + 1}") for at, entry in enumerate(data.get("arcs", []))]
    spec.constraints = [_constraint(entry, spec, f"{path} constraint {at + 1}")
                        for at, entry in enumerate(data.get("constraints", []))]
    if len({arc.key for arc in spec.arcs}) != len(spec.arcs):
        raise InputError(f"{path}: two arcs have the same pins and type")
    if len({constraint.key for constraint in spec.constraints}) != len(spec.constraints):
        raise InputError(f"{path}: two constraints have the same pins and type")

    for pin, edges in _mapping(data, "quiet", path).items():
        where = f"{path} quiet {pin}"
        if pin not in inputs or not isinstance(edges, dict) or set(edges) != set(EDGES):
            raise InputError(f"{where}: expected an input pin with rise and fall routes")
        spec.quiet[pin] = {edge: _routes(edges[edge], inputs, f"{where} {edge}") for edge in EDGES}
        for edge, routes in spec.quiet[pin].items():
            for route in routes:
                if _moved(route, inputs) != [(pin, int(edge == "rise"))]:
                    raise InputError(f"{where} {edge}: the last step of {route.text!r} must {edge} {pin} alone")
                levels = spec.walk(route)
                if levels[-1] != levels[-2] or None in levels[-1].values():
                    raise InputError(f"{where}: quiet route {route.text!r} of {pin} moves an output")

    leakage = data.get("leakage", [])
    if not isinstance(leakage, list):
        raise InputError(f"{path}: leakage must be a list of routes")
    spec.leakage = [_route(text, inputs, f"{path} leakage") for text in leakage]
    if spec.constant:
        spec.leakage = [Route("", ((),))]
    states = []
    for route in spec.leakage:
        levels = spec.walk(route)[-1]
        if None in levels.values():
            raise InputError(f"{path}: leakage route {route.text!r} ends where the state is unknown")
        if (route.vectors[-1], levels) in states:
            raise InputError(f"{path}: leakage route {route.text!r} ends in the state of an earlier one")
        states.append((route.vectors[-1], levels))
    if inputs and not spec.leakage:
        raise InputError(f"{path}: a cell with inputs needs its leakage states")
    if inputs and not spec.arcs:
        raise InputError(f"{path}: a cell with inputs needs its arcs")
    return spec


def read_ports(netlist, name):
    """The ports of the cell's subcircuit, in order."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise InputError(f"extracted netlist {netlist} does not exist (run signoff extract first)")
    text = re.sub(r"\n\+", " ", netlist.read_text())
    found = re.findall(rf"(?im)^\.subckt\s+{re.escape(name)}\b([^\n]*)", text)
    if len(found) != 1:
        raise InputError(f"{netlist} must hold exactly one .subckt {name}, found {len(found)}")
    return found[0].split()

import re
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from esguard.errors import InputError


NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
SENSES = ("positive_unate", "negative_unate", "non_unate")
EDGES = ("rise", "fall")
KEYS = {"footprint", "inputs", "outputs", "statetable", "arcs", "quiet", "leakage", "filler"}


@dataclass(frozen=True)
class Route:
    """Input vectors from power-up; the last step makes the edge that is measured."""

    text: str
    vectors: tuple

    @property
    def steps(self):
        return len(self.vectors) - 1


@dataclass(frozen=True)
class Arc:
    related: str
    pin: str
    sense: str
    paths: dict  # edge of the output: paths


@dataclass
class CellSpec:
    name: str
    footprint: str
    inputs: list
    outputs: dict  # pin: function
    statetable: tuple = None  # (internal nodes, rows)
    arcs: list = field(default_factory=list)
    quiet: dict = field(default_factory=dict)  # pin: {edge of the input: paths}
    leakage: list = field(default_factory=list)
    filler: bool = False

    @property
    def physical(self):
        return not self.inputs and not self.outputs

    def walk(self, route):
        """[{output: level}] after each vector of the route, from the function or the statetable."""
        node = None
        found = []
        for at, vector in enumerate(route.vectors):
            levels = dict(zip(self.inputs, vector))
            if self.statetable:
                node = _next_state(self.statetable[1], self.inputs, levels, node)
                if node is None:
                    raise InputError(f"{self.name}: the state is unknown after {route.text.split()[at]!r} of route "
                                     f"{route.text!r}")
                levels[self.statetable[0]] = node
            found.append({pin: _evaluate(function, levels, self.name) for pin, function in self.outputs.items()})
        return found

    def switches(self, route):
        """Whether any output moves at each step of the route, first step first."""
        levels = self.walk(route)
        return [before != after for before, after in zip(levels, levels[1:])]


def _evaluate(function, levels, cell):
    """A Liberty expression of !, &, *, |, +, ^ and parentheses on known levels."""
    names = set(NAME.findall(function))
    if names - set(levels) or not re.fullmatch(r"[A-Za-z0-9_!&*|+^()\s]+", function):
        raise InputError(f"{cell}: cannot read the function {function!r}")
    text = NAME.sub(lambda match: str(levels[match[0]]), function)
    text = text.replace("!", "~").replace("*", "&").replace("+", "|")
    try:
        return int(eval(text, {"__builtins__": {}}, {})) & 1
    except (SyntaxError, TypeError):
        raise InputError(f"{cell}: cannot read the function {function!r}") from None


def _next_state(table, inputs, levels, node):
    """The statetable's next value of its one node, or None where no row decides it."""
    for row in table.split(","):
        words = row.replace(":", " ").split()
        if len(words) != len(inputs) + 2:
            raise InputError(f"cannot read the statetable row {row.strip()!r}")
        fits = all(word == "-" or (word == "H") == bool(levels[pin]) and word in "LH"
                   for pin, word in zip(inputs, words))
        current = words[-2]
        if fits and (current == "-" or node is not None and (current == "H") == bool(node) and current in "LH"):
            return {"L": 0, "H": 1, "N": node}.get(words[-1])
    return None


def _path(text, inputs, where):
    if not isinstance(text, str):
        raise InputError(f"{where}: a path is a string of input vectors, got {text!r}")
    words = text.split()
    if not words or any(len(word) != len(inputs) or set(word) - {"0", "1"} for word in words):
        raise InputError(f"{where}: path {text!r} must hold vectors of {len(inputs)} digits 0 or 1 "
                         f"({' '.join(inputs)})")
    if any(a == b for a, b in zip(words, words[1:])):
        raise InputError(f"{where}: path {text!r} repeats a vector")
    return Route(text, tuple(tuple(int(digit) for digit in word) for word in words))


def _moved(path, inputs):
    before, after = path.vectors[-2], path.vectors[-1]
    return [pin for pin, old, new in zip(inputs, before, after) if old != new]


def _paths(value, inputs, where):
    if not isinstance(value, list) or not value:
        raise InputError(f"{where}: expected a list of paths")
    paths = [_path(text, inputs, where) for text in value]
    if any(path.steps < 1 for path in paths):
        raise InputError(f"{where}: a path needs two vectors or more")
    return paths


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
    outputs = data.get("outputs", {})
    if not isinstance(inputs, list) or not all(isinstance(pin, str) and NAME.fullmatch(pin) for pin in inputs):
        raise InputError(f"{path}: inputs must be a list of pin names")
    if not isinstance(outputs, dict) or not all(isinstance(pin, str) and NAME.fullmatch(pin)
                                                and isinstance(function, str) for pin, function in outputs.items()):
        raise InputError(f"{path}: outputs must map pin names to functions")
    if bool(inputs) != bool(outputs):
        raise InputError(f"{path}: a cell with inputs needs outputs, and the other way round")
    statetable = data.get("statetable")
    if statetable is not None:
        if (not isinstance(statetable, dict) or set(statetable) != {"nodes", "table"}
                or not all(isinstance(value, str) for value in statetable.values())):
            raise InputError(f"{path}: statetable must give nodes and table, each as one string")
        statetable = (statetable["nodes"], statetable["table"])
    spec = CellSpec(name, footprint, inputs, outputs, statetable, filler=bool(data.get("filler", False)))

    for at, entry in enumerate(data.get("arcs", [])):
        where = f"{path} arc {at + 1}"
        if not isinstance(entry, dict) or set(entry) - {"related", "pin", "sense", *EDGES}:
            raise InputError(f"{where}: expected related, pin, sense, rise and fall")
        related, pin, sense = entry.get("related"), entry.get("pin"), entry.get("sense")
        if related not in inputs or pin not in outputs or sense not in SENSES:
            raise InputError(f"{where}: related must be an input, pin an output and sense one of {', '.join(SENSES)}")
        paths = {edge: _paths(entry[edge], inputs, f"{where} {edge}") for edge in EDGES if edge in entry}
        if not paths:
            raise InputError(f"{where}: no rise or fall paths")
        for edge, found in paths.items():
            for one in found:
                if _moved(one, inputs) != [related]:
                    raise InputError(f"{where} {edge}: the last step of {one.text!r} must move {related} alone")
        spec.arcs.append(Arc(related, pin, sense, paths))

    quiet = data.get("quiet", {})
    if not isinstance(quiet, dict):
        raise InputError(f"{path}: quiet must map input pins to rise and fall paths")
    for pin, edges in quiet.items():
        where = f"{path} quiet {pin}"
        if pin not in inputs or not isinstance(edges, dict) or set(edges) != set(EDGES):
            raise InputError(f"{where}: expected an input pin with rise and fall paths")
        spec.quiet[pin] = {edge: _paths(edges[edge], inputs, f"{where} {edge}") for edge in EDGES}
        for edge, found in spec.quiet[pin].items():
            for one in found:
                level = one.vectors[-1][inputs.index(pin)]
                if _moved(one, inputs) != [pin] or level != (edge == "rise"):
                    raise InputError(f"{where} {edge}: the last step of {one.text!r} must {edge} {pin} alone")

    leakage = data.get("leakage", [])
    if not isinstance(leakage, list):
        raise InputError(f"{path}: leakage must be a list of paths")
    spec.leakage = [_path(text, inputs, f"{path} leakage") for text in leakage]
    if inputs and not spec.leakage:
        raise InputError(f"{path}: a cell with inputs needs its leakage states")
    if inputs and not spec.arcs:
        raise InputError(f"{path}: a cell with inputs needs its arcs")

    for arc in spec.arcs:
        for edge, routes in arc.paths.items():
            for route in routes:
                levels = spec.walk(route)
                wanted = int(edge == "rise")
                if (levels[-2][arc.pin], levels[-1][arc.pin]) != (1 - wanted, wanted):
                    raise InputError(f"{path}: route {route.text!r} does not make {arc.pin} {edge}")
    for pin, edges in spec.quiet.items():
        for route in (route for routes in edges.values() for route in routes):
            if spec.switches(route)[-1]:
                raise InputError(f"{path}: quiet route {route.text!r} of {pin} moves an output")
    for route in spec.leakage:
        spec.walk(route)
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

import math
import os
import threading
from dataclasses import dataclass
from pathlib import Path

from esguard.bench import Netlist, Unit, environment, parallel, pwl, spec_cell, supply
from esguard.characterize.ngspice import measures, run_deck
from esguard.errors import InputError
from esguard.spec import check_value, load_cells, quantity
from esguard.yamlfile import validate


SPEC = Path("spec/charge.yaml")
PINS = ("clock", "data", "output", "power", "ground")
LEVELS = ("low", "high")
SCALE = {"ps": 1e-12, "ns": 1e-9, "fC": 1.0, "%": 1 / 100}
# the pulse ends where its decay has fallen to this share of its peak
TAIL = 1e-6


CELL = {
    "pins": {pin: str for pin in PINS},
    "nodes": list,
    "groups": list,
    "states": list,
    "pulse": {"rise": Unit("ps"), "fall": Unit("ps")},
    "charge": {"low": Unit("fC"), "high": Unit("fC"), "halvings": int},
    "timing": {"settle": Unit("ns"), "ramp": Unit("ps"), "strike": Unit("ns"), "first_sample": Unit("ns"),
               "second_sample": Unit("ns"), "max_step": Unit("ps")},
    "rail": Unit("%"),
}


@dataclass(frozen=True)
class State:
    walk: tuple
    q: int
    name: str
    key: str


@dataclass(frozen=True)
class Cell:
    name: str
    pins: dict
    targets: tuple
    states: tuple
    rise: float
    fall: float
    low: float
    high: float
    halvings: int
    settle: float
    ramp: float
    strike: float
    first: float
    second: float
    max_step: float
    rail: float


@dataclass(frozen=True)
class Outcome:
    """What the search found for one target in one state. Charges in fC: held is the largest charge that Q
    survived (None if it survived none), flipped the least that left it wrong (None if none did)."""

    target: tuple
    state: State
    held: object
    flipped: object
    runs: int
    volts: tuple = ()

    @property
    def figure(self):
        return 0.0 if self.held is None else self.held

    def words(self, low, high):
        if self.flipped is None:
            return f"holds at {high:g} fC"
        if self.held is None:
            return f"flips below {low:g} fC"
        return f"flips at {self.flipped:.2f} fC, holds at {self.held:.2f} fC"


def label(target):
    return "+".join(target)


def figure_name(target):
    return f"qcrit_{'_'.join(node.lower() for node in target)}_fc"


# spec

def _check(value, kind, where):
    if not isinstance(kind, Unit):
        return check_value(value, kind, where)
    return quantity(value, kind.name, where) * SCALE[kind.name]


def _names(entries, where):
    if not isinstance(entries, list) or not all(isinstance(name, str) and name for name in entries):
        raise InputError(f"{where}: expected a list of net names, got {entries!r}")
    lower = [name.lower() for name in entries]
    repeated = sorted({name for name in lower if lower.count(name) > 1})
    if repeated:
        raise InputError(f"{where}: net {repeated[0]} is named twice")
    return tuple(entries)


def _level(value, where):
    if isinstance(value, bool) or value not in (0, 1):
        raise InputError(f"{where}: expected 0 or 1, got {value!r}")
    return value


def _state(entry, index, pins, where):
    data = validate(entry, {"walk": list, "q": int}, f"{where}[{index}]", check_value)
    q = _level(data["q"], f"{where}[{index}].q")
    walk = data["walk"]
    if len(walk) < 2:
        raise InputError(f"{where}[{index}].walk: expected power-up levels and at least one step")
    outputs = {pins[pin].lower() for pin in ("output", "power", "ground")}
    steps, levels = [], {}
    for number, step in enumerate(walk):
        here = f"{where}[{index}].walk[{number}]"
        if not isinstance(step, dict) or not step:
            raise InputError(f"{here}: expected a mapping of input pins to 0 or 1, got {step!r}")
        for pin, level in step.items():
            if not isinstance(pin, str) or pin.lower() in outputs:
                raise InputError(f"{here}: {pin!r} is not an input pin")
            if number and pin not in levels:
                raise InputError(f"{here}: pin {pin} has no power-up level")
            levels[pin] = _level(level, f"{here}.{pin}")
        steps.append(tuple(step.items()))
    missing = [pins[pin] for pin in ("clock", "data") if pins[pin] not in levels]
    if missing:
        raise InputError(f"{where}[{index}].walk[0]: no power-up level for pin {missing[0]}")
    clock, data, output = (pins[pin] for pin in ("clock", "data", "output"))
    name = f"{clock} {LEVELS[levels[clock]]}, {output} {LEVELS[q]}, {data} {LEVELS[levels[data]]}"
    key = f"{clock.lower()}{levels[clock]}_{output.lower()}{q}_{data.lower()}{levels[data]}"
    return State(tuple(steps), q, name, key)


def _cell(name, entry, where):
    data = validate(entry, CELL, where, _check)
    pins = data["pins"]
    nodes = _names(data["nodes"], f"{where}.nodes")
    if not nodes:
        raise InputError(f"{where}.nodes: names no node")
    groups = []
    if not isinstance(data["groups"], list):
        raise InputError(f"{where}.groups: expected a list of node groups")
    for index, group in enumerate(data["groups"]):
        group = _names(group, f"{where}.groups[{index}]")
        if len(group) < 2:
            raise InputError(f"{where}.groups[{index}]: a group strikes two nodes or more, got {list(group)}")
        groups.append(group)
    if not data["states"]:
        raise InputError(f"{where}.states: names no state")
    states = [_state(state, index, pins, f"{where}.states") for index, state in enumerate(data["states"])]
    keys = [state.key for state in states]
    repeated = sorted({key for key in keys if keys.count(key) > 1})
    if repeated:
        raise InputError(f"{where}.states: two walks end in the same state {repeated[0]}")

    pulse, charge, timing = data["pulse"], data["charge"], data["timing"]
    if pulse["rise"] >= pulse["fall"]:
        raise InputError(f"{where}.pulse: rise must be shorter than fall")
    if charge["low"] >= charge["high"]:
        raise InputError(f"{where}.charge: low must be below high")
    if charge["halvings"] < 1:
        raise InputError(f"{where}.charge.halvings: must be 1 or more, got {charge['halvings']}")
    if timing["ramp"] >= timing["settle"]:
        raise InputError(f"{where}.timing: ramp must be shorter than settle")
    if timing["first_sample"] >= timing["second_sample"]:
        raise InputError(f"{where}.timing: first_sample must come before second_sample")
    if data["rail"] >= 0.5:
        raise InputError(f"{where}.rail: must be below 50%")
    targets = tuple((node,) for node in nodes) + tuple(groups)
    return Cell(name, pins, targets, tuple(states), pulse["rise"], pulse["fall"], charge["low"], charge["high"],
                charge["halvings"], timing["settle"], timing["ramp"], timing["strike"], timing["first_sample"],
                timing["second_sample"], timing["max_step"], data["rail"])


def load_spec(path):
    """Every cell of the charge spec, validated as every spec is; a fault in it exits 2."""
    return load_cells(path, _cell)


def check_ports(cell, netlist, states):
    pins = {cell.pins[pin].lower() for pin in PINS}
    ports = {port.lower() for port in netlist.ports}
    for state in states:
        inputs = {pin.lower() for pin, _ in state.walk[0]}
        unknown = sorted((pins | inputs) - ports)
        if unknown:
            raise InputError(f"{netlist.path}: {cell.name} has no port {unknown[0]}")
        undriven = sorted(ports - pins - inputs)
        if undriven:
            raise InputError(f"{netlist.path}: port {undriven[0]} of {cell.name} has no level in the walk to "
                             f"{state.name}")


# deck

def pulse_points(charge, start, rise, fall):
    """The double exponential exp(-t/fall) - exp(-t/rise) as PWL corners from start, scaled so that its
    trapezoids hold exactly charge (C). ngspice's EXP source sets no breakpoint inside the pulse, and its
    step control then strides over the rise, so the corners here bound the step."""
    spans = ((4 * rise, rise / 5), (2 * fall, fall / 20), (6 * fall, fall / 5), (-math.log(TAIL) * fall, fall / 2))
    times, now = [0.0], 0.0
    for stop, step in spans:
        while now < stop - 1e-3 * step:
            now += step
            times.append(now)
    shape = [math.exp(-t / fall) - math.exp(-t / rise) for t in times]
    shape[-1] = 0.0
    area = sum(0.5 * (first + second) * (later - earlier)
               for first, second, earlier, later in zip(shape, shape[1:], times, times[1:]))
    return [(start + t, charge * value / area) for t, value in zip(times, shape)]


def walk_times(cell, state):
    """Strike time and the two sample times, in seconds."""
    strike = (len(state.walk) - 1) * cell.settle + cell.strike
    return strike, strike + cell.first, strike + cell.second


def stop_time(cell, state):
    # a measure at the very last time point is never triggered
    return walk_times(cell, state)[2] + cell.ramp


def deck_text(cell, state, netlist, header, vdd, strikes, charge, measures):
    """A deck that walks the cell into the state, strikes each (node reference, down) with charge (fC) at the
    strike time, and measures each (name, vector, time)."""
    strike = walk_times(cell, state)[0]
    stop = stop_time(cell, state)
    power, ground = cell.pins["power"].lower(), cell.pins["ground"].lower()
    target = label(tuple(reference for reference, _ in strikes)) if strikes else "no strike"
    lines = [f"charge injection, {cell.name}, {state.name}, {target}, {charge:g} fC",
             f'.include "{Path(header).resolve()}"', f'.include "{netlist.path.resolve()}"',
             f"Xdut {' '.join(port.lower() for port in netlist.ports)} {cell.name}",
             f"Vpower {power} 0 {vdd:g}", f"Vground {ground} 0 0"]

    # inputs
    levels = {pin.lower(): level for pin, level in state.walk[0]}
    points = {pin: [(0.0, level * vdd)] for pin, level in levels.items()}
    for number, step in enumerate(state.walk[1:], 1):
        at = number * cell.settle
        for pin, level in step:
            pin = pin.lower()
            if level != levels[pin]:
                points[pin] += [(at, levels[pin] * vdd), (at + cell.ramp, level * vdd)]
                levels[pin] = level
    for pin, corners in points.items():
        lines.append(f"Vinput_{pin} {pin} 0 {pwl(corners + [(stop, levels[pin] * vdd)])}")

    # strikes
    for number, (reference, down) in enumerate(strikes):
        source = pwl(pulse_points(charge * 1e-15, strike, cell.rise, cell.fall))
        plus, minus = (reference, ground) if down else (power, reference)
        lines.append(f"Istrike{number} {plus} {minus} {source}")

    lines += [".control", f"tran {cell.max_step:.4g} {stop:.9e} 0 {cell.max_step:.4g}"]
    lines += [f"meas tran {name} find v({vector}) at={time:.9e}" for name, vector, time in measures]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# runs

class Bench:
    def __init__(self, cell, netlist, header, out, sweep=False):
        self.cell = cell
        self.netlist = netlist
        self.header = Path(header)
        self.vdd = supply(header)
        self.out = Path(out)
        self.sweep = sweep
        self.output = netlist.reference(cell.pins["output"])
        self.stopped = threading.Event()

    def run(self, folder, state, strikes, charge, wanted):
        if self.stopped.is_set():
            raise InputError("stopped after another run failed")
        deck = deck_text(self.cell, state, self.netlist, self.header, self.vdd, strikes, charge, wanted)
        text = run_deck(folder, deck)
        return measures(text, [name for name, _, _ in wanted], folder / "deck.log")

    def side(self, volts):
        """1 at the high rail, 0 at the low one, None between them."""
        margin = self.cell.rail * self.vdd
        if volts >= self.vdd - margin:
            return 1
        if volts <= margin:
            return 0
        return None

    def levels(self, state, nodes):
        """The levels of the nodes at the strike time, after the walk alone, once the walk is seen to write Q:
        Q at the state's rail, and on the other side of half the supply at some step before."""
        strike, _, _ = walk_times(self.cell, state)
        measures = [("q_before", self.output, strike)]
        measures += [(f"q_step{number}", self.output, number * self.cell.settle)
                     for number in range(1, len(state.walk))]
        measures += [(f"level{index}", self.netlist.reference(node), strike) for index, node in enumerate(nodes)]
        folder = self.out / "walk" / state.key
        found = self.run(folder, state, [], 0.0, measures)
        self.check_q(found["q_before"], state, folder)
        steps = [found[f"q_step{number}"] for number in range(1, len(state.walk))]
        if not any((volts > 0.5 * self.vdd) != state.q for volts in steps):
            raise InputError(f"{self.cell.name}: the walk to {state.name} never has Q at the other level, so no "
                             f"edge writes it (see {folder / 'deck.sp'})")
        return {node: found[f"level{index}"] for index, node in enumerate(nodes)}

    def check_q(self, volts, state, folder):
        if self.side(volts) != state.q:
            raise InputError(f"{self.cell.name}: the write of {state.name} did not take: Q is at {volts:.3f} V "
                             f"at the strike (see {folder / 'deck.sp'})")

    def flips(self, target, state, downs, charge, folder):
        """Whether charge (fC) into each node of the target leaves Q wrong at both samples."""
        strike, first, second = walk_times(self.cell, state)
        references = [self.netlist.reference(node) for node in target]
        measures = [("q_before", self.output, strike), ("q_first", self.output, first),
                    ("q_second", self.output, second)]
        measures += [(f"node_before{index}", reference, strike) for index, reference in enumerate(references)]
        found = self.run(folder, state, list(zip(references, downs)), charge, measures)
        self.check_q(found["q_before"], state, folder)
        for index, (node, down) in enumerate(zip(target, downs)):
            volts = found[f"node_before{index}"]
            side = self.side(volts)
            if side != int(down) and not (self.sweep and side is None):
                raise InputError(f"{self.cell.name}: {node} is at {volts:.3f} V at the strike in {state.name}, "
                                 f"not at its rail (see {folder / 'deck.sp'})")
        wrong = [(found[name] > 0.5 * self.vdd) != state.q for name in ("q_first", "q_second")]
        if wrong == [False, True]:
            raise InputError(f"{self.cell.name}: Q is right {self.cell.first * 1e9:g} ns after {charge:g} fC into "
                             f"{label(target)} in {state.name} and wrong at the second sample, so the window "
                             f"cannot decide (see {folder / 'deck.sp'})")
        return all(wrong)

    def case(self, target, state, levels):
        """The search for one target in one state: the top of the range, then the bottom, then halvings on a
        log scale between the largest charge held and the least flipped."""
        downs = []
        for node in target:
            side = self.side(levels[node])
            if side is None and not self.sweep:
                raise InputError(f"{self.cell.name}: {node} is at {levels[node]:.3f} V at the strike in "
                                 f"{state.name}, not at a rail, so no strike direction is defined")
            downs.append(levels[node] > 0.5 * self.vdd if side is None else bool(side))
        folder = self.out / "_".join(node.lower() for node in target) / state.key
        runs = 0

        def flips(charge):
            nonlocal runs
            runs += 1
            return self.flips(target, state, downs, charge, folder / f"{runs:02d}_{charge:.4g}fC")

        held, flipped = search(flips, self.cell.low, self.cell.high, self.cell.halvings)
        return Outcome(target, state, held, flipped, runs, tuple(levels[node] for node in target))


def search(flips, low, high, halvings):
    """(largest charge held, least charge flipped), each None when no charge tried did so."""
    if not flips(high):
        return high, None
    if flips(low):
        return None, low
    held, flipped = low, high
    for _ in range(halvings):
        middle = math.sqrt(held * flipped)
        if flips(middle):
            flipped = middle
        else:
            held = middle
    return held, flipped


def least(outcomes):
    """The outcome of the smallest figure; the first in order among equals."""
    best = None
    for outcome in outcomes:
        if best is None or outcome.figure < best.figure:
            best = outcome
    return best


# command

def sweep_targets(cell, netlist):
    """Every net on a MOS drain or source but the supplies and the walk's inputs."""
    skip = {cell.pins["power"].lower(), cell.pins["ground"].lower()}
    skip |= {pin.lower() for state in cell.states for pin, _ in state.walk[0]}
    return tuple((net,) for net in sorted(netlist.diffusion - skip))


def chosen(cell, names, keys):
    targets = cell.targets
    if names:
        targets = tuple(tuple(part for part in name.split("+")) for name in names)
        if any(not all(target) for target in targets):
            raise InputError(f"--nodes {' '.join(names)}: an empty node name")
    states = cell.states
    if keys:
        known = {state.key: state for state in cell.states}
        unknown = [key for key in keys if key not in known]
        if unknown:
            raise InputError(f"{cell.name} has no state {unknown[0]} (it has {', '.join(known)})")
        states = tuple(known[key] for key in keys)
    return targets, states


def report(cell, outcomes, runs, out, say=print):
    """Prints the figures and a plain line for each target, and writes every case to cases.txt. qcrit_fc is the
    least over single nodes, qcrit_groups_fc the least over groups struck together."""
    targets = list(dict.fromkeys(outcome.target for outcome in outcomes))
    kinds = [("qcrit_fc", "node", [outcome for outcome in outcomes if len(outcome.target) == 1]),
             ("qcrit_groups_fc", "group", [outcome for outcome in outcomes if len(outcome.target) > 1])]
    for name, _, chosen in kinds:
        if chosen:
            say(f"{name} = {least(chosen).figure:.2f}")
    per_target = {target: least([outcome for outcome in outcomes if outcome.target == target]) for target in targets}
    for target, outcome in per_target.items():
        say(f"{figure_name(target)} = {outcome.figure:.2f}")

    # plain lines, without an equals sign, which signoff would read as a figure
    for target, outcome in per_target.items():
        if outcome.flipped is None:
            say(f"{label(target)}: holds at {cell.high:g} fC in every state")
        else:
            say(f"{label(target)}: least with {outcome.state.name}, {outcome.words(cell.low, cell.high)}")
    for name, kind, chosen in kinds:
        if not chosen:
            continue
        lowest = least(chosen)
        if lowest.flipped is None:
            say(f"least of {name}: every {kind} holds at {cell.high:g} fC in every state, the top of the range")
        else:
            say(f"least of {name}: {label(lowest.target)} with {lowest.state.name}, "
                f"{lowest.words(cell.low, cell.high)}")
    say(f"{runs} transients, {len(outcomes)} cases in {len({outcome.state for outcome in outcomes})} states")

    lines = [f"{'target':10s} {'state':28s} {'volts':>12s} {'runs':>4s}  result"]
    lines += [f"{label(outcome.target):10s} {outcome.state.name:28s} "
              f"{' '.join(f'{volts:.3f}' for volts in outcome.volts):>12s} {outcome.runs:4d}  "
              f"{outcome.words(cell.low, cell.high)}" for outcome in outcomes]
    (Path(out) / "cases.txt").write_text("\n".join(lines) + "\n")


def run(args):
    cell = spec_cell(load_spec, args.spec, args.cell)
    netlist = Netlist(environment(args.netlist, "SIGNOFF_NETLIST", "--netlist"), cell.name)
    header = environment(args.header, "SIGNOFF_HEADER", "--header")
    out = Path(environment(args.out, "SIGNOFF_DIR", "--out"))
    targets, states = chosen(cell, args.nodes, args.states)
    if args.sweep:
        if args.nodes:
            raise InputError("--sweep strikes every diffusion net, so it takes no --nodes")
        targets = sweep_targets(cell, netlist)
    check_ports(cell, netlist, states)
    nodes = list(dict.fromkeys(node for target in targets for node in target))
    for node in nodes:
        netlist.reference(node)
    jobs = len(os.sched_getaffinity(0)) if args.jobs is None else args.jobs
    if jobs < 1:
        raise InputError(f"--jobs {jobs}: must be 1 or more")

    bench = Bench(cell, netlist, header, out, sweep=args.sweep)
    out.mkdir(parents=True, exist_ok=True)
    walks = [lambda state=state: bench.levels(state, nodes) for state in states]
    levels = dict(zip(states, parallel(jobs, walks, bench.stopped)))
    cases = [lambda target=target, state=state: bench.case(target, state, levels[state])
             for target in targets for state in states]
    outcomes = parallel(jobs, cases, bench.stopped)
    report(cell, outcomes, len(states) + sum(outcome.runs for outcome in outcomes), out)
    return 0


def add_parser(commands):
    charge = commands.add_parser("charge", help="least charge that flips a cell's output from a storage node")
    charge.add_argument("cell")
    charge.add_argument("--spec", default=str(SPEC))
    charge.add_argument("--netlist", help="extracted netlist (default: $SIGNOFF_NETLIST)")
    charge.add_argument("--header", help="models, temperature and '.param vdd=' (default: $SIGNOFF_HEADER)")
    charge.add_argument("--out", help="folder for the runs (default: $SIGNOFF_DIR)")
    charge.add_argument("-j", "--jobs", type=int, default=None, help="ngspice runs at a time (default: every core)")
    charge.add_argument("--nodes", nargs="+", help="nodes to strike in place of the spec's, NODE or NODE+NODE")
    charge.add_argument("--states", nargs="+", help="states in place of the spec's, by key (clk0_q0_d1)")
    charge.add_argument("--sweep", action="store_true",
                        help="strike every net on a diffusion, a node between the rails away from the nearer one")
    charge.set_defaults(run=run)

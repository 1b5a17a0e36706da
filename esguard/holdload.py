import os
import threading
from dataclasses import dataclass
from pathlib import Path

from esguard.bench import Netlist, Unit, environment, parallel, pwl, spec_cell, supply
from esguard.characterize.corner import read_corners
from esguard.characterize.ngspice import measures, run_deck
from esguard.errors import InputError
from esguard.spec import check_value, load_cells, quantity, spice_number
from esguard.yamlfile import validate


SPEC = Path("spec/hold_load.yaml")
LIMITS = Path("signoff/esguard.limits.toml")
PINS = ("clock", "data", "output", "power", "ground")
SCALE = {"ps": 1e-12, "ns": 1e-9, "pF": 1e-12, "%": 1 / 100}
EDGES = ("rising", "falling")
SENSES = ("rise", "fall")
# the Liberty's tables are in ns
LIBERTY_TIME = 1e-9

CELL = {
    "pins": {pin: str for pin in PINS},
    "loads": list,
    "slew": Unit("ns"),
    "thresholds": {"lower": Unit("%"), "upper": Unit("%")},
    "timing": {"lead": Unit("ns"), "half_period": Unit("ns"), "setup": Unit("ns"), "read": Unit("ns"),
               "max_step": Unit("ps")},
    "rail": Unit("%"),
}


@dataclass(frozen=True)
class Cell:
    name: str
    pins: dict
    loads: tuple
    slew: float
    lower: float
    upper: float
    lead: float
    half: float
    setup: float
    read: float
    max_step: float
    rail: float

    @property
    def ramp(self):
        """The 0 to 100% time of a linear ramp whose time between the thresholds is the slew."""
        return self.slew / (self.upper - self.lower)


@dataclass(frozen=True)
class Case:
    """One capture: the measured clock edge, the way D moves after it, the load on Q (F) and the hold (s)."""

    edge: str
    sense: str
    load: float
    hold: float

    @property
    def captured(self):
        return 0 if self.sense == "rise" else 1

    @property
    def clock_before(self):
        return 0 if self.edge == "rising" else 1

    @property
    def key(self):
        return f"{self.edge}_{self.sense}_{self.load * 1e15:g}f"

    def name(self, pins):
        moves = "rises" if self.sense == "rise" else "falls"
        return f"{pins['clock']} {self.edge}, {pins['data']} {moves} after, {self.load * 1e15:g} fF"


@dataclass(frozen=True)
class Result:
    case: Case
    before: float
    peak: float
    end: float
    kept: bool


# spec

def _check(value, kind, where):
    if not isinstance(kind, Unit):
        return check_value(value, kind, where)
    return quantity(value, kind.name, where) * SCALE[kind.name]


def _cell(name, entry, where):
    data = validate(entry, CELL, where, _check)
    if not data["loads"]:
        raise InputError(f"{where}.loads: names no load")
    loads = tuple(quantity(load, "pF", f"{where}.loads[{index}]") * SCALE["pF"]
                  for index, load in enumerate(data["loads"]))
    thresholds, timing = data["thresholds"], data["timing"]
    cell = Cell(name, data["pins"], loads, data["slew"], thresholds["lower"], thresholds["upper"], timing["lead"],
                timing["half_period"], timing["setup"], timing["read"], timing["max_step"], data["rail"])
    if not cell.lower < cell.upper < 1:
        raise InputError(f"{where}.thresholds: lower must be below upper, and upper below 100%")
    if cell.rail >= 0.5:
        raise InputError(f"{where}.rail: must be below 50%")
    if cell.lead <= cell.ramp / 2:
        raise InputError(f"{where}.timing.lead: the first clock ramp would start before time 0")
    if cell.setup + cell.ramp >= cell.half:
        raise InputError(f"{where}.timing: setup and a ramp must fit in half_period")
    if cell.read <= cell.ramp:
        raise InputError(f"{where}.timing.read: must be longer than a ramp")
    return cell


def load_spec(path):
    """Every cell of the hold-load spec, validated as every spec is; a fault in it exits 2."""
    return load_cells(path, _cell)


# liberty

def _text(value):
    return str(value).strip('"')


def _attribute(library, name, path):
    if name not in library:
        raise InputError(f"{path}: the library gives no {name}")
    try:
        return float(_text(library[name]))
    except ValueError:
        raise InputError(f"{path}: {name} is not a number") from None


def _check_library(library, cell, path):
    """The Liberty's tables must be in ns and its slews taken between the spec's thresholds."""
    if _text(library.get("time_unit", "")) != "1ns":
        raise InputError(f"{path}: time_unit is {_text(library.get('time_unit', 'not given'))}, not 1ns")
    for way in SENSES:
        lower = _attribute(library, f"slew_lower_threshold_pct_{way}", path) / 100
        upper = _attribute(library, f"slew_upper_threshold_pct_{way}", path) / 100
        if abs(lower - cell.lower) > 1e-9 or abs(upper - cell.upper) > 1e-9:
            raise InputError(f"{path}: {way} slews are taken from {lower:.0%} to {upper:.0%}, not between the "
                             f"spec's {cell.lower:.0%} and {cell.upper:.0%}")
    derate = _attribute(library, "slew_derate_from_library", path) if "slew_derate_from_library" in library else 1
    if abs(derate - 1) > 1e-9:
        raise InputError(f"{path}: slew_derate_from_library is {derate:g}, so its slews are not the spec's")


def hold_at(library, cell, edge, sense, path):
    """The hold (s) of the cell's data pin after the clock edge for D moving in sense, from the Liberty's table
    at the spec's slew on both axes, linear between its points."""
    from esguard.characterize.datasheet import table_at

    clock, data = cell.pins["clock"], cell.pins["data"]
    cells = [group for group in library.get_groups("cell") if group.args == [cell.name]]
    if len(cells) != 1:
        raise InputError(f"{path}: no cell {cell.name}")
    timings = [timing for pin in cells[0].get_groups("pin") if pin.args == [data]
               for timing in pin.get_groups("timing")
               if _text(timing.get("timing_type", "")) == f"hold_{edge}"
               and _text(timing.get("related_pin", "")) == clock]
    if len(timings) != 1:
        raise InputError(f"{path}: {cell.name} has {len(timings)} hold_{edge} tables of {data} to {clock}, not one")
    tables = timings[0].get_groups(f"{sense}_constraint")
    if len(tables) != 1:
        raise InputError(f"{path}: the hold_{edge} of {cell.name} has no {sense}_constraint")
    slew = cell.slew / LIBERTY_TIME
    try:
        return table_at(tables[0], slew, slew) * LIBERTY_TIME
    except (InputError, ValueError, KeyError) as error:
        raise InputError(f"{path}: the hold_{edge} {sense}_constraint of {cell.name} cannot be read: "
                         f"{error}") from None


def read_holds(path, cell):
    """({(edge, sense): hold in s}, the Liberty's nominal supply)."""
    # the Liberty parser imports sympy, which would add half a second to the start of every esguard command
    from esguard.characterize.verilog import read_liberty
    library = read_liberty(path)
    _check_library(library, cell, path)
    holds = {(edge, sense): hold_at(library, cell, edge, sense, path) for edge in EDGES for sense in SENSES}
    return holds, _attribute(library, "nom_voltage", path)


# deck

def edge_times(cell):
    """The 50% crossings of the walk's two clock edges and of the measured one, in seconds."""
    return cell.lead, cell.lead + cell.half, cell.lead + 2 * cell.half


def ramps(level, steps, ramp, vdd, stop):
    """PWL corners of an input that starts at level and moves to each (50% time, level) by a linear ramp."""
    points = [(0.0, level * vdd)]
    for middle, new in steps:
        points += [(middle - ramp / 2, level * vdd), (middle + ramp / 2, new * vdd)]
        level = new
    return points + [(stop, level * vdd)]


def check_hold(cell, hold, where):
    """D's move back must come after its set, and end before Q is read."""
    if hold <= cell.ramp - cell.setup:
        raise InputError(f"{where}: a hold of {hold * 1e12:g} ps moves D back before it is set "
                         f"{cell.setup * 1e9:g} ns before the edge")
    if hold + cell.ramp / 2 >= cell.read:
        raise InputError(f"{where}: a hold of {hold * 1e12:g} ps moves D after Q is read")


def deck_text(cell, case, netlist, header, vdd):
    """A deck that clocks the complement of the value to capture through a full cycle, sets D the spec's setup
    before the measured edge, makes that edge, and moves D back the hold after it; Q carries the load."""
    ramp = cell.ramp
    first, second, measured = edge_times(cell)
    read = measured + cell.read
    stop = read + ramp
    clock, data, output = (cell.pins[pin].lower() for pin in ("clock", "data", "output"))
    complement = 1 - case.captured
    before = case.clock_before
    lines = [f"hold after load, {cell.name}, {case.name(cell.pins)}, hold {case.hold * 1e12:.1f} ps",
             f'.include "{Path(header).resolve()}"', f'.include "{netlist.path.resolve()}"',
             f"Xdut {' '.join(port.lower() for port in netlist.ports)} {cell.name}",
             f"Vpower {cell.pins['power'].lower()} 0 {vdd:g}", f"Vground {cell.pins['ground'].lower()} 0 0"]

    # inputs
    clock_steps = [(first, 1 - before), (second, before), (measured, 1 - before)]
    data_steps = [(measured - cell.setup, case.captured), (measured + case.hold, complement)]
    lines.append(f"Vclock {clock} 0 {pwl(ramps(before, clock_steps, ramp, vdd, stop))}")
    lines.append(f"Vdata {data} 0 {pwl(ramps(complement, data_steps, ramp, vdd, stop))}")
    lines.append(f"Cload {output} 0 {case.load:.6e}")

    # Q before the measured edge, its furthest reach towards the captured value and its end
    reach = "max" if case.captured else "min"
    lines += [".control", f"tran {cell.max_step:.4g} {stop:.9e} 0 {cell.max_step:.4g}",
              f"meas tran q_before find v({output}) at={measured - ramp / 2:.9e}",
              f"meas tran q_peak {reach} v({output}) from={measured:.9e} to={read:.9e}",
              f"meas tran q_end find v({output}) at={read:.9e}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# runs

def at_level(volts, level, vdd, rail):
    """Whether a node is at the logic level, within the share rail of the supply of its rail."""
    return abs(volts - level * vdd) <= rail * vdd


class Bench:
    def __init__(self, cell, netlist, header, out):
        self.cell = cell
        self.netlist = netlist
        self.header = header
        self.out = Path(out)
        self.vdd = supply(header)
        self.stopped = threading.Event()

    def case(self, case):
        if self.stopped.is_set():
            raise InputError("stopped after another run failed")
        folder = self.out / case.key
        text = run_deck(folder, deck_text(self.cell, case, self.netlist, self.header, self.vdd))
        found = measures(text, ["q_before", "q_peak", "q_end"], folder / "deck.log")
        complement = 1 - case.captured
        if not at_level(found["q_before"], complement, self.vdd, self.cell.rail):
            raise InputError(f"{self.cell.name}: Q is at {found['q_before']:.3f} V before the measured edge of "
                             f"{case.name(self.cell.pins)}, not at {complement}, so the case tests no capture "
                             f"(see {folder / 'deck.sp'})")
        kept = at_level(found["q_end"], case.captured, self.vdd, self.cell.rail)
        return Result(case, found["q_before"], found["q_peak"], found["q_end"], kept)


def check_ports(cell, netlist):
    pins = {cell.pins[pin].lower() for pin in PINS}
    ports = {port.lower() for port in netlist.ports}
    missing = sorted(pins - ports)
    if missing:
        raise InputError(f"{netlist.path}: {cell.name} has no port {missing[0]}")
    undriven = sorted(ports - pins)
    if undriven:
        raise InputError(f"{netlist.path}: port {undriven[0]} of {cell.name} is no pin of the bench")


def report(cell, results, source, out, say=print):
    """Prints the count of lost captures and a plain line for each case, and writes cases.txt."""
    say(f"lost = {sum(not result.kept for result in results)}")

    # plain lines, without an equals sign, which signoff would read as a figure
    for result in results:
        case = result.case
        say(f"{case.name(cell.pins)}: hold {case.hold * 1e12:.1f} ps, Q reaches {result.peak:.3f} V and ends at "
            f"{result.end:.3f} V, {'kept' if result.kept else 'lost'}")
    say(f"{len(results)} cases, holds from {source} at {cell.slew * 1e12:g} ps slews")

    lines = [f"{'edge':8s} {'D':4s} {'load_fF':>8s} {'hold_ps':>8s} {'q_before_V':>10s} {'q_peak_V':>9s} "
             f"{'q_end_V':>8s}  result"]
    lines += [f"{result.case.edge:8s} {result.case.sense:4s} {result.case.load * 1e15:8g} "
              f"{result.case.hold * 1e12:8.1f} {result.before:10.3f} {result.peak:9.3f} {result.end:8.3f}  "
              f"{'kept' if result.kept else 'lost'}" for result in results]
    (Path(out) / "cases.txt").write_text("\n".join(lines) + "\n")


# command

def run(args):
    cell = spec_cell(load_spec, args.spec, args.cell)
    loads = cell.loads
    if args.loads:
        loads = tuple(spice_number(text, "--loads") for text in args.loads)
        if any(load <= 0 for load in loads):
            raise InputError(f"--loads {' '.join(args.loads)}: a load must be above 0")

    # holds
    nominal = None
    if args.hold is not None:
        hold = spice_number(args.hold, "--hold")
        holds = {(edge, sense): hold for edge in EDGES for sense in SENSES}
        source = "--hold"
    else:
        liberty = args.liberty
        if liberty is None:
            corner, = read_corners(args.limits, [environment(args.corner, "SIGNOFF_CORNER", "--corner")])
            liberty = corner.liberty
        holds, nominal = read_holds(liberty, cell)
        source = str(liberty)
    for (edge, sense), hold in holds.items():
        check_hold(cell, hold, f"hold_{edge} {sense}_constraint")

    netlist = Netlist(environment(args.netlist, "SIGNOFF_NETLIST", "--netlist"), cell.name)
    check_ports(cell, netlist)
    header = environment(args.header, "SIGNOFF_HEADER", "--header")
    out = Path(environment(args.out, "SIGNOFF_DIR", "--out"))
    jobs = len(os.sched_getaffinity(0)) if args.jobs is None else args.jobs
    if jobs < 1:
        raise InputError(f"--jobs {jobs}: must be 1 or more")

    bench = Bench(cell, netlist, header, out)
    if nominal is not None and abs(nominal - bench.vdd) > 1e-6:
        raise InputError(f"{source} is characterised at {nominal:g} V, and {header} supplies {bench.vdd:g} V")
    out.mkdir(parents=True, exist_ok=True)
    cases = [Case(edge, sense, load, holds[edge, sense]) for edge in EDGES for sense in SENSES for load in loads]
    results = parallel(jobs, [lambda case=case: bench.case(case) for case in cases], bench.stopped)
    report(cell, results, source, out)
    return 0


def add_parser(commands):
    hold = commands.add_parser("holdload", help="captures lost when D moves at the Liberty's hold with Q loaded")
    hold.add_argument("cell")
    hold.add_argument("--spec", default=str(SPEC))
    hold.add_argument("--netlist", help="extracted netlist (default: $SIGNOFF_NETLIST)")
    hold.add_argument("--header", help="models, temperature and '.param vdd=' (default: $SIGNOFF_HEADER)")
    hold.add_argument("--out", help="folder for the runs (default: $SIGNOFF_DIR)")
    hold.add_argument("--corner", help="corner of the limits file whose Liberty gives the holds "
                                       "(default: $SIGNOFF_CORNER)")
    hold.add_argument("--limits", default=str(LIMITS))
    hold.add_argument("--liberty", help="Liberty in place of the corner's")
    hold.add_argument("-j", "--jobs", type=int, default=None, help="ngspice runs at a time (default: every core)")
    hold.add_argument("--loads", nargs="+", help="loads on Q in place of the spec's, as SPICE numbers (1f)")
    hold.add_argument("--hold", help="one hold for every case in place of the Liberty's, as a SPICE number (2n)")
    hold.set_defaults(run=run)

import fnmatch
import hashlib
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from tabulate import tabulate

from esguard.cdl import read_cdl
from esguard.characterize.corner import all_corners, kit_root, model_lines, read_corners
from esguard.characterize.ngspice import measures, run_deck
from esguard.errors import InputError
from esguard.pending import close, judge, read_rows
from esguard.spec import Limit, check_value, load_cells, quantity, spice_number
from esguard.tools import own_out, printed_figures, tool
from esguard.yamlfile import validate


PERCENT = Limit("max", "%")
QUANTITY_UNITS = {"slew": "ns", "load": "fF"}
PINS = ("clock", "data", "output", "power", "ground")
CELL = {
    "pins": dict,
    "bench": str,
    "slew": "quantity",
    "load": "quantity",
    "legs": {"like_nets": list, "inputs": list},
    "edge_difference": PERCENT,
    "leg_mismatch": PERCENT,
    "agreement": PERCENT,
}

# clock edge, then Q edge
FIGURES = ("rr", "rf", "fr", "ff")
Q_EDGES = {"q_rise": ("rr", "fr"), "q_fall": ("rf", "ff")}


HALF_PERIOD = 4e-9
# clock edge and the D level that it samples; D moves half a phase before each edge
EVENTS = (("r", 0), ("f", 0), ("r", 1), ("f", 0), ("r", 1), ("f", 1), ("r", 0), ("f", 1))
MEASURED = {"rr": 2, "ff": 3, "rf": 6, "fr": 7}
CONFIG = Path("signoff/esguard.toml")
OUT = Path("build/esguard/match")
WORDS = {"cap": "leg capacitance mismatch", "edge": "clock edges unbalanced", "agree": "runs disagree"}


@dataclass(frozen=True)
class Quantity:
    value: float
    unit: str


@dataclass(frozen=True)
class Spec:
    name: str
    pins: dict
    bench: str
    slew: Quantity
    load: Quantity
    like_nets: tuple
    inputs: tuple
    edge_difference: object
    leg_mismatch: object
    agreement: object


def _check(value, kind, where):
    if kind != "quantity":
        return check_value(value, kind, where)
    unit = QUANTITY_UNITS[where.rsplit(".", 1)[-1]]
    return Quantity(quantity(value, unit, where), unit)


def _net_pairs(entries, where, allow_empty):
    if not isinstance(entries, list) or (not entries and not allow_empty):
        raise InputError(f"{where}: expected a list of net pairs")
    pairs = []
    for index, entry in enumerate(entries):
        if not (isinstance(entry, list) and len(entry) == 2 and all(isinstance(net, str) and net for net in entry)):
            raise InputError(f"{where}[{index}]: expected two net names, got {entry!r}")
        if entry[0].lower() == entry[1].lower():
            raise InputError(f"{where}[{index}]: a net cannot pair with itself ({entry[0]})")
        pairs.append((entry[0].lower(), entry[1].lower()))
    return tuple(pairs)


def _spec(name, entry, where):
    cell = validate(entry, CELL, where, _check)
    pins = validate(cell["pins"], {pin: str for pin in PINS}, f"{where}.pins", check_value)
    like = _net_pairs(cell["legs"]["like_nets"], f"{where}.legs.like_nets", False)
    inputs = _net_pairs(cell["legs"]["inputs"], f"{where}.legs.inputs", True)
    named = [net for pair in like + inputs for net in pair]
    repeated = sorted({net for net in named if named.count(net) > 1})
    if repeated:
        raise InputError(f"{where}.legs: net {repeated[0]} is named twice")
    return Spec(name, pins, cell["bench"], cell["slew"], cell["load"], like, inputs, cell["edge_difference"],
                cell["leg_mismatch"], cell["agreement"])


def load_spec(path):
    """The match spec of every cell, validated as every spec is; a fault in it exits 2."""
    return load_cells(path, _spec)


class Netlist:
    """One subcircuit of Magic's extraction: its MOS devices and its capacitors, nets in lower case."""

    def __init__(self, path, name):
        path = Path(path)
        if not path.is_file():
            raise InputError(f"{path}: extracted netlist not found")
        self.path = path
        subcircuit = read_cdl(path).get(name.lower())
        if subcircuit is None:
            raise InputError(f"{path}: no subcircuit {name}")
        self.ports = [port.lower() for port in subcircuit.ports]
        self.devices = [device._replace(drain=device.drain.lower(), gate=device.gate.lower(),
                                        source=device.source.lower(), bulk=device.bulk.lower())
                        for device in subcircuit.transistors]

        # a wire resistance, a diode, an instance or a capacitor without its value cannot be summed
        others = [device.name for device in subcircuit.resistors + subcircuit.diodes]
        others += [name for name, *_ in subcircuit.instances]
        others += [capacitor.name for capacitor in subcircuit.capacitors if capacitor.value is None]
        if others:
            first = min((subcircuit.lines[name.lower()] for name in others), key=lambda line: line.number)
            raise InputError(f"{path}:{first.number}: cannot read {first.text!r} (only MOS devices and capacitors)")
        self.capacitors = [(capacitor.first.lower(), capacitor.second.lower(),
                            spice_number(capacitor.value, f"{path}:{subcircuit.lines[capacitor.name.lower()].number}"))
                           for capacitor in subcircuit.capacitors]

    @property
    def nets(self):
        found = set(self.ports)
        for device in self.devices:
            found.update((device.drain, device.gate, device.source, device.bulk))
        for first, second, _ in self.capacitors:
            found.update((first, second))
        return found

    def capacitance(self, net):
        """The summed capacitance of every capacitor on the net, to ground and coupling, in fF."""
        net = net.lower()
        if net not in self.nets:
            raise InputError(f"{self.path}: no net {net}")
        return 1e15 * sum(farads for first, second, farads in self.capacitors if net in (first, second)
                          and first != second)


def leg(netlist, own):
    """The devices with a drain or source on one of the leg's own nets."""
    return [device for device in netlist.devices if device.drain in own or device.source in own]


def leg_netlists(netlist, spec):
    """Two netlists of one subcircuit 'leg', with the like nets and paired inputs as pins of the same names."""
    pins = {}
    for first, second in spec.like_nets + spec.inputs:
        pins[first] = pins[second] = f"{first}_{second}"
    sides = []
    for index in (0, 1):
        own = {pair[index] for pair in spec.like_nets}
        devices = leg(netlist, own)
        if not devices:
            raise InputError(f"{netlist.path}: no device has a drain or source on {', '.join(sorted(own))}")
        others = {pair[1 - index] for pair in spec.like_nets + spec.inputs}
        reached = {net for device in devices for net in (device.drain, device.gate, device.source, device.bulk)}
        crossing = sorted(reached & others)
        if crossing:
            raise InputError(f"{netlist.path}: a device of the leg of {sorted(own)[0]} reaches {crossing[0]}, "
                             f"a net of the other leg")
        sides.append((devices, reached))
    shared = sorted((sides[0][1] & sides[1][1]) - set(pins))
    for devices, reached in sides:
        alone = sorted(reached - set(pins) - set(shared))
        if alone:
            raise InputError(f"{netlist.path}: net {alone[0]} reaches one leg only; pair it in legs.inputs or "
                             f"legs.like_nets")
    ports = sorted(set(pins.values())) + shared
    texts = []
    for devices, _ in sides:
        rename = lambda net: pins.get(net, net)
        lines = [f".subckt leg {' '.join(ports)}"]
        for device in devices:
            nets = " ".join(rename(net) for net in (device.drain, device.gate, device.source, device.bulk))
            lines.append(" ".join([device.name, nets, device.model, *device.parameters]))
        lines.append(".ends leg")
        texts.append("\n".join(lines) + "\n")
    return texts


def prove_legs(netlist, spec, folder):
    """netgen's proof that the legs are the same circuit with the like nets on the same pins."""
    setup = kit_root() / "libs.tech" / "netgen" / "ihp-sg13g2_setup.tcl"
    if not setup.is_file():
        raise InputError(f"the kit's netgen setup {setup} is missing")
    netgen = tool("netgen", "the leg proof")
    folder.mkdir(parents=True, exist_ok=True)
    first, second = leg_netlists(netlist, spec)
    (folder / "leg_first.spice").write_text(first)
    (folder / "leg_second.spice").write_text(second)
    report = folder / "legs.out"
    report.unlink(missing_ok=True)
    done = subprocess.run([netgen, "-batch", "lvs", "leg_first.spice leg", "leg_second.spice leg", str(setup),
                           "legs.out"], cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    (folder / "netgen.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not report.is_file():
        raise InputError(f"netgen failed on the legs of {spec.name} (see {folder / 'netgen.log'})")
    return judge_proof(report.read_text(), spec.name, report)


def judge_proof(text, name, report):
    """The proof's verdict from netgen's report: unique match, equal pin lists, no property error."""
    lines = [line.strip() for line in text.splitlines()]
    mismatched = [line.split("|")[0].strip() for line in text.splitlines() if "**Mismatch**" in line]
    if mismatched:
        raise InputError(f"the legs of {name} are not the same circuit on the like nets: netgen pairs pin "
                         f"{mismatched[0]} with another (see {report})")
    if "Final result: Circuits match uniquely." not in lines:
        raise InputError(f"netgen does not match the legs of {name} (see {report})")
    if "Cell pin lists are equivalent." not in lines or any("Property errors" in line for line in lines):
        raise InputError(f"the legs of {name} differ in pins or device sizes (see {report})")
    return "LA and LB the same circuit, like nets on the same pins"


def leg_rows(netlist, spec):
    """(item, first net, second net, first fF, second fF, mismatch %) for every like-net pair."""
    rows = []
    for first, second in spec.like_nets:
        one, two = netlist.capacitance(first), netlist.capacitance(second)
        rows.append((f"cap/{first}", first, second, one, two, mismatch(one, two)))
    return rows


def mismatch(one, two):
    larger = max(one, two)
    if larger <= 0:
        raise InputError("a like-net pair has no extracted capacitance")
    return 100 * abs(one - two) / larger


def edge_difference(rising, falling):
    return 100 * abs(rising - falling) / (0.5 * (rising + falling))


def edge_rows(figures):
    """(item, rising-edge ps, falling-edge ps, difference %) for each Q edge."""
    return [(name, figures[rise], figures[fall], edge_difference(figures[rise], figures[fall]))
            for name, (rise, fall) in Q_EDGES.items()]


def agreement_rows(deck, bench):
    """(item, deck ps, bench ps, difference % of the bench) for each of the four figures."""
    return [(f"bench/{name}", deck[name], bench[name], 100 * abs(deck[name] - bench[name]) / bench[name])
            for name in FIGURES]


def deck_text(spec, corner, netlist_path, ports):
    """An ngspice deck that walks the events and prints clock-to-Q of the four measured ones, in seconds."""
    ramp = spec.slew.value * 1e-9 / 0.6
    vdd = corner.vdd
    order = {spec.pins[pin].lower(): pin for pin in PINS}
    missing = [pin for pin in order if pin not in ports]
    if missing or len(ports) != len(order):
        raise InputError(f"{netlist_path}: ports {' '.join(ports)} are not the pins of spec/match.yaml "
                         f"({', '.join(spec.pins.values())})")
    node = {"clock": "clk", "data": "d", "output": "q", "power": "vdd", "ground": "vss"}
    digest = hashlib.sha256(Path(netlist_path).read_bytes()).hexdigest()
    lines = [f"* match deck, {spec.name} at {corner.name}", f"* netlist sha256 {digest}", *model_lines(corner),
             f'.include "{Path(netlist_path).resolve()}"',
             f"Xdut {' '.join(node[order[port]] for port in ports)} {spec.name}",
             f"Vdd vdd 0 {vdd:g}", "Vss vss 0 0", f"Cload q 0 {spec.load.value:g}f"]

    # clock and data
    clock, data = ["0 0"], ["0 0"]
    level = 0
    for index, (edge, sampled) in enumerate(EVENTS):
        at = (index + 0.5) * HALF_PERIOD
        low, high = (0, vdd) if edge == "r" else (vdd, 0)
        clock += [f"{at:.4g} {low:g}", f"{at + ramp:.4g} {high:g}"]
        if sampled != level:
            moved = at - 0.5 * HALF_PERIOD
            data += [f"{moved:.4g} {level * vdd:g}", f"{moved + ramp:.4g} {sampled * vdd:g}"]
            level = sampled
    lines += [f"Vclk clk 0 pwl({' '.join(clock)})", f"Vd d 0 pwl({' '.join(data)})"]

    # measures
    stop = (len(EVENTS) + 0.5) * HALF_PERIOD
    lines += [".control", f"tran 1p {stop:.4g} 0 5p", f"let half = {0.5 * vdd:g}"]
    for name, index in MEASURED.items():
        clock_edge = "rise" if name[0] == "r" else "fall"
        q_edge = "rise" if name[1] == "r" else "fall"
        opens = (index + 0.25) * HALF_PERIOD
        lines.append(f"meas tran edge_{name} trig v(clk) val=half {clock_edge}=1 td={opens:.4g} "
                     f"targ v(q) val=half {q_edge}=1 td={opens:.4g}")
    lines += [f"let tcq_{name} = edge_{name}" for name in FIGURES]
    lines += [f"print {' '.join(f'tcq_{name}' for name in FIGURES)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck_figures(log):
    """The four clock-to-Q figures in ps from the deck's log; each must be printed once."""
    found = measures(log, [f"tcq_{name}" for name in FIGURES], "the edge deck's log")
    return {name: 1e12 * found[f"tcq_{name}"] for name in FIGURES}


def bench_figures(text, bench, corner):
    """The four figures of the bench in ps from what signoff sim printed for one corner."""
    printed = printed_figures(text, bench, corner)
    found = {}
    for name in FIGURES:
        key = f"tcq_{name}_ps"
        if key not in printed:
            raise InputError(f"signoff sim printed no {key} for {bench} at {corner}")
        try:
            found[name] = float(printed[key])
        except ValueError:
            raise InputError(f"signoff sim printed {key}={printed[key]!r} for {bench} at {corner}, not a number") \
                from None
        if not found[name] > 0:
            raise InputError(f"signoff sim printed {key}={printed[key]} for {bench} at {corner}, not a delay")
    return found


def signoff_run(signoff, args, what):
    done = subprocess.run([signoff, *args], stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).strip().splitlines()[-1:] or [f"exit {done.returncode}"]
        raise InputError(f"signoff {args[0]} failed for {what}: {tail[0][:200]}")
    return done.stdout


def simulate(spec, corner, netlist_path, ports, folder):
    return deck_figures(run_deck(folder, deck_text(spec, corner, netlist_path, ports)))


def judge_rows(spec, legs, corners):
    """Every item of one cell as (item, measured text, limit text, passed, finding)."""
    items = []
    for item, first, second, one, two, percent in legs:
        passed = spec.leg_mismatch.holds(percent)
        finding = None if passed else (
            f"{WORDS['cap']}: {first} {one:.3f} fF against {second} {two:.3f} fF, {percent:.1f}% of the larger, "
            f"more than {spec.leg_mismatch.value:g}%")
        items.append((item, f"{first} {one:.3f} fF, {second} {two:.3f} fF, {percent:.1f}%",
                      spec.leg_mismatch.text(), passed, finding))
    for corner, edges, agreements in corners:
        for item, rising, falling, percent in edges:
            passed = spec.edge_difference.holds(percent)
            later = "falling" if falling > rising else "rising"
            finding = None if passed else (
                f"{WORDS['edge']}: Q {item[2:]}s {abs(falling - rising):.1f} ps later at the {later} clock edge "
                f"({rising:.1f} ps rising, {falling:.1f} ps falling), {percent:.1f}% of their mean, more than "
                f"{spec.edge_difference.value:g}%")
            items.append((f"{corner}/{item}", f"{rising:.1f} / {falling:.1f} ps, {percent:.1f}%",
                          spec.edge_difference.text(), passed, finding))
        for item, ours, theirs, percent in agreements:
            passed = spec.agreement.holds(percent)
            finding = None if passed else (
                f"{WORDS['agree']}: tcq_{item[6:]} is {ours:.1f} ps in the deck and {theirs:.1f} ps in the bench "
                f"{spec.bench}, {percent:.2f}% apart, more than {spec.agreement.value:g}%")
            items.append((f"{corner}/{item}", f"{ours:.1f} ps, bench {theirs:.1f} ps, {percent:.2f}%",
                          spec.agreement.text(), passed, finding))
    return items


def report(name, proof, items, groups, listed, out):
    """One table per group of items, then the findings, then the count line; returns the exit status."""
    verdicts, stale = judge([(name, item, passed) for item, _, _, passed, _ in items], listed)
    by_item = {item[0]: (item, verdict) for item, verdict in zip(items, verdicts)}
    print(f"match: {name}: legs: {proof}", file=out)
    for title, prefix in groups:
        table = [(item, measured, limit, verdict) for (item, measured, limit, _, _), verdict in by_item.values()
                 if item.startswith(prefix)]
        print(f"match: {name}, {title}", file=out)
        print(tabulate(table, headers=("item", "measured", "limit", "verdict"), disable_numparse=True), file=out)
        print(file=out)
    for (item, _, _, _, finding), verdict in by_item.values():
        if finding:
            print(f"match: {name}: {item}: {finding}{' (open)' if verdict == 'open' else ''}", file=out)
    return close("match", verdicts, stale, out)


def in_scope(rows, name, corners, requested):
    """The rows of this cell, less those of a corner of the limits file that this run does not simulate.

    A row of a corner left out cannot be judged stale by this run; every other row must list a miss of it."""
    kept = []
    for row in rows:
        if not fnmatch.fnmatchcase(name, row.cell):
            continue
        first = row.item.split("/", 1)[0]
        if first in corners and first not in requested:
            continue
        kept.append(row)
    return kept


def run(args):
    specs = load_spec(args.spec)
    spec = specs.get(args.cell)
    if spec is None:
        raise InputError(f"{args.spec}: no cell {args.cell}")
    names = [name.strip() for name in args.corners.split(",")]
    if not all(names):
        raise InputError(f"--corners {args.corners}: an empty corner name")
    corners = read_corners(args.limits, names)
    listed = in_scope(read_rows(args.pending, "match"), spec.name, set(all_corners(args.limits)), names)
    out = own_out(args.out)
    signoff = tool("signoff", "the extraction and the independent run")
    tool("ngspice", "the edge balance")

    # extraction first, so that a rebuilt layout is never judged on an older netlist
    folder = out / spec.name
    signoff_run(signoff, ["extract", args.config, spec.name, "--out", str(folder / "extract")],
                f"{spec.name}")
    netlist_path = Path("build/extracted") / f"{spec.name}.spice"
    netlist = Netlist(netlist_path, spec.name)

    # legs
    proof = prove_legs(netlist, spec, folder / "legs")
    legs = leg_rows(netlist, spec)

    # edges, the deck and the bench side by side
    with ThreadPoolExecutor(max(1, min(2 * len(corners), len(os.sched_getaffinity(0))))) as pool:
        decks = {corner.name: pool.submit(simulate, spec, corner, netlist_path, netlist.ports,
                                          folder / corner.name) for corner in corners}
        benches = {corner.name: pool.submit(signoff_run, signoff,
                                            ["sim", args.config, spec.bench, "--corner", corner.name, "-j", "1",
                                             "--out", str(folder / f"sim-{corner.name}")],
                                            f"{spec.bench} at {corner.name}") for corner in corners}
        measured = []
        for corner in corners:
            ours = decks[corner.name].result()
            theirs = bench_figures(benches[corner.name].result(), spec.bench, corner.name)
            measured.append((corner.name, edge_rows(ours), agreement_rows(ours, theirs)))

    items = judge_rows(spec, legs, measured)
    groups = [("legs, extracted capacitance", "cap/")]
    groups += [(f"{corner.name}, slew {spec.slew.value:g} ns, load {spec.load.value:g} fF", f"{corner.name}/")
               for corner in corners]
    return report(spec.name, proof, items, groups, listed, sys.stdout)


def add_parser(commands):
    match = commands.add_parser("match", help="edge-to-edge clock-to-Q and leg balance of a double-edge cell")
    match.add_argument("cell")
    match.add_argument("--corners", default="tt", help="corners of the limits file, with commas between them")
    match.add_argument("--spec", default="spec/match.yaml")
    match.add_argument("--config", default=str(CONFIG))
    match.add_argument("--limits", default="signoff/esguard.limits.toml")
    match.add_argument("--pending", help="pending list whose decks:match:CELL/ITEM rows are open misses")
    match.add_argument("--out", default=str(OUT))
    match.set_defaults(run=run)

import hashlib
from dataclasses import dataclass

from esguard.characterize.corner import model_lines
from esguard.errors import InputError


SUPPLIES = ("VDD", "VSS")
QUICK = 50e-12          # ramp of the edges that only lead up to a measurement
LEAD = 0.3e-9           # time from the operating point to the first edge
SETTLE = 1e-9           # time after an edge that leaves the outputs where they were
SETTLE_PER_FARAD = 1.5e4  # time added for each farad of load after an edge that moves an output (4.5 ns at 0.3 pF)
TAIL = 0.5e-9           # time after the last constraint edge and after Q's due crossing
RESOLUTION = 10e-12     # a constraint's bisection stops when its bracket is this narrow
CONSTRAINT_STEP = "20p"  # largest time step of a constraint run
MOST_STEPS = 16         # or after this many runs in one bracket, more than the widest bracket needs
SEED_HALF_WIDTH = 40e-12  # least half-width of a bracket about a foretold value
ROUNDS = 4              # brackets tried at one point, each moved past the last
OPTIONS = ".option klu method=gear reltol=1e-3 chgtol=1e-16"


@dataclass(frozen=True)
class Thresholds:
    """Shares of the supply, from the library's thresholds."""

    input: float
    output: float
    lower: float
    upper: float
    derate: float

    @property
    def ramp_per_slew(self):
        return self.derate / (self.upper - self.lower)


def spice_number(value):
    return f"{value:.6g}"


def node(port):
    return port.lower()


def preamble(spec, ports, netlist, corner, title):
    """Title, models and the cell's netlist."""
    strangers = [port for port in ports if port not in spec.inputs and port not in spec.outputs
                 and port not in SUPPLIES]
    missing = [pin for pin in [*spec.inputs, *spec.outputs, *SUPPLIES] if pin not in ports]
    if strangers or missing:
        raise InputError(f"{spec.name}: the extracted netlist's ports {' '.join(ports)} do not match the pins of "
                         f"its characterisation file ({'extra ' + ' '.join(strangers) if strangers else ''}"
                         f"{' missing ' + ' '.join(missing) if missing else ''})")
    digest = hashlib.sha256(netlist.read_bytes()).hexdigest()
    return [f"* {title}", f"* netlist sha256 {digest}", *model_lines(corner), f'.include "{netlist.resolve()}"']


def start_lines(spec, routes, vdd):
    """Nodesets that put the outputs at the routes' stored level at power-up, and the nets that the routes name at
    theirs, if they give them."""
    starts = {(route.start, route.nodes) for route in routes}
    if len(starts) != 1:
        raise InputError(f"{spec.name}: the routes of one deck start from different states")
    route = routes[0]
    lines = [f".nodeset v(xdut.{net})={spice_number(level * vdd)}" for net, level in route.nodes]
    if route.start is None:
        return lines
    levels = spec.walk(route)[0]
    return [f".nodeset v({node(pin)})={spice_number(level * vdd)}" for pin, level in levels.items()] + lines


def circuit(spec, ports, netlist, corner, title, routes=()):
    """The preamble, the cell and its sources; inputs start at 0 and outputs carry 1 fF until altered."""
    lines = preamble(spec, ports, netlist, corner, title)
    lines += [f"xdut {' '.join(node(port) for port in ports)} {spec.name}",
             f"vvdd vdd 0 {spice_number(corner.vdd)}", "vvss vss 0 0"]
    lines += [f"v{node(pin)} {node(pin)} 0 pwl(0 0)" for pin in spec.inputs]
    lines += [f"c{node(pin)} {node(pin)} 0 1f" for pin in spec.outputs]
    if routes:
        lines += start_lines(spec, routes, corner.vdd)
    return lines + [OPTIONS]


def _pwl_lines(spec, route, vdd, edges=None):
    """Control lines that build each input's PWL for one route. Earlier steps' edges are centred on t1, t2 and so
    on and last q. edges gives the start and end of the last steps' edges by step; by default the last step's
    edge starts at t0 and lasts rmp."""
    edges = edges or {route.steps: ("t0", "t0 + rmp")}
    lines = []
    for index, pin in enumerate(spec.inputs):
        levels = [vector[index] for vector in route.vectors]
        points = [("0", levels[0])]
        for step in range(1, len(levels)):
            if levels[step] == levels[step - 1]:
                continue
            start, end = edges.get(step, (f"t{step} - q/2", f"t{step} + q/2"))
            points += [(start, levels[step - 1]), (end, levels[step])]
        name = f"pw_{node(pin)}"
        lines.append(f"let {name} = vector({2 * len(points)})")
        for at, (time, level) in enumerate(points):
            lines += [f"let {name}[{2 * at}] = {time}", f"let {name}[{2 * at + 1}] = {spice_number(level * vdd)}"]
        lines.append(f"alter @v{node(pin)}[pwl] = {name}")
    return lines


def _timing(spec, route, load):
    """Control lines for the time of each step's edge (t1 and so on, t0 for the last), and for tend, the end of
    the last step; rmp is set by the loop. A step that moves an output waits stp, which grows with the load."""
    lines = [f"let stp = {spice_number(SETTLE)} + {load}*{spice_number(SETTLE_PER_FARAD)}",
             f"let q = {spice_number(QUICK)}", f"let t1 = {spice_number(LEAD)}"]
    switches = spec.switches(route)
    for step in range(2, route.steps + 1):
        wait = "stp" if switches[step - 2] else spice_number(SETTLE)
        lines.append(f"let t{step} = t{step - 1} + {wait}")
    wait = "stp" if switches[-1] else spice_number(SETTLE)
    return lines + [f"let t0 = t{route.steps}", f"let tend = t0 + rmp + {wait}", "let tstop = tend + 10p"]


def arc_deck(spec, ports, netlist, corner, limits, arc, edge, slews, loads):
    """One output edge of one arc over every route, slew and load. The loop prints a marker for each point and
    the measures that follow it."""
    pin, related = node(arc.pin), node(arc.related)
    vdd = corner.vdd
    first, second = (limits.lower, limits.upper) if edge == "rise" else (limits.upper, limits.lower)
    lines = circuit(spec, ports, netlist, corner, f"esguard characterize {spec.name} {arc.related} to {arc.pin} "
                    f"{edge} ({arc.type}) at {corner.name}", arc.paths[edge])
    lines += [".control", f"save v({pin}) i(vvdd) i(v{related})",
              f"foreach slew {' '.join(spice_number(value) for value in slews)}",
              f"foreach load {' '.join(spice_number(value) for value in loads)}",
              "let rmp = $slew*" + spice_number(limits.ramp_per_slew), "let c = $load",
              f"alter c{pin} = $load"]
    for index, route in enumerate(arc.paths[edge]):
        rising_input = route.vectors[-1][spec.inputs.index(arc.related)] == 1
        crossing = limits.input if rising_input else 1 - limits.input
        lines += _timing(spec, route, "c") + _pwl_lines(spec, route, vdd)
        lines += [f"let t50 = t0 + rmp*{spice_number(crossing)}", "tran 5p $&tstop 0 5p",
                  f"echo esguard point {index} $slew $load", "print t0 t50 tend",
                  f"meas tran tmid when v({pin})={spice_number(limits.output * vdd)} {edge}=1 td=$&t0",
                  f"meas tran tfirst when v({pin})={spice_number(first * vdd)} {edge}=1 td=$&t0",
                  f"meas tran tsecond when v({pin})={spice_number(second * vdd)} {edge}=1 td=$&t0",
                  "meas tran qdd integ i(vvdd) from=$&t0 to=$&tend", "meas tran idd find i(vvdd) at=$&tend",
                  f"meas tran qin integ i(v{related}) from=$&t0 to=$&tend",
                  f"meas tran iin find i(v{related}) at=$&tend",
                  f"meas tran vstart find v({pin}) at=$&t0", f"meas tran vend find v({pin}) at=$&tend",
                  "destroy all"]
    lines += ["end", "end", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def quiet_deck(spec, ports, netlist, corner, limits, pin, edge, slews, load):
    """Edges of one input that leave every output where it was, for the input's own internal power."""
    lines = circuit(spec, ports, netlist, corner, f"esguard characterize {spec.name} {pin} {edge} with the outputs "
                    f"held at {corner.name}", spec.quiet[pin][edge])
    lines += [".control", "save " + " ".join(f"v({node(out)})" for out in spec.outputs) + f" i(vvdd) i(v{node(pin)})",
              f"foreach slew {' '.join(spice_number(value) for value in slews)}",
              "let rmp = $slew*" + spice_number(limits.ramp_per_slew)]
    lines += [f"alter c{node(out)} = {spice_number(load)}" for out in spec.outputs]
    for index, route in enumerate(spec.quiet[pin][edge]):
        lines += _timing(spec, route, spice_number(load)) + _pwl_lines(spec, route, corner.vdd)
        lines += ["tran 5p $&tstop 0 5p", f"echo esguard point {index} $slew {spice_number(load)}",
                  "print t0 tend", "meas tran qdd integ i(vvdd) from=$&t0 to=$&tend",
                  "meas tran idd find i(vvdd) at=$&tend", f"meas tran qin integ i(v{node(pin)}) from=$&t0 to=$&tend",
                  f"meas tran iin find i(v{node(pin)}) at=$&tend"]
        for out in spec.outputs:
            lines += [f"meas tran vlow_{node(out)} min v({node(out)}) from=$&t0 to=$&tend",
                      f"meas tran vhigh_{node(out)} max v({node(out)}) from=$&t0 to=$&tend"]
        lines.append("destroy all")
    lines += ["end", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_deck(spec, ports, netlist, corner, index):
    """One leakage state as one operating point. The outputs, and the nets that the route names, are set to the
    state's levels as nodesets, so that a holding cell settles in the state that its route reaches. A transient
    would not do: nodes that an NMOS charges towards VDD creep up for microseconds. Each state has a deck of its
    own, since an operating point of several copies of a holding cell fell back to gmin stepping, which loses
    the nodesets."""
    route = spec.leakage[index]
    state = route.text or "of the constant outputs"
    lines = preamble(spec, ports, netlist, corner, f"esguard characterize {spec.name} leakage state {state} at "
                     f"{corner.name}")
    vector, levels = route.vectors[-1], spec.walk(route)[-1]
    lines += [f"xdut {' '.join(node(port) for port in ports)} {spec.name}",
              f"vvdd vdd 0 {spice_number(corner.vdd)}", "vvss vss 0 0"]
    lines += [f"v{node(pin)} {node(pin)} 0 {spice_number(level * corner.vdd)}"
              for pin, level in zip(spec.inputs, vector)]
    lines += [f".nodeset v({node(pin)})={spice_number(levels[pin] * corner.vdd)}" for pin in spec.outputs]
    lines += [f".nodeset v(xdut.{net})={spice_number(level * corner.vdd)}" for net, level in route.nodes]
    prints = [f"echo esguard point {index} 0 0", "let idd = i(vvdd)", "print idd"]
    for pin in spec.inputs:
        prints += [f"let iin_{node(pin)} = i(v{node(pin)})", f"print iin_{node(pin)}"]
    for pin in spec.outputs:
        prints += [f"let vend_{node(pin)} = v({node(pin)})", f"print vend_{node(pin)}"]
    lines += [OPTIONS, ".control", "op", *prints, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _larger(first, second):
    return f"(({first}) + ({second}) + abs(({first}) - ({second})))/2"


def constraint_deck(spec, ports, netlist, corner, limits, constraint, edge, slews, load):
    """One setup, hold or pulse-width table by bisection. The interval t runs from the first edge's input threshold
    to the second's, in their due order. A run works when the output ends at the level that the due order gives
    and, where the output switches, crosses its threshold at most 10% later after the edge that switches it than
    at a long interval; where it holds, it must stay within 10% of the swing. Each point is bracketed about its
    neighbour's value and bisected; the first point of the table starts from a wide bracket."""
    if len(spec.outputs) != 1:
        raise InputError(f"{spec.name}: constraints are measured on a cell with one output")
    out = node(next(iter(spec.outputs)))
    route = constraint.routes[edge]
    vdd = corner.vdd
    pulse = constraint.type == "min_pulse_width"
    walked, switches = spec.walk(route), spec.switches(route)
    final = walked[-1][next(iter(spec.outputs))]
    if switches[-2] and switches[-1]:
        raise InputError(f"{spec.name}: route {route.text!r} switches the output at both edges")
    switching = switches[-2] or switches[-1]
    reference = "e1" if switches[-2] else "e2"

    title = f"esguard characterize {spec.name} {constraint.type} of {constraint.pin} {edge} at {corner.name}"
    lines = circuit(spec, ports, netlist, corner, title, [route])
    lines += [".control", f"save v({out})", "let ok = 0", "let delay = -1", "let runs = 0"]
    lines += [f"alter c{out} = {spice_number(load)}"]
    ramp = spice_number(limits.ramp_per_slew)
    lines += [f"let above = vector({len(slews)})", "let left = 0", "let lastcs = 0", "let lastrs = 0", "let i = 0",
              "let j = 0", "let tcqref = 2n", "let latest = 1", "let guess = 0", "let width = 0"]
    if pulse:
        lines += [f"foreach cs {' '.join(spice_number(value) for value in slews)}",
                  f"let r1 = $cs*{ramp}", "let r2 = r1"]
    else:
        lines += [f"foreach rs {' '.join(spice_number(value) for value in slews)}", "let j = 0",
                  f"foreach cs {' '.join(spice_number(value) for value in slews)}"]
        first, second = ("cs", "rs") if constraint.type.startswith("setup") else ("rs", "cs")
        lines += [f"let r1 = ${first}*{ramp}", f"let r2 = ${second}*{ramp}"]

    # the steps before the two edges
    lines += [f"let stp = {spice_number(SETTLE)} + {spice_number(load)}*{spice_number(SETTLE_PER_FARAD)}",
              f"let q = {spice_number(QUICK)}", f"let t1 = {spice_number(LEAD)}"]
    for step in range(2, route.steps - 1):
        wait = "stp" if switches[step - 2] else spice_number(SETTLE)
        lines.append(f"let t{step} = t{step - 1} + {wait}")
    if route.steps > 2:
        wait = "stp" if switches[route.steps - 3] else spice_number(SETTLE)
        lines.append(f"let tready = t{route.steps - 2} + {wait}")
    else:
        lines.append("let tready = t1")

    middle = spice_number(limits.output * vdd)
    settled = f"vend > {spice_number(0.9 * vdd)}" if final else f"vend < {spice_number(0.1 * vdd)}"
    held = f"vmin > {spice_number(0.9 * vdd)}" if final else f"vmax < {spice_number(0.1 * vdd)}"

    def trial():
        """Control lines that run one transient at interval t and set ok and delay."""
        body = [f"let e1 = tready + {_larger('r1/2', 'r2/2 - t')}", "let e2 = e1 + t",
                f"let tend = {_larger(_larger('e1 + r1/2', 'e2 + r2/2'), f'{reference} + 1.5*tcqref')} + "
                f"{spice_number(TAIL)}", "let tstop = tend + 10p"]
        body += _pwl_lines(spec, route, vdd, {route.steps - 1: ("e1 - r1/2", "e1 + r1/2"),
                                              route.steps: ("e2 - r2/2", "e2 + r2/2")})
        # after tran a new vector would land in the transient's plot, which is destroyed, so ok, delay and
        # runs are made in const before the loop and set there by name
        body += [f"tran {CONSTRAINT_STEP} $&tstop 0 {CONSTRAINT_STEP}", "let const.runs = runs + 1",
                 "let const.ok = 0", "let const.delay = -1", f"meas tran vend find v({out}) at=$&tend"]
        if switching:
            body += [f"if {settled}", f"meas tran tq when v({out})={middle} cross=last",
                     f"let const.delay = tq - {reference}", "if delay <= latest", "let const.ok = 1", "end", "end"]
        else:
            body += [f"meas tran vmin min v({out}) from=$&tready to=$&tend",
                     f"meas tran vmax max v({out}) from=$&tready to=$&tend", f"if {held}", "let const.ok = 1", "end"]
        return body + ["destroy all"]

    # the reference run at a long interval, with no bound on the delay; where the edge that switches the output is
    # the related pin's, its slew is the outer loop's and one run serves the row
    least = "r1 + 1p" if pulse else f"-({spice_number(SETTLE)} + r1 + r2)"
    each = "1" if pulse or (reference == "e1") == constraint.type.startswith("setup") else "0"
    lines += [f"if (j < 0.5) | {each}", "let tcqref = 2n", "let latest = 1", f"let t = {spice_number(SETTLE)} + r1 + r2"]
    lines += trial()
    lines += ["if ok < 0.5", "let tcqref = -1", "end"]
    if switching:
        lines += ["if ok > 0.5", "let tcqref = delay", "end"]
    lines += ["let latest = 1.1*tcqref", "end"]

    # the bracket: wide at the table's first point, then about a value foretold from the points before
    lines += ["if (i < 0.5) & (j < 0.5)", f"let lo = {least}", f"let hi = {spice_number(SETTLE)} + r1 + r2", "end",
              "if (i < 0.5) & (j > 0.5)", "let guess = left",
              f"let width = {spice_number(SEED_HALF_WIDTH)} + abs($cs - lastcs)*{ramp}/2", "end",
              "if (i > 0.5) & (j < 0.5)", "let guess = above[j]",
              f"let width = {spice_number(SEED_HALF_WIDTH)} + abs($rs - lastrs)*{ramp}/2", "end",
              "if (i > 0.5) & (j > 0.5)", "let guess = above[j] + left - above[j - 1]",
              f"let width = {spice_number(SEED_HALF_WIDTH)} + 1.5*abs(left - above[j - 1])", "end",
              "if (i > 0.5) | (j > 0.5)", "let lo = guess - width", "let hi = guess + width", "end"]
    if pulse:
        lines += ["if lo < r1 + 1p", "let lo = r1 + 1p", "end", "if hi < lo + 2*width", "let hi = lo + 2*width", "end"]
    # hiok and lofail say that a run at hi worked and one at lo failed; a bracket that is not closed from both
    # sides is moved past the side that was never seen
    lines += ["let rounds = 0", "let bracketed = 0", "let hiok = 0", "let lofail = 0",
              f"while (bracketed < 0.5) & (rounds < {ROUNDS}) & (tcqref > 0)",
              "let rounds = rounds + 1", "let k = 0", "let low = lo", "let high = hi",
              f"while (k < {MOST_STEPS}) & (hi - lo > {spice_number(RESOLUTION)})", "let t = (lo + hi)/2"]
    lines += trial()
    lines += ["if ok > 0.5", "let hi = t", "let hiok = 1", "else", "let lo = t", "let lofail = 1", "end",
              "let k = k + 1", "end",
              "if (hiok > 0.5) & (lofail > 0.5)", "let bracketed = 1", "end",
              "if lofail < 0.5", "let lo = low - 4*(high - low)", "end",
              "if hiok < 0.5", "let hi = high + 4*(high - low)", "end"]
    if pulse:
        # a pulse that works at its least full swing is given as that width
        lines += ["if (lofail < 0.5) & (low < r1 + 2p)", "let bracketed = 1", "end",
                  "if lo < r1 + 1p", "let lo = r1 + 1p", "end"]
    lines += ["end", "let found = hi", f"echo esguard point 0 $cs {'0' if pulse else '$rs'}",
              "print found lo tcqref runs bracketed",
              "let above[j] = found", "let left = found", "let lastcs = $cs", "let j = j + 1", "end"]
    lines += [] if pulse else ["let lastrs = $rs", "let i = i + 1", "end"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"

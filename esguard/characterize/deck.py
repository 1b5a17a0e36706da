from dataclasses import dataclass

from esguard.characterize.corner import model_lines
from esguard.errors import InputError


SUPPLIES = ("VDD", "VSS")
QUICK = 50e-12          # ramp of the edges that only lead up to a measurement
LEAD = 0.3e-9           # time from the operating point to the first edge
SETTLE = 1e-9           # time after an edge that leaves the outputs where they were
SETTLE_PER_FARAD = 3e4  # time added for each farad of load after an edge that moves an output (9 ns at 0.3 pF)
TIME_STEP = 5e-12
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
    return [f"* {title}", *model_lines(corner), f'.include "{netlist.resolve()}"']


def circuit(spec, ports, netlist, corner, title):
    """The preamble, the cell and its sources; inputs start at 0 and outputs carry 1 fF until altered."""
    lines = preamble(spec, ports, netlist, corner, title)
    lines += [f"xdut {' '.join(node(port) for port in ports)} {spec.name}",
             f"vvdd vdd 0 {spice_number(corner.vdd)}", "vvss vss 0 0"]
    lines += [f"v{node(pin)} {node(pin)} 0 pwl(0 0)" for pin in spec.inputs]
    lines += [f"c{node(pin)} {node(pin)} 0 1f" for pin in spec.outputs]
    return lines + [OPTIONS]


def _pwl_lines(spec, route, vdd):
    """Control lines that build each input's PWL for one route. The last step's edge starts at t0 and lasts rmp,
    earlier steps' edges are centred on t1, t2 and so on and last q."""
    lines = []
    for index, pin in enumerate(spec.inputs):
        levels = [vector[index] for vector in route.vectors]
        points = [("0", levels[0])]
        for step in range(1, len(levels)):
            if levels[step] == levels[step - 1]:
                continue
            if step == route.steps:
                points += [("t0", levels[step - 1]), ("t0 + rmp", levels[step])]
            else:
                points += [(f"t{step} - q/2", levels[step - 1]), (f"t{step} + q/2", levels[step])]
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
                    f"{edge} at {corner.name}")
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
                    f"held at {corner.name}")
    lines += [".control", "save " + " ".join(f"v({node(out)})" for out in spec.outputs) + " i(vvdd)",
              f"foreach slew {' '.join(spice_number(value) for value in slews)}",
              "let rmp = $slew*" + spice_number(limits.ramp_per_slew)]
    lines += [f"alter c{node(out)} = {spice_number(load)}" for out in spec.outputs]
    for index, route in enumerate(spec.quiet[pin][edge]):
        lines += _timing(spec, route, spice_number(load)) + _pwl_lines(spec, route, corner.vdd)
        lines += ["tran 5p $&tstop 0 5p", f"echo esguard point {index} $slew {spice_number(load)}",
                  "print t0 tend", "meas tran qdd integ i(vvdd) from=$&t0 to=$&tend",
                  "meas tran idd find i(vvdd) at=$&tend"]
        for out in spec.outputs:
            lines += [f"meas tran vlow_{node(out)} min v({node(out)}) from=$&t0 to=$&tend",
                      f"meas tran vhigh_{node(out)} max v({node(out)}) from=$&t0 to=$&tend"]
        lines.append("destroy all")
    lines += ["end", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_deck(spec, ports, netlist, corner):
    """Every state at once, as one copy of the cell each with its own sources, in one operating point. The outputs
    are set to the state's levels as nodesets, so that a holding cell settles in the state that its route reaches.
    A transient would not do: nodes that an NMOS charges towards VDD creep up for microseconds."""
    lines = preamble(spec, ports, netlist, corner, f"esguard characterize {spec.name} leakage at {corner.name}")
    prints = []
    for index, route in enumerate(spec.leakage):
        vector, levels = route.vectors[-1], spec.walk(route)[-1]
        names = {port: f"{node(port)}_{index}" for port in ports}
        lines += [f"* state {index}: {route.text}", f"x{index} {' '.join(names[port] for port in ports)} {spec.name}",
                  f"vvdd_{index} {names['VDD']} 0 {spice_number(corner.vdd)}", f"vvss_{index} {names['VSS']} 0 0"]
        lines += [f"v{names[pin]} {names[pin]} 0 {spice_number(level * corner.vdd)}"
                  for pin, level in zip(spec.inputs, vector)]
        lines += [f".nodeset v({names[pin]})={spice_number(levels[pin] * corner.vdd)}" for pin in spec.outputs]
        prints += [f"echo esguard point {index} 0 0", f"let idd = i(vvdd_{index})", "print idd"]
        for pin in spec.inputs:
            prints += [f"let iin_{node(pin)} = i(v{names[pin]})", f"print iin_{node(pin)}"]
        for pin in spec.outputs:
            prints += [f"let vend_{node(pin)} = v({names[pin]})", f"print vend_{node(pin)}"]
    lines += [OPTIONS, ".control", "op", *prints, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"

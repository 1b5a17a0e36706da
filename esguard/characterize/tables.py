import numpy as np

from esguard.characterize.ngspice import points
from esguard.errors import InputError


ARC_MEASURES = ("t0", "t50", "tend", "tmid", "tfirst", "tsecond", "qdd", "idd", "qin", "iin", "vstart", "vend")
SETTLED = 0.02  # share of the supply within which an output must end


def worst(values):
    """The greatest of the values that several routes give for one entry."""
    values = list(values)
    if not values:
        raise InputError("no value to take the worst of")
    return max(values)


def _grid(found, slews, loads, what):
    """{route: array over slew and load} of one printed measure."""
    slew_at = {text: at for at, text in enumerate(slews)}
    load_at = {text: at for at, text in enumerate(loads)}
    grids = {}
    for route, slew, load, values in found:
        if slew not in slew_at or load not in load_at:
            raise InputError(f"ngspice printed a point at slew {slew}, load {load}, which is off the table")
        grid = grids.setdefault(route, np.full((len(slews), len(loads)), np.nan))
        grid[slew_at[slew], load_at[load]] = what(values)
    for route, grid in grids.items():
        if np.isnan(grid).any():
            raise InputError(f"route {route} left {int(np.isnan(grid).sum())} points of the table unsimulated")
    return grids


def arc_tables(text, routes, vdd, edge, slews, loads, slew_texts, load_texts):
    """{"delay", "slew", "energy", "charge"}: [array for each route], in seconds, joules and coulombs. energy is
    the supply's over the run with the load's remaining charge and, for a rising output, less the load's CV2."""
    found = points(text, ARC_MEASURES)
    for route, slew, load, values in found:
        target = vdd if edge == "rise" else 0.0
        if abs(values["vstart"] - (vdd - target)) > SETTLED * vdd:
            raise InputError(f"the output stands at {values['vstart']:.3f} V, not at {vdd - target:g} V, before the "
                             f"measured edge on route {route} at slew {slew}, load {load}")
        if abs(values["vend"] - target) > SETTLED * vdd:
            raise InputError(f"the output ends at {values['vend']:.3f} V, not at {target:g} V, on route {route} at "
                             f"slew {slew}, load {load}: it did not switch or did not settle")
    load_value = {text: value for text, value in zip(load_texts, loads)}

    # the supply's charge over the run, with the part that the load still draws after tend; the run ends before
    # the output has settled, so its current there is no standing current and is not taken off
    def energy(values, load):
        remaining = load * (vdd - values["vend"]) if edge == "rise" else 0.0
        return -vdd * values["qdd"] + vdd * remaining

    figures = {
        "delay": lambda values: values["tmid"] - values["t50"],
        "slew": lambda values: abs(values["tsecond"] - values["tfirst"]),
        "charge": lambda values: -values["qin"],
    }
    tables = {name: _grid(found, slew_texts, load_texts, what) for name, what in figures.items()}
    for _, _, load, values in found:
        values["farads"] = load_value[load]
    drawn = _grid(found, slew_texts, load_texts, lambda values: energy(values, values["farads"]))
    if edge == "rise":
        stored = np.array([[load_value[text] for text in load_texts]] * len(slew_texts)) * vdd ** 2
        tables["energy"] = {route: grid - stored for route, grid in drawn.items()}
    else:
        tables["energy"] = drawn
    expected = set(range(len(routes)))
    for name, grids in tables.items():
        if set(grids) != expected:
            raise InputError(f"ngspice printed routes {sorted(grids)} of {sorted(expected)}")
    return {name: [grids[route] for route in sorted(grids)] for name, grids in tables.items()}


def quiet_tables(text, routes, outputs, vdd, slew_texts, load_text):
    """{"energy", "charge"}: [array over slew for each route] of the supply's energy over the run while the
    outputs hold, and of the charge that the input's source gives."""
    wanted = ("t0", "tend", "qdd", "idd", "qin", "iin",
              *(f"v{side}_{pin.lower()}" for pin in outputs for side in ("low", "high")))
    found = points(text, wanted)
    for route, slew, load, values in found:
        for pin in outputs:
            swing = values[f"vhigh_{pin.lower()}"] - values[f"vlow_{pin.lower()}"]
            if swing > 0.5 * vdd:
                raise InputError(f"{pin} moves by {swing:.3f} V on quiet route {route} at slew {slew}; "
                                 "that route switches the output")
    figures = {
        "energy": lambda values: -vdd * values["qdd"],
        "charge": lambda values: -values["qin"],
    }
    found_grids = {}
    for name, what in figures.items():
        grids = _grid(found, slew_texts, [load_text], what)
        if set(grids) != set(range(len(routes))):
            raise InputError(f"ngspice printed quiet routes {sorted(grids)} of {len(routes)}")
        found_grids[name] = [grids[route][:, 0] for route in sorted(grids)]
    return found_grids


def leakage_state(text, spec, vdd, index):
    """(when, watts) of one leakage state, from all sources, with the outputs checked against the state."""
    wanted = ("idd", *(f"iin_{pin.lower()}" for pin in spec.inputs), *(f"vend_{pin.lower()}" for pin in spec.outputs))
    found = points(text, wanted)
    if [route for route, *_ in found] != [index]:
        raise InputError(f"ngspice printed leakage states {[route for route, *_ in found]}, not {index}")
    route = spec.leakage[index]
    values = found[0][3]
    vector, levels = route.vectors[-1], spec.walk(route)[-1]
    watts = -vdd * values["idd"] - sum(vdd * level * values[f"iin_{pin.lower()}"]
                                      for pin, level in zip(spec.inputs, vector))
    terms = [pin if level else f"!{pin}" for pin, level in zip(spec.inputs, vector)]
    for pin in spec.outputs:
        volts = values[f"vend_{pin.lower()}"]
        if abs(volts - levels[pin] * vdd) > SETTLED * vdd:
            raise InputError(f"{pin} stands at {volts:.3f} V in leakage state {route.text!r}, where the cell's "
                             f"function gives {levels[pin]}")
        terms.append(pin if levels[pin] else f"!{pin}")
    return "&".join(terms), watts


CONSTRAINT_MEASURES = ("found", "lo", "tcqref", "runs", "bracketed")


def constraint_table(text, first_texts, second_texts):
    """(array of the least working interval over the first and second axis, transients run). A point whose
    reference run failed or whose bracket was never closed is refused."""
    found = points(text, CONSTRAINT_MEASURES)
    first_at = {value: at for at, value in enumerate(first_texts)}
    second_at = {value: at for at, value in enumerate(second_texts)}
    grid = np.full((len(first_texts), len(second_texts)), np.nan)
    runs = 0
    for _, first, second, values in found:
        if first not in first_at or second not in second_at:
            raise InputError(f"ngspice printed a constraint point at {first}, {second}, which is off the table")
        where = f"slews {first} and {second}" if second != "0" else f"slew {first}"
        if values["tcqref"] <= 0:
            raise InputError(f"the cell does not work even at a long interval at {where}")
        if values["bracketed"] < 0.5:
            raise InputError(f"the bisection found no interval that works next to one that fails at {where}")
        grid[first_at[first], second_at[second]] = values["found"]
        runs = max(runs, int(values["runs"]))  # the deck counts its runs from the first point on
    if np.isnan(grid).any():
        raise InputError(f"{int(np.isnan(grid).sum())} constraint points were not printed")
    return grid, runs

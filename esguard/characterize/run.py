import os
import re
import time
from collections import Counter
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from esguard.characterize import deck, libwrite, tables
from esguard.characterize.cellspec import load_cell, read_ports
from esguard.characterize.corner import kit_header, read_corners
from esguard.characterize.ngspice import reused, run_deck
from esguard.errors import InputError


# pin capacitance is taken at the second slew and the first load of the delay tables
CAPACITANCE_SLEW, CAPACITANCE_LOAD = 1, 0
# constraint tables use three of the kit's constraint index values, in ns (checked against its CONSTRAINT_4x4)
CONSTRAINT_SLEWS = (0.0186, 0.51636, 2.5074)
TIME, LOAD, ENERGY, POWER = 1e-9, 1e-12, 1e-12, 1e-12  # library units: ns, pF, pJ, pW


@dataclass
class Job:
    corner: object
    spec: object
    kind: str  # arc, constraint, quiet or leakage
    key: tuple
    deck: str
    folder: Path
    transients: int  # None where the deck's own count is printed
    parse: object

    @property
    def title(self):
        return f"{self.corner.name:3s} {self.spec.name:12s} {' '.join(self.key)}"


def thresholds(header):
    values = {}
    for name in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct", "slew_upper_threshold_pct"):
        rise, fall = (float(header[f"{name}_{edge}"]) for edge in ("rise", "fall"))
        if rise != fall:
            raise InputError(f"the kit's {name} differs between rise and fall; the characteriser takes one")
        values[name] = rise / 100
    return deck.Thresholds(values["input_threshold_pct"], values["output_threshold_pct"],
                           values["slew_lower_threshold_pct"], values["slew_upper_threshold_pct"],
                           float(header["slew_derate_from_library"]))


def _check_units(header):
    time_unit = str(header["time_unit"]).strip('"')
    load_unit = [str(part).strip('"').lower() for part in header["capacitive_load_unit"]]
    if time_unit != "1ns" or [float(load_unit[0]), load_unit[1]] != [1.0, "pf"]:
        raise InputError(f"the kit's units are {time_unit} and {load_unit}; the characteriser writes ns and pF")


def lef_area(folder, name):
    path = Path(folder) / f"{name}.lef"
    if not path.is_file():
        raise InputError(f"{name} has no LEF {path}")
    sizes = re.findall(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", path.read_text(), re.M)
    if len(sizes) != 1:
        raise InputError(f"{path} must state exactly one SIZE, found {len(sizes)}")
    return float(sizes[0][0]) * float(sizes[0][1])


def _jobs(corner, spec, ports, netlist, limits, slews, loads, out):
    folder = Path(out) / "char" / corner.name / spec.name
    slew_texts = [deck.spice_number(value) for value in slews]
    load_texts = [deck.spice_number(value) for value in loads]
    vdd = corner.vdd
    jobs = []
    for arc in spec.arcs:
        for edge, routes in arc.paths.items():
            text = deck.arc_deck(spec, ports, netlist, corner, limits, arc, edge, slews, loads)

            def parse(log, routes=routes, edge=edge):
                return tables.arc_tables(log, routes, vdd, edge, slews, loads, slew_texts, load_texts), None

            jobs.append(Job(corner, spec, "arc", (*arc.key, edge), text,
                            folder / f"{arc.related}_{arc.pin}_{arc.type}_{edge}", len(routes) * len(slews) * len(loads),
                            parse))
    constraint_slews = np.array(CONSTRAINT_SLEWS) * TIME
    constraint_texts = [deck.spice_number(value) for value in constraint_slews]
    for constraint in spec.constraints:
        for edge in constraint.routes:
            text = deck.constraint_deck(spec, ports, netlist, corner, limits, constraint, edge, constraint_slews,
                                        loads[0])
            second = ["0"] if constraint.type == "min_pulse_width" else constraint_texts

            def parse(log, second=second):
                return tables.constraint_table(log, constraint_texts, second)

            jobs.append(Job(corner, spec, "constraint", (*constraint.key, edge), text,
                            folder / f"{constraint.pin}_{constraint.type}_{edge}", None, parse))
    for pin, edges in spec.quiet.items():
        for edge, routes in edges.items():
            text = deck.quiet_deck(spec, ports, netlist, corner, limits, pin, edge, slews, loads[0])

            def parse(log, routes=routes):
                return tables.quiet_tables(log, routes, spec.outputs, vdd, slew_texts, load_texts[0]), None

            jobs.append(Job(corner, spec, "quiet", (pin, edge), text, folder / f"{pin}_{edge}_quiet",
                            len(routes) * len(slews), parse))
    for index, route in enumerate(spec.leakage):
        text = deck.leakage_deck(spec, ports, netlist, corner, index)

        def parse(log, index=index):
            return tables.leakage_state(log, spec, vdd, index), 0

        jobs.append(Job(corner, spec, "leakage", ("leakage", str(index)), text, folder / f"leakage_{index}", 0, parse))
    return jobs


def assemble(spec, found, vdd):
    """Worst over routes, in library units."""
    result = {"arcs": {}, "constraints": {}, "quiet": {}, "capacitance": {}}
    charges = {pin: {"rise": [], "fall": []} for pin in spec.inputs}
    for arc in spec.arcs:
        measured = result["arcs"][arc.key] = {}
        for edge, routes in arc.paths.items():
            grids = found["arc", (*arc.key, edge)]
            measured[edge] = {
                "delay": np.maximum.reduce(grids["delay"]) / TIME,
                "slew": np.maximum.reduce(grids["slew"]) / TIME,
                "energy": np.maximum.reduce(grids["energy"]) / ENERGY,
            }
            for route, grid in zip(routes, grids["charge"]):
                rising = route.vectors[-1][spec.inputs.index(arc.related)] == 1
                charges[arc.related]["rise" if rising else "fall"].append(
                    abs(grid[CAPACITANCE_SLEW, CAPACITANCE_LOAD]) / vdd / LOAD)
    for pin, edges in spec.quiet.items():
        result["quiet"][pin] = {}
        for edge in edges:
            grids = found["quiet", (pin, edge)]
            result["quiet"][pin][edge] = np.maximum.reduce(grids["energy"]) / ENERGY
            charges[pin][edge] += [abs(grid[CAPACITANCE_SLEW]) / vdd / LOAD for grid in grids["charge"]]
    for constraint in spec.constraints:
        result["constraints"][constraint.key] = {edge: found["constraint", (*constraint.key, edge)] / TIME
                                                 for edge in constraint.routes}
    for pin, edges in charges.items():
        if not edges["rise"] or not edges["fall"]:
            raise InputError(f"{spec.name}: no arc or quiet route moves {pin} both ways, so its capacitance is not measured")
        result["capacitance"][pin] = (tables.worst(edges["rise"]), tables.worst(edges["fall"]))
    result["leakage"] = [(when, watts / POWER) for when, watts in
                         (found["leakage", ("leakage", str(index))] for index in range(len(spec.leakage)))]
    return result


def characterize(cells, corner_names, limits_path, extracted, lef, out, workers=None, say=print, reuse=False):
    """Characterises the cells at the named corners and writes one Liberty file for each corner. With reuse, a
    table whose run folder holds the same deck and a complete log is read from there and not simulated again."""
    corners = read_corners(limits_path, corner_names)
    specs = [load_cell(folder) for folder in cells]
    names = [spec.name for spec in specs]
    if len(set(names)) != len(names):
        raise InputError("a cell is named twice")
    out = Path(out)
    targets = {corner.name: out / "lib" / Path(corner.liberty).name for corner in corners}
    for path in targets.values():
        path.unlink(missing_ok=True)

    areas = {spec.name: lef_area(lef, spec.name) for spec in specs}
    jobs, libraries = [], {}
    for corner in corners:
        kit_path, header = kit_header(corner)
        _check_units(header)
        library = libwrite.header_library(corner.library, header, corner)
        library.groups += libwrite.constraint_templates(CONSTRAINT_SLEWS)
        timing = libwrite.template_axes(library, "TIMING_DELAY_7x7ds1")
        power = libwrite.template_axes(library, "POWER_7x7ds1")
        if timing != power or len(timing) != 2:
            raise InputError("the kit's delay and power templates differ; the characteriser takes one grid")
        kit_slews = [float(word) for group in header.groups if group.args == ["CONSTRAINT_4x4"]
                     for word in group["index_1"][0].value.split(",")]
        if not set(CONSTRAINT_SLEWS) <= set(kit_slews):
            raise InputError(f"the constraint slews {CONSTRAINT_SLEWS} are not all in the kit's constraint index "
                             f"{kit_slews or 'none'}")
        limits = thresholds(header)
        slews, loads = (np.array(index) * unit for index, unit in zip(timing, (TIME, LOAD)))
        libraries[corner.name] = (library, kit_path, timing, power)
        for spec in specs:
            if spec.physical:
                continue
            netlist = Path(extracted) / f"{spec.name}.spice"
            ports = read_ports(netlist, spec.name)
            jobs += _jobs(corner, spec, ports, netlist, limits, slews, loads, out)

    found = {}
    workers = workers or len(os.sched_getaffinity(0))
    say(f"characterize: {len(jobs)} decks, {workers} at a time")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        def execute(job):
            start = time.monotonic()
            log = reused(job.folder, job.deck) if reuse else None
            try:
                result = job.parse(log if log is not None else run_deck(job.folder, job.deck))
            except InputError as error:
                raise InputError(f"{job.title.strip()}: {error}") from None
            return result, time.monotonic() - start

        futures = {pool.submit(execute, job): job for job in jobs}
        pending = set(futures)
        while pending:
            done, pending = wait(pending, return_when=FIRST_COMPLETED)
            for future in done:
                job = futures[future]
                error = future.exception()
                if error is not None:
                    for other in pending:
                        other.cancel()
                    raise error if isinstance(error, InputError) else InputError(f"{job.title}: {error}")
                (found[job.corner.name, job.spec.name, job.kind, job.key], counted), seconds = future.result()
                if counted is not None:
                    job.transients = counted
                say(f"  {job.title}: {job.transients} transients, {seconds:.1f} s", flush=True)

    counts = Counter()
    for job in jobs:
        counts[job.corner.name, job.spec.name] += job.transients
    for corner in corners:
        library, kit_path, timing, power = libraries[corner.name]
        for spec in specs:
            result = None
            if not spec.physical:
                mine = {(kind, key): value for (corner_name, cell, kind, key), value in found.items()
                        if corner_name == corner.name and cell == spec.name}
                result = assemble(spec, mine, corner.vdd)
            if spec.constant:
                library.groups.append(libwrite.constant_group(spec, areas[spec.name], result))
            else:
                library.groups.append(libwrite.cell_group(spec, areas[spec.name], result, timing, power,
                                                          CONSTRAINT_SLEWS))
        generator = [f"Generated by esguard characterize at corner {corner.name} ({corner.process}, {corner.vdd:g} V, "
                     f"{corner.temp:g} C) from the extracted netlists; do not edit.",
                     f"Header, units and templates follow {kit_path.name} of the kit."]
        libwrite.write_library(targets[corner.name], library, generator)
        say(f"characterize: wrote {targets[corner.name]}")
    say("transients per cell and corner:")
    for (corner_name, cell), count in sorted(counts.items()):
        say(f"  {corner_name:3s} {cell:12s} {count}")
    return targets

import numpy as np
from liberty.types import Attribute, EscapedString, Group

from esguard.characterize.corner import HEADER, TEMPLATES
from esguard.errors import InputError


def quoted(text):
    return EscapedString(text)


def number(value):
    return float(f"{value:.6g}")


def _row(values):
    return quoted(", ".join(f"{value:.6g}" for value in values))


def table(kind, template, axes, values):
    """A lookup table on the template's own index values; values in library units, one row per index_1 entry."""
    group = Group(kind, [template])
    for at, index in enumerate(axes, 1):
        group.attributes.append(Attribute(f"index_{at}", [_row(index)]))
    rows = values if len(axes) == 2 else [values]
    group.attributes.append(Attribute("values", [_row(row) for row in rows]))
    return group


def header_library(name, kit, corner):
    """The library group with the kit header's units, thresholds, conditions and templates."""
    library = Group("library", [name])
    for key in HEADER:
        found = [attribute for attribute in kit.attributes if attribute.name == key]
        if len(found) != 1:
            raise InputError(f"the kit's Liberty has {len(found)} {key} attributes; one is needed")
        library.attributes.append(Attribute(key, found[0].value))
    library.attributes += [Attribute("voltage_map", ["VDD", number(corner.vdd)]), Attribute("voltage_map", ["VSS", 0.0]),
                           Attribute("default_operating_conditions", name)]
    conditions = kit.get_groups("operating_conditions")
    if len(conditions) != 1:
        raise InputError(f"the kit's Liberty has {len(conditions)} operating_conditions groups; one is needed")
    library.groups.append(Group("operating_conditions", [name], list(conditions[0].attributes)))
    for template in TEMPLATES:
        found = [group for group in kit.groups if group.group_name.endswith("_template") and group.args == [template]]
        if len(found) != 1:
            raise InputError(f"the kit's Liberty has no template {template}")
        library.groups.append(found[0])
    return library


def template_axes(library, template):
    group = next(group for group in library.groups if group.group_name.endswith("_template") and group.args == [template])
    axes = []
    for at in (1, 2):
        index = group.get(f"index_{at}")
        if index is not None:
            axes.append([float(word) for word in index[0].value.split(",")])
    return axes


def supply_pins():
    return [Group("pg_pin", ["VDD"], [Attribute("pg_type", "primary_power"), Attribute("voltage_name", "VDD")]),
            Group("pg_pin", ["VSS"], [Attribute("pg_type", "primary_ground"), Attribute("voltage_name", "VSS")])]


def signal_pin(name, direction):
    return Group("pin", [name], [Attribute("direction", direction), Attribute("related_power_pin", "VDD"),
                                 Attribute("related_ground_pin", "VSS")])


def constraint_templates(index):
    """The tables of setup, hold and pulse width, on the given constraint index values (ns)."""
    values = [_row(index)]
    return [Group("lu_table_template", ["CONSTRAINT_3x3"],
                  [Attribute("variable_1", "constrained_pin_transition"), Attribute("variable_2", "related_pin_transition"),
                   Attribute("index_1", values), Attribute("index_2", values)]),
            Group("lu_table_template", ["mpw_CONSTRAINT_3x1"],
                  [Attribute("variable_1", "constrained_pin_transition"), Attribute("index_1", values)])]


def _pulse(constraint, grids, index):
    group = Group("timing", [], [Attribute("related_pin", quoted(constraint.related)),
                                 Attribute("timing_type", "min_pulse_width")])
    for edge in ("rise", "fall"):
        if edge in grids:
            group.groups.append(table(f"{edge}_constraint", "mpw_CONSTRAINT_3x1", [index], grids[edge][:, 0]))
    return group


def _check(constraint, grids, index):
    group = Group("timing", [], [Attribute("related_pin", quoted(constraint.related)),
                                 Attribute("timing_type", constraint.type)])
    for edge in ("rise", "fall"):
        if edge in grids:
            group.groups.append(table(f"{edge}_constraint", "CONSTRAINT_3x3", [index, index], grids[edge]))
    return group


def cell_group(spec, area, result=None, timing=None, power=None, index=None):
    """A cell from its measured figures (see characterize.assemble) in library units."""
    cell = Group("cell", [spec.name], [Attribute("area", number(area)),
                                       Attribute("cell_footprint", quoted(spec.footprint))])
    if spec.physical:
        cell.attributes += [Attribute("dont_touch", "true"), Attribute("dont_use", "true")]
        if spec.filler:
            cell.attributes.append(Attribute("is_filler_cell", "true"))
        cell.groups += supply_pins()
        return cell

    states = result["leakage"]
    cell.attributes.append(Attribute("cell_leakage_power", number(sum(watts for _, watts in states) / len(states))))
    cell.groups += [Group("leakage_power", [], [Attribute("value", number(watts)), Attribute("when", quoted(when))])
                    for when, watts in states]
    cell.groups += supply_pins()

    for pin in spec.inputs:
        group = signal_pin(pin, "input")
        if pin in spec.clock:
            group.attributes.append(Attribute("clock", "true"))
        rise, fall = result["capacitance"][pin]
        group.attributes += [Attribute("capacitance", number((rise + fall) / 2)),
                             Attribute("rise_capacitance", number(rise)), Attribute("fall_capacitance", number(fall)),
                             Attribute("max_transition", number(timing[0][-1]))]
        for constraint in spec.constraints:
            grids = result["constraints"][constraint.key]
            if constraint.type == "min_pulse_width" and constraint.pin == pin:
                group.groups.append(_pulse(constraint, grids, index))
            elif constraint.type != "min_pulse_width" and constraint.pin == pin:
                group.groups.append(_check(constraint, grids, index))
        if pin in result["quiet"]:
            energy = result["quiet"][pin]
            group.groups.append(Group("internal_power", [], [], [
                table("rise_power", "passive_POWER_7x1ds1", power[:1], energy["rise"]),
                table("fall_power", "passive_POWER_7x1ds1", power[:1], energy["fall"])]))
        cell.groups.append(group)

    for pin, function in spec.outputs.items():
        group = signal_pin(pin, "output")
        group.attributes += [Attribute("function", quoted(function)), Attribute("max_capacitance", number(timing[1][-1])),
                             Attribute("min_capacitance", number(timing[1][0]))]
        energies = {}
        for arc in (arc for arc in spec.arcs if arc.pin == pin):
            measured = result["arcs"][arc.key]
            attributes = [Attribute("related_pin", quoted(arc.related))]
            if arc.type == "combinational":
                attributes.append(Attribute("timing_sense", arc.sense))
            arc_group = Group("timing", [], attributes + [Attribute("timing_type", arc.type)])
            for edge in ("rise", "fall"):
                if edge in measured:
                    arc_group.groups += [table(f"cell_{edge}", "TIMING_DELAY_7x7ds1", timing, measured[edge]["delay"]),
                                         table(f"{edge}_transition", "TIMING_DELAY_7x7ds1", timing,
                                               measured[edge]["slew"])]
                    # one group per related pin, with the greater energy where two arcs share it
                    known = energies.setdefault(arc.related, {})
                    known[edge] = (measured[edge]["energy"] if edge not in known
                                   else np.maximum(known[edge], measured[edge]["energy"]))
            group.groups.append(arc_group)
        for related, edges in energies.items():
            group.groups.append(Group("internal_power", [], [Attribute("related_pin", quoted(related))], [
                table(f"{edge}_power", "POWER_7x7ds1", power, values) for edge, values in edges.items()]))
        cell.groups.append(group)

    if spec.statetable:
        nodes, rows = spec.statetable
        cell.groups.append(Group("statetable", [quoted(" ".join(spec.inputs)), quoted(nodes)],
                                 [Attribute("table", quoted(rows))]))
    if spec.latch:
        enable, data = spec.latch
        cell.groups.append(Group("latch", ["IQ", "IQN"], [Attribute("enable", quoted(enable)),
                                                         Attribute("data_in", quoted(data))]))
    return cell


def constant_group(spec, area, result):
    """A tie cell: the leakage of its one state, and outputs with a constant function and no timing."""
    if not spec.constant:
        raise InputError(f"{spec.name} has inputs, so it is no constant cell")
    cell = Group("cell", [spec.name], [Attribute("area", number(area)),
                                       Attribute("cell_footprint", quoted(spec.footprint))])
    (when, watts), = result["leakage"]
    cell.attributes.append(Attribute("cell_leakage_power", number(watts)))
    cell.groups.append(Group("leakage_power", [], [Attribute("value", number(watts)), Attribute("when", quoted(when))]))
    cell.groups += supply_pins()
    for pin, function in spec.outputs.items():
        group = signal_pin(pin, "output")
        group.attributes.append(Attribute("function", quoted(function)))
        cell.groups.append(group)
    return cell


def write_library(path, library, generator):
    text = "/* " + "\n   ".join(generator) + " */\n" + str(library) + "\n"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)

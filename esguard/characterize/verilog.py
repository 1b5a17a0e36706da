import re
from pathlib import Path

from liberty.parser import parse_liberty

from esguard.errors import InputError


# the delay table entry that each specify path takes: the second input slew and the second load of the index
SLEW_INDEX, LOAD_INDEX = 1, 1
# and the constraint table entry of each setup and hold: the second slew of both pins
CONSTRAINT_INDEX = 1


def read_liberty(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"Liberty file {path} does not exist")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:  # the parser raises bare exceptions of several kinds
        raise InputError(f"{path} cannot be read as Liberty: {error}") from None


def table_entry(group, row, column):
    rows = [[float(word) for word in text.value.split(",")] for text in group["values"]]
    try:
        return rows[row][column]
    except IndexError:
        raise InputError(f"the table {group.group_name} has no entry {row}, {column}") from None


def _cell(library, cell):
    groups = [group for group in library.get_groups("cell") if group.args == [cell]]
    if len(groups) != 1:
        raise InputError(f"the Liberty library holds {len(groups)} cells {cell}")
    return groups[0]


def _text(value):
    return str(value).strip('"')


def path_delays(library, cell):
    """[(related pin, pin, timing type, rise ns, fall ns)] of each delay arc of the cell, at the stated entry."""
    found = []
    for pin in _cell(library, cell).get_groups("pin"):
        for timing in pin.get_groups("timing"):
            kind = _text(timing.get("timing_type", "combinational"))
            if kind not in ("combinational", "rising_edge", "falling_edge"):
                continue
            related = _text(timing["related_pin"])
            delays = []
            for edge in ("rise", "fall"):
                tables = timing.get_groups(f"cell_{edge}")
                if len(tables) != 1:
                    raise InputError(f"{cell} {related} to {pin.args[0]} has no cell_{edge}")
                delays.append(table_entry(tables[0], SLEW_INDEX, LOAD_INDEX))
            found.append((related, pin.args[0], kind, *delays))
    return found


def timing_checks(library, cell):
    """[(pin, related pin, setup or hold, rising or falling, ns)]: the greater of rise_constraint and
    fall_constraint at the stated entry of each setup and hold table."""
    found = []
    for pin in _cell(library, cell).get_groups("pin"):
        for timing in pin.get_groups("timing"):
            kind = _text(timing.get("timing_type", ""))
            if not re.fullmatch(r"(setup|hold)_(rising|falling)", kind):
                continue
            values = [table_entry(group, CONSTRAINT_INDEX, CONSTRAINT_INDEX)
                      for edge in ("rise", "fall") for group in timing.get_groups(f"{edge}_constraint")]
            if not values:
                raise InputError(f"{cell} {kind} of {pin.args[0]} has no constraint table")
            found.append((pin.args[0], _text(timing["related_pin"]), *kind.split("_"), max(values)))
    return found


def with_specify(text, cell, delays, checks=(), data=None):
    """The module's text with a specify block before its endmodule. data is the pin that an edge-sensitive
    path carries to its output."""
    modules = re.findall(rf"\bmodule\s+{re.escape(cell)}\b", text)
    ends = list(re.finditer(r"\bendmodule\b", text))
    if len(modules) != 1 or len(ends) != 1:
        raise InputError(f"the Verilog model of {cell} must hold exactly one module {cell}")
    if re.search(r"\bspecify\b", text):
        raise InputError(f"the Verilog model of {cell} already has a specify block")
    if not delays:
        return text
    lines = ["  specify"]
    for related, pin, kind, rise, fall in delays:
        if kind == "combinational":
            lines.append(f"    ({related} => {pin}) = ({rise:.6g}, {fall:.6g});")
        elif data is None:
            raise InputError(f"{cell} has an edge arc, and no data pin for its Verilog path")
        else:
            edge = "posedge" if kind == "rising_edge" else "negedge"
            lines.append(f"    ({edge} {related} => ({pin} +: {data})) = ({rise:.6g}, {fall:.6g});")
    # $setuphold is the setup and the hold check of one edge in one, and unlike $hold it takes a negative limit
    pairs = {}
    for pin, related, kind, edge, value in checks:
        pairs.setdefault((pin, related, edge), {})[kind] = value
    for (pin, related, edge), limits in pairs.items():
        if set(limits) != {"setup", "hold"}:
            raise InputError(f"{cell}: {pin} has a {' and no '.join(limits)} check at the {edge} edge of {related}")
        clock = f"{'posedge' if edge == 'rising' else 'negedge'} {related}"
        lines.append(f"    $setuphold({clock}, {pin}, {limits['setup']:.6g}, {limits['hold']:.6g});")
    lines.append("  endspecify")
    at = ends[0].start()
    return text[:at] + "\n".join(lines) + "\n" + text[at:]


def write_verilog(cells, liberty, output, untimed=()):
    """Cells in untimed are not characterised yet, and go in without a specify block."""
    library = read_liberty(liberty)
    parts = ["// Generated by esguard verilog from each cell's Verilog model, with specify delays taken from",
             f"// {Path(liberty).name} at the second input slew and the second load of its delay tables, and setup",
             "// and hold at the second slew of both pins of their tables; do not edit.",
             "`timescale 1ns/1ps", ""]
    folders = [Path(folder) for folder in [*cells, *untimed]]
    untimed = [Path(folder).name for folder in untimed]
    for folder in folders:
        source = folder / f"{folder.name}.v"
        if not source.is_file():
            raise InputError(f"{folder.name} has no Verilog model {source}")
        cell = folder.name
        text = source.read_text().rstrip() + "\n"
        if cell in untimed:
            if library.get_groups("cell", cell):
                raise InputError(f"{cell} is in {liberty}, so it takes its specify block")
            parts.append(f"// {cell} is not characterised yet, so it has no specify block\n{text}")
            continue
        if not library.get_groups("cell", cell):
            raise InputError(f"{cell} is not in {liberty}")
        data = [pin for pin in re.findall(r"\binput\s+(?:wire\s+)?(\w+)", text)
                if pin not in {related for related, _, kind, _, _ in path_delays(library, cell) if kind != "combinational"}]
        parts.append(with_specify(text, cell, path_delays(library, cell), timing_checks(library, cell),
                                  data[0] if len(data) == 1 else None))
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(parts))
    return output

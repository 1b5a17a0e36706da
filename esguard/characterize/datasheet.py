from pathlib import Path

from liberty.parser import parse_liberty

from esguard.characterize.corner import kit_libraries
from esguard.characterize.verilog import CONSTRAINT_INDEX, LOAD_INDEX, SLEW_INDEX, read_liberty, table_entry
from esguard.errors import InputError


CORNERS = (("tt", "lib/esguard_typ_1p20V_25C.lib", "sg13g2_stdcell_typ_1p20V_25C.lib"),
           ("ss", "lib/esguard_slow_1p08V_125C.lib", "sg13g2_stdcell_slow_1p08V_125C.lib"))
ROWS = (("inv_x1", "A", "Y"), ("inv_x2", "A", "Y"), ("buf_x1", "A", "X"), ("buf_x2", "A", "X"), ("cel2_x1", "A", "Q"),
        ("cel2_x1", "B", "Q"))
# the datasheet's operating point, in ns and pF: the second slew and load of the library's tables
SLEW, LOAD = 0.0966, 0.0234
KIT_ROWS = (("sg13g2_inv_1", "A", "Y"), ("sg13g2_inv_2", "A", "Y"), ("sg13g2_buf_1", "A", "X"),
            ("sg13g2_buf_2", "A", "X"))
# tie cells: (cell, output pin)
TIES = (("tiehi_x1", "HI"), ("tielo_x1", "LO"))
KIT_TIES = (("sg13g2_tiehi", "L_HI"), ("sg13g2_tielo", "L_LO"))
# sequential cells: (cell, clock pin, data pin); the kit's clock energy is the mean of its groups where D equals Q
SEQUENTIAL = (("detff_c_x1", "CLK", "D"), ("dicelat_x1", "G", "D"))
KIT_SEQUENTIAL = (("sg13g2_dfrbp_1", "CLK", "D"), ("sg13g2_dlhq_1", "GATE", "D"))
KIT_CLOCK_WHEN = {"sg13g2_dfrbp_1": ("(D * RESET_B * Q * !Q_N)", "(!D * RESET_B * !Q * Q_N)"),
                  "sg13g2_dlhq_1": ("(!D * !Q)",)}


def _kit_cells(path, names):
    """The kit's cells by name, parsed one at a time, since the whole file takes seconds."""
    text = path.read_text()
    start = text.find("\n  cell (")
    header = text[:start]
    found = {}
    for name in names:
        at = text.find(f"\n  cell ({name})")
        end = text.find("\n  cell (", at + 1)
        if at < 0:
            raise InputError(f"{path.name} has no cell {name}")
        chunk = text[at:end] if end > 0 else text[at:].rstrip().removesuffix("}")
        found[name] = parse_liberty(header + chunk + "\n}\n")
    return found


def _axis(group, name):
    if name not in group:
        raise InputError(f"the table {group.group_name} gives no {name}")
    items = group[name] if isinstance(group[name], list) else [group[name]]
    text = ",".join(str(getattr(item, "value", item)).strip('"') for item in items)
    try:
        return [float(word) for word in text.split(",")]
    except ValueError:
        raise InputError(f"the table {group.group_name} has an unreadable {name}") from None


def _between(axis, value):
    """The two neighbouring points of an axis around a value and the weight of the upper one."""
    for low in range(len(axis) - 1):
        if axis[low] - 1e-12 <= value <= axis[low + 1] + 1e-12:
            return low, (value - axis[low]) / (axis[low + 1] - axis[low])
    raise InputError(f"{value:g} lies outside the table's axis {axis}")


def table_at(group, slew, load):
    """A delay or slew table's value at an input slew and a load (ns and pF), linear between its points. The
    kit's x2 cells have 0.0468 pF as their second load, where ours and the kit's x1 cells have 0.0234 pF."""
    row, up = _between(_axis(group, "index_1"), slew)
    column, right = _between(_axis(group, "index_2"), load)
    corners = [[table_entry(group, row + i, column + j) for j in (0, 1)] for i in (0, 1)]
    lower = corners[0][0] + right * (corners[0][1] - corners[0][0])
    upper = corners[1][0] + right * (corners[1][1] - corners[1][0])
    return lower + up * (upper - lower)


def _entries(library, cell, related, pin):
    cells = [group for group in library.get_groups("cell") if group.args == [cell]]
    if len(cells) != 1:
        raise InputError(f"no cell {cell}")
    timing = [group for pin_group in cells[0].get_groups("pin") if pin_group.args == [pin]
              for group in pin_group.get_groups("timing") if str(group["related_pin"]).strip('"') == related]
    if len(timing) != 1:
        raise InputError(f"{cell} has {len(timing)} arcs from {related} to {pin}")
    values = []
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        values.append(1000 * table_at(timing[0].get_group(kind), SLEW, LOAD))
    return values


def _text(value):
    return str(value).strip('"')


def _pin(cell, name):
    found = [group for group in cell.get_groups("pin") if group.args == [name]]
    if len(found) != 1:
        raise InputError(f"{cell.args[0]} has no pin {name}")
    return found[0]


def _sequential(library, name, clock, data):
    """{clock edge: [clock to Q rise, fall, setup, hold (ps), clock energy of the edge (fJ)]}, None where the cell
    has no such entry at that edge."""
    cells = [group for group in library.get_groups("cell") if group.args == [name]]
    if len(cells) != 1:
        raise InputError(f"no cell {name}")
    found = {edge: [None] * 5 for edge in ("rising", "falling")}
    for pin in cells[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            kind, related = _text(timing.get("timing_type", "")), _text(timing.get("related_pin", ""))
            if related != clock:
                continue
            if kind in ("rising_edge", "falling_edge") and pin.args[0] == "Q":
                edge = kind.split("_")[0]
                found[edge][0:2] = [1000 * table_entry(timing.get_group(f"cell_{way}"), SLEW_INDEX, LOAD_INDEX)
                                    for way in ("rise", "fall")]
            elif pin.args[0] == data and kind.split("_")[0] in ("setup", "hold"):
                at = 2 if kind.startswith("setup") else 3
                found[kind.split("_")[1]][at] = 1000 * max(
                    table_entry(group, CONSTRAINT_INDEX, CONSTRAINT_INDEX)
                    for way in ("rise", "fall") for group in timing.get_groups(f"{way}_constraint"))
    groups = _pin(cells[0], clock).get_groups("internal_power")
    wanted = KIT_CLOCK_WHEN.get(name)
    groups = [group for group in groups if (wanted is None and "when" not in group) or
              (wanted is not None and _text(group.get("when", "")) in wanted)]
    if not groups:
        raise InputError(f"{name} has no internal power of {clock} to compare")
    for edge, way in (("rising", "rise"), ("falling", "fall")):
        values = [table_entry(group.get_group(f"{way}_power"), 0, SLEW_INDEX) for group in groups]
        found[edge][4] = 1000 * sum(values) / len(values)
    return found


def _tie(library, name, pin):
    """(area in um2, output function, cell leakage in pW) of a tie cell."""
    cells = [group for group in library.get_groups("cell") if group.args == [name]]
    if len(cells) != 1:
        raise InputError(f"no cell {name}")
    function = _text(_pin(cells[0], pin).get("function", ""))
    if function not in ("0", "1"):
        raise InputError(f"{name} pin {pin} is not a constant, its function is {function!r}")
    for key in ("area", "cell_leakage_power"):
        if key not in cells[0]:
            raise InputError(f"{name} has no {key}")
    return float(cells[0]["area"]), function, float(cells[0]["cell_leakage_power"])


def render(root="."):
    root = Path(root)
    kit = {path.name: path for path in kit_libraries()}
    lines = [".. Generated by esguard datasheet from the committed Liberty files and the kit's; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - corner", "     - cell", "     - arc", "     - rise delay (ps)", "     - fall delay (ps)",
             "     - rise slew (ps)", "     - fall slew (ps)"]
    for corner, own, theirs in CORNERS:
        if theirs not in kit:
            raise InputError(f"the kit has no {theirs}")
        library = read_liberty(root / own)
        rows = [(cell, related, pin, _entries(library, cell, related, pin)) for cell, related, pin in ROWS]
        shipped = _kit_cells(kit[theirs], [cell for cell, _, _ in KIT_ROWS])
        rows += [(cell, related, pin, _entries(shipped[cell], cell, related, pin)) for cell, related, pin in KIT_ROWS]
        for cell, related, pin, values in rows:
            lines += [f"   * - {corner}", f"     - ``{cell}``", f"     - {related} to {pin}"]
            lines += [f"     - {value:.1f}" for value in values]
    lines += ["", ".. list-table::", "   :header-rows: 1", "",
              "   * - corner", "     - cell", "     - clock edge", "     - clock to Q rise (ps)",
              "     - clock to Q fall (ps)", "     - setup (ps)", "     - hold (ps)", "     - clock energy (fJ)"]
    for corner, own, theirs in CORNERS:
        library = read_liberty(root / own)
        shipped = _kit_cells(kit[theirs], [cell for cell, _, _ in KIT_SEQUENTIAL])
        rows = [(cell, clock, _sequential(library, cell, clock, data)) for cell, clock, data in SEQUENTIAL]
        rows += [(cell, clock, _sequential(shipped[cell], cell, clock, data)) for cell, clock, data in KIT_SEQUENTIAL]
        for cell, clock, edges in rows:
            for edge, values in edges.items():
                lines += [f"   * - {corner}", f"     - ``{cell}``", f"     - {clock} {edge}"]
                lines += [f"     - {value:.1f}" if value is not None else "     -" for value in values]
    lines += ["", ".. list-table::", "   :header-rows: 1", "",
              "   * - corner", "     - cell", "     - output", "     - area (um2)", "     - leakage (pW)"]
    for corner, own, theirs in CORNERS:
        library = read_liberty(root / own)
        shipped = _kit_cells(kit[theirs], [cell for cell, _ in KIT_TIES])
        rows = [(cell, pin, _tie(library, cell, pin)) for cell, pin in TIES]
        rows += [(cell, pin, _tie(shipped[cell], cell, pin)) for cell, pin in KIT_TIES]
        for cell, pin, (area, function, leakage) in rows:
            lines += [f"   * - {corner}", f"     - ``{cell}``", f"     - {pin} = {function}", f"     - {area:.2f}",
                      f"     - {leakage:.1f}"]
    return "\n".join(lines) + "\n"


def write_datasheet(output, root="."):
    Path(output).write_text(render(root))

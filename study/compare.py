import argparse
import math
import re
import subprocess
import sys
import textwrap
from pathlib import Path

import klayout.db as db

from esguard.cdl import flatten, read_cdl
from esguard.characterize.corner import kit_root
from esguard.characterize.datasheet import _kit_cells, _sequential
from esguard.characterize.verilog import read_liberty
from esguard.errors import InputError
from esguard.tools import printed_figures, tool


CONFIG = "signoff/esguard.toml"
OUT = Path("build/study")
CORNERS = ("tt", "ss")
LIBERTY = {"tt": ("lib/esguard_typ_1p20V_25C.lib", "sg13g2_stdcell_typ_1p20V_25C.lib"),
           "ss": ("lib/esguard_slow_1p08V_125C.lib", "sg13g2_stdcell_slow_1p08V_125C.lib")}
BENCHES = ("detff_kit", "dicelat_kit")


class Compared:
    """One cell of the comparison: its bench and the prefix of its figures there, its clock and data pins, and the
    names of its clock-to-Q and D-to-Q figures, of which the largest of each is shown."""

    def __init__(self, name, bench, side, clock, data, tcq, dq, kit):
        self.name, self.bench, self.side, self.clock, self.data = name, bench, side, clock, data
        self.tcq = [f"{side}_{figure}_ps" for figure in tcq]
        self.dq = [f"{side}_{figure}_ps" for figure in dq]
        self.kit = kit


CELLS = (
    Compared("detff_c_x1", "detff_kit", "dut", "CLK", "D", ("tcq_rr", "tcq_rf", "tcq_fr", "tcq_ff"),
             ("dq_rr", "dq_rf", "dq_fr", "dq_ff"), False),
    Compared("sg13g2_dfrbp_1", "detff_kit", "kit", "CLK", "D", ("tcq_r", "tcq_f"), ("dq_r", "dq_f"), True),
    Compared("dicelat_x1", "dicelat_kit", "dut", "G", "D", ("gq_r", "gq_f"), ("dq_r", "dq_f"), False),
    Compared("sg13g2_dlhq_1", "dicelat_kit", "kit", "GATE", "D", ("gq_r", "gq_f"), ("dq_r", "dq_f"), True),
)
ENERGIES = ("energy", "clock", "energy2")
RATIOS = {"detff_kit": ("tcq_ratio", "dq_ratio", "energy_ratio", "mismatches"),
          "dicelat_kit": ("tcq_ratio", "dq_ratio", "mismatches")}


def number(printed, name, bench, corner):
    """A figure that the bench printed, as a finite number; a missing or garbled one cannot stand on the page."""
    if name not in printed:
        raise InputError(f"{bench} printed no {name} at {corner}")
    try:
        value = float(printed[name])
    except ValueError:
        raise InputError(f"{bench} printed {name}={printed[name]!r} at {corner}, not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{bench} printed {name}={printed[name]} at {corner}, not a finite number")
    return value


def largest(printed, names, bench, corner):
    """(name, value) of the greatest of the named figures."""
    values = [(name, number(printed, name, bench, corner)) for name in names]
    return max(values, key=lambda entry: entry[1])


def sim_output(log):
    """What signoff sim printed for the study's benches at both corners, run now or read from a saved log."""
    if log is not None:
        path = Path(log)
        if not path.is_file():
            raise InputError(f"{path}: saved signoff sim output not found")
        return path.read_text(), f"the saved output {path}"
    signoff = tool("signoff", "the study's benches")
    command = [signoff, "sim", CONFIG, *BENCHES, "--corner", ",".join(CORNERS), "--out", str(OUT / "sim")]
    done = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "sim.txt").write_text(done.stdout + done.stderr)
    # signoff sim exits with 1 where a row is missed, and the figures are read all the same
    if done.returncode not in (0, 1):
        tail = (done.stdout + done.stderr).strip().splitlines()[-1:] or [f"exit {done.returncode}"]
        raise InputError(f"signoff sim failed: {tail[0][:200]}")
    return done.stdout, f"``signoff sim {CONFIG} {' '.join(BENCHES)} --corner {','.join(CORNERS)}``"


def bench_figures(text):
    """{(bench, corner): {name: text}} for both benches at both corners."""
    return {(bench, corner): printed_figures(text, bench, corner) for bench in BENCHES for corner in CORNERS}


def transistors(cell):
    if cell.kit:
        path = kit_root() / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl"
    else:
        path = Path("cells") / cell.name / f"{cell.name}.cdl"
    subcircuits = read_cdl(path)
    if cell.name.lower() not in subcircuits:
        raise InputError(f"{path}: no subcircuit {cell.name}")
    return len(flatten(path, subcircuits, subcircuits[cell.name.lower()]).transistors)


def outline(cell):
    """The cell's SIZE in its LEF, in um2."""
    if cell.kit:
        path = kit_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
    else:
        path = Path("lef") / "esguard.lef"
    if not path.is_file():
        raise InputError(f"{path}: LEF not found")
    found = re.search(rf"^MACRO {re.escape(cell.name)}\s*$(.*?)^END {re.escape(cell.name)}\s*$", path.read_text(),
                      re.M | re.S)
    size = found and re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", found.group(1), re.M)
    if not size:
        raise InputError(f"{path}: no SIZE of {cell.name}")
    return float(size.group(1)) * float(size.group(2))


def bounding_box(cell):
    """The box around every drawn shape of the cell, in um2, as signoff's area rows measure it."""
    if cell.kit:
        path = kit_root() / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"
    else:
        path = Path("build") / "gds" / f"{cell.name}.gds"
    if not path.is_file():
        raise InputError(f"{path}: GDS not found (make cells writes ours)")
    layout = db.Layout()
    layout.read(str(path))
    found = layout.cell(cell.name)
    if found is None:
        raise InputError(f"{path}: no cell {cell.name}")
    box = found.dbbox()
    return box.width() * box.height()


def constraints(corner, cells):
    """{cell: (setup, hold)} in ps from each library's own Liberty at the datasheet's point, the greater over the
    clock edges that the cell checks."""
    own, theirs = LIBERTY[corner]
    ours = read_liberty(own)
    kit_path = kit_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / theirs
    if not kit_path.is_file():
        raise InputError(f"{kit_path}: the kit's Liberty not found")
    shipped = _kit_cells(kit_path, [cell.name for cell in cells if cell.kit])
    found = {}
    for cell in cells:
        library = shipped[cell.name] if cell.kit else ours
        edges = _sequential(library, cell.name, cell.clock, cell.data)
        setups = [values[2] for values in edges.values() if values[2] is not None]
        holds = [values[3] for values in edges.values() if values[3] is not None]
        if not setups or not holds:
            raise InputError(f"{cell.name} has no setup or hold of {cell.data} in {own if not cell.kit else theirs}")
        found[cell.name] = (max(setups), max(holds))
    return found


def rows(figures, cells, corner, checks, shape):
    """One row of the comparison table for each cell at one corner."""
    table = []
    for cell in cells:
        printed = figures[(cell.bench, corner)]
        tcq_name, tcq = largest(printed, cell.tcq, cell.bench, corner)
        dq_name, dq = largest(printed, cell.dq, cell.bench, corner)
        energy, clock, energy2 = (number(printed, f"{cell.side}_{kind}_fj", cell.bench, corner)
                                  for kind in ENERGIES)
        setup, hold = checks[cell.name]
        count, area, box = shape[cell.name]
        table.append([f"``{cell.name}``", str(count), f"{area:.2f}", f"{box:.2f}",
                      f"{tcq:.1f} ({tcq_name.split('_')[-2]})", f"{dq:.1f} ({dq_name.split('_')[-2]})",
                      f"{setup:.1f}", f"{hold:.1f}", f"{energy:.1f}", f"{clock:.1f}", f"{energy2:.1f}",
                      f"{energy * tcq / 1000:.2f}"])
    return table


def list_table(headers, body, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(map(str, widths))}")
    lines.append("")
    for row in [headers, *body]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {entry}" for entry in row[1:]]
    return lines + [""]


HEADERS = ["cell", "transistors", "outline (um2)", "bounding box (um2)", "clock-to-Q (ps)", "least D-to-Q (ps)",
           "setup (ps)", "hold (ps)", "energy per bit (fJ)", "clock energy per bit (fJ)",
           "energy with two pulses a bit (fJ)", "energy-delay product (fJ ns)"]


def render(figures, source, revision):
    shape = {cell.name: (transistors(cell), outline(cell), bounding_box(cell)) for cell in CELLS}
    lines = [".. Generated by study/compare.py (make study); do not edit.", "",
             "Comparison with the kit's cells", "===============================", ""]
    lines += [
        "The library's storage cells are compared with the kit's own cells of the same function after "
        "extraction, each pair in one ngspice run of a bench, so that every ratio holds at its corner. "
        "``detff_c_x1`` runs beside ``sg13g2_dfrbp_1`` (RESET_B high) in ``detff_kit``, at equal data rate, so "
        "the double-edge cell is clocked at half the kit flip-flop's rate. ``dicelat_x1`` runs beside "
        "``sg13g2_dlhq_1`` in ``dicelat_kit``. Each cell has its own supply and its own ideal ramp sources "
        "(0.0966 ns from 20 to 80%) and drives 23.4 fF.",
        "",
        f"This page was written by ``study/compare.py`` from {source}, at revision {revision}.",
        "",
        "The columns follow Table 2 of the anti-interference DETFF paper. Clock-to-Q is the largest over the "
        "cell's clock edges and Q directions (the edge case is given in parentheses), and the least D-to-Q is "
        "the largest over the same cases of the shortest D-to-Q of a correct capture. For the latches, "
        "clock-to-Q is G (GATE) to Q and D-to-Q is D to Q while transparent. Energy counts the cell's supply and "
        "what its own clock and data sources deliver, divided by the bits of the pattern. Clock energy is the "
        "same count with D held. The energy-delay product is the energy per bit times the clock-to-Q.",
        "",
        "Setup and hold come from each library's own Liberty at the datasheet's point (0.51636 ns on both "
        "pins), the greater over the checked clock edges. They are taken from two characterisers, ours for "
        "``detff_c_x1`` and ``dicelat_x1`` and the kit's for its cells, which differ by 6 to 11% on the kit "
        "flip-flop's clock-to-Q, so the setup and hold columns compare less exactly than the bench columns. The "
        "outline is the cell's size in its LEF, and the bounding box holds every drawn shape, which is what "
        "``signoff`` judges the area rows on. The transistor count is that of each cell's schematic, ours in "
        "``cells/NAME/NAME.cdl`` and the kit's in its standard-cell CDL.",
        "",
    ]
    lines = [textwrap.fill(line, 116) if line and not line.startswith(("..", "=", "-")) else line
             for line in lines]
    for corner in CORNERS:
        checks = constraints(corner, CELLS)
        title = {"tt": "Typical corner (tt, 1.2 V, 25 C)", "ss": "Slow corner (ss, 1.08 V, 125 C)"}[corner]
        lines += [title, "-" * len(title), ""]
        lines += list_table(HEADERS, rows(figures, CELLS, corner, checks, shape))

    lines += ["Ratios", "------", "",
              "The benches print the ratios of the specification's rows, ours over the kit's in the same run.", ""]
    body = []
    for bench in BENCHES:
        for name in RATIOS[bench]:
            values = [number(figures[(bench, corner)], name, bench, corner) for corner in CORNERS]
            shown = [f"{value:.0f}" if name == "mismatches" else f"{value:.3f}" for value in values]
            body.append([f"``{bench}.{name}``", *shown])
    lines += list_table(["figure", "tt", "ss"], body)
    return "\n".join(lines).rstrip() + "\n"


def revision():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        raise InputError("git cannot name the revision that the page is made from")
    return done.stdout.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="compare", description="the library's storage cells beside the kit's")
    parser.add_argument("--output", default="doc/comparison.rst")
    parser.add_argument("--sim-log", help="what signoff sim printed for the study's benches, instead of running it")
    args = parser.parse_args(argv)
    try:
        text, source = sim_output(args.sim_log)
        page = render(bench_figures(text), source, revision())
    except InputError as err:
        print(f"compare: {err}", file=sys.stderr)
        return 2
    Path(args.output).write_text(page)
    print(f"compare: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

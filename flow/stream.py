"""Streams the routed block: the DEF's wires and placements merged with the cells' GDS into one GDS.

Usage: python flow/stream.py DEF CELLS_GDS OUT_GDS LEF...

The DEF is read through KLayout's LEF/DEF reader with the kit's layer map, every macro cell that the
reader made from the LEF is emptied, and the cells' GDS fills them by name. The script fails, and writes
nothing, when a placed cell has no layout in the GDS or a cell is left over.
"""
import os
import sys
from pathlib import Path

import klayout.db as db


def fail(message):
    print(f"stream: {message}", file=sys.stderr)
    sys.exit(1)


def main(argv):
    if len(argv) < 4:
        fail("usage: stream.py DEF CELLS_GDS OUT_GDS LEF...")
    def_path, cells_gds, out_gds, lefs = Path(argv[0]), Path(argv[1]), Path(argv[2]), [Path(p) for p in argv[3:]]
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        fail("PDK_ROOT is not set")
    layer_map = Path(kit) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.map"
    for path in [def_path, cells_gds, layer_map, *lefs]:
        if not path.is_file():
            fail(f"no file {path}")

    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(layer_map)
    config.lef_files = [str(p.resolve()) for p in lefs]
    config.read_lef_with_def = False

    merged = db.Layout()
    merged.read(str(def_path), options)
    tops = merged.top_cells()
    if len(tops) != 1:
        fail(f"{def_path} gives {len(tops)} top cells")
    top = tops[0]
    placed = {merged.cell(index).name for index in top.called_cells()}

    # empty the abstracts that the reader built from the LEF macros; the vias of the DEF stay
    for cell in merged.each_cell():
        if cell.cell_index() != top.cell_index() and not cell.name.startswith("VIA"):
            cell.clear()
    merged.read(str(cells_gds))

    out = db.Layout()
    out.dbu = merged.dbu
    block = out.create_cell(top.name)
    block.copy_tree(top)
    empty = sorted(cell.name for cell in out.each_cell() if cell.is_empty() and cell.name in placed)
    if empty:
        fail(f"no layout in {cells_gds} for {', '.join(empty)}")
    orphans = sorted(cell.name for cell in out.each_cell()
                     if cell.cell_index() != block.cell_index() and cell.parent_cells() == 0)
    if orphans:
        fail(f"cells outside the block: {', '.join(orphans)}")
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    out.write(str(out_gds))
    masters = sorted(name for name in placed if not name.startswith("VIA"))
    print(f"stream: {out_gds} holds {top.name} with {len(masters)} cells: {', '.join(masters)}")


if __name__ == "__main__":
    main(sys.argv[1:])

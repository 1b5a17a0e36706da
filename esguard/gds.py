from pathlib import Path

import klayout.db as db

from esguard.errors import InputError


def read_layout(path):
    """The layout of a GDS file and its top cells, refusing a file that holds none."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: GDS file not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise InputError(f"{path}: cannot be read as a layout ({str(err).splitlines()[0]})") from None
    tops = [cell for cell in layout.top_cells() if not cell.bbox().empty()]
    if not tops:
        raise InputError(f"{path}: no top cell with shapes")
    return layout, sorted(tops, key=lambda cell: cell.name)


def place(box, dbu):
    """A box in dbu as (left, bottom)-(right, top) in um."""
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})-"
            f"({box.right * dbu:.3f}, {box.top * dbu:.3f})")


def region(layout, cell, layer):
    """The merged shapes of one (layer, datatype) pair in a cell and all below it."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def texts(layout, cell, layer):
    """The labels of one (layer, datatype) pair in a cell and all below it, as (text, x, y) in dbu."""
    index = layout.find_layer(*layer)
    if index is None:
        return []
    found = []
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text():
            point = shapes.trans() * db.Point(shape.text.x, shape.text.y)
            found.append((shape.text_string, point.x, point.y))
        shapes.next()
    return found

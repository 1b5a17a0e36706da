import re
import tomllib

import pytest

from conftest import ROOT


SIZE = re.compile(r"^\s*SIZE (\S+) BY (\S+) ;$", re.M)


def outline_area(lef_text, cell):
    """Area of a macro's outline, its LEF SIZE, in um2."""
    body = re.search(rf"^MACRO {re.escape(cell)}\n(.*?)^END {re.escape(cell)}\n", lef_text, re.M | re.S)
    if not body:
        raise ValueError(f"no MACRO {cell}")
    sizes = SIZE.findall(body.group(1))
    if len(sizes) != 1:
        raise ValueError(f"MACRO {cell} has {len(sizes)} SIZE lines")
    width, height = (float(value) for value in sizes[0])
    return width * height


def area_row(name):
    """The cell and limit of a binding area row of the locked specification."""
    limits = tomllib.loads((ROOT / "signoff" / "esguard.limits.toml").read_text())
    rows = [row for row in limits.get("spec", []) if row["name"] == name]
    if len(rows) != 1:
        raise ValueError(f"no spec row {name}")
    row = rows[0]
    cell, _, quantity = row["figure"].partition(".")
    if quantity != "area_um2" or row.get("stretch") or "max" not in row:
        raise ValueError(f"spec row {name} is not a binding area row")
    return cell, row["max"]


def macro(cell, width, height=5.46):
    return f"MACRO {cell}\n  CLASS CORE ;\n  SIZE {width} BY {height} ;\nEND {cell}\n"


# the spec check reads a bounding box over the NWell overhang, so the outline stands in for these rows

@pytest.mark.parametrize("row", ["detff_area"])
def test_area_row_on_outline(row):
    cell, limit = area_row(row)
    area = outline_area((ROOT / "lef" / "esguard.lef").read_text(), cell)
    assert area <= limit, f"{cell}: {area:.2f} um2, more than {limit} um2"


@pytest.mark.parametrize("width, within", [(20.146, True), (20.148, False)])
def test_outline_area_at_limit(width, within):
    area = outline_area(macro("cell_x1", width), "cell_x1")
    assert (area <= 110) is within


@pytest.mark.parametrize("order", ["small first", "large first"])
def test_outline_area_picks_its_own_macro(order):
    macros = [macro("small_x1", 1.92), macro("large_x1", 19.2)]
    text = "".join(macros if order == "small first" else macros[::-1])
    assert outline_area(text, "small_x1") == pytest.approx(1.92 * 5.46)
    assert outline_area(text, "large_x1") == pytest.approx(19.2 * 5.46)


@pytest.mark.parametrize("text, message", [
    (macro("other_x1", 1.92), "no MACRO cell_x1"),
    ("MACRO cell_x1\n  CLASS CORE ;\nEND cell_x1\n", "has 0 SIZE lines"),
    ("MACRO cell_x1\n  SIZE 1.92 BY 5.46 ;\n  SIZE 2.40 BY 5.46 ;\nEND cell_x1\n", "has 2 SIZE lines"),
    ("MACRO cell_x1\n  SIZE wide BY 5.46 ;\nEND cell_x1\n", "could not convert"),
], ids=["missing macro", "no size", "two sizes", "garbled size"])
def test_outline_area_refuses_bad_lef(text, message):
    with pytest.raises(ValueError, match=message):
        outline_area(text, "cell_x1")


@pytest.mark.parametrize("name, message", [("nokit_area", "no spec row nokit_area"),
                                           ("detff_area_goal", "not a binding area row"),
                                           ("cel2_truth", "not a binding area row")])
def test_area_row_refuses_other_rows(name, message):
    with pytest.raises(ValueError, match=message):
        area_row(name)

import pytest
from liberty.parser import parse_liberty

from esguard.characterize.datasheet import _tie, table_at
from esguard.errors import InputError


LIBRARY = """library (case) {
  cell (tie) {
    area : 3.4944;
    cell_leakage_power : 12.5;
    pin (HI) {
      direction : "output";
      function : "%s";
    }
  }
}
"""


def test_tie_row():
    assert _tie(parse_liberty(LIBRARY % "1"), "tie", "HI") == (3.4944, "1", 12.5)


@pytest.mark.parametrize("text, message", [
    (LIBRARY % "A", "not a constant"),
    ((LIBRARY % "0").replace("    cell_leakage_power : 12.5;\n", ""), "no cell_leakage_power"),
    (LIBRARY % "1", "no pin LO"),
])
def test_tie_row_refused(text, message):
    pin = "LO" if message == "no pin LO" else "HI"
    with pytest.raises(InputError, match=message):
        _tie(parse_liberty(text), "tie", pin)


def test_tie_row_of_a_missing_cell():
    with pytest.raises(InputError, match="no cell other"):
        _tie(parse_liberty(LIBRARY % "1"), "other", "HI")


TABLE = """library (case) {
  cell (buffer) {
    pin (X) {
      timing () {
        cell_rise (delay) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0468, 0.078");
          values ("10, 20, 30", "40, 80, 120", "50, 90, 130");
        }
      }
    }
  }
}
"""


def rise_table(text=TABLE):
    return parse_liberty(text).get_groups("cell")[0].get_groups("pin")[0].get_groups("timing")[0].get_group(
        "cell_rise")


def test_table_at_a_point_and_between_points():
    table = rise_table()
    assert table_at(table, 0.0966, 0.0468) == pytest.approx(80)
    # 0.0234 pF on the load axis of the kit's x2 tables
    assert table_at(table, 0.0966, 0.0234) == pytest.approx(40 + 40 * 0.0224 / 0.0458)
    assert table_at(table, 0.1353, 0.001) == pytest.approx(45)


@pytest.mark.parametrize("slew, load", [(0.01, 0.0234), (0.0966, 0.1)])
def test_table_at_outside_the_axes(slew, load):
    with pytest.raises(InputError, match="outside"):
        table_at(rise_table(), slew, load)


@pytest.mark.parametrize("change, message", [
    (('          index_2 ("0.001, 0.0468, 0.078");\n', ""), "no index_2"),
    (("0.0468, 0.078", "0.0468, fast"), "unreadable index_2"),
])
def test_table_at_garbled_axis(change, message):
    with pytest.raises(InputError, match=message):
        table_at(rise_table(TABLE.replace(*change)), 0.0966, 0.0234)

import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from conftest import ROOT, esguard
from esguard.characterize import cellspec, libwrite, run, tables, verilog
from esguard.characterize.cellspec import load_cell
from esguard.errors import InputError


CASES = ROOT / "tests" / "cases" / "char"
TYPICAL = ROOT / "lib" / "esguard_typ_1p20V_25C.lib"
SLOW = ROOT / "lib" / "esguard_slow_1p08V_125C.lib"
KIT_LIBRARIES = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
HEADER = ("capacitive_load_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit", "time_unit",
          "voltage_unit", "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
          "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
          "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library",
          "nom_voltage", "nom_temperature")
SPECIFY = re.compile(r"\((?:(posedge|negedge) )?(\w+) => \(?(\w+)(?: \+: \w+\))?\) = \(([^,]+), ([^)]+)\);")
SETUPHOLD = re.compile(r"\$setuphold\((posedge|negedge) (\w+), (\w+), ([^,]+), ([^)]+)\);")
FAULTS = ROOT / "tests" / "faults"


def text(value):
    return str(value).strip('"')


def header(path):
    whole = Path(path).read_text()
    return parse_liberty(whole[:whole.index("\n  cell (")] + "\n}\n")


def entry(group, row, column):
    return [float(word) for word in group["values"][row].value.split(",")][column]


@pytest.fixture(scope="module")
def typical():
    return parse_liberty(TYPICAL.read_text())


def cell(library, name):
    found = library.get_groups("cell", name)
    assert len(found) == 1, name
    return found[0]


# characterize errors

def characterize(out, *args, corner="tt"):
    return esguard("characterize", ROOT / "cells" / "inv_x1", "--corner", corner, "--lef", CASES / "lef",
                   "--out", out, "-j", "1", *args)


def failure(result, out):
    assert result.returncode == 2, result.stdout + result.stderr
    assert result.stderr.startswith("esguard: "), result.stderr
    assert not list(out.glob("lib/*")), "a failed run left a Liberty file"
    return result.stderr


def stale(out):
    """A Liberty file from an earlier run, which a failed run must remove."""
    path = out / "lib" / "esguard_typ_1p20V_25C.lib"
    path.parent.mkdir(parents=True)
    path.write_text("library (stale) {\n}\n")


def test_missing_netlist(tmp_path):
    (tmp_path / "empty").mkdir()
    stale(tmp_path)
    message = failure(characterize(tmp_path, "--extracted", tmp_path / "empty"), tmp_path)
    assert f"extracted netlist {tmp_path / 'empty' / 'inv_x1.spice'} does not exist" in message


def test_ngspice_error(tmp_path):
    stale(tmp_path)
    message = failure(characterize(tmp_path, "--extracted", CASES / "bad_model"), tmp_path)
    assert "ngspice failed in" in message and "sg13_lv_nmosx" in message


def test_measure_never_triggered(tmp_path):
    stale(tmp_path)
    message = failure(characterize(tmp_path, "--extracted", CASES / "undriven"), tmp_path)
    assert re.search(r"measure \w+ never triggered in .*A_Y_combinational_rise", message), message


@pytest.mark.parametrize("limits, corner, expected", [
    ("signoff/esguard.limits.toml", "ff", "has no corner ff (it has tt, ss)"),
    (CASES / "limits" / "nokit.limits.toml", "tt", "names kit 'nokit'; the characteriser has models for ihp-sg13g2"),
    (CASES / "limits" / "garbled.limits.toml", "tt", "garbled.limits.toml cannot be read"),
])
def test_bad_limits(tmp_path, limits, corner, expected):
    result = characterize(tmp_path, "--limits", limits, "--extracted", CASES / "undriven", corner=corner)
    assert expected in failure(result, tmp_path)


def test_corner_named_twice(tmp_path):
    (tmp_path / "empty").mkdir()
    result = characterize(tmp_path, "--corner", "tt", "--extracted", tmp_path / "empty")
    assert "named twice" in failure(result, tmp_path)


# worst over routes

@pytest.mark.parametrize("values", [[1.0, 2.0], [2.0, 1.0]])
def test_worst_takes_greatest(values):
    assert tables.worst(values) == 2.0


def test_worst_of_nothing():
    with pytest.raises(InputError, match="no value"):
        tables.worst([])


def test_assemble_takes_greater_route_per_entry():
    spec = load_cell(ROOT / "cells" / "cel2_x1")
    first, second = np.array([[2.0, 0.0], [1.0, 1.0]]), np.array([[1.0, 0.0], [4.0, 3.0]])
    greater = np.array([[2.0, 0.0], [4.0, 3.0]])

    # two routes for every arc edge and quiet edge
    for arc in spec.arcs:
        for edge, routes in arc.paths.items():
            arc.paths[edge] = [routes[0], routes[0]]
    found = {("leakage", ("leakage", str(index))): (f"state{index}", 5e-12) for index in range(len(spec.leakage))}
    for arc in spec.arcs:
        for edge in arc.paths:
            found["arc", (*arc.key, edge)] = {
                "delay": [first * 1e-9, second * 1e-9], "slew": [second * 1e-9, first * 1e-9],
                "energy": [first * 1e-12, second * 1e-12], "charge": [first * 1e-12, second * 1e-12]}
    for pin in spec.quiet:
        for edge in ("rise", "fall"):
            found["quiet", (pin, edge)] = {"energy": [np.array([2.0, 1.0]) * 1e-12, np.array([1.0, 3.0]) * 1e-12],
                                           "charge": [np.array([0.5, 0.5]) * 1e-12, np.array([0.5, 0.5]) * 1e-12]}

    result = run.assemble(spec, found, 1.0)
    for measured in result["arcs"].values():
        for edge in ("rise", "fall"):
            for name in ("delay", "slew", "energy"):
                np.testing.assert_allclose(measured[edge][name], greater)
    for edges in result["quiet"].values():
        for energy in edges.values():
            np.testing.assert_allclose(energy, [2.0, 3.0])
    for rise, fall in result["capacitance"].values():
        assert rise == pytest.approx(4.0) and fall == pytest.approx(4.0)
    assert result["leakage"][0] == ("state0", pytest.approx(5.0))


# verilog specify against the typical Liberty

def test_specify_follows_liberty(typical):
    verilog_text = (ROOT / "verilog" / "esguard.v").read_text()
    paths, checks = {}, {}
    kinds = {None: "combinational", "posedge": "rising_edge", "negedge": "falling_edge"}
    edges = {"posedge": "rising", "negedge": "falling"}
    for name, body in re.findall(r"\bmodule\s+(\w+)\b(.*?)\bendmodule\b", verilog_text, re.S):
        for edge, related, pin, rise, fall in SPECIFY.findall(body):
            paths[name, related, pin, kinds[edge or None]] = (float(rise), float(fall))
        for edge, related, pin, setup, hold in SETUPHOLD.findall(body):
            checks[name, related, pin, edges[edge]] = {"setup": float(setup), "hold": float(hold)}
    assert len(paths) == len(re.findall(r"=>", verilog_text))
    assert len(checks) == verilog_text.count("$setuphold")

    # arcs and checks of the liberty
    arcs, limits = {}, {}
    for group in typical.get_groups("cell"):
        for pin in group.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                kind = text(timing["timing_type"])
                key = (group.args[0], text(timing["related_pin"]), pin.args[0])
                if kind in kinds.values():
                    arcs[(*key, kind)] = tuple(entry(timing.get_groups(f"cell_{edge}")[0], 1, 1)
                                               for edge in ("rise", "fall"))
                elif kind != "min_pulse_width":
                    check, clock = kind.split("_")
                    limits.setdefault((*key, clock), {})[check] = max(
                        entry(timing.get_groups(f"{edge}_constraint")[0], 1, 1) for edge in ("rise", "fall"))
    assert {edge for *_, edge in arcs} == set(kinds.values())
    assert {edge for *_, edge in limits} == set(edges.values())
    assert paths == arcs and checks == limits


CHECKS = """library (checks) {
  cell (flop) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_3x3) {
          values ("0, 0, 0", "0, 0.3, 0", "0, 0, 0");
        }
        fall_constraint (CONSTRAINT_3x3) {
          values ("0, 0, 0", "0, 0.2, 0", "0, 0, 0");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_3x3) {
          values ("0, 0, 0", "0, -0.2, 0", "0, 0, 0");
        }
        fall_constraint (CONSTRAINT_3x3) {
          values ("0, 0, 0", "0, -0.1, 0", "0, 0, 0");
        }
      }
    }
  }
}
"""


def test_timing_checks_take_greater():
    found = verilog.timing_checks(parse_liberty(CHECKS), "flop")
    assert found == [("D", "CLK", "setup", "rising", 0.3), ("D", "CLK", "hold", "rising", -0.1)]


# header against the kit

@pytest.mark.parametrize("ours, kits", [(TYPICAL, "sg13g2_stdcell_typ_1p20V_25C.lib"),
                                        (SLOW, "sg13g2_stdcell_slow_1p08V_125C.lib")])
def test_header_follows_kit(ours, kits):
    mine, kit = header(ours), header(KIT_LIBRARIES / kits)
    for name in HEADER:
        assert str(mine[name]) == str(kit[name]), name

    conditions = [library.get_groups("operating_conditions")[0] for library in (mine, kit)]
    for name in ("process", "temperature", "voltage"):
        assert float(conditions[0][name]) == float(conditions[1][name]), name

    for template in ("TIMING_DELAY_7x7ds1", "POWER_7x7ds1", "passive_POWER_7x1ds1"):
        groups = [[group for group in library.groups if group.args == [template]] for library in (mine, kit)]
        assert len(groups[0]) == len(groups[1]) == 1, template
        for index in ("index_1", "index_2"):
            assert str(groups[0][0].get(index)) == str(groups[1][0].get(index)), f"{template} {index}"


# cell groups

def test_cel2_statetable(typical):
    group = cell(typical, "cel2_x1")
    statetable = group.get_groups("statetable")
    assert len(statetable) == 1 and [argument.value for argument in statetable[0].args] == ["A B", "IQ"]
    rows = {}
    for row in statetable[0]["table"].value.split(","):
        inputs, current, following = (part.strip() for part in row.split(":"))
        assert current == "-"
        rows[tuple(inputs.split())] = following
    assert rows == {("L", "L"): "L", ("H", "H"): "H", ("L", "H"): "N", ("H", "L"): "N"}

    output = group.get_groups("pin", "Q")[0]
    assert text(output["function"]) == "IQ"
    assert sorted(text(timing["related_pin"]) for timing in output.get_groups("timing")) == ["A", "B"]


def test_inv_combinational(typical):
    group = cell(typical, "inv_x1")
    assert not any(group.get_groups(kind) for kind in ("statetable", "ff", "latch"))
    output = group.get_groups("pin", "Y")[0]
    assert text(output["function"]) == "!A"
    assert [text(timing["timing_type"]) for timing in output.get_groups("timing")] == ["combinational"]


@pytest.mark.parametrize("name", ["tap_x1", "fill_x1"])
def test_physical_cells(typical, name):
    group = cell(typical, name)
    assert float(group["area"]) > 0
    assert [(child.group_name, child.args) for child in group.groups] == [("pg_pin", ["VDD"]), ("pg_pin", ["VSS"])]


DELAY = {name: ("TIMING_DELAY_7x7ds1", [7] * 7) for name in ("cell_rise", "cell_fall", "rise_transition",
                                                               "fall_transition")}
CHECK = {name: ("CONSTRAINT_3x3", [3, 3, 3]) for name in ("rise_constraint", "fall_constraint")}
PULSE = ("mpw_CONSTRAINT_3x1", [3])


def timings(group, name):
    """{(related pin, timing type): {table: (template, entries of each row)}} of one pin."""
    found = {}
    for timing in group.get_groups("pin", name)[0].get_groups("timing"):
        key = (text(timing["related_pin"]), text(timing["timing_type"]))
        assert key not in found, key
        found[key] = {table.group_name: (str(table.args[0]), [len(row.value.split(",")) for row in table["values"]])
                      for table in timing.groups}
    return found


def test_detff_groups(typical):
    group = cell(typical, "detff_c_x1")
    statetable = group.get_groups("statetable")
    assert len(statetable) == 1 and [argument.value for argument in statetable[0].args] == ["CLK D", "IQ"]
    rows = [tuple(part.strip() for part in row.split(":")) for row in statetable[0]["table"].value.split(",")]
    assert sorted(rows) == sorted([("R L", "-", "L"), ("R H", "-", "H"), ("F L", "-", "L"), ("F H", "-", "H"),
                                   ("L -", "-", "N"), ("H -", "-", "N")])

    assert text(group.get_groups("pin", "Q")[0]["function"]) == "IQ"
    assert timings(group, "Q") == {("CLK", "rising_edge"): DELAY, ("CLK", "falling_edge"): DELAY}
    assert timings(group, "D") == {("CLK", kind): CHECK for kind in ("setup_rising", "hold_rising", "setup_falling",
                                                                       "hold_falling")}
    assert text(group.get_groups("pin", "CLK")[0]["clock"]) == "true"
    assert timings(group, "CLK") == {("CLK", "min_pulse_width"): {"rise_constraint": PULSE, "fall_constraint": PULSE}}


def test_dicelat_groups(typical):
    group = cell(typical, "dicelat_x1")
    assert not group.get_groups("statetable")
    latch = group.get_groups("latch")
    assert len(latch) == 1 and latch[0].args == ["IQ", "IQN"]
    assert (text(latch[0]["enable"]), text(latch[0]["data_in"])) == ("G", "D")

    assert text(group.get_groups("pin", "Q")[0]["function"]) == "IQ"
    assert timings(group, "Q") == {("G", "rising_edge"): DELAY, ("D", "combinational"): DELAY}
    assert timings(group, "D") == {("G", "setup_falling"): CHECK, ("G", "hold_falling"): CHECK}
    assert text(group.get_groups("pin", "G")[0]["clock"]) == "true"
    assert timings(group, "G") == {("G", "min_pulse_width"): {"rise_constraint": PULSE}}


# cell spec checks

@pytest.mark.parametrize("case, expected", [
    ("unknown_key", "unknown keys drive"),
    ("two_pins_move", "the last step of '00 11' must move A alone"),
    ("wrong_edge", "route '0 1' does not make Y rise"),
    ("quiet_moves", "quiet route '01 11' of A moves an output"),
])
def test_cell_spec_refused(case, expected):
    with pytest.raises(InputError, match=re.escape(expected)):
        load_cell(CASES / "specs" / case)


def test_malformed_function_refused():
    with pytest.raises(InputError, match="cannot read the function"):
        load_cell(CASES / "specs" / "bad_function")


def test_library_specs_load():
    for name in ("inv_x1", "cel2_x1", "tap_x1", "fill_x1", "detff_c_x1", "dicelat_x1"):
        assert load_cell(ROOT / "cells" / name).name == name


@pytest.mark.parametrize("case, expected", [
    ("setup_order", "constraint 1 rise: the last two steps of '00/0 a=0 ya=1 b=0 yb=1 yq=1 10 11' must be D up "
                    "then CLK up"),
    ("edge_down", "arc 1 rise: the last step of '10/0 a=0 ya=1 b=0 yb=1 yq=1 11 01' must move CLK alone, up"),
    ("mixed_starts", "arc 1 rise: the routes of one table must start from the same stored level"),
    ("leakage_twice", "leakage route '10/0 a=0 ya=1 b=0 yb=1 yq=1 00' ends in the state of an earlier one"),
    ("unknown_constraint", "constraint 4: expected type (setup_rising, hold_rising, setup_falling, hold_falling or "
                           "min_pulse_width)"),
])
def test_sequential_spec_refused(case, expected):
    with pytest.raises(InputError, match=re.escape(expected)):
        load_cell(CASES / "specs" / case)


# sequential walks

@pytest.mark.parametrize("name, route, levels", [
    ("detff_c_x1", "00/0 01 11", [0, 0, 1]),
    ("detff_c_x1", "10/0 11 01", [0, 0, 1]),
    ("detff_c_x1", "00 10", [None, 0]),
    ("dicelat_x1", "01 00 10 11", [0, 0, 0, 1]),
])
def test_sequential_walk(name, route, levels):
    spec = load_cell(ROOT / "cells" / name)
    assert [found["Q"] for found in spec.walk(cellspec._route(route, spec.inputs, name))] == levels


def test_route_parsing():
    route = cellspec._route("00/1 a=0 yb=1 01", ["CLK", "D"], "test")
    assert route.start == 1 and route.nodes == (("a", 0), ("yb", 1))
    assert route.vectors == ((0, 0), (0, 1))


@pytest.mark.parametrize("route", ["00/0 a=2 01", "00/0 YQ=1 01"])
def test_bad_nodeset_refused(route):
    with pytest.raises(InputError, match=re.escape(route)):
        cellspec._route(route, ["CLK", "D"], "test")


# settle and hold limits, on printed ngspice values

def arc_log(vstart, vend):
    values = {"t0": 1e-9, "t50": 1.05e-9, "tend": 3e-9, "tmid": 1.1e-9, "tfirst": 1.08e-9, "tsecond": 1.12e-9,
              "qdd": -2e-15, "idd": -1e-10, "qin": -1e-15, "iin": 0.0, "vstart": vstart, "vend": vend}
    return "esguard point 0 1e-10 1e-15\n" + "".join(f"{name} = {value:.6e}\n" for name, value in values.items())


def rise_tables(vstart, vend):
    return tables.arc_tables(arc_log(vstart, vend), [0], 1.0, "rise", [1e-10], [1e-15], ["1e-10"], ["1e-15"])


@pytest.mark.parametrize("vstart, vend", [(0.019, 0.981), (-0.019, 1.019)])
def test_settled_within_limit(vstart, vend):
    found = rise_tables(vstart, vend)
    assert found["delay"][0][0, 0] == pytest.approx(0.05e-9)
    assert found["slew"][0][0, 0] == pytest.approx(0.04e-9)
    # 2 fJ from VDD, with what the load still draws after the run, less 1 fF times 1 V squared for the load
    assert found["energy"][0][0, 0] == pytest.approx(2e-15 + 1e-15 * (1.0 - vend) - 1e-15)


@pytest.mark.parametrize("vstart, vend, expected", [(0.021, 1.0, "before the measured edge"),
                                                    (0.0, 0.979, "did not switch or did not settle"),
                                                    (0.0, 1.021, "did not switch or did not settle")])
def test_settled_past_limit(vstart, vend, expected):
    with pytest.raises(InputError, match=expected):
        rise_tables(vstart, vend)


@pytest.mark.parametrize("low, high, moves", [(0.0, 0.49, False), (0.0, 0.51, True)])
def test_quiet_output_swing(low, high, moves):
    text = ("esguard point 0 1e-10 1e-15\nt0 = 1e-9\ntend = 3e-9\nqdd = -1e-15\nidd = 0\nqin = -2e-16\niin = 0\n"
            f"vlow_q = {low}\nvhigh_q = {high}\n")
    if moves:
        with pytest.raises(InputError, match="switches the output"):
            tables.quiet_tables(text, [0], ["Q"], 1.0, ["1e-10"], "1e-15")
    else:
        found = tables.quiet_tables(text, [0], ["Q"], 1.0, ["1e-10"], "1e-15")
        assert found["energy"][0][0] == pytest.approx(1e-15) and found["charge"][0][0] == pytest.approx(2e-16)


@pytest.mark.parametrize("volts, held", [(1.178, True), (1.17, False)])
def test_leakage_state_held(volts, held):
    spec = load_cell(ROOT / "cells" / "inv_x1")
    text = f"esguard point 0 0 0\nidd = -1e-11\niin_a = 0\nvend_y = {volts}\n"
    if held:
        assert tables.leakage_state(text, spec, 1.2, 0) == ("!A&Y", pytest.approx(1.2e-11))
    else:
        with pytest.raises(InputError, match="stands at 1.170 V"):
            tables.leakage_state(text, spec, 1.2, 0)


def test_leakage_counts_inputs():
    spec = load_cell(ROOT / "cells" / "inv_x1")
    text = "esguard point 1 0 0\nidd = -2e-11\niin_a = -1e-12\nvend_y = 0\n"
    assert tables.leakage_state(text, spec, 1.2, 1) == ("A&!Y", pytest.approx(1.2 * 2e-11 + 1.2e-12))


def test_missing_measure_refused():
    text = arc_log(0.0, 1.0).replace("vend = ", "vother = ")
    with pytest.raises(InputError, match="printed no vend"):
        tables.arc_tables(text, [0], 1.0, "rise", [1e-10], [1e-15], ["1e-10"], ["1e-15"])


# constraint tables, on printed ngspice values

FIRST, SECOND = ["1e-11", "5e-10"], ["2e-11", "6e-10"]


def constraint_log(points):
    """The printed points, each of (first slew, second slew, found, tcqref, runs, bracketed)."""
    return "".join(f"esguard point 0 {first} {second}\nfound = {found}\nlo = 0\ntcqref = {tcqref}\nruns = {runs}\n"
                   f"bracketed = {bracketed}\n" for first, second, found, tcqref, runs, bracketed in points)


def test_constraint_grid_order():
    log = constraint_log([("5e-10", "2e-11", 3e-10, 1e-9, 4, 1), ("1e-11", "6e-10", 2e-10, 1e-9, 8, 1),
                          ("1e-11", "2e-11", 1e-10, 1e-9, 12, 1), ("5e-10", "6e-10", 4e-10, 1e-9, 16, 1)])
    grid, _ = tables.constraint_table(log, FIRST, SECOND)
    np.testing.assert_allclose(grid, [[1e-10, 2e-10], [3e-10, 4e-10]])


@pytest.mark.parametrize("tcqref, bracketed, expected", [
    (1e-9, 0, "no interval that works next to one that fails at slews 1e-11 and 2e-11"),
    (-1, 1, "does not work even at a long interval at slews 1e-11 and 2e-11"),
])
def test_constraint_point_refused(tcqref, bracketed, expected):
    log = constraint_log([("1e-11", "2e-11", 1e-10, tcqref, 10, bracketed)])
    with pytest.raises(InputError, match=re.escape(expected)):
        tables.constraint_table(log, FIRST[:1], SECOND[:1])


@pytest.mark.parametrize("runs", [[10, 25, 17, 30], [10, 30, 17, 25]])
def test_constraint_transients(runs):
    points = [(first, second) for first in FIRST for second in SECOND]
    log = constraint_log([(*point, 1e-10, 1e-9, count, 1) for point, count in zip(points, runs)])
    assert tables.constraint_table(log, FIRST, SECOND)[1] == 30


# planted falling arc fault

FALLING_PATCH = FAULTS / "falling_arc_dropped.patch"
RISING = {("Q", "rising_edge"), ("D", "setup_rising"), ("D", "hold_rising"), ("CLK", "min_pulse_width")}
FALLING = {("Q", "falling_edge"), ("D", "setup_falling"), ("D", "hold_falling")}


def detff_result(spec):
    """Measured figures in the shapes that run.assemble gives."""
    delays = {"delay": np.full((7, 7), 0.5), "slew": np.full((7, 7), 0.2), "energy": np.full((7, 7), 0.01)}
    constraints = {constraint.key: {edge: np.full((3, 1) if constraint.type == "min_pulse_width" else (3, 3), 0.1)
                                    for edge in constraint.routes} for constraint in spec.constraints}
    return {"arcs": {arc.key: {edge: delays for edge in arc.paths} for arc in spec.arcs},
            "constraints": constraints,
            "quiet": {pin: {"rise": np.full(7, 0.01), "fall": np.full(7, 0.01)} for pin in spec.quiet},
            "capacitance": {pin: (0.004, 0.005) for pin in spec.inputs},
            "leakage": [("!CLK&!D&!Q", 760.0), ("CLK&D&Q", 860.0)]}


def written_timing(module):
    """(pin, timing type) of every timing group that the module's cell_group writes for detff_c_x1."""
    spec = load_cell(ROOT / "cells" / "detff_c_x1")
    axes = [list(np.linspace(0.02, 2.5, 7)), list(np.linspace(0.001, 0.3, 7))]
    group = module.cell_group(spec, 97.0, detff_result(spec), axes, axes, run.CONSTRAINT_SLEWS)
    return {(pin.args[0], text(timing["timing_type"])) for pin in group.get_groups("pin")
            for timing in pin.get_groups("timing")}


def test_falling_arc_patch_applies():
    assert FALLING_PATCH.read_text().startswith("Deliberate test bug:")
    done = subprocess.run(["patch", "--dry-run", "-p1", "-i", str(FALLING_PATCH)], cwd=ROOT, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert not re.search(r"offset|fuzz", done.stdout + done.stderr, re.I), done.stdout


def test_falling_arc_patch_drops_falling(tmp_path):
    shutil.copytree(ROOT / "esguard", tmp_path / "esguard", ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "-i", str(FALLING_PATCH)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    # patched libwrite
    found = importlib.util.spec_from_file_location("patched_libwrite",
                                                   tmp_path / "esguard" / "characterize" / "libwrite.py")
    patched = importlib.util.module_from_spec(found)
    found.loader.exec_module(patched)
    assert written_timing(patched) == RISING
    assert written_timing(libwrite) == RISING | FALLING


def test_constraint_slews_in_kit_index(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "CONSTRAINT_SLEWS", (0.0186, 0.5, 2.5074))
    with pytest.raises(InputError, match=r"constraint slews .* are not all in the kit's constraint index"):
        run.characterize([ROOT / "cells" / "inv_x1"], ["tt"], ROOT / "signoff" / "esguard.limits.toml",
                         tmp_path, CASES / "lef", tmp_path, workers=1, say=lambda *args, **kwargs: None)

import os
import re
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from conftest import ROOT, esguard
from esguard.characterize import run, tables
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
SPECIFY = re.compile(r"\((\w+) => (\w+)\) = \(([^,]+), ([^)]+)\);")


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
    assert re.search(r"measure \w+ never triggered in .*A_Y_rise", message), message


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
    found = {("leakage", ("leakage",)): [("!A&!B&!Q", 5e-12)]}
    for arc in spec.arcs:
        for edge in arc.paths:
            found["arc", (arc.related, arc.pin, edge)] = {
                "delay": [first * 1e-9, second * 1e-9], "slew": [second * 1e-9, first * 1e-9],
                "energy": [first * 1e-12, second * 1e-12], "charge": [first * 1e-12, second * 1e-12]}
    for pin in spec.quiet:
        for edge in ("rise", "fall"):
            found["quiet", (pin, edge)] = [np.array([2.0, 1.0]) * 1e-12, np.array([1.0, 3.0]) * 1e-12]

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
    assert result["leakage"] == [("!A&!B&!Q", pytest.approx(5.0))]


# verilog specify against the typical Liberty

def test_specify_follows_liberty(typical):
    verilog = (ROOT / "verilog" / "esguard.v").read_text()
    specified = {}
    for name, body in re.findall(r"\bmodule\s+(\w+)\b(.*?)\bendmodule\b", verilog, re.S):
        for related, pin, rise, fall in SPECIFY.findall(body):
            specified[name, related, pin] = (float(rise), float(fall))
    assert len(specified) == len(re.findall(r"=>", verilog))

    arcs = {}
    for group in typical.get_groups("cell"):
        for pin in group.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                key = (group.args[0], text(timing["related_pin"]), pin.args[0])
                arcs[key] = tuple(entry(timing.get_groups(f"cell_{edge}")[0], 1, 1) for edge in ("rise", "fall"))
    assert arcs and specified == arcs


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
    for name in ("inv_x1", "cel2_x1", "tap_x1", "fill_x1"):
        assert load_cell(ROOT / "cells" / name).name == name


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
    # 2 fJ from VDD, less 1 fF times 1 V squared for the rising load
    assert found["energy"][0][0, 0] == pytest.approx(2e-15 - 1e-10 * 2e-9 - 1e-15)


@pytest.mark.parametrize("vstart, vend, expected", [(0.021, 1.0, "before the measured edge"),
                                                    (0.0, 0.979, "did not switch or did not settle"),
                                                    (0.0, 1.021, "did not switch or did not settle")])
def test_settled_past_limit(vstart, vend, expected):
    with pytest.raises(InputError, match=expected):
        rise_tables(vstart, vend)


@pytest.mark.parametrize("low, high, moves", [(0.0, 0.49, False), (0.0, 0.51, True)])
def test_quiet_output_swing(low, high, moves):
    text = ("esguard point 0 1e-10 1e-15\nt0 = 1e-9\ntend = 3e-9\nqdd = -1e-15\nidd = 0\n"
            f"vlow_q = {low}\nvhigh_q = {high}\n")
    if moves:
        with pytest.raises(InputError, match="switches the output"):
            tables.quiet_tables(text, [0], ["Q"], 1.0, ["1e-10"], "1e-15")
    else:
        assert tables.quiet_tables(text, [0], ["Q"], 1.0, ["1e-10"], "1e-15")[0][0] == pytest.approx(1e-15)


@pytest.mark.parametrize("volts, held", [(1.178, True), (1.17, False)])
def test_leakage_state_held(volts, held):
    spec = load_cell(ROOT / "cells" / "inv_x1")
    text = ("esguard point 0 0 0\nidd = -1e-11\niin_a = 0\nvend_y = {}\n"
            "esguard point 1 0 0\nidd = -2e-11\niin_a = -1e-12\nvend_y = 0\n").format(volts)
    if held:
        states = tables.leakage_states(text, spec, 1.2)
        assert states == [("!A&Y", pytest.approx(1.2e-11)), ("A&!Y", pytest.approx(1.2 * 2e-11 + 1.2e-12))]
    else:
        with pytest.raises(InputError, match="stands at 1.170 V"):
            tables.leakage_states(text, spec, 1.2)


def test_missing_measure_refused():
    text = arc_log(0.0, 1.0).replace("vend = ", "vother = ")
    with pytest.raises(InputError, match="printed no vend"):
        tables.arc_tables(text, [0], 1.0, "rise", [1e-10], [1e-15], ["1e-10"], ["1e-15"])

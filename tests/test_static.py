import os
import re
from pathlib import Path

import pytest

from conftest import LIBRARY, ROOT, esguard, failure
from esguard.static import read_cdl


CASES = ROOT / "tests" / "cases" / "static"
VIOLATION = re.compile(r"^static: (\S+): (\S+): no static hold path in state (.+)$", re.M)


def static(*args):
    return esguard("static", *args)


def case(name):
    return CASES / f"{name}.cdl"


def table(output):
    """The table rows as {(cell, node): (verdict, first floating state, stable states)}."""
    rows, cell = {}, None
    for line in output.splitlines():
        title = re.fullmatch(r"static: (\S+)", line)
        if title:
            cell = title.group(1)
            continue
        parts = re.split(r"\s{2,}", line.strip())
        if cell and len(parts) in (3, 4) and parts[-1].isdigit():
            state = parts[2] if len(parts) == 4 else ""
            rows[(cell, parts[0])] = (parts[1], state, int(parts[-1]))
    return rows


def violations(output):
    return [match.groups() for match in VIOLATION.finditer(output)]


def refused(result):
    message = failure(result)
    assert "no static hold path" not in result.stdout
    return message


# latches and dynamic stages

def test_latch_with_feedback_holds():
    result = static(case("latch"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert table(result.stdout) == {("latch", node): ("held", "", 6) for node in ("CKB", "Q", "X")}
    assert violations(result.stdout) == []


def test_latch_without_feedback_floats():
    result = static(case("latch_no_feedback"))
    assert result.returncode == 1, result.stdout + result.stderr
    assert violations(result.stdout) == [("latch", "X", "CK=0 D=0 CKB=1 Q=0 X=1")]
    assert table(result.stdout)[("latch", "Q")][0] == "held"


def test_latch_output_without_keeper_floats():
    # Q drives no gate inside, so only its place among the outputs makes it a candidate
    result = static(case("tg_latch_no_keeper"))
    assert result.returncode == 1, result.stdout + result.stderr
    assert violations(result.stdout) == [("tglatch", "Q", "CK=0 D=0 CKB=1 Q=Z")]


def test_dynamic_stage_floats():
    result = static(case("c2mos"))
    assert result.returncode == 1, result.stdout + result.stderr
    assert violations(result.stdout) == [("c2mos", "X", "CK=0 D=0 CKB=1 Q=0 X=1")]


def test_transmission_gates_from_ports_drive():
    result = static(case("tg_mux"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert table(result.stdout) == {("tgmux", node): ("held", "", 8) for node in ("SB", "Y", "Z")}


def test_bidirectional_port_driven_by_the_cell():
    # while EN is high the vectors with Y equal to A fight the cell's driver and drop out: 2 of 4, so 6 of 8
    result = static(case("bidirectional"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert table(result.stdout) == {("bidir", "ENB"): ("held", "", 6), ("bidir", "Z"): ("held", "", 6)}


@pytest.mark.parametrize("named, code", [(True, 0), (False, 1)], ids=["named", "not named"])
def test_three_state_output(named, code):
    result = static(case("tristate"), *(["--three-state", "Y"] if named else []))
    assert result.returncode == code, result.stdout + result.stderr
    rows = table(result.stdout)
    assert rows[("tristate", "ENB")] == ("held", "", 4)
    if named:
        assert ("tristate", "Y") not in rows
    else:
        assert violations(result.stdout) == [("tristate", "Y", "A=0 EN=0 ENB=1 Y=Z")]


def test_two_floating_nodes_in_both_file_orders():
    results = [static(case(name)) for name in ("two_floating", "two_floating_swapped")]
    for result in results:
        assert result.returncode == 1, result.stdout + result.stderr
        assert violations(result.stdout) == [
            ("twodyn", "XA", "CK=1 D=0 CKB=0 QA=0 QB=0 XA=1 XB=1"),
            ("twodyn", "XB", "CK=0 D=0 CKB=1 QA=0 QB=0 XA=1 XB=1"),
        ]
        assert list(table(result.stdout)) == [("twodyn", node) for node in ("CKB", "QA", "QB", "XA", "XB")]
    assert results[0].stdout == results[1].stdout


def test_scan_flip_flop_with_set_and_reset_holds():
    # 16 vectors with SN and RN high hold two states, one latch each phase, and the other 48 one
    result = static(case("sdffrs"))
    assert result.returncode == 0, result.stdout + result.stderr
    rows = table(result.stdout)
    assert sorted(node for _, node in rows) == ["CKN", "CKP", "M1", "M2", "Q", "S1", "S2", "SEB"]
    assert set(rows.values()) == {("held", "", 80)}


# the library and its mutants

STATES = {"inv_x1": 2, "tap_x1": 1, "fill_x1": 1, "cel2_x1": 6, "detff_c_x1": 12, "dicelat_x1": 6, "inv_x2": 2,
          "buf_x1": 2, "buf_x2": 2, "tiehi_x1": 1, "tielo_x1": 1}


@pytest.mark.parametrize("name", LIBRARY)
def test_library_cell_holds(name):
    # detff_c_x1 holds three states under each vector: one latch is transparent, the other latch and the
    # output stage hold one of B=0 Q=0, B=1 Q=0 and B=1 Q=1 (or the same with A), and dicelat_x1 holds 0101
    # and 1010 while G is low
    result = static(ROOT / "cells" / name / f"{name}.cdl")
    assert result.returncode == 0, result.stdout + result.stderr
    assert violations(result.stdout) == []
    rows = table(result.stdout)
    assert all(verdict == ("held", "", STATES[name]) for verdict in rows.values())
    if name == "detff_c_x1":
        assert [node for _, node in rows] == ["A", "B", "CK", "CKB", "Q", "QF", "YA", "YB", "YQ"]
    assert "note: 0 resistors read as closed switches, 0 capacitors left out" in result.stdout


MUTANTS = {
    # YB's pull-down through CKB and B is gone: with CLK low, D low and B high, YB is low and undriven
    "detff_mnb3_deleted": ("MNB3", "YB", "CLK=0 D=0 A=0 B=1 CK=0 CKB=1 Q=0 QF=0 YA=1 YB=0 YQ=1"),
    # YA's pull-up through A and D is gone: with CLK high, D low and A low, YA is high and undriven
    "detff_mpa6_deleted": ("MPA6", "YA", "CLK=1 D=0 A=0 B=0 CK=1 CKB=0 Q=0 QF=0 YA=1 YB=1 YQ=1"),
    # YA's pull-down through CK and A is gone: with CLK high, D low and A high, YA is low and undriven
    "detff_mna4_gate_vss": ("MNA4", "YA", "CLK=1 D=0 A=1 B=0 CK=1 CKB=0 Q=0 QF=0 YA=0 YB=1 YQ=1"),
    # YQ's pull-down through QF and B is gone: with A low and B and QF high, YQ is low and undriven
    "detff_mnq5_gate_vss": ("MNQ5", "YQ", "CLK=0 D=0 A=0 B=1 CK=0 CKB=1 Q=1 QF=1 YA=1 YB=0 YQ=0"),
}


@pytest.mark.parametrize("name", MUTANTS)
def test_detff_mutant_is_one_device_off(name):
    device = MUTANTS[name][0]
    clean = read_cdl(ROOT / "cells" / "detff_c_x1" / "detff_c_x1.cdl")["detff_c_x1"].transistors
    mutant = read_cdl(case(name))["detff_c_x1"].transistors
    assert [entry for entry in clean if entry not in mutant] == [entry for entry in clean if entry[0] == device]
    assert [entry[0] for entry in mutant if entry not in clean] in ([], [device])


@pytest.mark.parametrize("name", MUTANTS)
def test_detff_mutant_floats(name):
    _, node, state = MUTANTS[name]
    result = static(case(name))
    assert result.returncode == 1, result.stdout + result.stderr
    assert violations(result.stdout) == [("detff_c_x1", node, state)]
    assert f"static: detff_c_x1: {node}: no static hold path in state {state}\n" in result.stdout


# netlist forms

def test_continuation_lines_and_instances_flattened():
    # Z is held through R1 alone, so the resistor is read as a closed switch
    result = static(case("flattened"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert table(result.stdout) == {("top", "XB1/n"): ("held", "", 2), ("top", "Z"): ("held", "", 2)}
    assert "note: 1 resistor read as closed switches, 1 capacitor left out" in result.stdout


@pytest.mark.parametrize("cell, code, cells", [
    (None, 1, ["inv", "dyn"]),
    ("inv", 0, ["inv"]),
    ("DYN", 1, ["dyn"]),
])
def test_cell_option_picks_one_top(cell, code, cells):
    result = static(case("two_tops"), *(["--cell", cell] if cell else []))
    assert result.returncode == code, result.stdout + result.stderr
    assert re.findall(r"^static: (\w+)$", result.stdout, re.M) == cells


def test_cross_coupled_outputs_are_candidates():
    result = static(case("no_candidate"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert table(result.stdout) == {("pair", "N"): ("held", "", 2), ("pair", "P"): ("held", "", 2)}


def test_stored_state_without_candidate():
    message = refused(static(case("no_candidate"), "--three-state", "P", "N"))
    assert "pair: stores state but has no candidate node" in message


# pending rows

def test_listed_miss_is_open(tmp_path):
    listed = tmp_path / "pending"
    listed.write_text("decks:static:c2mos/X   dynamic by design\ndecks:static:detff_c_x1/YA   another cell's run\n")
    result = static(case("c2mos"), "--pending", listed)
    assert result.returncode == 0, result.stdout + result.stderr
    assert table(result.stdout)[("c2mos", "X")][0] == "floats (open)"
    assert "static: c2mos: X: no static hold path in state CK=0 D=0 CKB=1 Q=0 X=1 (open)" in result.stdout
    assert "static: 2 passed, 0 failed, 1 open, 0 n/a, 0 stale pending rows" in result.stdout


def test_listed_row_with_nothing_failing_fails(tmp_path):
    listed = tmp_path / "pending"
    listed.write_text("decks:static:c2mos/X   dynamic by design\ndecks:static:c2mos/Q   nothing fails here\n")
    result = static(case("c2mos"), "--pending", listed)
    assert result.returncode == 1
    assert "pending row decks:static:c2mos/Q lists no miss of this run, so it must be removed" in result.stdout


# bad input

@pytest.mark.parametrize("name, expected", [
    ("absent", "absent.cdl: CDL file not found"),
    ("no_subcircuit", "no_subcircuit.cdl: no .SUBCKT in the file"),
    ("unterminated", "unterminated.cdl:2: .SUBCKT inv has no .ENDS"),
    ("no_direction", "no_direction.cdl:2: port Y of inv has no direction in *.PININFO"),
    ("wrong_kit", "wrong_kit.cdl:4: MN1: model nokit_nmos is not one of the kit's MOS models"),
    ("unknown_instance", "unknown_instance.cdl:4: X1 instantiates inv, which is no subcircuit of this file"),
    ("diode_no_model", "diode_no_model.cdl:6: DD1: expected DNAME N+ N- MODEL, got 'DD1 VSS A'"),
    ("inductor", "inductor.cdl:6: cannot read 'LL1 Y VSS 1n' (devices M, X, R, C and D only)"),
    ("ratioed", "pseudo: no stable state under A=1"),
])
def test_bad_netlist(name, expected):
    assert expected in refused(static(case(name)))


@pytest.mark.parametrize("option, expected", [
    (["--cell", "buf"], "no subcircuit buf"),
    (["--three-state", "A"], "--three-state A: no output port of that name in tristate"),
])
def test_bad_option(option, expected):
    assert expected in refused(static(case("tristate"), *option))


@pytest.mark.parametrize("name, diode, output", [("tiehi_x1", "MN2", "HI"), ("tielo_x1", "MP2", "LO")])
def test_tie_cell_without_its_diode_floats(tmp_path, name, diode, output):
    # the inner net and the output then hold a second state, the inverse of the tie level, on their own
    text = (ROOT / "cells" / name / f"{name}.cdl").read_text()
    cut = "".join(line for line in text.splitlines(keepends=True) if not line.startswith(f"{diode} "))
    assert cut != text
    path = tmp_path / f"{name}.cdl"
    path.write_text(cut)
    result = static(path)
    assert result.returncode == 1, result.stdout + result.stderr
    rows = table(result.stdout)
    assert rows[(name, output)][0] == "floats" and rows[(name, "n")][0] == "floats"
    assert rows[(name, output)][2] == 2


# supplies as schematic tools mark them

def supplies_marked_b(tmp_path, path):
    text = path.read_text()
    marked = re.sub(r"\b(VDD|VSS):[PG]\b", r"\1:B", text)
    assert marked != text and ":P" not in marked and ":G" not in marked
    copy = tmp_path / path.name
    copy.write_text(marked)
    return copy


@pytest.mark.parametrize("name", LIBRARY)
def test_library_cell_with_supplies_marked_b(tmp_path, name):
    committed = static(ROOT / "cells" / name / f"{name}.cdl")
    marked = static(supplies_marked_b(tmp_path, ROOT / "cells" / name / f"{name}.cdl"))
    assert (marked.returncode, marked.stdout, marked.stderr) == (committed.returncode, committed.stdout,
                                                                 committed.stderr)


def test_latch_without_keeper_with_supplies_marked_b(tmp_path):
    # the states are those of VDD at 1 and VSS at 0, as with the supplies marked P and G, and list neither
    committed = static(case("tg_latch_no_keeper"))
    result = static(supplies_marked_b(tmp_path, case("tg_latch_no_keeper")))
    assert result.returncode == 1, result.stdout + result.stderr
    assert violations(result.stdout) == [("tglatch", "Q", "CK=0 D=0 CKB=1 Q=Z")]
    assert result.stdout == committed.stdout
    assert not re.search(r"\bVDD=|\bVSS=", result.stdout)


@pytest.mark.parametrize("options", [
    ["--power", "VDDA", "VDDB"],
    ["--power", "VDDB", "VDDA"],
    ["--power", "VDDB", "--ground", "VSS", "--power", "VDDA"],
    ["--ground", "VSS", "--power", "VDDA", "--power", "VDDB"],
])
def test_two_supplies_named_in_either_order(options):
    result = static(case("two_supplies"), *options)
    assert result.returncode == 0, result.stdout + result.stderr
    assert table(result.stdout) == {("twosup", "X"): ("held", "", 2), ("twosup", "Y"): ("held", "", 2)}
    assert "VDDA=" not in result.stdout and "VDDB=" not in result.stdout


@pytest.mark.parametrize("name, options, expected", [
    ("latch", ["--power", "VSS"], "--power VSS: port VSS of latch is marked G in *.PININFO"),
    ("latch", ["--ground", "VDD"], "--ground VDD: port VDD of latch is marked P in *.PININFO"),
    ("two_supplies", ["--power", "VDDA", "--ground", "GND"],
     "--ground GND: no port of twosup, which has no port marked G either"),
    ("two_supplies", [], "--power VDD (the default): no port of twosup, which has no port marked P either"),
    ("two_supplies", ["--power", "VDDA", "VDDB", "--ground", "VDDA"],
     "port VDDA of twosup is named by both --power and --ground"),
])
def test_bad_supply(name, options, expected):
    assert expected in refused(static(case(name), *options))


def test_supply_named_that_is_no_port_of_a_cell_with_a_g_port():
    result = static(case("latch"), "--ground", "GND")
    assert result.returncode == 0, result.stdout + result.stderr
    assert table(result.stdout) == {("latch", node): ("held", "", 6) for node in ("CKB", "Q", "X")}


# diodes

def test_diode_left_out_and_counted():
    result = static(case("diode"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "note: 0 resistors read as closed switches, 0 capacitors left out, 1 diode left out" in result.stdout


def test_latch_beside_a_diode_subcircuit():
    result = static(case("antenna_latch"), "--cell", "latch")
    assert result.returncode == 0, result.stdout + result.stderr
    assert table(result.stdout) == {("latch", node): ("held", "", 6) for node in ("CKB", "Q", "X")}
    assert "1 diode left out" in result.stdout


# nets clamped by a diode-connected MOS

@pytest.mark.parametrize("name, cells, bias_held_by", [
    ("tiehi_diode", ("tiehi", "tiehi_swapped"), "HI"),
    ("tielo_diode", ("tielo", "tielo_swapped"), "LO"),
])
def test_bias_node_clamped_by_a_diode(name, cells, bias_held_by):
    for cell in cells:
        result = static(case(name), "--cell", cell)
        assert result.returncode == 0, result.stdout + result.stderr
        assert table(result.stdout) == {(cell, bias_held_by): ("held", "", 1), (cell, "n"): ("held", "", 1)}
        assert "held by a diode-connected MOS: n" in result.stdout


@pytest.mark.parametrize("name, cell, state", [
    ("tiehi_diode", "tiehi_on_vdd", "HI=1 n=0"),
    ("tielo_diode", "tielo_on_vss", "LO=0 n=1"),
])
def test_diode_on_the_other_supply_clamps_nothing(name, cell, state):
    result = static(case(name), "--cell", cell)
    assert result.returncode == 1, result.stdout + result.stderr
    assert (cell, "n", state) in violations(result.stdout)
    assert "held by a diode-connected MOS" not in result.stdout


# the kit's own schematics, with their supplies marked B and an antenna cell of two diodes

KIT_CDL = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "cdl" / \
    "sg13g2_stdcell.cdl"


def test_kit_standard_cells():
    # six cells drive the three-state output Z, which floats while TE is low unless it is named
    result = static(KIT_CDL)
    assert result.returncode == 1, result.stdout + result.stderr
    assert {cell for cell, node, _ in violations(result.stdout)} == {
        "sg13g2_ebufn_2", "sg13g2_ebufn_4", "sg13g2_ebufn_8", "sg13g2_einvn_2", "sg13g2_einvn_4", "sg13g2_einvn_8"}
    assert {node for _, node, _ in violations(result.stdout)} == {"Z"}
    named = static(KIT_CDL, "--three-state", "Z")
    assert named.returncode == 0, named.stdout + named.stderr
    assert not re.search(r"\bVDD=|\bVSS=", named.stdout)


@pytest.mark.parametrize("cell, nodes", [
    ("sg13g2_antennanp", {}),
    ("sg13g2_dlhq_1", {"Q": ("held", "", 6)}),
])
def test_kit_cell_by_name(cell, nodes):
    result = static(KIT_CDL, "--cell", cell)
    assert result.returncode == 0, result.stdout + result.stderr
    rows = table(result.stdout)
    assert all(rows[(cell, node)] == verdict for node, verdict in nodes.items())
    if cell == "sg13g2_antennanp":
        assert "2 diodes left out" in result.stdout

import re

import pytest
from liberty.parser import parse_liberty

from conftest import ROOT, esguard, extract, failure
from esguard.characterize import deck, libwrite, tables, verilog
from esguard.characterize.cellspec import load_cell
from esguard.characterize.corner import Corner, kit_libraries, kit_root, read_corners
from esguard.characterize.datasheet import _kit_cells
from esguard.characterize.ngspice import run_deck
from esguard.errors import InputError


TYPICAL = Corner("tt", "tt", 1.2, 25.0, "esguard_typ_1p20V_25C.lib")
TIES = ("tiehi_x1", "tielo_x1")


def spec_folder(tmp_path, text, name="tie_case"):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "char.yaml").write_text(text)
    return folder


def text(value):
    return str(value).strip('"')


# constant cells accepted

@pytest.mark.parametrize("name, pin, level", [("tiehi_x1", "HI", 1), ("tielo_x1", "LO", 0)])
def test_tie_spec_loads(name, pin, level):
    spec = load_cell(ROOT / "cells" / name)
    assert spec.constant and not spec.physical
    assert spec.inputs == [] and spec.outputs == {pin: str(level)}
    assert not spec.arcs and not spec.constraints and not spec.quiet
    assert len(spec.leakage) == 1 and spec.walk(spec.leakage[0]) == [{pin: level}]


def test_library_cells_not_constant():
    for name in ("inv_x1", "cel2_x1", "detff_c_x1", "dicelat_x1", "tap_x1", "fill_x1"):
        assert not load_cell(ROOT / "cells" / name).constant, name


# constant cells refused

@pytest.mark.parametrize("body, expected", [
    ('inputs: [A]\noutputs:\n  Y: "1"\nleakage: ["0"]\n', "output Y is constant; only a cell without inputs"),
    ('outputs:\n  Y: "!A"\n', "output Y of a cell without inputs must be 0 or 1, got '!A'"),
    ('outputs:\n  Y: "1 "\n', "output Y of a cell without inputs must be 0 or 1"),
    ('outputs:\n  Y: "1"\narcs:\n  - {related: A, pin: Y, sense: positive_unate, rise: ["0 1"]}\n',
     "a cell without inputs has one state and no arcs"),
    ('outputs:\n  Y: "0"\nleakage: ["0"]\n', "a cell without inputs has one state and no leakage"),
    ('outputs:\n  Y: "0"\nquiet: {}\n', "a cell without inputs has one state and no quiet"),
    ('inputs: [A]\n', "a cell with inputs needs outputs"),
])
def test_constant_spec_refused(tmp_path, body, expected):
    folder = spec_folder(tmp_path, "footprint: tie\n" + body)
    with pytest.raises(InputError, match=re.escape(expected)):
        load_cell(folder)


@pytest.mark.parametrize("body, expected", [
    ("footprint: tie\noutputs:\n  Y: 1\n", "outputs must map pin names to functions"),
    ("footprint: tie\noutputs: [Y, 1]\n", "outputs must be a mapping"),
    ("footprint: tie\noutputs:\n  Y: \"1\n", "cannot be read"),
    ("\x00\x01 tie", "cannot be read"),
])
def test_garbled_spec_refused(tmp_path, body, expected):
    folder = spec_folder(tmp_path, body)
    with pytest.raises(InputError, match=re.escape(expected)):
        load_cell(folder)


def test_garbled_spec_exits_2(tmp_path):
    folder = spec_folder(tmp_path, "footprint: tie\noutputs:\n  Y: {\n", name="tiehi_x1")
    result = esguard("characterize", folder, "--corner", "tt", "--out", tmp_path / "out", "-j", "1")
    assert "cannot be read" in failure(result)
    assert not list((tmp_path / "out").glob("lib/*"))


# leakage of the one state

def test_leakage_deck_without_inputs(tmp_path):
    spec = load_cell(ROOT / "cells" / "tiehi_x1")
    netlist = tmp_path / "tiehi_x1.spice"
    netlist.write_text(".subckt tiehi_x1 HI VDD VSS\n.ends tiehi_x1\n")
    lines = deck.leakage_deck(spec, ["HI", "VDD", "VSS"], netlist, TYPICAL, 0).splitlines()
    assert lines[0] == "* esguard characterize tiehi_x1 leakage state of the constant outputs at tt"
    assert "xdut hi vdd vss tiehi_x1" in lines and ".nodeset v(hi)=1.2" in lines
    sources = [line for line in lines if re.match(r"v\w+ ", line)]
    assert sources == ["vvdd vdd 0 1.2", "vvss vss 0 0"]
    assert not any(line.startswith("print iin_") for line in lines)


@pytest.mark.parametrize("name, printed, when", [("tiehi_x1", "vend_hi = 1.2", "HI"),
                                                 ("tielo_x1", "vend_lo = 2e-08", "!LO")])
def test_leakage_state_of_constant(name, printed, when):
    spec = load_cell(ROOT / "cells" / name)
    found = tables.leakage_state(f"esguard point 0 0 0\nidd = -3.5e-11\n{printed}\n", spec, 1.2, 0)
    assert found == (when, pytest.approx(4.2e-11))


def test_leakage_state_of_constant_lost():
    spec = load_cell(ROOT / "cells" / "tiehi_x1")
    with pytest.raises(InputError, match="HI stands at 0.600 V"):
        tables.leakage_state("esguard point 0 0 0\nidd = -1e-6\nvend_hi = 0.6\n", spec, 1.2, 0)


# liberty and verilog of a constant cell

def written(name, watts=42.0):
    spec = load_cell(ROOT / "cells" / name)
    result = {"arcs": {}, "constraints": {}, "quiet": {}, "capacitance": {}, "leakage": [("HI", watts)]}
    group = libwrite.constant_group(spec, 13.104, result)
    library = parse_liberty(f"library (tie) {{\n{group}\n}}\n")
    return library.get_groups("cell", name)[0]


def test_liberty_pin_constant():
    cell = written("tiehi_x1")
    pins = cell.get_groups("pin")
    assert [pin.args[0] for pin in pins] == ["HI"]
    assert text(pins[0]["direction"]) == "output" and text(pins[0]["function"]) == "1"
    assert not pins[0].groups and pins[0].get("max_capacitance") is None
    assert not cell.get_groups("statetable") and not cell.get_groups("latch")


def test_liberty_leakage_of_one_state():
    cell = written("tiehi_x1")
    assert float(cell["cell_leakage_power"]) == pytest.approx(42.0)
    groups = cell.get_groups("leakage_power")
    assert [(float(group["value"]), text(group["when"])) for group in groups] == [(pytest.approx(42.0), "HI")]


def test_constant_group_refuses_inputs():
    with pytest.raises(InputError, match="inv_x1 has inputs, so it is no constant cell"):
        libwrite.constant_group(load_cell(ROOT / "cells" / "inv_x1"), 10.48, {"leakage": [("!A&Y", 1.0)]})


def test_verilog_without_specify(tmp_path):
    liberty = tmp_path / "tie.lib"
    liberty.write_text(f"library (tie) {{\n{written('tiehi_x1')}\n}}\n")
    output = verilog.write_verilog([ROOT / "cells" / "tiehi_x1"], liberty, tmp_path / "tie.v")
    module = output.read_text().split("`timescale 1ns/1ps\n", 1)[1]
    assert module.strip() == (ROOT / "cells" / "tiehi_x1" / "tiehi_x1.v").read_text().strip()


# end to end on the extracted cells

def test_ties_characterised(tmp_path, build):
    out = build(*TIES).out
    netlists = extract(tmp_path / "project", {name: (ROOT / "cells" / name, out / "gds" / f"{name}.gds")
                                               for name in TIES})
    extracted = netlists["tiehi_x1"].parent
    result = esguard("characterize", *(ROOT / "cells" / name for name in TIES), "--corner", "tt",
                     "--extracted", extracted, "--lef", out / "lef", "--out", tmp_path / "char", "-j", "2")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "tt  tiehi_x1     leakage 0: 0 transients" in result.stdout
    library = parse_liberty((tmp_path / "char" / "lib" / "esguard_typ_1p20V_25C.lib").read_text())
    for name, pin, function, when in (("tiehi_x1", "HI", "1", "HI"), ("tielo_x1", "LO", "0", "!LO")):
        cell = library.get_groups("cell", name)[0]
        assert text(cell.get_groups("pin", pin)[0]["function"]) == function
        assert not cell.get_groups("pin", pin)[0].get_groups("timing")
        assert text(cell.get_groups("leakage_power")[0]["when"]) == when
        # the gate leakage of the two conducting devices, some tens of pW as in the kit's tie cells
        assert 1.0 < float(cell["cell_leakage_power"]) < 500.0


# the leakage deck on the kit's own tie cells, against the kit's Liberty

@pytest.mark.parametrize("name, pin, level", [("sg13g2_tiehi", "L_HI", "1"), ("sg13g2_tielo", "L_LO", "0")])
def test_leakage_deck_on_the_kit_tie_cells(tmp_path, name, pin, level):
    text = (kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice").read_text()
    start = text.index(f".subckt {name} ")
    netlist = tmp_path / f"{name}.spice"
    netlist.write_text(text[start:text.index(".ends", start)] + ".ends\n")
    ports = text[start:text.index("\n", start)].split()[2:]
    spec = load_cell(spec_folder(tmp_path, f'footprint: tie\noutputs:\n  {pin}: "{level}"\n', name))
    typical, = read_corners(ROOT / "signoff" / "esguard.limits.toml", ["tt"])
    log = run_deck(tmp_path / "run", deck.leakage_deck(spec, ports, netlist, typical, 0))
    _, watts = tables.leakage_state(log, spec, typical.vdd, 0)
    library = [path for path in kit_libraries() if path.name == "sg13g2_stdcell_typ_1p20V_25C.lib"]
    shipped = _kit_cells(library[0], [name])[name].get_groups("cell")[0]
    assert 1e12 * watts == pytest.approx(float(shipped["cell_leakage_power"]), rel=0.05)

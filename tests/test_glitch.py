import re

import numpy
import pytest
from liberty.parser import parse_liberty

from conftest import ROOT, extract
from esguard.characterize.corner import model_lines, read_corners
from esguard.characterize.ngspice import run_deck


LIMITS = ROOT / "signoff" / "esguard.limits.toml"
LATCH = ROOT / "tests" / "cases" / "glitch" / "transparent_latch.spice"
BENCHES = ("detff_glitch2", "detff_glitch4")
FIGURES = ("q_extra", "a_most", "b_most", "q_bump_mv", "e_clean_fj", "e_pulses_fj")
NUMBER = r"[-+]?[0-9.]+(?:[eE][-+]?\d+)?"


@pytest.fixture(scope="module")
def extracted(library, tmp_path_factory):
    """inv_x1 and detff_c_x1 as signoff extracts them, in a root of their own."""
    cells = {name: (ROOT / "cells" / name, library.out / "gds" / f"{name}.gds")
             for name in ("inv_x1", "detff_c_x1")}
    return extract(tmp_path_factory.mktemp("glitch_root"), cells)


def figures(folder, bench, inverter, cell):
    """The figures that a bench prints at tt on the given detff_c_x1 netlist, each exactly once."""
    tt, = read_corners(LIMITS, ["tt"])
    title, body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)

    # ngspice in batch mode reaches its end only through quit
    assert body.count("\n.endc") == 1
    body = body.replace("\n.endc", "\nquit\n.endc")
    deck = "\n".join([title, *model_lines(tt), f".param vdd={tt.vdd:g}", f".include {inverter}",
                      f".include {cell}", body])
    text = run_deck(folder, deck)

    found = {}
    for name, value in re.findall(rf"^(\w+) = ({NUMBER})\s*$", text, re.M):
        if name in FIGURES:
            assert name not in found, f"{bench} printed {name} twice"
            found[name] = float(value)
    missing = [name for name in FIGURES if name not in found]
    assert not missing, f"{bench} printed no {', '.join(missing)} (see {folder / 'deck.log'})"
    return found


@pytest.mark.parametrize("bench", BENCHES)
def test_latch_fails_the_count(bench, extracted, tmp_path):
    got = figures(tmp_path / "run", bench, extracted["inv_x1"], LATCH)
    assert got["q_extra"] > 0, f"q_extra = {got['q_extra']:g} on a latch whose Q follows D"
    assert got["a_most"] > 1 or got["b_most"] > 1, \
        f"a_most = {got['a_most']:g} and b_most = {got['b_most']:g} on a latch whose a and b follow D"


@pytest.fixture(scope="module")
def clean(extracted, tmp_path_factory):
    """The figures of detff_glitch2 at tt on the clean extracted detff_c_x1. signoff's spec check judges its
    counts at every corner; the test reads only its energy, and detff_glitch4 has the same clean walk."""
    folder = tmp_path_factory.mktemp("glitch_clean")
    return figures(folder / "detff_glitch2", "detff_glitch2", extracted["inv_x1"], extracted["detff_c_x1"])


def table(cell, pin, kind, slew, load=None):
    """A Liberty energy in pJ at a slew (and load), by linear interpolation between the table's indices."""
    found = [group for group in cell.get_groups("pin") if group.args[0] == pin]
    power = found[0].get_groups("internal_power")[0].get_groups(kind)[0]
    values = power.get_array("values")
    slews = power.get_array("index_1")[0]
    if load is None:
        return float(numpy.interp(slew, slews, values[0]))
    row = [numpy.interp(slew, slews, values[:, column]) for column in range(values.shape[1])]
    return float(numpy.interp(load, power.get_array("index_2")[0], row))


def test_clean_energy_against_liberty(clean):
    # The clean walk of both benches between 10 and 90 ns (four periods) holds eight clock edges at the
    # pin: CLK rises at 10, 30, 50 and 70 ns and falls at 20, 40, 60 and 80 ns. Q rises at the edges of 40
    # and 70 ns and falls at 60 ns, after D rose at 35.2 and 65.2 ns and fell at 55.2 ns; D falls again at
    # 85.2 ns, and Q follows it only at 90 ns. So five edges leave Q where it was (rising at 10, 30 and
    # 50 ns, falling at 20 and 80 ns), whose energy is CLK's internal power, three move Q, whose energy is
    # Q's from CLK plus C V^2 of the 4 fF load for each rise, and D moves four times while Q holds. The
    # slews at the pins are 49 to 66 ps, taken as 60 ps, and leakage (under 0.1 fJ) is left out.
    liberty = parse_liberty((ROOT / "lib" / "esguard_typ_1p20V_25C.lib").read_text())
    cell = next(group for group in liberty.get_groups("cell") if group.args[0] == "detff_c_x1")
    tt, = read_corners(LIMITS, ["tt"])
    slew, load = 0.06, 0.004
    energy = (3 * table(cell, "CLK", "rise_power", slew) + 2 * table(cell, "CLK", "fall_power", slew)
              + 2 * table(cell, "Q", "rise_power", slew, load) + table(cell, "Q", "fall_power", slew, load)
              + 2 * load * tt.vdd ** 2
              + 2 * table(cell, "D", "rise_power", slew) + 2 * table(cell, "D", "fall_power", slew))
    per_period_fj = energy * 1000 / 4
    assert per_period_fj == pytest.approx(108.4, abs=0.1)
    simulated = clean["e_clean_fj"]
    assert 0.75 < simulated / per_period_fj < 1.33, (simulated, per_period_fj)

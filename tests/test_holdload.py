import re

import pytest
import yaml

from conftest import ROOT, esguard, failure
from esguard.bench import Netlist
from esguard.characterize.corner import model_lines, read_corners
from esguard.errors import InputError
from esguard.holdload import Case, at_level, deck_text, load_spec, read_holds


SPEC = ROOT / "spec" / "hold_load.yaml"
CASES = ROOT / "tests" / "cases" / "hold_load"
LIMITS = ROOT / "signoff" / "esguard.limits.toml"
TYPICAL = ROOT / "lib" / "esguard_typ_1p20V_25C.lib"
SOURCE = re.compile(r"^(V\w+) (\w+) 0 pwl\((.*)\)$", re.M)


@pytest.fixture(scope="module")
def header(tmp_path_factory):
    """The kit's MOS models at tt and its supply, as signoff's $SIGNOFF_HEADER gives them."""
    corner, = read_corners(LIMITS, ["tt"])
    path = tmp_path_factory.mktemp("header") / "header_tt.spice"
    path.write_text("\n".join(["* tt", *model_lines(corner), f".param vdd={corner.vdd:g}"]) + "\n")
    return path


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    """The committed schematic with its MOS devices as the kit's subcircuits, as ngspice runs them."""
    text = (ROOT / "cells" / "detff_c_x1" / "detff_c_x1.cdl").read_text()
    path = tmp_path_factory.mktemp("schematic") / "detff_c_x1.spice"
    path.write_text(re.sub(r"(?m)^M", "X", text))
    return path


def holdload(header, out, *args, netlist=None):
    return esguard("holdload", "detff_c_x1", "--netlist", netlist or CASES / "stuck.spice", "--header", header,
                   "--out", out, "--jobs", "1", *args, timeout=300)


# the Liberty's hold

def bilinear(low_low, low_high, high_low, high_high):
    """The 3x3 table at 0.0966 ns on both axes, between its points 0.0186 and 0.51636 ns."""
    weight = (0.0966 - 0.0186) / (0.51636 - 0.0186)
    low = low_low + weight * (low_high - low_low)
    high = high_low + weight * (high_high - high_low)
    return (low + weight * (high - low)) * 1e-9


def test_hold_is_the_table_between_its_points():
    holds, nominal = read_holds(TYPICAL, load_spec(SPEC)["detff_c_x1"])
    assert nominal == pytest.approx(1.2)
    assert holds["rising", "rise"] == pytest.approx(bilinear(0.290391, 0.453835, 0.453835, 0.602428), rel=1e-9)
    assert holds["falling", "fall"] == pytest.approx(bilinear(0.224016, 0.394566, 0.451416, 0.589697), rel=1e-9)
    assert holds["rising", "rise"] == pytest.approx(341.3e-12, abs=0.1e-12)


# the deck

def crossings(points, level):
    """The times at which a PWL passes a level, linear between its corners."""
    found = []
    for (start, first), (end, second) in zip(points, points[1:]):
        if (first - level) * (second - level) < 0:
            found.append(start + (level - first) * (end - start) / (second - first))
    return found


@pytest.mark.parametrize("edge", ["rising", "falling"])
@pytest.mark.parametrize("sense", ["rise", "fall"])
def test_deck_moves_d_the_hold_after_the_clock(tmp_path, edge, sense):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    cell = load_spec(SPEC)["detff_c_x1"]
    deck = deck_text(cell, Case(edge, sense, 0.108e-12, 450e-12), Netlist(CASES / "stuck.spice", "detff_c_x1"),
                     header, 1.2)
    sources = {}
    for name, node, text in SOURCE.findall(deck):
        numbers = [float(word) for word in text.split()]
        sources[node] = list(zip(numbers[::2], numbers[1::2]))
    clock, data = sources["clk"], sources["d"]

    # the measured edge is the clock's last, and D's last move comes the hold after it
    assert clock[0][1] == (0 if edge == "rising" else 1.2)
    assert data[0][1] == (1.2 if sense == "rise" else 0)
    assert crossings(data, 0.6)[-1] - crossings(clock, 0.6)[-1] == pytest.approx(450e-12, abs=1e-15)
    assert crossings(clock, 0.6)[-1] - crossings(data, 0.6)[-2] == pytest.approx(3e-9, abs=1e-15)
    for points in (clock, data):
        lower, upper = crossings(points, 0.2 * 1.2), crossings(points, 0.8 * 1.2)
        assert len(lower) == len(upper) > 1
        for low, high in zip(lower, upper):
            assert abs(high - low) == pytest.approx(0.0966e-9, abs=1e-15)
    assert "Cload q 0 1.080000e-13" in deck


# the count

@pytest.mark.parametrize("level, near, past", [(0, 0.119, 0.121), (1, 1.081, 1.079)])
def test_q_at_its_level_within_a_tenth_of_the_supply(level, near, past):
    assert at_level(near, level, 1.2, 0.1)
    assert not at_level(past, level, 1.2, 0.1)


def test_captures_kept_at_a_long_hold_and_lost_at_none(tmp_path, header, schematic):
    for hold, lost in (("2n", 0), ("0", 4)):
        out = tmp_path / f"hold_{hold}"
        result = holdload(header, out, "--corner", "tt", "--loads", "1f", "--hold", hold, netlist=schematic)
        assert result.returncode == 0, result.stdout + result.stderr
        assert re.findall(r"^lost = (\d+)$", result.stdout, re.M) == [str(lost)], result.stdout
        plain = [line for line in result.stdout.splitlines() if line.startswith("CLK ")]
        assert len(plain) == 4 and all("=" not in line for line in plain), result.stdout
        assert sum(line.endswith(", lost") for line in plain) == lost
        assert len((out / "cases.txt").read_text().splitlines()) == 5


def test_q_not_at_the_complement_before_the_capture(tmp_path, header):
    message = failure(holdload(header, tmp_path / "out", "--corner", "tt", "--loads", "1f"))
    assert "so the case tests no capture" in message


# refusals

def test_missing_liberty(tmp_path, header):
    assert "nothere.lib does not exist" in failure(holdload(header, tmp_path, "--liberty", tmp_path / "nothere.lib"))


def test_garbled_liberty(tmp_path, header):
    path = tmp_path / "garbled.lib"
    path.write_text("library (esguard) {\n  cell (detff_c_x1) {\n    pin (D) {\n")
    assert "cannot be read as Liberty" in failure(holdload(header, tmp_path, "--liberty", path))


def test_liberty_without_the_hold_table(tmp_path, header):
    message = failure(holdload(header, tmp_path, "--liberty", CASES / "no_hold.lib"))
    assert "no_hold.lib: detff_c_x1 has 0 hold_rising tables of D to CLK" in message


def test_unknown_corner(tmp_path, header):
    assert "has no corner nokit" in failure(holdload(header, tmp_path, "--corner", "nokit"))


def test_hold_that_moves_d_before_it_is_set(tmp_path, header):
    assert "moves D back before it is set" in failure(holdload(header, tmp_path, "--hold=-3n"))


def broken(change):
    data = yaml.safe_load(SPEC.read_text())
    cell = data["cells"]["detff_c_x1"]
    if change == "unknown key":
        cell["window"] = 1
    elif change == "missing key":
        del cell["timing"]["read"]
    elif change == "load in fF":
        cell["loads"][0] = {"value": 108, "unit": "fF"}
    elif change == "slew as text":
        cell["slew"] = {"value": "96.6p", "unit": "ns"}
    elif change == "setup past the half period":
        cell["timing"]["setup"] = {"value": 7, "unit": "ns"}
    return data


@pytest.mark.parametrize("change", ["unknown key", "missing key", "load in fF", "slew as text",
                                    "setup past the half period"])
def test_spec_refused(tmp_path, change):
    path = tmp_path / "hold_load.yaml"
    path.write_text(yaml.safe_dump(broken(change)))
    with pytest.raises(InputError, match="hold_load.yaml"):
        load_spec(path)


def test_garbled_spec_refused_by_the_command(tmp_path, header):
    path = tmp_path / "hold_load.yaml"
    path.write_text("kit: ihp-sg13g2\ncells: {detff_c_x1: {pins: [CLK\n")
    assert "not valid YAML" in failure(holdload(header, tmp_path, "--spec", path))

import shutil
import subprocess

import pytest

from conftest import ROOT, Sketch
from esguard.match import Netlist


CELL = "wirecap"

# Metal1 over field oxide on the substrate, nominal: the kit's Magic technology ihp-sg13g2, extract section,
# style ngspice, nominal variant, metal1 (defaultareacap and defaultperimeter). The SG13G2 Process
# Specification, section 2.17 Parasitic Capacitances, gives CAMET1SUB as 37 aF/um^2 (31 to 43) and no fringe.
AREA_AF_PER_UM2 = 35.015
FRINGE_AF_PER_UM = 39.585

# Magic's figure for a lone rectangle is this very sum, so 5% only covers the netlist's six digits and a kit
# release that retunes the figures a little. A factor of 2 fails, and so does a lost term: without its area
# the narrow wire is 18% low, without its perimeter the wide one is 36% low.
TOLERANCE = 0.05

# length, width and lower edge in um; the narrow wire is mostly fringe, the wide one mostly area
WIRES = {"narrow": (20.0, 0.5, 0.0), "wide": (20.0, 5.0, 20.0)}

CONFIG = """\
include = "signoff/esguard.limits.toml"

[library]
cells = ["wirecap"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}/{cell}.cdl"
"""

SCHEMATIC = ".SUBCKT wirecap NARROW WIDE VSS\n.ENDS\n"


def drawing(path):
    sketch = Sketch(CELL)
    for net, (length, width, bottom) in WIRES.items():
        sketch.add("Metal1", 0, bottom, length, bottom + width)
        sketch.label(net.upper(), length / 2, bottom + width / 2)
    # Magic names the substrate after what ties it. Untied, signoff gives it Rfloat and Rsubstrate lines, which
    # Netlist refuses. The tap stays 15 um from both wires, beyond Magic's 8 um side halo.
    sketch.add("Activ", 9.5, -16.0, 10.5, -15.0)
    sketch.add("pSD", 9.3, -16.2, 10.7, -14.8)
    sketch.add("Cont", 9.92, -15.58, 10.08, -15.42)
    sketch.add("Metal1", 9.75, -15.75, 10.25, -15.25)
    sketch.label("VSS", 10.0, -15.5)
    return sketch.write(path)


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    root = tmp_path_factory.mktemp("wirecap")
    (root / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "esguard.limits.toml", root / "signoff")
    (root / "signoff" / "wirecap.toml").write_text(CONFIG)
    (root / "cells" / CELL).mkdir(parents=True)
    (root / "cells" / CELL / f"{CELL}.cdl").write_text(SCHEMATIC)
    (root / "build" / "gds").mkdir(parents=True)
    drawing(root / "build" / "gds" / f"{CELL}.gds")
    done = subprocess.run(["signoff", "extract", "signoff/wirecap.toml", CELL], cwd=root, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    path = root / "build" / "extracted" / f"{CELL}.spice"
    assert path.is_file(), done.stdout
    return Netlist(path, CELL)


def test_labels_name_the_wires_and_the_tap_the_substrate(netlist):
    assert netlist.ports == ["narrow", "wide", "vss"]
    assert netlist.devices == []
    pairs = sorted(tuple(sorted((first, second))) for first, second, _ in netlist.capacitors)
    assert pairs == [("narrow", "vss"), ("vss", "wide")], netlist.capacitors


@pytest.mark.parametrize("net", WIRES)
def test_wire_capacitance_matches_kit_figures(netlist, net):
    length, width, _ = WIRES[net]
    area, perimeter = length * width, 2 * (length + width)
    expected = (area * AREA_AF_PER_UM2 + perimeter * FRINGE_AF_PER_UM) / 1000
    extracted = netlist.capacitance(net)
    assert abs(extracted / expected - 1) <= TOLERANCE, (
        f"{net}: extracted {extracted:.4f} fF, {area:g} um^2 and {perimeter:g} um give {expected:.4f} fF")

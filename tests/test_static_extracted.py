import re
import shutil
import subprocess

import pytest

from conftest import ROOT, esguard, extract, failure


CELLS = ("tiehi_x1", "tielo_x1", "detff_c_x1", "dicelat_x1")
FAULT = ROOT / "tests" / "faults" / "keeper_removed.patch"
CLAMPS = {"tiehi_x1": "sg13_lv_nmos", "tielo_x1": "sg13_lv_pmos"}


def cdl(name, folder=None):
    return (folder or ROOT / "cells" / name) / f"{name}.cdl"


@pytest.fixture(scope="module")
def extracted(library, tmp_path_factory):
    root = tmp_path_factory.mktemp("extracted")
    return extract(root, {name: (ROOT / "cells" / name, library.out / "gds" / f"{name}.gds") for name in CELLS})


@pytest.fixture(scope="module")
def faulted(tmp_path_factory):
    root = tmp_path_factory.mktemp("keeper_removed")
    shutil.copytree(ROOT / "cells" / "detff_c_x1", root / "cells" / "detff_c_x1")
    patch = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=root, capture_output=True, text=True)
    assert patch.returncode == 0 and "offset" not in patch.stdout and "fuzz" not in patch.stdout, patch.stdout
    folder = root / "cells" / "detff_c_x1"
    built = esguard("build", folder, "--out", root / "out")
    assert built.returncode == 0, built.stderr
    netlist = extract(root / "project", {"detff_c_x1": (folder, root / "out" / "gds" / "detff_c_x1.gds")})
    return netlist["detff_c_x1"], folder


def clamp_removed(path, model, tmp_path):
    """The extracted netlist without its diode-connected MOS, which Magic writes with the gate on one channel
    terminal and the channel terminals in either order."""
    kept, removed = [], []
    for line in path.read_text().splitlines(keepends=True):
        words = line.split()
        if len(words) >= 6 and words[0].startswith("X") and words[5] == model and words[2] in (words[1], words[3]):
            removed.append(words)
        else:
            kept.append(line)
    assert len(removed) == 1, removed
    copy = tmp_path / path.name
    copy.write_text("".join(kept))
    return copy, removed[0][2]


@pytest.mark.parametrize("name", CELLS)
def test_extracted_cell_holds(extracted, name):
    result = esguard("static", extracted[name], "--directions", cdl(name))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "no static hold path" not in result.stdout
    assert re.search(rf"^static: {name}$", result.stdout, re.M)
    assert re.search(r"\d+ capacitors? left out", result.stdout)
    assert not re.search(r"\b0 capacitors left out", result.stdout)


@pytest.mark.parametrize("name", CLAMPS)
def test_extracted_tie_cell_is_clamped(extracted, name):
    result = esguard("static", extracted[name], "--directions", cdl(name))
    assert "held by a diode-connected MOS: n" in result.stdout


@pytest.mark.parametrize("name", CLAMPS)
def test_extracted_tie_cell_without_its_diode_floats(extracted, tmp_path, name):
    path, bias = clamp_removed(extracted[name], CLAMPS[name], tmp_path)
    assert bias == "n"
    result = esguard("static", path, "--directions", cdl(name))
    assert result.returncode == 1, result.stdout + result.stderr
    assert re.search(rf"^static: {name}: n: no static hold path in state ", result.stdout, re.M), result.stdout


def test_extracted_netlist_without_directions(extracted):
    message = failure(esguard("static", extracted["tiehi_x1"]))
    assert "port HI of tiehi_x1 has no direction in *.PININFO" in message
    assert "--directions" in message


def test_directions_from_a_cdl_without_the_cell(extracted):
    message = failure(esguard("static", extracted["tiehi_x1"], "--directions", cdl("tielo_x1")))
    assert "no subcircuit tiehi_x1, so the directions of its ports are unknown" in message


def test_directions_without_a_port(extracted, tmp_path):
    path = tmp_path / "tiehi_x1.cdl"
    path.write_text(cdl("tiehi_x1").read_text().replace("HI:O ", ""))
    message = failure(esguard("static", extracted["tiehi_x1"], "--directions", path))
    assert "port HI of tiehi_x1 has no direction in *.PININFO" in message


def test_extracted_keeper_removed_floats(faulted):
    netlist, folder = faulted
    result = esguard("static", netlist, "--directions", cdl("detff_c_x1", folder))
    assert result.returncode == 1, result.stdout + result.stderr
    named = re.findall(r"^static: detff_c_x1: (\S+): no static hold path in state (.+)$", result.stdout, re.M)
    assert [node.lower() for node, _ in named] == ["ya"], result.stdout
    assert re.search(r"\bCLK=0\b", named[0][1]) and re.search(r"\bD=1\b", named[0][1]), named[0]

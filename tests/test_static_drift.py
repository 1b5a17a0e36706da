import re
import shutil
import subprocess

import pytest

from conftest import ROOT, esguard, extract
from esguard.characterize.corner import model_lines, read_corners
from esguard.characterize.ngspice import run_deck


FAULT = ROOT / "tests" / "faults" / "keeper_removed.patch"
LIMITS = ROOT / "signoff" / "esguard.limits.toml"
HELD_NS = 20000
VDD = 1.2

# The state that static names for YA of the faulted cell: CLK low (so CK low and CKB high) and D high, where
# neither of YA's stacks (D and CK) conducts. YA starts at 0 V, the level that its leakage pulls it away
# from; started at the supply it drifted only 0.117 V in 100 us. A, B, YB, YQ, QF and Q start at the levels
# that YA = 0 gives them through LA's inverter, LB and the output stage.
DECK = """\
* YA of detff_c_x1 held with CLK low and D high, started at 0 V
{models}
.include {netlist}
Xdut CLK D Q VDD VSS detff_c_x1
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vclk CLK 0 0
Vd D 0 {vdd}
Cq Q 0 4f
.ic v(xdut.ya)=0 v(xdut.a)={vdd} v(xdut.b)={vdd} v(xdut.yb)=0 v(xdut.yq)=0 v(xdut.qf)={vdd} v(q)={vdd}
.control
tran 10n {held}n
meas tran ya_start find v(xdut.ya) at=10n
meas tran ya_held find v(xdut.ya) at={held}n
quit
.endc
.end
"""


def extracted(tmp_path, name, cell_folder, gds):
    return extract(tmp_path / name, {"detff_c_x1": (cell_folder, gds)})["detff_c_x1"]


def faulted_copy(tmp_path):
    root = tmp_path / "faulted"
    shutil.copytree(ROOT / "cells" / "detff_c_x1", root / "cells" / "detff_c_x1")
    patch = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=root, capture_output=True, text=True)
    assert patch.returncode == 0 and "offset" not in patch.stdout and "fuzz" not in patch.stdout, patch.stdout
    return root / "cells" / "detff_c_x1"


def drift(tmp_path, name, netlist):
    tt, = read_corners(LIMITS, ["tt"])
    deck = DECK.format(models="\n".join(model_lines(tt)), netlist=netlist, vdd=VDD, held=HELD_NS)
    text = run_deck(tmp_path / f"run_{name}", deck)
    values = dict(re.findall(r"^(ya_\w+)\s*=\s*(\S+)", text, re.M))
    return float(values["ya_start"]), float(values["ya_held"])


def test_keeper_removed_is_named_by_static(tmp_path):
    folder = faulted_copy(tmp_path)
    result = esguard("static", folder / "detff_c_x1.cdl")
    assert result.returncode == 1, result.stdout + result.stderr
    named = [line for line in result.stdout.splitlines() if line.startswith("static: detff_c_x1: YA: ")]
    assert named, result.stdout
    assert "no static hold path" in named[0]
    assert re.search(r"\bCLK=0\b", named[0]) and re.search(r"\bD=1\b", named[0]), named[0]


def test_floating_ya_drifts_in_ngspice(library, tmp_path):
    folder = faulted_copy(tmp_path)
    out = tmp_path / "out"
    built = esguard("build", folder, "--out", out)
    assert built.returncode == 0, built.stderr
    faulted = extracted(tmp_path, "faulted_root", folder, out / "gds" / "detff_c_x1.gds")
    clean = extracted(tmp_path, "clean_root", ROOT / "cells" / "detff_c_x1", library.out / "gds" / "detff_c_x1.gds")

    # the faulted YA rises more than a tenth of the supply within 20 us; the clean one is held at 0
    start, held = drift(tmp_path, "faulted", faulted)
    assert start == pytest.approx(0, abs=0.005)
    assert held - start > 0.1 * VDD, (start, held)
    start, held = drift(tmp_path, "clean", clean)
    assert abs(held - start) < 0.005, (start, held)

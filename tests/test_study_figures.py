import re
import subprocess

import pytest

from conftest import ROOT
from esguard.characterize.corner import kit_root
from esguard.characterize.datasheet import _axis, _between, _kit_cells, _sequential, table_at
from esguard.characterize.verilog import read_liberty
from esguard.tools import printed_figures


BENCH = ROOT / "benches" / "detff_kit.sp"
SLEW, LOAD, UNLOADED = 0.0966, 0.0234, 0.001
VDD = 1.2


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    """What detff_kit prints at tt, run by signoff sim on the extracted cells beside the project's own report."""
    out = tmp_path_factory.mktemp("detff_kit")
    done = subprocess.run(["signoff", "sim", "signoff/esguard.toml", "detff_kit", "--corner", "tt", "--out", str(out)],
                          cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=900)
    # signoff sim exits with 1 where a row is missed, which the first drawing does on detff_tcq and detff_dq
    assert done.returncode in (0, 1), done.stdout + done.stderr
    return {name: float(value) for name, value in printed_figures(done.stdout, "detff_kit", "tt").items()}


@pytest.fixture(scope="module")
def kit_flip_flop():
    path = kit_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    library = _kit_cells(path, ["sg13g2_dfrbp_1"])["sg13g2_dfrbp_1"]
    return [group for group in library.get_groups("cell") if group.args == ["sg13g2_dfrbp_1"]][0]


def holds(when, levels):
    """Whether a Liberty when condition holds at the given pin levels."""
    text = when.strip('"').replace("&", "*").replace("|", "+")
    text = re.sub(r"!\s*", " not ", text).replace("*", " and ").replace("+", " or ")
    return bool(eval(text, {}, dict(levels)))


def pin(cell, name):
    return [group for group in cell.get_groups("pin") if group.args == [name]][0]


def one_axis(group, slew):
    """A table over the input slew alone, linear between its points."""
    low, share = _between(_axis(group, "index_1"), slew)
    values = [float(word) for word in str(group["values"][0].value).split(",")]
    return values[low] + share * (values[low + 1] - values[low])


def clock_energy(cell, edge, levels):
    """The CLK pin's own internal energy of one edge in the state that its when conditions name, in pJ."""
    groups = pin(cell, "CLK").get_groups("internal_power")
    chosen = [group for group in groups if "when" in group and holds(str(group["when"]), levels)]
    chosen = chosen or [group for group in groups if "when" not in group]
    assert len(chosen) == 1, levels
    table = chosen[0].get_group(f"{edge}_power")
    return 0.0 if "index_1" not in table else one_axis(table, SLEW)


def output_energy(cell, name, edge, load):
    groups = [group for group in pin(cell, name).get_groups("internal_power")
              if str(group["related_pin"]).strip('"') == "CLK"]
    assert len(groups) == 1
    return table_at(groups[0].get_group(f"{edge}_power"), SLEW, load)


def data_energy(cell, edge):
    groups = pin(cell, "D").get_groups("internal_power")
    return sum(one_axis(group.get_group(f"{edge}_power"), SLEW) for group in groups) / len(groups)


def pattern():
    found = re.search(r"^compose bits values ([01 ]+)$", BENCH.read_text(), re.M)
    assert found, "detff_kit names no pattern"
    return [int(bit) for bit in found.group(1).split()]


def test_kit_energy_per_bit_against_its_liberty(printed, kit_flip_flop):
    # The kit's output internal energy grows by half of V2 per pF of load on each edge (0.73 pJ/pF at 1.2 V),
    # so it already holds the load's own energy, which is not added again. An ideal source takes back on the
    # falling edge what it gave a pin's capacitance on the rising one, so the input pins add only what their
    # internal power tables hold.
    cell = kit_flip_flop
    heavier, lighter = (output_energy(cell, "Q", "rise", load) for load in (0.039, LOAD))
    assert (heavier - lighter) / (0.039 - LOAD) == pytest.approx(0.5 * VDD ** 2, rel=0.05)

    bits = pattern()
    total = 0.0
    for index, bit in enumerate(bits):
        before = bits[index - 1]
        total += clock_energy(cell, "rise", {"D": bit, "RESET_B": 1, "Q": before, "Q_N": 1 - before})
        total += clock_energy(cell, "fall", {"D": bit, "RESET_B": 1, "Q": bit, "Q_N": 1 - bit})
        if bit != before:
            edge, other = ("rise", "fall") if bit else ("fall", "rise")
            total += output_energy(cell, "Q", edge, LOAD) + output_energy(cell, "Q_N", other, UNLOADED)
            total += data_energy(cell, edge)
    leakage = float(cell["cell_leakage_power"]) * 1e-12 * 4e-9 * len(bits) * 1e12
    per_bit = 1000 * (total + leakage) / len(bits)
    assert printed["kit_energy_fj"] == pytest.approx(per_bit, rel=0.25), (printed["kit_energy_fj"], per_bit)


def test_clock_to_q_against_the_liberty(printed):
    ours = _sequential(read_liberty(ROOT / "lib" / "esguard_typ_1p20V_25C.lib"), "detff_c_x1", "CLK", "D")
    path = kit_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    kit = _sequential(_kit_cells(path, ["sg13g2_dfrbp_1"])["sg13g2_dfrbp_1"], "sg13g2_dfrbp_1", "CLK", "D")

    # the same operating point (0.0966 ns, 23.4 fF); ours from our characteriser, the kit's from its own tools
    expected = {f"dut_tcq_{name}_ps": ours[edge][way] for name, (edge, way) in
                {"rr": ("rising", 0), "rf": ("rising", 1), "fr": ("falling", 0), "ff": ("falling", 1)}.items()}
    expected.update({f"kit_tcq_{name}_ps": kit["rising"][way] for name, way in (("r", 0), ("f", 1))})
    for name, value in expected.items():
        assert printed[name] == pytest.approx(value, rel=0.05 if name.startswith("dut") else 0.15), name

    # Two cases can lie closer than the tolerance (rr and rf of the DETFF), so the order of every two cases of
    # one cell that the Liberty puts more than 10 ps apart must hold too, which a swapped edge breaks.
    for side in ("dut", "kit"):
        names = [name for name in expected if name.startswith(side)]
        for first in names:
            for second in names:
                if expected[first] - expected[second] > 10:
                    assert printed[first] > printed[second], (first, second)

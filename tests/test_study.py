import subprocess
import sys

import pytest

from conftest import ROOT
from esguard.errors import InputError
from esguard.tools import printed_figures

sys.path.insert(0, str(ROOT / "study"))
import compare  # noqa: E402


DETFF = ("detff_kit tt: dut_tcq_rr_ps=543.1, dut_tcq_rf_ps=555.2, dut_tcq_fr_ps=527.4, dut_tcq_ff_ps=599.9, "
         "kit_tcq_r_ps=260.0, kit_tcq_f_ps=250.0, tcq_ratio=2.307, dut_energy_fj=90.0, mismatches=0")


def test_figures_read():
    printed = printed_figures("note\n" + DETFF + "\nNot a sign-off.\n", "detff_kit", "tt")
    assert printed["dut_tcq_ff_ps"] == "599.9" and printed["mismatches"] == "0"


@pytest.mark.parametrize("text, message", [
    ("", "printed 0 result lines of detff_kit at tt"),
    (DETFF + "\n" + DETFF, "printed 2 result lines"),
    (DETFF.replace(" tt:", " ss:"), "printed 0 result lines"),
    ("detff_kit tt: ", "cannot read"),
    (DETFF.replace("tcq_ratio=2.307", "tcq_ratio 2.307"), "cannot read"),
    (DETFF + ", mismatches=1", "printed mismatches twice"),
])
def test_figures_refused(text, message):
    with pytest.raises(InputError, match=message):
        printed_figures(text, "detff_kit", "tt")


@pytest.mark.parametrize("value, message", [
    (None, "printed no dut_energy_fj"),
    ("9O.0", "not a number"),
    ("nan", "not a finite number"),
])
def test_figure_missing_or_garbled(value, message):
    printed = printed_figures(DETFF, "detff_kit", "tt")
    if value is None:
        del printed["dut_energy_fj"]
    else:
        printed["dut_energy_fj"] = value
    with pytest.raises(InputError, match=message):
        compare.number(printed, "dut_energy_fj", "detff_kit", "tt")


@pytest.mark.parametrize("first, second", [("600.1", "599.9"), ("599.9", "600.1")])
def test_largest_clock_to_q_in_both_orders(first, second):
    printed = {"dut_tcq_rr_ps": first, "dut_tcq_ff_ps": second}
    name, value = compare.largest(printed, ["dut_tcq_rr_ps", "dut_tcq_ff_ps"], "detff_kit", "tt")
    assert value == 600.1
    assert name == ("dut_tcq_rr_ps" if first == "600.1" else "dut_tcq_ff_ps")


def test_largest_refuses_a_missing_case():
    with pytest.raises(InputError, match="printed no dut_tcq_ff_ps"):
        compare.largest({"dut_tcq_rr_ps": "500"}, ["dut_tcq_rr_ps", "dut_tcq_ff_ps"], "detff_kit", "tt")


def run_compare(tmp_path, text):
    log = tmp_path / "sim.txt"
    if text is not None:
        log.write_text(text)
    command = [sys.executable, str(ROOT / "study" / "compare.py"), "--sim-log", str(log), "--output",
               str(tmp_path / "comparison.rst")]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("text, message", [
    (None, "saved signoff sim output not found"),
    ("", "printed 0 result lines of detff_kit at tt"),
    (DETFF + "\n", "printed 0 result lines of detff_kit at ss"),
])
def test_command_refuses_what_it_cannot_read(tmp_path, text, message):
    result = run_compare(tmp_path, text)
    assert result.returncode == 2, result.stdout + result.stderr
    assert result.stderr.startswith("compare: ") and message in result.stderr
    assert "Traceback" not in result.stderr
    assert not (tmp_path / "comparison.rst").exists()

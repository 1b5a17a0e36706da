import os
import re

import pytest
import yaml

from conftest import ROOT, esguard, extract, failure
from esguard.bench import Netlist, pwl
from esguard.charge import Bench, Outcome, State, least, load_spec, pulse_points, report, search
from esguard.characterize.corner import model_lines, read_corners
from esguard.characterize.ngspice import measures, run_deck
from esguard.errors import InputError


SPEC = ROOT / "spec" / "charge.yaml"
CASES = ROOT / "tests" / "cases" / "charge"
LIMITS = ROOT / "signoff" / "esguard.limits.toml"
FIGURE = re.compile(r"^(\w+) = ([-+]?[0-9.]+)$", re.M)


def spec_data():
    return yaml.safe_load(SPEC.read_text())


def corner_header(folder, name):
    """The kit's MOS models at the corner and its supply, as signoff's $SIGNOFF_HEADER gives them."""
    corner, = read_corners(LIMITS, [name])
    path = folder / f"header_{name}.spice"
    path.write_text("\n".join([f"* {name}", *model_lines(corner), f".param vdd={corner.vdd:g}"]) + "\n")
    return path


@pytest.fixture(scope="module")
def header(tmp_path_factory):
    return corner_header(tmp_path_factory.mktemp("header"), "tt")


def charge(cell, header, out, *args, netlist=None, spec=CASES / "charge.yaml", env=None):
    netlist = netlist or CASES / f"{cell}.spice"
    return esguard("charge", cell, "--spec", spec, "--netlist", netlist, "--header", header, "--out", out,
                   "--jobs", "1", *args, env=env, timeout=300)


def printed(result):
    assert result.returncode == 0, result.stdout + result.stderr
    found = dict(FIGURE.findall(result.stdout))
    return {name: float(value) for name, value in found.items()}


# spec

def broken(data, change):
    cell = data["cells"]["detff_c_x1"]
    if change == "unknown key":
        cell["window"] = 1
    elif change == "missing value":
        del cell["timing"]["first_sample"]["value"]
    elif change == "missing key":
        del cell["charge"]
    elif change == "rise in ns":
        cell["pulse"] = {"rise": {"value": 5, "unit": "ns"}, "fall": {"value": 50, "unit": "ps"}}
    elif change == "charge in pC":
        cell["charge"] = {**cell["charge"], "high": {"value": 0.5, "unit": "pC"}}
    elif change == "charge as text":
        cell["charge"] = {**cell["charge"], "low": {"value": "0.5f", "unit": "fC"}}
    elif change == "nokit":
        data["kit"] = "nokit"
    elif change == "level 2":
        cell["states"][0]["walk"][1]["CLK"] = 2
    elif change == "walk drives Q":
        cell["states"][0]["walk"][1]["Q"] = 1
    elif change == "pin without power-up level":
        cell["states"][0]["walk"][1]["G"] = 1
    elif change == "same state twice":
        cell["states"][1] = cell["states"][0]
    elif change == "group of one":
        cell["groups"] = [["YA"]]
    elif change == "node twice":
        cell["nodes"].append("ya")
    elif change == "samples reversed":
        cell["timing"] = {**cell["timing"], "first_sample": {"value": 5, "unit": "ns"}}
    return data


@pytest.mark.parametrize("change", ["unknown key", "missing value", "missing key", "rise in ns", "charge in pC",
                                    "charge as text", "nokit", "level 2", "walk drives Q",
                                    "pin without power-up level", "same state twice", "group of one", "node twice",
                                    "samples reversed"])
def test_spec_refused(tmp_path, change):
    path = tmp_path / "charge.yaml"
    path.write_text(yaml.safe_dump(broken(spec_data(), change)))
    with pytest.raises(InputError, match="charge.yaml"):
        load_spec(path)


def test_spec_refused_by_the_command(tmp_path, header):
    path = tmp_path / "charge.yaml"
    path.write_text(yaml.safe_dump(broken(spec_data(), "nokit")))
    assert "nokit" in failure(charge("detff_c_x1", header, tmp_path / "out", spec=path,
                                     netlist=CASES / "rail.spice"))


def test_spec_reads_the_states():
    cells = load_spec(SPEC)
    detff, dicelat = cells["detff_c_x1"], cells["dicelat_x1"]
    assert [target for target in detff.targets] == [(node,) for node in ("A", "B", "YA", "YB", "YQ", "QF", "Q")]
    assert len({state.key for state in detff.states}) == 8
    assert "clk0_q0_d1" in {state.key for state in detff.states}
    assert {state.key for state in dicelat.states} == {"g0_q0_d0", "g0_q0_d1", "g0_q1_d0", "g0_q1_d1"}
    assert len([target for target in dicelat.targets if len(target) == 2]) == 6
    assert (detff.rise, detff.fall, detff.low, detff.high) == pytest.approx((5e-12, 50e-12, 0.5, 500))


# the bench's own code

def outcome(node, held, flipped=None):
    return Outcome((node,), State((), 0, f"state of {node}", node.lower()), held, flipped, 10)


@pytest.mark.parametrize("order", [1, -1])
def test_least_picks_the_smallest_in_either_order(tmp_path, order):
    cases = [outcome("YA", 30.0, 31.0), outcome("YQ", 20.0, 20.5), outcome("A", 500.0)][::order]
    assert least(cases).target == ("YQ",)
    cell = load_spec(SPEC)["detff_c_x1"]
    lines = []
    report(cell, cases, 31, tmp_path, say=lines.append)
    assert lines[0] == "qcrit_fc = 20.00"
    assert "qcrit_ya_fc = 30.00" in lines and "qcrit_a_fc = 500.00" in lines
    assert "least of qcrit_fc: YQ with state of YQ, flips at 20.50 fC, holds at 20.00 fC" in lines
    assert all("=" not in line for line in lines if not line.startswith("qcrit_"))


def test_least_over_states_of_one_node(tmp_path):
    cell = load_spec(SPEC)["detff_c_x1"]
    for first, second in ((40.0, 25.0), (25.0, 40.0)):
        lines = []
        report(cell, [outcome("YA", first, first * 1.02), outcome("YA", second, second * 1.02)], 21, tmp_path,
               say=lines.append)
        assert "qcrit_ya_fc = 25.00" in lines


@pytest.mark.parametrize("threshold, expected", [(1e9, (500, None)), (0.1, (None, 0.5)), (0.5, (None, 0.5)),
                                                 (500.0, (None, None)), (23.3, (None, None))])
def test_search_bounds_and_count(threshold, expected):
    tried = []

    def flips(amount):
        tried.append(amount)
        return amount >= threshold

    held, flipped = search(flips, 0.5, 500, 8)
    if expected != (None, None):
        assert (held, flipped) == expected
        assert len(tried) == (1 if flipped is None else 2)
    else:
        assert held < threshold <= flipped
        assert flipped / held == pytest.approx(1000 ** (1 / 256))
        assert len(tried) == 10


def test_garbled_figure_refused():
    with pytest.raises(InputError, match="not a number"):
        measures("q_first = 1.2.3\nq_second = 1.2\n", ["q_first", "q_second"], "deck.log")
    with pytest.raises(InputError, match="not a number"):
        measures("q_first = nan\nq_second = 1.2\n", ["q_first", "q_second"], "deck.log")
    with pytest.raises(InputError, match="twice"):
        measures("q_first = 1\nq_first = 1\nq_second = 1.2\n", ["q_first", "q_second"], "deck.log")
    with pytest.raises(InputError, match="no q_second"):
        measures("q_first = 1\n", ["q_first", "q_second"], "deck.log")


def test_garbled_figure_from_ngspice_exits_2(tmp_path, header):
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "ngspice"
    fake.write_text("#!/bin/sh\necho 'q_before = 1.2.3'\necho 'ngspice-45 done'\n")
    fake.chmod(0o755)
    environment = dict(os.environ, PATH=f"{folder}{os.pathsep}{os.environ['PATH']}")
    message = failure(charge("rail", header, tmp_path / "out", env=environment))
    assert "q_before" in message and "not a number" in message


def test_failed_simulation_exits_2(tmp_path, header):
    assert "ngspice failed" in failure(charge("failing", header, tmp_path / "out"))


def test_node_the_netlist_lacks_exits_2(tmp_path, header):
    assert "no net ZZ" in failure(charge("rail", header, tmp_path / "out", "--nodes", "ZZ"))
    data = yaml.safe_load((CASES / "charge.yaml").read_text())
    data["cells"]["rail"]["nodes"] = ["Q", "ZZ"]
    path = tmp_path / "charge.yaml"
    path.write_text(yaml.safe_dump(data))
    assert "no net ZZ" in failure(charge("rail", header, tmp_path / "out", spec=path))
    assert not (tmp_path / "out").exists()


def test_node_between_the_rails_exits_2(tmp_path, header):
    assert "not at a rail" in failure(charge("rail", header, tmp_path / "out", "--nodes", "mid"))


def test_write_that_did_not_take_exits_2(tmp_path, header):
    data = yaml.safe_load((CASES / "charge.yaml").read_text())
    data["cells"]["rail"]["states"][0]["q"] = 1
    path = tmp_path / "charge.yaml"
    path.write_text(yaml.safe_dump(data))
    assert "did not take" in failure(charge("rail", header, tmp_path / "out", spec=path))


def test_walk_that_never_writes_exits_2(tmp_path, header):
    data = yaml.safe_load((CASES / "charge.yaml").read_text())
    data["cells"]["rail"]["states"][0]["walk"] = [{"CLK": 0, "D": 1}, {"CLK": 1}]
    path = tmp_path / "charge.yaml"
    path.write_text(yaml.safe_dump(data))
    assert "no edge writes it" in failure(charge("rail", header, tmp_path / "out", spec=path))


def test_flip_below_the_range_is_reported_and_fails_a_row(tmp_path, header):
    result = charge("floating", header, tmp_path / "out")
    assert printed(result) == {"qcrit_fc": 0.0, "qcrit_q_fc": 0.0}
    assert "least of qcrit_fc: Q with CLK low, Q low, D low, flips below 0.5 fC" in result.stdout
    assert "3 transients" in result.stdout


def test_hold_at_the_top_is_reported(tmp_path, header):
    result = charge("rail", header, tmp_path / "out")
    assert printed(result) == {"qcrit_fc": 500.0, "qcrit_q_fc": 500.0}
    assert "Q: holds at 500 fC in every state" in result.stdout
    assert "2 transients" in result.stdout
    assert "holds at 500 fC" in (tmp_path / "out" / "cases.txt").read_text()


# the pulse

def test_pulse_moves_one_picofarad_by_its_charge(tmp_path):
    amount, start = 100e-15, 1e-9
    points = pulse_points(amount, start, 5e-12, 50e-12)
    deck = "\n".join(["pulse into 1 pF", f"Istrike 0 c {pwl(points)}", "Cload c 0 1p", "Rleak c 0 1e15",
                      ".control", "tran 10p 3n 0 100p", "meas tran moved find v(c) at=2.9n",
                      "meas tran peak_time when v(c)=0.05 rise=1", "quit", ".endc", ".end"]) + "\n"
    found = measures(run_deck(tmp_path / "run", deck), ["moved", "peak_time"], "pulse")
    assert found["moved"] == pytest.approx(amount / 1e-12, rel=1e-3)
    assert start < found["peak_time"] < start + 100e-12


# the real bench at one point, against the node's capacitance there

# where detff_qcrit finds its least figure, at its binding corner
POINT = ("YA", "clk0_q0_d1", "ss")


@pytest.fixture(scope="module")
def extracted(library, tmp_path_factory):
    cells = {"detff_c_x1": (ROOT / "cells" / "detff_c_x1", library.out / "gds" / "detff_c_x1.gds")}
    return extract(tmp_path_factory.mktemp("charge_root"), cells)["detff_c_x1"]


def capacitance(cell, state, netlist, header, node, folder):
    """The node's capacitance in F at the held state's operating point: the walk's levels of every net as
    nodesets, then a unit AC current into the node, C = Im(I/V) / (2 pi f). The keepers' conductance is the
    real part, which |I/V| would count too."""
    bench = Bench(cell, netlist, header, folder)
    nets = sorted(netlist.nets - {pin.lower() for pin in netlist.ports})
    levels = bench.levels(state, nets)
    inputs = dict(state.walk[0])
    for step in state.walk[1:]:
        inputs.update(step)
    frequency = 1e9
    reference = netlist.reference(node)
    shown = list(dict.fromkeys([f"v({reference})", "v(q)"]))
    lines = ["node capacitance at a held state", f'.include "{header}"', f'.include "{netlist.path}"',
             f"Xdut {' '.join(port.lower() for port in netlist.ports)} {cell.name}",
             f"Vpower vdd 0 {bench.vdd:g}", "Vground vss 0 0",
             *(f"Vinput_{pin.lower()} {pin.lower()} 0 {level * bench.vdd:g}" for pin, level in inputs.items()),
             ".nodeset " + " ".join(f"v(xdut.{net})={volts:.6g}" for net, volts in levels.items()),
             f".nodeset v(q)={state.q * bench.vdd:g}",
             f"Iprobe 0 {reference} dc 0 ac 1",
             ".control", f"ac lin 1 {frequency:g} {frequency:g}",
             f"let admittance = 1 / v({reference})",
             f"let farads = imag(admittance) / (2 * pi * {frequency:g})",
             "print farads", "op", f"print {' '.join(shown)}", "quit", ".endc", ".end"]
    text = run_deck(folder / "ac", "\n".join(lines) + "\n")
    found = measures(text, ["farads", *shown], folder / "ac" / "deck.log")
    assert (found["v(q)"] > 0.5 * bench.vdd) == state.q, "the operating point is not the held state"
    assert abs(found[f"v({reference})"] - levels.get(node.lower(), state.q * bench.vdd)) < 0.1 * bench.vdd
    return found["farads"], bench.vdd


def test_critical_charge_against_the_node_capacitance(extracted, tmp_path):
    node, key, corner = POINT
    header = corner_header(tmp_path, corner)
    result = charge("detff_c_x1", header, tmp_path / "bench", "--nodes", node, "--states", key, netlist=extracted,
                    spec=SPEC)
    critical = printed(result)[f"qcrit_{node.lower()}_fc"]
    assert 0.5 < critical < 500

    cell = load_spec(SPEC)["detff_c_x1"]
    state = next(state for state in cell.states if state.key == key)
    farads, vdd = capacitance(cell, state, Netlist(extracted, cell.name), header, node, tmp_path / "capacitance")
    estimate = 1e15 * farads * vdd / 2
    assert critical / 3 <= estimate <= critical * 3, \
        f"{node} holds {1e15 * farads:.2f} fF, {estimate:.2f} fC at half the supply, against {critical:.2f} fC"

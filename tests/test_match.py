import dataclasses
import io
import os
import shutil
import subprocess

import klayout.db as db
import pytest
import yaml

from conftest import ROOT, esguard, extract, failure
from esguard.errors import InputError
from esguard.match import (Netlist, agreement_rows, bench_figures, deck_figures, edge_rows, in_scope, judge_rows,
                           leg_rows, load_spec, prove_legs, report)
from esguard.pending import Row


SPEC = ROOT / "spec" / "match.yaml"
METAL3 = 30
ROWS = """decks:match:detff_c_x1/cap/a  A heavier than B as drawn
decks:match:detff_c_x1/tt/q_fall  Q falls later at the falling edge
decks:match:detff_c_x1/ss/q_fall  Q falls later at the falling edge
"""


def detff():
    return load_spec(SPEC)["detff_c_x1"]


def spec_data():
    return yaml.safe_load(SPEC.read_text())


def match_in(root, *args, env=None):
    return esguard("match", *args, cwd=root, env=env, timeout=300)


def netlist(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(f".subckt cell CLK D Q VDD VSS\n{text}.ends cell\n")
    return Netlist(path, "cell")


# spec

def broken(data, change):
    cell = data["cells"]["detff_c_x1"]
    if change == "unknown key":
        cell["tolerance"] = 1
    elif change == "missing limit":
        del cell["edge_difference"]
    elif change == "limit in ps":
        cell["edge_difference"]["unit"] = "ps"
    elif change == "bound min":
        cell["leg_mismatch"] = {"min": 10, "unit": "%"}
    elif change == "slew in ps":
        cell["slew"]["unit"] = "ps"
    elif change == "load as text":
        cell["load"]["value"] = "23.4f"
    elif change == "net with itself":
        cell["legs"]["like_nets"].append(["YA", "ya"])
    elif change == "net twice":
        cell["legs"]["like_nets"].append(["A", "C"])
    elif change == "three nets":
        cell["legs"]["like_nets"][0] = ["YA", "YB", "YC"]
    elif change == "missing pin":
        del cell["pins"]["ground"]
    elif change == "nokit":
        data["kit"] = "nokit"
    return data


@pytest.mark.parametrize("change", ["unknown key", "missing limit", "limit in ps", "bound min", "slew in ps",
                                    "load as text", "net with itself", "net twice", "three nets", "missing pin",
                                    "nokit"])
def test_spec_refused(tmp_path, change):
    path = tmp_path / "match.yaml"
    path.write_text(yaml.safe_dump(broken(spec_data(), change)))
    with pytest.raises(InputError, match="match.yaml"):
        load_spec(path)


def test_spec_refused_by_the_command(tmp_path, run):
    path = tmp_path / "match.yaml"
    path.write_text(yaml.safe_dump(broken(spec_data(), "nokit")))
    assert "nokit" in failure(run("match", "detff_c_x1", "--spec", path))


@pytest.mark.parametrize("text", ["", "cells: [detff_c_x1\n", "\x00\x01"])
def test_spec_garbled(tmp_path, run, text):
    path = tmp_path / "match.yaml"
    path.write_text(text)
    failure(run("match", "detff_c_x1", "--spec", path))


def test_spec_missing_and_unknown_cell(tmp_path, run):
    failure(run("match", "detff_c_x1", "--spec", tmp_path / "none.yaml"))
    assert "no cell dicelat_x1" in failure(run("match", "dicelat_x1"))


def test_spec_reads_the_clock_nets_apart():
    spec = detff()
    assert ("ck", "ckb") in spec.inputs
    assert all("ck" not in pair and "ckb" not in pair for pair in spec.like_nets)


# leg capacitance

@pytest.mark.parametrize("first, second, passes", [
    (1.0, 0.901, True), (1.0, 0.899, False),
    (0.901, 1.0, True), (0.899, 1.0, False),
])
def test_leg_mismatch_at_the_limit(tmp_path, first, second, passes):
    cell = netlist(tmp_path, f"C1 ya VSS {first}f\nC2 yb VSS {second / 2}f\nC3 yb Q {second / 2}f\n")
    spec = dataclasses.replace(detff(), like_nets=(("ya", "yb"),))
    legs = leg_rows(cell, spec)
    assert legs[0][3:5] == pytest.approx((first, second))
    item, measured, limit, passed, finding = judge_rows(spec, legs, [])[0]
    assert (item, passed) == ("cap/ya", passes)
    if not passes:
        heavier = "ya" if first > second else "yb"
        assert "leg capacitance mismatch" in finding and f"{heavier} 1.000 fF" in finding


def test_capacitance_counts_coupling_once_each_side(tmp_path):
    cell = netlist(tmp_path, "C1 ya yb 2f\nC2 ya VSS 1e-15\nC3 yb VDD 0.5f\n")
    assert cell.capacitance("YA") == pytest.approx(3.0)
    assert cell.capacitance("yb") == pytest.approx(2.5)
    with pytest.raises(InputError, match="no net"):
        cell.capacitance("zz")


@pytest.mark.parametrize("line", ["R1 ya yb 10", "C1 ya VSS 1.0x", "C1 ya VSS", "L1 ya VSS 1n"])
def test_netlist_garbled(tmp_path, line):
    with pytest.raises(InputError):
        netlist(tmp_path, line + "\n")


def test_netlist_missing(tmp_path):
    with pytest.raises(InputError, match="not found"):
        Netlist(tmp_path / "none.spice", "cell")
    with pytest.raises(InputError, match="no subcircuit"):
        netlist(tmp_path, "C1 a VSS 1f\n").__class__(tmp_path / "cell.spice", "other")


# clock-to-Q

@pytest.mark.parametrize("rising, falling, passes", [
    (100.0, 105.1, True), (100.0, 105.2, False),
    (105.1, 100.0, True), (105.2, 100.0, False),
])
def test_edge_difference_at_the_limit(rising, falling, passes):
    figures = {"rr": rising, "fr": falling, "rf": 100.0, "ff": 100.0}
    items = judge_rows(detff(), [], [("tt", edge_rows(figures), [])])
    item, measured, limit, passed, finding = items[0]
    assert (item, passed) == ("tt/q_rise", passes)
    assert items[1][3]
    if not passes:
        later = "falling" if falling > rising else "rising"
        assert f"Q rises 5.2 ps later at the {later} clock edge" in finding


def test_edge_rows_pair_the_edges():
    rows = {item: (rising, falling) for item, rising, falling, _ in
            edge_rows({"rr": 1.0, "rf": 2.0, "fr": 3.0, "ff": 4.0})}
    assert rows == {"q_rise": (1.0, 3.0), "q_fall": (2.0, 4.0)}


@pytest.mark.parametrize("deck, passes", [(100.99, True), (101.01, False), (99.01, True), (98.99, False)])
def test_agreement_at_the_limit(deck, passes):
    bench = {name: 100.0 for name in ("rr", "rf", "fr", "ff")}
    ours = dict(bench, ff=deck)
    items = judge_rows(detff(), [], [("ss", [], agreement_rows(ours, bench))])
    assert [passed for *_, passed, _ in items] == [True, True, True, passes]
    assert items[3][0] == "ss/bench/ff"


# figures of the two runs

GOOD = "detff_edges tt: tcq_rr=5.4e-10, tcq_rr_ps=543.42, tcq_rf_ps=555.23, tcq_fr_ps=527.72, tcq_ff_ps=599.87\n"


def test_bench_figures_read():
    assert bench_figures("note\n" + GOOD + "Not a sign-off.\n", "detff_edges", "tt") == {
        "rr": 543.42, "rf": 555.23, "fr": 527.72, "ff": 599.87}


@pytest.mark.parametrize("text", [
    GOOD.replace(", tcq_ff_ps=599.87", ""),
    GOOD.replace("599.87", "nan?"),
    GOOD.replace("599.87", "-3"),
    GOOD.replace("tcq_rf_ps=555.23", "tcq_rf_ps 555.23"),
    GOOD.replace(" tt:", " ss:"),
    GOOD + GOOD,
    "",
])
def test_bench_figures_refused(text):
    with pytest.raises(InputError, match="signoff sim"):
        bench_figures(text, "detff_edges", "tt")


def test_deck_figures_refused():
    log = "tcq_rr = 5e-10\ntcq_rf = 5e-10\ntcq_fr = 5e-10\n"
    with pytest.raises(InputError, match="tcq_ff"):
        deck_figures(log)
    with pytest.raises(InputError, match="twice"):
        deck_figures(log + "tcq_ff = 5e-10\ntcq_ff = 5e-10\n")
    assert deck_figures(log + "tcq_ff = 6e-10\n")["ff"] == pytest.approx(600.0)


# listed misses

def listed(*items):
    return [Row(f"decks:match:detff_c_x1/{item}", "detff_c_x1", item, "as drawn") for item in items]


def test_listed_miss_is_open_and_stale_row_fails():
    items = [("cap/a", "", "", False, "leg capacitance mismatch: a against b"), ("cap/ya", "", "", True, None)]
    groups = [("legs", "cap/")]
    out = io.StringIO()
    assert report("detff_c_x1", "proved", items, groups, listed("cap/a"), out) == 0
    assert "(open)" in out.getvalue()
    out = io.StringIO()
    assert report("detff_c_x1", "proved", items, groups, listed("cap/a", "cap/ya"), out) == 1
    assert "pending row decks:match:detff_c_x1/cap/ya lists no miss of this run" in out.getvalue()
    out = io.StringIO()
    assert report("detff_c_x1", "proved", items, groups, [], out) == 1


def test_rows_of_a_corner_not_run_are_left_out():
    rows = listed("tt/q_fall", "ss/q_fall", "xx/q_fall", "cap/a")
    kept = in_scope(rows, "detff_c_x1", {"tt", "ss"}, ["tt"])
    assert [row.item for row in kept] == ["tt/q_fall", "xx/q_fall", "cap/a"]
    assert in_scope(rows, "dicelat_x1", {"tt", "ss"}, ["tt"]) == []


# the legs of the drawn cell

@pytest.fixture(scope="module")
def drawn(library, tmp_path_factory):
    root = tmp_path_factory.mktemp("drawn")
    path = extract(root, {"detff_c_x1": (ROOT / "cells" / "detff_c_x1", library.out / "gds" / "detff_c_x1.gds")})
    return Netlist(path["detff_c_x1"], "detff_c_x1"), root


def test_legs_proved_on_the_drawn_cell(drawn, tmp_path):
    cell, _ = drawn
    assert "the same circuit" in prove_legs(cell, detff(), tmp_path)
    capacitance = {item: (one, two) for item, _, _, one, two, _ in leg_rows(cell, detff())}
    assert capacitance["cap/ya"] == pytest.approx((4.05, 3.91), abs=0.05)
    assert capacitance["cap/a"] == pytest.approx((4.58, 7.20), abs=0.05)


def test_legs_paired_wrongly_are_refused(drawn, tmp_path):
    cell, _ = drawn
    spec = detff()
    like = tuple(("za1", "zb2") if pair == ("za1", "zb1") else ("za2", "zb1") if pair == ("za2", "zb2") else pair
                 for pair in spec.like_nets)
    with pytest.raises(InputError, match="not the same circuit"):
        prove_legs(cell, dataclasses.replace(spec, like_nets=like), tmp_path)


def test_legs_that_differ_are_refused(drawn, tmp_path):
    cell, _ = drawn
    short = Netlist(cell.path, "detff_c_x1")
    dropped = next(device for device in short.devices if device.drain == "wb2" or device.source == "wb2")
    short.devices.remove(dropped)
    with pytest.raises(InputError, match="netgen does not match|differ"):
        prove_legs(short, detff(), tmp_path)


def test_leg_reaching_an_unpaired_net_is_refused(drawn, tmp_path):
    cell, _ = drawn
    spec = dataclasses.replace(detff(), inputs=())
    with pytest.raises(InputError, match="ck.? reaches one leg only"):
        prove_legs(cell, spec, tmp_path)


# the whole command

@pytest.fixture
def project(library, tmp_path):
    root = tmp_path / "project"
    for folder in ("signoff", "spec", "benches"):
        shutil.copytree(ROOT / folder, root / folder)
    shutil.copytree(ROOT / "cells" / "detff_c_x1", root / "cells" / "detff_c_x1")
    (root / "build" / "gds").mkdir(parents=True)
    shutil.copy(library.out / "gds" / "detff_c_x1.gds", root / "build" / "gds")
    (root / "pending").write_text(ROWS)
    return root


def test_command_judges_a_fresh_extraction(project, tmp_path):
    gds = project / "build" / "gds" / "detff_c_x1.gds"
    drawn = tmp_path / "drawn.gds"
    shutil.copy(gds, drawn)

    # an older layout with a floating Metal3 plate over the cell, extracted by signoff
    layout = db.Layout()
    layout.read(str(gds))
    layout.cell("detff_c_x1").shapes(layout.layer(METAL3, 0)).insert(db.DBox(0, 0, 17.76, 5.46))
    layout.write(str(gds))
    done = subprocess.run(["signoff", "extract", "signoff/esguard.toml", "detff_c_x1", "--out", tmp_path / "older"],
                          cwd=project, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    netlist = project / "build" / "extracted" / "detff_c_x1.spice"
    assert "Rfloat" in netlist.read_text()

    # the drawn layout again, built without an extraction
    shutil.copy(drawn, gds)
    result = match_in(project, "detff_c_x1", "--corners", "tt", "--pending", "pending")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "Rfloat" not in netlist.read_text()
    out = result.stdout
    assert "LA and LB the same circuit" in out
    assert "match: detff_c_x1: cap/a: leg capacitance mismatch" in out and "(open)" in out
    assert "tt/q_fall" in out and "tt/bench/ff" in out and "ss/" not in out
    assert "match: 12 passed, 0 failed, 2 open, 0 n/a, 0 stale pending rows" in out
    assert not (project / "build" / "signoff").exists()


def test_command_fails_on_a_garbled_independent_run(project, tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    real = shutil.which("signoff")
    fake = folder / "signoff"
    fake.write_text(f'#!/bin/sh\nif [ "$1" = sim ]; then echo "detff_edges tt: tcq_rr_ps=543.4, tcq_rf_ps=oops"; '
                    f'exit 0; fi\nexec {real} "$@"\n')
    fake.chmod(0o755)
    environment = dict(os.environ, PATH=f"{folder}{os.pathsep}{os.environ['PATH']}")
    result = match_in(project, "detff_c_x1", "--corners", "tt", env=environment)
    assert "signoff sim" in failure(result)

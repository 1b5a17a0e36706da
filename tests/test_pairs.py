import math
import re
import shutil
import subprocess

import pytest
import yaml

from conftest import ROOT, Sketch, esguard, failure


SPEC = ROOT / "spec" / "pairs.yaml"
LIMIT = yaml.safe_load(SPEC.read_text())["pair_limit"]["min"]


class Drawing(Sketch):
    """A one-cell layout of labelled drain diffusions, drawn in um."""

    def drain(self, net, kind, x1, y1, x2, y2, contact_x=None):
        """A drain diffusion with a contact and a Metal1 pad at contact_x (default its left end), labelled."""
        self.add("Activ", x1, y1, x2, y2)
        if kind == "pmos":
            self.add("NWell", x1 - 0.5, y1 - 0.5, x2 + 0.5, y2 + 0.5)
            self.add("pSD", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
        x = x1 + 0.1 if contact_x is None else contact_x
        y = (y1 + y2) / 2
        self.add("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.add("Metal1", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.label(net, x, y)
        return x, y

    def wire(self, *points):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.add("Metal1", min(x1, x2) - 0.08, min(y1, y2) - 0.08, max(x1, x2) + 0.08, max(y1, y2) + 0.08)


def spec_file(tmp_path, pairs, limit=LIMIT, cell="case"):
    data = {"kit": "ihp-sg13g2", "pair_limit": {"min": limit, "unit": "um"},
            "cells": {cell: [{"nets": list(nets), "combinations": list(combinations),
                              "spacing": {"min": limit, "unit": "um"}} for nets, combinations in pairs]}}
    path = tmp_path / "pairs.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def pairs(*args):
    return esguard("pairs", *args)


def table(output):
    rows = {}
    for line in output.splitlines():
        parts = re.split(r"\s{2,}", line.strip())
        if len(parts) == 6 and re.fullmatch(r"\d+\.\d{3}", parts[3]):
            rows[(parts[0], parts[1], parts[2])] = (float(parts[3]), parts[5])
    return rows


# same-type pairs at the limit

@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("offset, code", [(0.005, 0), (-0.005, 1)], ids=["inside", "past"])
def test_same_type_pair_at_the_limit(tmp_path, kind, offset, code):
    gap = round(LIMIT + offset, 3)
    sketch = Drawing()
    sketch.drain("P", kind, 0, 0, 0.5, 0.5)
    sketch.drain("Q", kind, 0.5 + gap, 0, 1.0 + gap, 0.5)
    gds = sketch.write(tmp_path / "case.gds")
    result = pairs("case", "--gds", gds, "--spec", spec_file(tmp_path, [(("P", "Q"), [f"{kind}-{kind}"])]))
    assert result.returncode == code, result.stdout + result.stderr
    assert table(result.stdout)[("case", "P-Q", f"{kind}-{kind}")] == (gap, "pass" if code == 0 else "fail")
    if code:
        assert f"case: P-Q.{kind}-{kind}: pair too close: P {kind} drain at (0.000, 0.000)-(0.500, 0.500)" \
            in result.stdout


def mixed(tmp_path, gap):
    """P's NMOS drain lies gap below Q's PMOS drain; the same-type drains and P's PMOS against Q's NMOS lie
    at least 2.5 um apart."""
    sketch = Drawing()
    p_n = sketch.drain("P", "nmos", 0, 0, 1.0, 0.5)
    p_p = sketch.drain("P", "pmos", 0, 3.5 + gap, 1.0, 4.0 + gap)
    sketch.wire(p_n, p_p)
    q_p = sketch.drain("Q", "pmos", 0, 0.5 + gap, 1.0, 1.0 + gap, contact_x=0.8)
    q_n = sketch.drain("Q", "nmos", 4.0, 0, 5.0, 0.5, contact_x=4.8)
    sketch.wire(q_p, (q_n[0], q_p[1]), q_n)
    return sketch.write(tmp_path / "case.gds")


@pytest.mark.parametrize("offset, code", [(0.005, 0), (-0.005, 1)], ids=["inside", "past"])
def test_only_the_mixed_spacing_fails(tmp_path, offset, code):
    gap = round(LIMIT + offset, 3)
    spec = spec_file(tmp_path, [(("P", "Q"), ["nmos-nmos", "pmos-pmos", "nmos-pmos", "pmos-nmos"])])
    result = pairs("case", "--gds", mixed(tmp_path, gap), "--spec", spec)
    assert result.returncode == code, result.stdout + result.stderr
    rows = table(result.stdout)
    assert rows[("case", "P-Q", "nmos-pmos")] == (gap, "pass" if code == 0 else "fail")
    for combination in ("nmos-nmos", "pmos-pmos", "pmos-nmos"):
        spacing, verdict = rows[("case", "P-Q", combination)]
        assert spacing >= 2.5 and verdict == "pass"


def test_mixed_pair_is_measured_one_way_only(tmp_path):
    # Q's NMOS against P's PMOS is far, so naming only that way round passes
    spec = spec_file(tmp_path, [(("Q", "P"), ["nmos-pmos"])])
    result = pairs("case", "--gds", mixed(tmp_path, LIMIT - 0.5), "--spec", spec)
    assert result.returncode == 0, result.stdout
    assert table(result.stdout)[("case", "Q-P", "nmos-pmos")][0] > LIMIT


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_least_spacing_of_two_drains(tmp_path, order):
    sketch = Drawing()
    boxes = [(0, 0, 0.5, 0.5), (0, 3.0, 0.5, 3.5)]
    points = [sketch.drain("P", "nmos", *box) for box in (boxes if order == "near first" else boxes[::-1])]
    sketch.wire(*points)
    # Q is 1.995 um right of the lower P drain and 2.5 um right of the upper one
    lower = sketch.drain("Q", "nmos", 2.495, 0, 3.0, 0.5, contact_x=2.9)
    upper = sketch.drain("Q", "nmos", 3.0, 3.0, 3.5, 3.5, contact_x=3.4)
    if order == "near first":
        sketch.wire(lower, (3.4, lower[1]), upper)
    else:
        sketch.wire(upper, (3.4, lower[1]), lower)
    result = pairs("case", "--gds", sketch.write(tmp_path / "case.gds"), "--spec",
                   spec_file(tmp_path, [(("P", "Q"), ["nmos-nmos"])]))
    assert result.returncode == 1
    assert table(result.stdout)[("case", "P-Q", "nmos-nmos")] == (1.995, "fail")
    assert "P nmos drain at (0.000, 0.000)-(0.500, 0.500) and Q nmos drain at (2.495, 0.000)-(3.000, 0.500)" \
        in result.stdout


def test_diagonal_spacing(tmp_path):
    # corners 1.2 and 1.6 um apart in x and y: 2.0 um, scaled just past the limit
    dx, dy = 0.6 * (LIMIT - 0.005), 0.8 * (LIMIT - 0.005)
    sketch = Drawing()
    sketch.drain("P", "nmos", 0, 0, 0.5, 0.5)
    sketch.drain("Q", "nmos", 0.5 + dx, 0.5 + dy, 1.0 + dx, 1.0 + dy)
    result = pairs("case", "--gds", sketch.write(tmp_path / "case.gds"), "--spec",
                   spec_file(tmp_path, [(("P", "Q"), ["nmos-nmos"])]))
    assert result.returncode == 1
    assert table(result.stdout)[("case", "P-Q", "nmos-nmos")] == (round(math.hypot(dx, dy), 3), "fail")


def test_gate_splits_a_diffusion(tmp_path):
    # one Activ strip with a gate across it: only the part left of the gate, which P's contact reaches, is
    # P's drain, so Q lies 2.13 um right of it and 0.5 um up, not 0.5 um above the far part
    sketch = Drawing()
    sketch.drain("P", "nmos", 0, 0, 3.0, 0.5)
    sketch.add("GatPoly", 0.8, -0.2, 0.93, 0.7)
    sketch.drain("Q", "nmos", 2.93, 1.0, 3.43, 1.5)
    result = pairs("case", "--gds", sketch.write(tmp_path / "case.gds"), "--spec",
                   spec_file(tmp_path, [(("P", "Q"), ["nmos-nmos"])]))
    assert result.returncode == 0, result.stdout
    spacing = table(result.stdout)[("case", "P-Q", "nmos-nmos")][0]
    assert spacing == pytest.approx(math.hypot(2.93 - 0.8, 1.0 - 0.5), abs=0.001)


# the library, against the drawn coordinates

def test_dicelat_x1_by_hand(library):
    # Drain diffusions as drawn (doc/cells.rst): X1 NMOS spans x 4.40 to 5.13, full height (to y 1.22) up to
    # x 4.74 and to y 0.78 beside the storage gate; X2 NMOS 5.77 to 6.50, full height from 6.16; X3 and X4
    # repeat X1 and X2 3.25 um to the right. The PMOS drains mirror them, full height (from y 3.86) on the
    # same sides and from y 4.56 beside the storage gate. Same-type pairs face each other at full height;
    # mixed pairs meet at the full-height corners, 2.64 um apart in y.
    dy = 3.86 - 1.22
    hand = {
        ("X1-X3", "nmos-nmos"): 7.65 - 5.13, ("X1-X3", "pmos-pmos"): 7.65 - 5.13,
        ("X2-X4", "nmos-nmos"): 9.02 - 6.50, ("X2-X4", "pmos-pmos"): 9.02 - 6.50,
        ("X1-X2", "nmos-pmos"): math.hypot(6.16 - 4.74, dy), ("X1-X2", "pmos-nmos"): math.hypot(6.16 - 4.74, dy),
        ("X2-X3", "nmos-pmos"): math.hypot(7.65 - 6.50, dy), ("X2-X3", "pmos-nmos"): math.hypot(7.65 - 6.50, dy),
        ("X3-X4", "nmos-pmos"): math.hypot(9.41 - 7.99, dy), ("X3-X4", "pmos-nmos"): math.hypot(9.41 - 7.99, dy),
        # X4's NMOS steps down to 0.78 from x 9.02 and X1's PMOS is full height up to 4.74
        ("X4-X1", "nmos-pmos"): math.hypot(9.02 - 4.74, 3.86 - 0.78),
        ("X4-X1", "pmos-nmos"): math.hypot(9.02 - 4.74, 3.86 - 0.78),
    }
    assert hand[("X1-X2", "nmos-pmos")] == pytest.approx(2.998, abs=0.001)
    assert hand[("X4-X1", "nmos-pmos")] == pytest.approx(5.273, abs=0.001)
    result = pairs("dicelat_x1", "--gds", library.out / "gds" / "esguard.gds")
    assert result.returncode == 0, result.stdout + result.stderr
    rows = table(result.stdout)
    assert len([key for key in rows if key[0] == "dicelat_x1"]) == len(hand)
    for (pair, combination), value in hand.items():
        assert rows[("dicelat_x1", pair, combination)] == (pytest.approx(value, abs=0.001), "pass")


def test_detff_c_x1_by_hand(library):
    # A's drains at x 6.695 to 7.035, B's at 18.125 to 18.465, in both zones (doc/cells.rst)
    same = 18.125 - 7.035
    mixed_pair = math.hypot(same, 3.86 - 1.22)
    result = pairs("detff_c_x1", "--gds", library.out / "gds" / "esguard.gds")
    assert result.returncode == 0, result.stdout + result.stderr
    rows = table(result.stdout)
    for combination, value in (("nmos-nmos", same), ("pmos-pmos", same), ("nmos-pmos", mixed_pair),
                               ("pmos-nmos", mixed_pair)):
        assert rows[("detff_c_x1", "A-B", combination)] == (pytest.approx(value, abs=0.001), "pass")


# pending rows

def test_listed_miss_is_open_and_stale_row_fails(tmp_path):
    sketch = Drawing()
    sketch.drain("P", "nmos", 0, 0, 0.5, 0.5)
    sketch.drain("Q", "nmos", 1.5, 0, 2.0, 0.5)
    gds = sketch.write(tmp_path / "case.gds")
    spec = spec_file(tmp_path, [(("P", "Q"), ["nmos-nmos"])])
    listed = tmp_path / "pending"
    listed.write_text("decks:pairs:case/P-Q.*   1.0 um, under redraw\n")
    result = pairs("case", "--gds", gds, "--spec", spec, "--pending", listed)
    assert result.returncode == 0, result.stdout
    assert table(result.stdout)[("case", "P-Q", "nmos-nmos")] == (1.0, "open")
    listed.write_text("decks:pairs:case/P-Q.*   1.0 um, under redraw\ndecks:pairs:other/*   nothing fails here\n")
    result = pairs("case", "--gds", gds, "--spec", spec, "--pending", listed)
    assert result.returncode == 1
    assert "pending row decks:pairs:other/* lists no miss of this run, so it must be removed" in result.stdout


# bad input

def two_drains(tmp_path, second_label="Q"):
    sketch = Drawing()
    sketch.drain("P", "nmos", 0, 0, 0.5, 0.5)
    sketch.drain(second_label, "nmos", 3.0, 0, 3.5, 0.5)
    return sketch.write(tmp_path / "case.gds")


def test_missing_label(tmp_path):
    spec = spec_file(tmp_path, [(("P", "Q"), ["nmos-nmos"])])
    assert "case: no Metal1 label Q" in failure(pairs("case", "--gds", two_drains(tmp_path, "R"), "--spec", spec))


def test_label_on_two_nets(tmp_path):
    spec = spec_file(tmp_path, [(("P", "Q"), ["nmos-nmos"])])
    message = failure(pairs("case", "--gds", two_drains(tmp_path, "P"), "--spec", spec))
    assert "the label P stands on 2 separate nets" in message


def test_net_without_drain_diffusion(tmp_path):
    spec = spec_file(tmp_path, [(("P", "Q"), ["nmos-pmos"])])
    message = failure(pairs("case", "--gds", two_drains(tmp_path), "--spec", spec))
    assert "case: net Q has no pmos drain diffusion" in message


def test_cell_not_in_gds(tmp_path):
    spec = spec_file(tmp_path, [(("P", "Q"), ["nmos-nmos"])], cell="absent")
    message = failure(pairs("absent", "--gds", two_drains(tmp_path), "--spec", spec))
    assert "no top cell absent" in message


def test_cell_not_in_spec(tmp_path):
    spec = spec_file(tmp_path, [(("P", "Q"), ["nmos-nmos"])])
    assert "no pairs for cell other" in failure(pairs("other", "--gds", two_drains(tmp_path), "--spec", spec))


def test_missing_gds(tmp_path):
    assert "GDS file not found" in failure(pairs("case", "--gds", tmp_path / "absent.gds"))


def test_missing_spec(tmp_path):
    message = failure(pairs("case", "--gds", two_drains(tmp_path), "--spec", tmp_path / "absent.yaml"))
    assert "spec file not found" in message


def entry(data):
    return data["cells"]["dicelat_x1"][0]


GARBLED = [
    ("not yaml", "cells: {dicelat_x1: [\n", "not valid YAML"),
    ("list", "- kit\n- cells\n", "expected a mapping"),
    ("unknown key", lambda data: data.update(pair_gap=1), "unknown key 'pair_gap'"),
    ("no cells", lambda data: data.update(cells={}), "cells: names no cell"),
    ("no pairs", lambda data: data["cells"].update(dicelat_x1=[]), "cells.dicelat_x1: expected a list of pairs"),
    ("unknown pair key", lambda data: entry(data).update(width=1), "cells.dicelat_x1[0]: unknown key 'width'"),
    ("missing limit", lambda data: entry(data).update(spacing={"unit": "um"}),
     "cells.dicelat_x1[0].spacing: missing limit 'min'"),
    ("wrong unit", lambda data: entry(data).update(spacing={"min": 2.0, "unit": "nm"}),
     "cells.dicelat_x1[0].spacing: unit must be um, got 'nm'"),
    ("max for min", lambda data: entry(data).update(spacing={"max": 2.0, "unit": "um"}),
     "cells.dicelat_x1[0].spacing: unknown key 'max'"),
    ("one net", lambda data: entry(data).update(nets=["X1"]), "cells.dicelat_x1[0].nets: expected two net names"),
    ("same net", lambda data: entry(data).update(nets=["X1", "X1"]), "a net cannot pair with itself (X1)"),
    ("bad combination", lambda data: entry(data).update(combinations=["nmos-ptap"]),
     "'nmos-ptap' is not one of nmos-nmos, nmos-pmos, pmos-nmos, pmos-pmos"),
    ("combination twice", lambda data: entry(data).update(combinations=["nmos-nmos", "nmos-nmos"]),
     "a combination is named twice"),
    ("pair twice", lambda data: data["cells"]["dicelat_x1"].append(dict(entry(data), nets=["X3", "X1"])),
     "the pair X3-X1 is named twice in dicelat_x1"),
    ("nokit", lambda data: data.update(kit="nokit"), "kit: the decks know the layers of ihp-sg13g2 only, not 'nokit'"),
]


@pytest.mark.parametrize("change, expected", [case[1:] for case in GARBLED], ids=[case[0] for case in GARBLED])
def test_garbled_spec(library, tmp_path, change, expected):
    path = tmp_path / "pairs.yaml"
    if isinstance(change, str):
        path.write_text(change)
    else:
        data = yaml.safe_load(SPEC.read_text())
        change(data)
        path.write_text(yaml.safe_dump(data, sort_keys=False))
    message = failure(pairs("dicelat_x1", "--gds", library.out / "gds" / "esguard.gds", "--spec", path))
    assert f"{path}: " in message
    assert expected in message


# the planted fault

def test_dice_pair_close_fault_fails_on_that_pair_alone(tmp_path):
    root = tmp_path / "copy"
    shutil.copytree(ROOT / "cells" / "dicelat_x1", root / "cells" / "dicelat_x1")
    patch = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "dice_pair_close.patch")],
                           cwd=root, capture_output=True, text=True)
    assert patch.returncode == 0 and "offset" not in patch.stdout and "fuzz" not in patch.stdout, patch.stdout
    out = tmp_path / "out"
    built = esguard("build", root / "cells" / "dicelat_x1", "--out", out)
    assert built.returncode == 0, built.stderr
    result = pairs("dicelat_x1", "--gds", out / "gds" / "dicelat_x1.gds")
    assert result.returncode == 1, result.stdout
    rows = table(result.stdout)
    failing = sorted(key[1:] for key, (_, verdict) in rows.items() if verdict != "pass")
    assert failing == [("X2-X4", "nmos-nmos"), ("X2-X4", "pmos-pmos")]
    assert rows[("dicelat_x1", "X2-X4", "nmos-nmos")][0] == pytest.approx(1.15, abs=0.001)
    assert all(spacing >= 2.9 for key, (spacing, verdict) in rows.items() if verdict == "pass")

import math
import re
import shutil
import subprocess

import klayout.db as db
import pytest
import yaml

from conftest import ROOT, Sketch, esguard, failure


SPEC = ROOT / "spec" / "rings.yaml"
LIMIT = yaml.safe_load(SPEC.read_text())["tap_distance"]["max"]
FRAME = 4.0
STRIPE = 0.30


def frame(sketch, kind, cut=None):
    """A ring of tap Activ around (0, 0)-(FRAME, FRAME), with its implant, and NWell for an n-ring."""
    stripes = [(0, 0, FRAME, STRIPE), (0, FRAME - STRIPE, FRAME, FRAME),
               (0, 0, STRIPE, FRAME), (FRAME - STRIPE, 0, FRAME, FRAME)]
    activ = db.Region()
    for stripe in stripes:
        activ.insert(db.Box(*(int(round(value * 1000)) for value in stripe)))
    if cut:
        activ -= db.Region(db.Box(*(int(round(value * 1000)) for value in cut)))
    for polygon in activ.merged().each():
        sketch.cell.shapes(sketch.layout.layer(*sketch.layers["Activ"])).insert(polygon)
    if kind == "nmos":
        for stripe in stripes:
            sketch.add("pSD", *stripe)
    else:
        sketch.add("NWell", -0.5, -0.5, FRAME + 0.5, FRAME + 0.5)


def contact(sketch, x, y, rail):
    sketch.add("Cont", x, y, x + 0.16, y + 0.16)
    sketch.add("Metal1", x - 0.05, y - 0.05, x + 0.21, y + 0.21)
    sketch.label(rail, x + 0.08, y + 0.08)


def device(sketch, kind, x1, y1, x2, y2):
    """MOS diffusion with a gate across it, clear of the ring."""
    sketch.add("Activ", x1, y1, x2, y2)
    middle = round((y1 + y2) / 2, 3)
    sketch.add("GatPoly", x1 - 0.1, middle - 0.065, x2 + 0.1, middle + 0.065)
    if kind == "pmos":
        sketch.add("pSD", x1 - 0.3, y1 - 0.3, x2 + 0.3, y2 + 0.3)


def rail(kind):
    return "VSS" if kind == "nmos" else "VDD"


def ringed(tmp_path, kind, devices, contacts, cut=None, name="case"):
    sketch = Sketch(name)
    frame(sketch, kind, cut)
    for box in devices:
        device(sketch, kind, *box)
    for x, y in contacts:
        contact(sketch, x, y, rail(kind))
    return sketch.write(tmp_path / f"{name}.gds")


def rings(*args):
    return esguard("rings", *args)


def rows(output, cell="case"):
    block = re.search(rf"^rings: {cell}\n(.*?)\n\n", output, re.M | re.S)
    assert block, output
    found = {}
    for line in block.group(1).splitlines()[2:]:
        check, measured, limit, verdict = re.split(r"\s{2,}", line.strip())
        found[check] = (measured, verdict)
    return found


# the library

def test_library_passes(library):
    result = rings(library.out / "gds" / "esguard.gds")
    assert result.returncode == 0, result.stdout + result.stderr
    for cell in ("inv_x1", "tap_x1", "fill_x1", "cel2_x1", "detff_c_x1", "dicelat_x1"):
        table = rows(result.stdout, cell)
        assert all(verdict in ("pass", "n/a") for _, verdict in table.values()), table
    assert rows(result.stdout, "tap_x1")["nmos diffusion to the nearest p-tap contact"] == ("no diffusion", "n/a")


def test_inv_x1_tap_distance_by_hand(library):
    # MN1's Activ spans x 0.425 to 1.235 and y 0.48 to 1.22. The p-tap contacts nearest its farthest point
    # are the rail contacts at x 0.64 to 0.80 and 1.12 to 1.28 (top edge y 0.08) and the inner-stripe
    # contacts at x 0.16 to 0.32 and 1.60 to 1.76 (bottom edge y 1.83). Both pairs are symmetric about
    # x = 0.96, so the farthest point lies on that line, where the two distances are equal:
    # 0.64^2 + (1.83 - y)^2 = 0.16^2 + (y - 0.08)^2 gives y = 3.7265 / 3.5 = 1.06471 and a distance of
    # sqrt(0.16^2 + 0.98471^2) = 0.99763 um. For MP1 (y 3.86 to 4.98) with the n-tap contacts at the
    # same x, inner-stripe top edge y 3.19 and rail bottom edge y 5.38:
    # 0.64^2 + (y - 3.19)^2 = 0.16^2 + (5.38 - y)^2 gives y = 18.3843 / 4.38 = 4.19733 and
    # sqrt(0.16^2 + 1.18267^2) = 1.19344 um.
    nmos = math.hypot(0.16, 3.7265 / 3.5 - 0.08)
    pmos = math.hypot(0.16, 5.38 - 18.3843 / 4.38)
    assert nmos == pytest.approx(0.99763, abs=1e-5)
    assert pmos == pytest.approx(1.19344, abs=1e-5)
    result = rings(library.out / "gds" / "inv_x1.gds")
    table = rows(result.stdout, "inv_x1")
    measured_n = float(table["nmos diffusion to the nearest p-tap contact"][0].split()[0])
    measured_p = float(table["pmos diffusion to the nearest n-tap contact"][0].split()[0])
    assert measured_n == pytest.approx(nmos, abs=0.002)
    assert measured_p == pytest.approx(pmos, abs=0.002)


# tap distance at its limit

def vertical(distance):
    """A diffusion straight above a contact at x 1.00 to 1.16 whose top edge is y 0.23, so its farthest point is
    its top edge, the distance above that contact."""
    return (1.0, 0.6, 1.16, round(0.23 + distance, 3))


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("offset, code", [(-0.005, 0), (0.005, 1)], ids=["inside", "past"])
def test_tap_distance_straight(tmp_path, kind, offset, code):
    distance = round(LIMIT + offset, 3)
    gds = ringed(tmp_path, kind, [vertical(distance)], [(1.0, 0.07)])
    result = rings(gds)
    assert result.returncode == code, result.stdout + result.stderr
    tap = "p-tap" if kind == "nmos" else "n-tap"
    measured, verdict = rows(result.stdout)[f"{kind} diffusion to the nearest {tap} contact"]
    assert float(measured.split()[0]) == pytest.approx(distance, abs=0.002)
    assert verdict == ("pass" if code == 0 else "fail")
    if code:
        assert f"tap too far: {kind} diffusion at" in result.stdout


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("scale, code", [(0.9975, 0), (1.0025, 1)], ids=["inside", "past"])
def test_tap_distance_diagonal(tmp_path, kind, scale, code):
    # the far corner lies 1.2 and 1.6 times the scale from the contact's corner: 3-4-5, so 2.0 times it
    dx, dy = round(0.6 * LIMIT * scale, 4), round(0.8 * LIMIT * scale, 4)
    gds = ringed(tmp_path, kind, [(1.16, 0.6, 1.16 + dx, 0.23 + dy)], [(1.0, 0.07)])
    result = rings(gds)
    assert result.returncode == code, result.stdout + result.stderr
    tap = "p-tap" if kind == "nmos" else "n-tap"
    measured = rows(result.stdout)[f"{kind} diffusion to the nearest {tap} contact"][0]
    assert float(measured.split()[0]) == pytest.approx(math.hypot(dx, dy), abs=0.002)


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_tap_distance_takes_the_farthest_diffusion(tmp_path, order):
    near = (1.0, 0.6, 1.16, 1.73)
    far = (2.5, 0.6, 2.66, round(0.23 + LIMIT + 0.005, 3))
    devices = [near, far] if order == "near first" else [far, near]
    contacts = [(1.0, 0.07), (2.5, 0.07)]
    result = rings(ringed(tmp_path, "nmos", devices, contacts if order == "near first" else contacts[::-1]))
    assert result.returncode == 1, result.stdout
    assert rows(result.stdout)["nmos diffusion to the nearest p-tap contact"] == ("2.005 um", "fail")
    assert "nmos diffusion at (2.500, 2.234)-(2.660, 2.235)" in result.stdout


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_tap_distance_takes_the_nearest_contact(tmp_path, order):
    # 1.50 um to the contact below, 2.14 um to the one on the upper stripe
    contacts = [(1.0, 0.07), (1.0, 3.77)]
    gds = ringed(tmp_path, "nmos", [vertical(1.5)], contacts if order == "near first" else contacts[::-1])
    result = rings(gds)
    assert result.returncode == 0, result.stdout
    assert rows(result.stdout)["nmos diffusion to the nearest p-tap contact"] == ("1.500 um", "pass")


def test_tap_distance_with_no_contact(tmp_path):
    gds = ringed(tmp_path, "nmos", [vertical(1.0)], [])
    result = rings(gds)
    assert result.returncode == 1
    assert rows(result.stdout)["nmos diffusion to the nearest p-tap contact"] == ("no contact", "fail")
    found = [line for line in result.stdout.splitlines() if line.startswith("rings: ") and ": tap_nmos: " in line]
    assert len(found) == 1 and found[0].endswith(" has no p-tap contact"), found
    assert "is no contact" not in result.stdout


# closure

@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_closed_ring_passes(tmp_path, kind):
    result = rings(ringed(tmp_path, kind, [vertical(1.0)], [(1.0, 0.07)]))
    assert result.returncode == 0, result.stdout
    ring = "p-ring" if kind == "nmos" else "n-ring"
    assert rows(result.stdout)[f"{kind} channels inside a closed {ring}"] == ("1 of 1", "pass")


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("width", [0.005, 0.30])
def test_cut_ring_names_the_gap(tmp_path, kind, width):
    cut = (FRAME - STRIPE, 1.5, FRAME, round(1.5 + width, 3))
    result = rings(ringed(tmp_path, kind, [vertical(1.0)], [(1.0, 0.07)], cut=cut))
    assert result.returncode == 1, result.stdout
    ring = "p-ring" if kind == "nmos" else "n-ring"
    assert rows(result.stdout)[f"{kind} channels inside a closed {ring}"] == ("0 of 1", "fail")
    gap = f"({cut[0]:.3f}, {cut[1]:.3f})-({cut[2]:.3f}, {cut[3]:.3f})"
    assert (f"case: closure_{kind}: open ring: 1 {kind} channel in (1.000, 0.850)-(1.160, 0.980) lies in no "
            f"closed {ring}") in result.stdout
    assert f"which has a gap at {gap}" in result.stdout


def test_ring_of_the_other_type_is_open(tmp_path):
    # an n-ring, in an NWell frame of its own, around an NMOS
    sketch = Sketch()
    frame(sketch, "pmos")
    sketch.cell.clear(sketch.layout.layer(*sketch.layers["NWell"]))
    for stripe in [(-0.5, -0.5, FRAME + 0.5, 0.8), (-0.5, FRAME - 0.8, FRAME + 0.5, FRAME + 0.5),
                   (-0.5, -0.5, 0.8, FRAME + 0.5), (FRAME - 0.8, -0.5, FRAME + 0.5, FRAME + 0.5)]:
        sketch.add("NWell", *stripe)
    device(sketch, "nmos", *vertical(1.0))
    contact(sketch, 1.0, 0.07, "VDD")
    result = rings(sketch.write(tmp_path / "case.gds"))
    assert result.returncode == 1
    assert rows(result.stdout)["nmos channels inside a closed p-ring"] == ("0 of 1", "fail")
    assert ("case: closure_nmos: open ring: 1 nmos channel in (1.000, 0.850)-(1.160, 0.980) lies in no closed "
            "p-ring, and no gap of up to 2.0 um closes one around it") in result.stdout


def test_ring_open_fault_names_the_cell_and_the_gap(tmp_path):
    root = tmp_path / "copy"
    shutil.copytree(ROOT / "cells" / "dicelat_x1", root / "cells" / "dicelat_x1")
    patch = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "ring_open.patch")], cwd=root,
                           capture_output=True, text=True)
    assert patch.returncode == 0 and "offset" not in patch.stdout and "fuzz" not in patch.stdout, patch.stdout
    out = tmp_path / "out"
    built = esguard("build", root / "cells" / "dicelat_x1", "--out", out)
    assert built.returncode == 0, built.stderr
    result = rings(out / "gds" / "dicelat_x1.gds")
    assert result.returncode == 1, result.stdout
    assert ("dicelat_x1: closure_pmos: open ring: 13 pmos channels in (0.700, 3.860)-(11.025, 4.980) lie in no "
            "closed n-ring, which has a gap at (4.410, 2.960)-(4.710, 3.260)") in result.stdout
    table = rows(result.stdout, "dicelat_x1")
    assert [check for check, (_, verdict) in table.items() if verdict != "pass"] == [
        "pmos channels inside a closed n-ring"]


# ties

def test_nwell_without_an_ntap_fails(tmp_path):
    sketch = Sketch()
    frame(sketch, "nmos")
    device(sketch, "nmos", *vertical(1.0))
    contact(sketch, 1.0, 0.07, "VSS")
    sketch.add("NWell", 5.0, 0.0, 7.0, 4.0)
    result = rings(sketch.write(tmp_path / "case.gds"))
    assert result.returncode == 1
    assert rows(result.stdout)["each NWell and n-tap tied to VDD"] == ("0 of 1 NWell", "fail")
    assert "well not tied: NWell at (5.000, 0.000)-(7.000, 4.000) holds no n-tap on VDD" in result.stdout


@pytest.mark.parametrize("kind, wrong", [("nmos", "VDD"), ("pmos", "VSS"), ("nmos", "A")])
def test_tap_on_another_net_fails(tmp_path, kind, wrong):
    sketch = Sketch()
    frame(sketch, kind)
    device(sketch, kind, *vertical(1.0))
    contact(sketch, 1.0, 0.07, wrong)
    result = rings(sketch.write(tmp_path / "case.gds"))
    assert result.returncode == 1
    tap = "p-tap" if kind == "nmos" else "n-tap"
    assert f"tap not tied: {tap} at (0.000, 0.000)-(4.000, 4.000) is on {wrong}, not {rail(kind)}" in result.stdout


def test_tap_without_a_contact_fails(tmp_path):
    sketch = Sketch()
    frame(sketch, "nmos")
    device(sketch, "nmos", *vertical(1.0))
    result = rings(sketch.write(tmp_path / "case.gds"))
    assert result.returncode == 1
    assert "tap not tied: p-tap at (0.000, 0.000)-(4.000, 4.000) has no contact" in result.stdout
    assert "well not tied: p-region" in result.stdout


def test_tie_through_metal2(tmp_path):
    sketch = Sketch()
    frame(sketch, "nmos")
    device(sketch, "nmos", *vertical(1.0))
    sketch.add("Cont", 1.0, 0.07, 1.16, 0.23)
    sketch.add("Metal1", 0.95, 0.02, 1.21, 0.28)
    sketch.add("Via1", 0.985, 0.055, 1.175, 0.245)
    sketch.add("Metal2", 0.9, 0.02, 6.0, 0.28)
    sketch.add("Via1", 5.5, 0.055, 5.69, 0.245)
    sketch.add("Metal1", 5.45, 0.02, 5.74, 0.28)
    sketch.label("VSS", 5.6, 0.15)
    result = rings(sketch.write(tmp_path / "case.gds"))
    assert result.returncode == 0, result.stdout


# pending rows

def pending_file(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("# open items\nesguard:spec:x   a row of signoff's own\n" + "".join(f"{row}\n" for row in rows))
    return path


def test_listed_miss_is_open(tmp_path):
    gds = ringed(tmp_path, "nmos", [vertical(LIMIT + 0.005)], [(1.0, 0.07)])
    result = rings(gds, "--pending", pending_file(tmp_path, "decks:rings:case/tap_nmos   measured 2.005 um"))
    assert result.returncode == 0, result.stdout
    assert rows(result.stdout)["nmos diffusion to the nearest p-tap contact"] == ("2.005 um", "open")
    assert ("tap too far: nmos diffusion at (1.000, 2.234)-(1.160, 2.235) is 2.005 um from the nearest p-tap "
            "contact, more than 2 um (open)") in result.stdout


def test_unlisted_miss_fails_beside_a_listed_one(tmp_path):
    gds = ringed(tmp_path, "nmos", [vertical(LIMIT + 0.005)], [(1.0, 0.07)], cut=(3.7, 1.5, 4.0, 1.8))
    result = rings(gds, "--pending", pending_file(tmp_path, "decks:rings:case/tap_*   far", "decks:match:case/*   x"))
    assert result.returncode == 1
    assert rows(result.stdout)["nmos channels inside a closed p-ring"][1] == "fail"


def test_listed_row_with_nothing_failing_fails(tmp_path):
    gds = ringed(tmp_path, "nmos", [vertical(1.0)], [(1.0, 0.07)])
    result = rings(gds, "--pending", pending_file(tmp_path, "decks:rings:case/*   ring under redraw"))
    assert result.returncode == 1
    assert "pending row decks:rings:case/* lists no miss of this run, so it must be removed" in result.stdout


@pytest.mark.parametrize("row, expected", [
    ("decks:rings:case   no item", "a deck's row must be decks:DECK:CELL/ITEM"),
    ("decks:rings:case/tap_nmos", "gives no reason"),
])
def test_garbled_pending_row(tmp_path, row, expected):
    gds = ringed(tmp_path, "nmos", [vertical(1.0)], [(1.0, 0.07)])
    assert expected in failure(rings(gds, "--pending", pending_file(tmp_path, row)))


def test_missing_pending_list(tmp_path):
    gds = ringed(tmp_path, "nmos", [vertical(1.0)], [(1.0, 0.07)])
    assert "pending list not found" in failure(rings(gds, "--pending", tmp_path / "absent"))


# bad input

def test_missing_gds(tmp_path):
    assert "GDS file not found" in failure(rings(tmp_path / "absent.gds"))


def test_gds_with_no_top_cell(tmp_path):
    layout = db.Layout()
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    assert "no top cell with shapes" in failure(rings(path))


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xff" * 40)
    assert "cannot be read as a layout" in failure(rings(path))


def spec_with(tmp_path, change):
    path = tmp_path / "rings.yaml"
    if isinstance(change, str):
        path.write_text(change)
        return path
    data = yaml.safe_load(SPEC.read_text())
    change(data)
    path.write_text(yaml.safe_dump(data))
    return path


GARBLED_SPECS = [
    ("not yaml", "tap_distance: {max: 2.0\n", "not valid YAML"),
    ("list", "- kit\n- tap_distance\n", "expected a mapping"),
    ("unknown key", lambda data: data.update(ring_gap={"max": 1, "unit": "um"}), "unknown key 'ring_gap'"),
    ("missing limit", lambda data: data["tap_distance"].pop("max"), "tap_distance: missing limit 'max'"),
    ("missing section", lambda data: data.pop("stripe_width"), "missing key 'stripe_width'"),
    ("wrong unit", lambda data: data["tap_distance"].update(unit="nm"), "tap_distance: unit must be um, got 'nm'"),
    ("min for max", lambda data: data["tap_distance"].update(min=data["tap_distance"].pop("max")),
     "tap_distance: unknown key 'min'"),
    ("text limit", lambda data: data["tap_distance"].update(max="2 um"), "tap_distance.max: expected a number"),
    ("zero limit", lambda data: data["stripe_width"].update(min=0), "stripe_width.min: must be above 0"),
    ("missing rail", lambda data: data["ties"].pop("ntap"), "ties: missing key 'ntap'"),
    ("nokit", lambda data: data.update(kit="nokit"), "kit: the decks know the layers of ihp-sg13g2 only, not 'nokit'"),
]


@pytest.mark.parametrize("change, expected", [case[1:] for case in GARBLED_SPECS],
                         ids=[case[0] for case in GARBLED_SPECS])
def test_garbled_spec(tmp_path, change, expected):
    gds = ringed(tmp_path, "nmos", [vertical(1.0)], [(1.0, 0.07)])
    spec = spec_with(tmp_path, change)
    message = failure(rings(gds, "--spec", spec))
    assert f"{spec}: " in message
    assert expected in message


def test_missing_spec(tmp_path):
    gds = ringed(tmp_path, "nmos", [vertical(1.0)], [(1.0, 0.07)])
    assert "spec file not found" in failure(rings(gds, "--spec", tmp_path / "absent.yaml"))


def test_template_of_another_kit(tmp_path):
    gds = ringed(tmp_path, "nmos", [vertical(1.0)], [(1.0, 0.07)])
    data = yaml.safe_load((ROOT / "cells" / "template.yaml").read_text())
    data["kit"] = "nokit"
    template = tmp_path / "template.yaml"
    template.write_text(yaml.safe_dump(data))
    message = failure(esguard("--template", template, "rings", gds))
    assert f"{template}: the decks know the layers of ihp-sg13g2 only, not 'nokit'" in message

import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import klayout.db as db
import pytest
import yaml

from conftest import LIBRARY, ROOT, TEMPLATE, failure, units
from esguard import drc, pending
from esguard.errors import InputError
from esguard.template import load_template


T = yaml.safe_load(TEMPLATE.read_text())
SPEC = ROOT / "spec" / "rings.yaml"
DECK = ROOT / "decks" / "hardened.drc"
STEP = 0.005
LIMIT = yaml.safe_load(SPEC.read_text())["tap_distance"]["max"]


def box(x1, y1, x2, y2):
    return db.Region(db.Box(units(x1), units(y1), units(x2), units(y2)))


def layer(layout, name):
    return layout.layer(*T["layers"][name])


def failing(result):
    if isinstance(result, Exception):
        raise result
    return {rule for rule, places in result.items() if places}


# cases on the library's inv_x1, one layer changed

def edited(name, change):
    def make(library, path):
        layout = db.Layout()
        layout.read(str(library.out / "gds" / f"{name}.gds"))
        cell = layout.cell(name)
        width = cell.bbox_per_layer(layer(layout, "prBoundary")).width() * layout.dbu
        for layer_name, edit in change(width).items():
            shapes = cell.shapes(layer(layout, layer_name))
            region = edit(db.Region(shapes).merged())
            shapes.clear()
            shapes.insert(region)
        layout.write(str(path))
        return name, True
    return make


P_TOP = T["ring"]["p_inner"][1]
N_BOTTOM = T["ring"]["n_inner"][0]
SIDE = T["ring"]["stripe_width"] / 2
NWELL = T["nwell"]
PSD = T["psd"]
NMOS = T["zones"]["nmos"]
POLY = T["tunnels"]["poly_width"]


def nwell_bottom(shift):
    return lambda width: {"NWell": lambda region: box(-NWELL["overhang"], NWELL["bottom"] + shift,
                                                      width + NWELL["overhang"], NWELL["top"])}


def pmos_band_bottom(shift):
    def change(width):
        low = PSD["pmos"][0]
        strip = box(PSD["pmos_inset"], min(low, low + shift), width - PSD["pmos_inset"], max(low, low + shift))
        return {"pSD": lambda region: region - strip if shift > 0 else region + strip}
    return change


CASES = {
    "clean": edited("inv_x1", lambda width: {}),
    "p-stripe 0.295": edited("inv_x1", lambda width: {
        "Activ": lambda region: region - box(SIDE, P_TOP - STEP, width - SIDE, P_TOP)}),
    "n-stripe 0.295": edited("inv_x1", lambda width: {
        "Activ": lambda region: region - box(SIDE, N_BOTTOM, width - SIDE, N_BOTTOM + STEP)}),
    "poly touching the p-stripe": edited("inv_x1", lambda width: {
        "GatPoly": lambda region: region + box(1.2, P_TOP, 1.2 + POLY, P_TOP + 0.3)}),
    "poly over the p-stripe by 0.005": edited("inv_x1", lambda width: {
        "GatPoly": lambda region: region + box(1.2, P_TOP - STEP, 1.2 + POLY, P_TOP + 0.3)}),
    "poly touching the n-stripe": edited("inv_x1", lambda width: {
        "GatPoly": lambda region: region + box(1.2, N_BOTTOM - 0.3, 1.2 + POLY, N_BOTTOM)}),
    "poly over the n-stripe by 0.005": edited("inv_x1", lambda width: {
        "GatPoly": lambda region: region + box(1.2, N_BOTTOM - 0.3, 1.2 + POLY, N_BOTTOM + STEP)}),
    "NWell 0.005 up": edited("inv_x1", nwell_bottom(STEP)),
    "NWell 0.005 down": edited("inv_x1", nwell_bottom(-STEP)),
    "pSD 0.005 up": edited("inv_x1", pmos_band_bottom(STEP)),
    "pSD 0.005 down": edited("inv_x1", pmos_band_bottom(-STEP)),
    "pSD over the NFET": edited("inv_x1", lambda width: {
        "pSD": lambda region: region + box(SIDE, NMOS[0] - 0.1, width - SIDE, NMOS[1] + 0.1)}),
    **{name: edited(name, lambda width: {}) for name in LIBRARY if name != "inv_x1"},
}


# small blocks for the tap distance: a contacted tap at the origin and a MOS diffusion beside it

def tap(layout, cell, x, kind):
    """A contacted p-tap or n-tap whose contact has its lower-left corner at (x, 0)."""
    shapes = {name: cell.shapes(layer(layout, name)) for name in ("Activ", "Cont", "pSD")}
    shapes["Cont"].insert(box(x, 0, x + 0.16, 0.16))
    shapes["Activ"].insert(box(x - 0.07, -0.07, x + 0.23, 0.23))
    if kind == "p":
        shapes["pSD"].insert(box(x - 0.1, -0.1, x + 0.26, 0.26))


def transistor(layout, cell, x1, y1, x2, y2, kind):
    cell.shapes(layer(layout, "Activ")).insert(box(x1, y1, x2, y2))
    middle = round((x1 + x2) / 2, 2)
    cell.shapes(layer(layout, "GatPoly")).insert(box(middle - POLY / 2, y1 - 0.2, middle + POLY / 2, y2 + 0.2))
    if kind == "p":
        cell.shapes(layer(layout, "pSD")).insert(box(x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03))


TIE = {"n": "p", "p": "n"}


def block(draw):
    def make(library, path):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell("tapcase")
        draw(layout, cell)
        layout.write(str(path))
        return "tapcase", False
    return make


def in_line(kind, distance, mirrored=False):
    """The diffusion's far end lies distance from the near tap contact, and a second contact lies past it."""
    def draw(layout, cell):
        far = 0.16 + distance
        tap(layout, cell, 0, TIE[kind])
        tap(layout, cell, far + LIMIT + 0.5, TIE[kind])
        transistor(layout, cell, 0.56, 0, far, 0.16, kind)
        if kind == "p":
            cell.shapes(layer(layout, "NWell")).insert(box(-0.5, -0.5, far + LIMIT + 1.2, 0.66))
        if mirrored:
            for index in layout.layer_indexes():
                cell.shapes(index).transform(db.Trans(db.Trans.M90))
    return block(draw)


def diagonal(dx, dy):
    """An NMOS diffusion whose far corner lies (dx, dy) from the upper-right corner of the contact."""
    def draw(layout, cell):
        tap(layout, cell, 0, "p")
        transistor(layout, cell, 0.5, 0.3, 0.16 + dx, 0.16 + dy, "n")
    return block(draw)


def wrong_type(kind):
    """A diffusion 0.6 um from a tap contact of the other type only."""
    def draw(layout, cell):
        tap(layout, cell, 0, kind)
        transistor(layout, cell, 0.76, 0, 1.5, 0.16, kind)
        well = box(-0.5, -0.5, 0.5, 0.66) if kind == "n" else box(0.5, -0.5, 2.0, 0.66)
        cell.shapes(layer(layout, "NWell")).insert(well)
    return block(draw)


CASES.update({
    "NMOS 0.005 inside, near tap left": in_line("n", LIMIT - STEP),
    "NMOS 0.005 inside, near tap right": in_line("n", LIMIT - STEP, mirrored=True),
    "NMOS 0.005 past, near tap left": in_line("n", LIMIT + STEP),
    "NMOS 0.005 past, near tap right": in_line("n", LIMIT + STEP, mirrored=True),
    "PMOS 0.005 inside": in_line("p", LIMIT - STEP),
    "PMOS 0.005 past": in_line("p", LIMIT + STEP),
    "diagonal 0.005 inside": diagonal(0.6 * (LIMIT - STEP), 0.8 * (LIMIT - STEP)),
    "diagonal 0.005 past": diagonal(0.6 * (LIMIT + STEP), 0.8 * (LIMIT + STEP)),
    "NMOS by an n-tap only": wrong_type("n"),
    "PMOS by a p-tap only": wrong_type("p"),
})

# decks that fail to judge, run on the clean cell
BROKEN = {
    "raises": 'raise "hardened.drc: no such table"\n',
    "writes no report": "source($input, $topcell)\n",
    "leaves a rule out": ("source($input, $topcell)\nreport('part', $report)\n"
                          "polygon_layer.output('ESG.ring.w', 'ESG.ring.w : the only rule')\n"),
}


# command cases, each in a project root of its own with a report in build/signoff that must stay

class Started:
    def __init__(self, root, *args, signoff_pending=None):
        self.root = root
        for name in ("cells", "spec", "decks"):
            (root / name).symlink_to(ROOT / name)
        self.marker = root / "build" / "signoff" / "esguard" / "report.json"
        self.marker.parent.mkdir(parents=True)
        self.marker.write_text('{"verdict": "PASS"}\n')
        self.stamp = self.marker.stat().st_mtime_ns
        if signoff_pending is not None:
            (root / "signoff").mkdir()
            (root / "signoff" / "pending").write_text(signoff_pending)
        self.command = [sys.executable, "-m", "esguard.cli", "drc", *map(str, args)]
        with open(root / "stdout", "w") as stdout, open(root / "stderr", "w") as stderr:
            self.process = subprocess.Popen(self.command, cwd=root, stdin=subprocess.DEVNULL, stdout=stdout,
                                            stderr=stderr)

    def result(self):
        self.process.wait(timeout=300)
        assert self.marker.read_text() == '{"verdict": "PASS"}\n'
        assert self.marker.stat().st_mtime_ns == self.stamp
        assert sorted(p.name for p in (self.root / "build" / "signoff").rglob("*")) == ["esguard", "report.json"]
        return subprocess.CompletedProcess(self.command, self.process.returncode, (self.root / "stdout").read_text(),
                                           (self.root / "stderr").read_text())


def combined(library, path, *names, extra=None):
    layout = db.Layout()
    for name in names:
        layout.read(str(library.out / "gds" / f"{name}.gds"))
    if extra:
        extra(layout)
    layout.write(str(path))
    return path


def sliver(layout):
    """A top cell with no prBoundary, so a block, holding Metal1 under M1.a and M1.d."""
    cell = layout.create_cell("extra")
    cell.shapes(layer(layout, "Metal1")).insert(box(0, 0, 0.1, 0.1))


def row_block(layout):
    cell = layout.create_cell("blk")
    x = 0
    for name in ("tap_x1", "inv_x1", "tap_x1"):
        child = layout.cell(name)
        cell.insert(db.CellInstArray(child.cell_index(), db.Trans(units(x), 0)))
        x += child.bbox_per_layer(layer(layout, "prBoundary")).width() * layout.dbu


def short_outline(layout):
    """inv_x1 renamed and given an outline of the kit's row height, so a cell of another height."""
    cell = layout.cell("inv_x1")
    cell.name = "short_x1"
    shapes = cell.shapes(layer(layout, "prBoundary"))
    width = db.Region(shapes).bbox().width() * layout.dbu
    shapes.clear()
    shapes.insert(box(0, 0, width, 3.78))


def nwell_up(layout):
    cell = layout.cell("inv_x1")
    shapes = cell.shapes(layer(layout, "NWell"))
    region = db.Region(shapes)
    shapes.clear()
    shapes.insert(region & region.moved(0, units(0.05)))


LISTED = "decks:drc:inv_x1/ESG.nw.edge   the moved NWell edge of the test stands open\n"
OTHER_DECK = "decks:rings:inv_x1/*   a row of another deck, which drc leaves alone\n"
STALE = "decks:drc:tap_x1/ESG.tap.d   a row under which nothing fails\n"


@pytest.fixture(scope="module")
def commands(library, tmp_path_factory):
    """Every command case, started at once, because each spends about 10 s in signoff."""
    folder = tmp_path_factory.mktemp("commands")
    lef = ["--lef", library.out / "lef" / "esguard.lef", library.out / "lef" / "esg_site.lef"]
    extra = combined(library, folder / "extra.gds", "tap_x1", extra=sliver)
    moved = combined(library, folder / "moved.gds", "tap_x1", "inv_x1", extra=nwell_up)
    blk = combined(library, folder / "blk.gds", "tap_x1", "inv_x1", extra=row_block)
    short = combined(library, folder / "short.gds", "inv_x1", extra=short_outline)
    cases = {
        "one cell": ([library.out / "gds" / "tap_x1.gds"], None, None),
        "extra cell": ([extra], None, None),
        "block": ([blk, "--deck", "hardened"], None, None),
        "other height": ([short, "--deck", "hardened"], None, None),
        "signoff pending": ([extra], None, "esguard-drc:drc:extra/*   a planted kit violation that signoff lists\n"),
        "listed miss": ([moved, "--deck", "hardened"], LISTED, None),
    }
    started = {}
    for index, (name, (args, listed, signoff_listed)) in enumerate(cases.items()):
        root = folder / f"root{index}"
        root.mkdir()
        if listed:
            (root / "pending").write_text(listed)
            args = [*args, "--pending", "pending"]
        started[name] = Started(root, *args, *lef, signoff_pending=signoff_listed)
    return started


@pytest.fixture(scope="module")
def decked(commands, library, tmp_path_factory):
    """The deck on every case at once, because KLayout takes about 3 s to start; it asks for the command
    cases first, so that signoff runs meanwhile."""
    folder = tmp_path_factory.mktemp("decked")
    jobs = {}
    for index, (name, make) in enumerate(CASES.items()):
        gds = folder / f"case{index}.gds"
        jobs[name] = (DECK, gds, *make(library, gds))
    for index, (name, text) in enumerate(BROKEN.items()):
        deck = folder / f"broken{index}.drc"
        deck.write_text(text)
        jobs[f"deck {name}"] = (deck, jobs["clean"][1], "inv_x1", True)

    def one(job):
        deck, gds, cell, row = job
        try:
            return drc.run_deck(deck, gds, cell, row, gds.with_name(f"{deck.stem}.{gds.stem}.lyrdb"), TEMPLATE, SPEC)
        except InputError as err:
            return err

    with ThreadPoolExecutor(os.cpu_count()) as pool:
        return dict(zip(jobs, pool.map(one, jobs.values())))


# hardened rules, each just inside and just past its limit

@pytest.mark.parametrize("case, expected", [
    *((name, set()) for name in LIBRARY if name != "inv_x1"),
    ("clean", set()),
    ("p-stripe 0.295", {"ESG.ring.w"}),
    ("n-stripe 0.295", {"ESG.ring.w"}),
    ("poly touching the p-stripe", set()),
    ("poly over the p-stripe by 0.005", {"ESG.ring.poly"}),
    ("poly touching the n-stripe", set()),
    ("poly over the n-stripe by 0.005", {"ESG.ring.poly"}),
    ("NWell 0.005 up", {"ESG.nw.edge"}),
    ("NWell 0.005 down", {"ESG.nw.edge"}),
    ("pSD 0.005 up", {"ESG.psd.edge"}),
    ("pSD 0.005 down", {"ESG.psd.edge"}),
    ("pSD over the NFET", {"ESG.psd.edge", "ESG.ring.poly"}),
    ("NMOS 0.005 inside, near tap left", set()),
    ("NMOS 0.005 inside, near tap right", set()),
    ("NMOS 0.005 past, near tap left", {"ESG.tap.d"}),
    ("NMOS 0.005 past, near tap right", {"ESG.tap.d"}),
    ("PMOS 0.005 inside", set()),
    ("PMOS 0.005 past", {"ESG.tap.d"}),
    ("diagonal 0.005 inside", set()),
    ("diagonal 0.005 past", {"ESG.tap.d"}),
    ("NMOS by an n-tap only", {"ESG.tap.d"}),
    ("PMOS by a p-tap only", {"ESG.tap.d"}),
])
def test_hardened_rule(decked, case, expected):
    assert failing(decked[case]) == expected


def test_clean_stripe_at_the_limit(library):
    activ = library.region("inv_x1", "Activ")
    low = T["ring"]["p_inner"][0]
    assert (box(SIDE, low, 1.0, P_TOP) - activ).is_empty()
    assert (box(SIDE, low - STEP, 1.0, low) & activ).is_empty()
    assert (box(SIDE, P_TOP, 1.0, P_TOP + STEP) & activ).is_empty()
    assert P_TOP - low == pytest.approx(yaml.safe_load(SPEC.read_text())["stripe_width"]["min"])


@pytest.mark.parametrize("case, shift", [("NWell 0.005 up", STEP), ("NWell 0.005 down", -STEP)])
def test_nwell_edges_both_ways(decked, case, shift):
    corners = [[float(v) for v in re.findall(r"-?\d+\.\d+", place)] for place in decked[case]["ESG.nw.edge"]]
    lower = {y1 for x1, y1, x2, y2 in corners if y1 == y2}
    assert lower == {NWELL["bottom"], round(NWELL["bottom"] + shift, 3)}


def test_blocks_skip_the_row_rules(decked):
    assert set(decked["PMOS 0.005 inside"]) == {"ESG.ring.w", "ESG.ring.poly", "ESG.tap.d"}
    assert set(decked["clean"]) == set(drc.RULES["hardened"])


@pytest.mark.parametrize("case, message", [
    ("deck raises", r"broken0\.drc on inv_x1: klayout exited with 1: ERROR: In \S+: hardened\.drc: no such table"),
    ("deck writes no report", r"broken1\.drc on inv_x1: klayout wrote no report"),
    ("deck leaves a rule out", r"rule ESG\.ring\.poly did not run on inv_x1"),
])
def test_deck_that_cannot_judge(decked, case, message):
    assert isinstance(decked[case], InputError)
    assert re.search(message, str(decked[case])), decked[case]


def test_deck_timeout(monkeypatch, tmp_path):
    monkeypatch.setattr(drc, "DECK_SECONDS", 0.5)
    with pytest.raises(InputError, match=r"klayout did not finish within 0\.5 s"):
        drc.run_deck(DECK, tmp_path / "any.gds", "inv_x1", True, tmp_path / "any.lyrdb", TEMPLATE, SPEC)


# the planted fault

def test_nwell_edge_moved_fault(cell_copy, build_folder, tmp_path, decked):
    patch = ROOT / "tests" / "faults" / "nwell_edge_moved.patch"
    assert patch.read_text().startswith("Deliberate test bug: ")
    folder = cell_copy("inv_x1")
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    built = build_folder(folder)
    found = drc.run_deck(DECK, built.out / "gds" / "inv_x1.gds", "inv_x1", True, tmp_path / "fault.lyrdb",
                         TEMPLATE, SPEC)
    assert failing(found) == {"ESG.nw.edge"}
    assert failing(decked["clean"]) == set()


# row cells and blocks

def boundary_cell(path, x, y, width, height, boxes=1):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("cell_x1")
    for index in range(boxes):
        cell.shapes(layer(layout, "prBoundary")).insert(box(x + index * width, y, x + (index + 1) * width,
                                                            y + height))
    layout.write(str(path))
    return path


SITE = T["site"]


@pytest.mark.parametrize("x, y, width, height, boxes, row", [
    (0, 0, 4 * SITE["width"], SITE["height"], 1, True),
    (0, 0, 4 * SITE["width"] + STEP, SITE["height"], 1, False),
    (0, 0, 4 * SITE["width"] - STEP, SITE["height"], 1, False),
    (0, 0, 4 * SITE["width"], SITE["height"] + STEP, 1, False),
    (0, 0, 4 * SITE["width"], SITE["height"] - STEP, 1, False),
    (STEP, 0, 4 * SITE["width"], SITE["height"], 1, False),
    (0, -STEP, 4 * SITE["width"], SITE["height"], 1, False),
    (0, 0, SITE["width"], SITE["height"], 2, False),
])
def test_row_cell_by_its_boundary(tmp_path, x, y, width, height, boxes, row):
    path = boundary_cell(tmp_path / "cell.gds", x, y, width, height, boxes)
    template = load_template(TEMPLATE)
    assert drc.top_cells(path, template) == [("cell_x1", row)]


# signoff's report

def report(tmp_path, data):
    path = tmp_path / "report.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def items(*entries):
    return {"name": drc.NAME, "checks": {"drc": {"status": "fail", "items": list(entries)}}}


def test_kit_report_items(tmp_path):
    entries = [{"name": "extra/M1.a", "status": "fail", "text": "KLayout: 2 of M1.a", "pending": "listed"},
               {"name": "tap_x1", "status": "pass", "text": "no violation"}]
    assert drc.read_kit_report(report(tmp_path, items(*entries))) == entries


@pytest.mark.parametrize("data, message", [
    (None, "signoff wrote no report"),
    ("{", "no drc check in the report"),
    ({"name": drc.NAME, "checks": {"lvs": {}}}, "no drc check in the report"),
    (items({"name": "inv_x1", "status": "error", "text": "tap_x1 is not in library.cells"}),
     "drc item inv_x1 is error: tap_x1 is not in library.cells"),
    (items({"name": "inv_x1", "status": "na", "text": "no layout"}), "drc item inv_x1 is na"),
    (items({"name": "inv_x1", "status": "pass"}), "unreadable drc item"),
])
def test_kit_report_refused(tmp_path, data, message):
    path = tmp_path / "report.json" if data is None else report(tmp_path, data)
    with pytest.raises(InputError, match=message):
        drc.read_kit_report(path)


def test_top_cell_without_kit_item():
    entries = [{"name": "tap_x1", "status": "pass", "text": "no violation"},
               {"name": "extra/M1.a", "status": "fail", "text": "KLayout: 2 of M1.a"}]
    assert drc.by_cell(entries, ["extra", "tap_x1"]) == {"tap_x1": entries[:1], "extra": entries[1:]}
    with pytest.raises(InputError, match="blk: signoff's report has no drc item for this top cell"):
        drc.by_cell(entries, ["blk", "tap_x1"])


# bad input

@pytest.fixture
def lef(library):
    return ["--lef", library.out / "lef" / "esguard.lef", library.out / "lef" / "esg_site.lef"]


def test_missing_gds(run, tmp_path, lef):
    assert "missing.gds: GDS file not found" in failure(run("drc", tmp_path / "missing.gds", *lef))


def test_gds_with_no_top_cell(run, tmp_path, lef):
    layout = db.Layout()
    layout.create_cell("empty")
    layout.write(str(tmp_path / "empty.gds"))
    assert "no top cell with shapes" in failure(run("drc", tmp_path / "empty.gds", *lef))


def test_garbled_spec(run, library, tmp_path, lef):
    spec = tmp_path / "rings.yaml"
    spec.write_text("kit: ihp-sg13g2\nstripe_width: [min: 0.30\n")
    message = failure(run("drc", library.out / "gds" / "tap_x1.gds", "--spec", spec, *lef))
    assert "rings.yaml: not valid YAML" in message


def test_spec_of_other_kit(run, library, tmp_path, lef):
    spec = tmp_path / "rings.yaml"
    spec.write_text(SPEC.read_text().replace("kit: ihp-sg13g2", "kit: nokit"))
    message = failure(run("drc", library.out / "gds" / "tap_x1.gds", "--spec", spec, *lef))
    assert "the decks know the layers of ihp-sg13g2 only, not 'nokit'" in message


def test_template_of_other_kit(run, library, tmp_path, lef):
    template = tmp_path / "template.yaml"
    template.write_text(TEMPLATE.read_text().replace("kit: ihp-sg13g2", "kit: nokit"))
    message = failure(run("drc", library.out / "gds" / "tap_x1.gds", "--template", template, *lef))
    assert "the decks know the layers of ihp-sg13g2 only, not 'nokit'" in message


def test_kit_not_installed(library, tmp_path, lef):
    command = [sys.executable, "-m", "esguard.cli", "drc", library.out / "gds" / "tap_x1.gds", *lef]
    result = subprocess.run(command, cwd=ROOT, env={**os.environ, "PDK_ROOT": str(tmp_path)}, capture_output=True,
                            text=True, timeout=120)
    assert "ihp-sg13g2: kit not installed" in failure(result)


def test_signoff_not_on_path(library, tmp_path, lef):
    command = [sys.executable, "-m", "esguard.cli", "drc", library.out / "gds" / "tap_x1.gds", *lef]
    result = subprocess.run(command, cwd=ROOT, env={**os.environ, "PATH": str(tmp_path)}, capture_output=True,
                            text=True, timeout=120)
    assert "signoff is not on PATH, so the kit's rules cannot be run" in failure(result)


def test_row_cell_without_macro(run, library):
    lef = ["--lef", library.out / "lef" / "tap_x1.lef", library.out / "lef" / "esg_site.lef"]
    message = failure(run("drc", library.out / "gds" / "esguard.gds", *lef))
    assert "buf_x1: a row cell with no MACRO in" in message


def test_row_cells_without_tap(run, library, lef):
    message = failure(run("drc", library.out / "gds" / "inv_x1.gds", *lef))
    assert "signoff needs the tap cell in the GDS to place the row cells between taps" in message


def test_missing_deck(run, library, lef):
    message = failure(run("drc", library.out / "gds" / "tap_x1.gds", "--deck", "unwritten", *lef))
    assert "decks/unwritten.drc: no such deck" in message


def test_out_in_signoff_reports(run, library, lef):
    message = failure(run("drc", library.out / "gds" / "tap_x1.gds", "--out", "build/signoff/drc", *lef))
    assert "which holds signoff's own reports" in message


# the kit's rules through signoff (finding R7)

def rows(stdout, cell):
    return [line.split() for line in stdout.splitlines() if line.split()[:1] == [cell]]


def test_one_cell_passes(commands):
    result = commands["one cell"].result()
    assert result.returncode == 0, result.stdout + result.stderr
    assert rows(result.stdout, "tap_x1") == [["tap_x1", "kit", "kit", "rules", "no", "violation", "pass"]]
    config = (commands["one cell"].root / "build" / "esguard" / "drc.toml").read_text()
    assert 'cells = ["tap_x1"]' in config and 'tap = "tap_x1"' in config


def test_extra_cell_fails_on_its_kit_rules(commands):
    result = commands["extra cell"].result()
    assert result.returncode == 1, result.stdout + result.stderr
    assert any(line.startswith("drc: extra: kit: M1.a: KLayout: ") for line in result.stdout.splitlines())
    assert [row[-1] for row in rows(result.stdout, "extra")] == ["fail"]
    assert [row[-1] for row in rows(result.stdout, "tap_x1")] == ["pass"]


def test_block_judged_as_block(commands):
    result = commands["block"].result()
    assert result.returncode == 0, result.stdout + result.stderr
    assert [row[1] for row in rows(result.stdout, "blk")] == ["kit", "ESG.ring.w", "ESG.ring.poly", "ESG.nw.edge",
                                                               "ESG.psd.edge", "ESG.tap.d"]
    assert [row[-1] for row in rows(result.stdout, "blk")] == ["pass", "pass", "pass", "n/a", "n/a", "pass"]
    assert "drc: 4 passed, 0 failed, 0 open, 2 n/a, 0 stale pending rows" in result.stdout.splitlines()
    config = (commands["block"].root / "build" / "esguard" / "drc.toml").read_text()
    assert "[library]" not in config
    assert '[[cell]]\nname = "blk"\n' in config and "row = false" in config


def test_cell_of_another_height_has_its_template_rules_na(commands):
    result = commands["other height"].result()
    assert result.returncode == 0, result.stdout + result.stderr
    short = rows(result.stdout, "short_x1")
    assert [row[1] for row in short] == ["kit", "ESG.ring.w", "ESG.ring.poly", "ESG.nw.edge", "ESG.psd.edge",
                                         "ESG.tap.d"]
    reason = "not on the template: its outline is 3.780 um high, not the template's 5.460 um"
    for row in short[3:5]:
        assert row[-1] == "n/a" and reason in " ".join(row), row
    assert [row[-1] for row in short if row[1] not in ("ESG.nw.edge", "ESG.psd.edge")] == ["pass"] * 4
    assert "drc: 4 passed, 0 failed, 0 open, 2 n/a, 0 stale pending rows" in result.stdout.splitlines()


@pytest.mark.parametrize("x, y, width, height, reason", [
    (0, 0, 4 * 0.48, 5.46, None),
    (0, 0, 4 * 0.48, 3.78, "its outline is 3.780 um high, not the template's 5.460 um"),
    (0, 0, 4 * 0.48 + 0.01, 5.46, "its outline is 1.930 um wide, no whole number of 0.480 um sites"),
    (0.48, 0, 4 * 0.48, 5.46, "its outline starts at (0.480, 0.000), not at the origin"),
])
def test_reason_off_the_template(x, y, width, height, reason):
    boundary = box(x, y, x + width, y + height)
    assert drc.off_template(boundary, units(0.48), units(5.46), 0.001) == reason


def test_reason_without_one_box():
    assert drc.off_template(db.Region(), 480, 5460, 0.001) == "no prBoundary outline"
    two = box(0, 0, 0.48, 5.46) + box(0.96, 0, 1.44, 5.46)
    assert drc.off_template(two, 480, 5460, 0.001) == "its prBoundary is not one box"


def test_signoff_pending_miss_is_a_violation(commands):
    result = commands["signoff pending"].result()
    assert result.returncode == 1, result.stdout + result.stderr
    kit = rows(result.stdout, "extra")[0]
    assert kit[-1] == "fail" and "(on signoff's pending list)" in " ".join(kit)


# the pending list of the decks

MOVED = "drc: inv_x1: ESG.nw.edge: NWell edge off its written position at (2.320, 2.550)-(-0.400, 2.550)"


def test_listed_miss_is_open(commands):
    result = commands["listed miss"].result()
    assert result.returncode == 0, result.stdout + result.stderr
    assert MOVED + " (open)" in result.stdout.splitlines()
    assert rows(result.stdout, "inv_x1")[3][1:] == ["ESG.nw.edge", "template", "band", "4", "violations", "open"]


# the same verdicts without signoff and KLayout, from a report of each that the test writes

def judged(tmp_path, capsys, listed_rows):
    path = tmp_path / "pending"
    path.write_text(listed_rows)
    kit = {name: [{"name": name, "status": "pass", "text": "no violation"}] for name in ("inv_x1", "tap_x1")}
    decked = {name: {rule: [] for rule in drc.RULES["hardened"]} for name in ("inv_x1", "tap_x1")}
    decked["inv_x1"]["ESG.nw.edge"] = ["(2.320, 2.550)-(-0.400, 2.550)"]
    values = {rule: "value" for rule in drc.RULES["hardened"]}
    code = drc.print_verdicts(["inv_x1", "tap_x1"], kit, decked, drc.RULES["hardened"], values,
                              pending.read_rows(path, "drc"))
    return code, capsys.readouterr().out


def test_unlisted_miss_fails(tmp_path, capsys):
    code, out = judged(tmp_path, capsys, OTHER_DECK)
    assert code == 1, out
    assert MOVED in out.splitlines()
    assert rows(out, "inv_x1")[3][-1] == "fail"


def test_listed_row_with_nothing_failing_fails(tmp_path, capsys):
    code, out = judged(tmp_path, capsys, LISTED + STALE)
    assert code == 1, out
    assert MOVED + " (open)" in out.splitlines()
    assert "drc: pending row decks:drc:tap_x1/ESG.tap.d lists no miss of this run, so it must be removed" \
        in out.splitlines()

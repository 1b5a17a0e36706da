import re
import runpy

import klayout.db as db
import pytest

from conftest import LIBRARY, ROOT, failure


MACRO = re.compile(r"^MACRO (\S+)\n(.*?)^END \1\n", re.M | re.S)
SIZE = re.compile(r"^\s*SIZE (\S+) BY (\S+) ;$", re.M)


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{path} no longer holds {old!r}"
    path.write_text(text.replace(old, new, 1))


def macros(text):
    return {name: body for name, body in MACRO.findall(text)}


def size(body):
    found = SIZE.findall(body)
    assert len(found) == 1, body
    return float(found[0][0]), float(found[0][1])


def contents(layout):
    top = layout.top_cell()
    regions = {}
    texts = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        region = db.Region(top.begin_shapes_rec(index)).merged()
        if not region.is_empty():
            regions[key] = region
        for shape in top.shapes(index).each():
            if shape.is_text():
                texts.append((key, shape.text_string, shape.text_pos.x, shape.text_pos.y))
    return top.name, regions, sorted(texts)


# bad cell inputs

def test_missing_cell_folder(run, tmp_path):
    out = tmp_path / "out"
    message = failure(run("build", tmp_path / "cells" / "inv_x1", "--out", out))
    assert "inv_x1: no such cell folder" in message
    assert not out.exists()


@pytest.mark.parametrize("source", ["inv_x1.cdl", "inv_x1.v", "layout.py"])
def test_missing_source(run, cell_copy, tmp_path, source):
    folder = cell_copy()
    (folder / source).unlink()
    message = failure(run("build", folder, "--out", tmp_path / "out"))
    assert f"{source}: missing cell source" in message


def test_device_not_of_kit(run, cell_copy, tmp_path):
    folder = cell_copy()
    edit(folder / "layout.py", '"sg13_lv_nmos"', '"nokit_nmos"')
    message = failure(run("build", folder, "--out", tmp_path / "out"))
    assert "device MN1: type 'nokit_nmos' is not an sg13_lv device" in message


@pytest.mark.parametrize("body, expected", [
    ('echo "nokit: technology not found" >&2\nexit 1\n', "magic exited with 1: nokit: technology not found"),
    ("exit 0\n", "magic wrote no GDS for device"),
], ids=["exits nonzero", "writes no gds"])
def test_magic_fails(run, fake_magic, tmp_path, body, expected):
    fake_magic(body)
    out = tmp_path / "out"
    assert expected in failure(run("build", ROOT / "cells" / "inv_x1", "--out", out))
    assert not (out / "gds").exists()


def test_cdl_without_subckt(run, cell_copy, tmp_path):
    folder = cell_copy()
    edit(folder / "inv_x1.cdl", ".SUBCKT inv_x1 ", ".SUBCKT inv_x2 ")
    message = failure(run("build", folder, "--out", tmp_path / "out"))
    assert "inv_x1.cdl: no .SUBCKT inv_x1" in message


@pytest.mark.parametrize("old, new, expected", [
    ("Y:O ", "", ".PININFO gives no direction for Y"),
    ("Y:O ", "Y: ", "unknown pin direction 'Y:'"),
], ids=["port left out", "direction left empty"])
def test_pininfo_without_direction(run, cell_copy, tmp_path, old, new, expected):
    folder = cell_copy()
    edit(folder / "inv_x1.cdl", old, new)
    message = failure(run("build", folder, "--out", tmp_path / "out"))
    assert expected in message


@pytest.mark.parametrize("source", ["inv_x1.cdl", "inv_x1.v"])
def test_source_not_text(run, cell_copy, tmp_path, source):
    folder = cell_copy()
    (folder / source).write_bytes(b"\xff\xfe\x00\x81")
    message = failure(run("build", folder, "--out", tmp_path / "out"))
    assert f"{source}: not a UTF-8 text file" in message


# repeat builds

@pytest.mark.parametrize("cell", ["inv_x1", "detff_c_x1", "dicelat_x1"])
def test_two_builds_match(build, tmp_path, cell):
    first = build(cell, out=tmp_path / "first")
    second = build(cell, out=tmp_path / "second")

    name, regions, texts = contents(first.layout(cell))
    other_name, other_regions, other_texts = contents(second.layout(cell))
    assert name == other_name == cell
    assert set(regions) == set(other_regions)
    drawn = {tuple(first.template["layers"][layer]) for layer in ("Activ", "GatPoly", "Cont", "Metal1", "NWell")}
    assert drawn <= set(regions)
    for key in regions:
        assert (regions[key] ^ other_regions[key]).is_empty(), f"layer {key[0]}/{key[1]} differs"
    assert texts and texts == other_texts

    for path in (f"lef/{cell}.lef", f"lef/macros/{cell}.lef"):
        assert (first.out / path).read_text() == (second.out / path).read_text(), path


# cell and site size

@pytest.mark.parametrize("cell", LIBRARY)
def test_macro_size_and_site(library, cell):
    site = library.template["site"]
    sites = runpy.run_path(str(ROOT / "cells" / cell / "layout.py"))["SITES"]
    texts = [library.lef(cell), (library.out / "lef" / "macros" / f"{cell}.lef").read_text()]
    for text in texts:
        body = macros(text)[cell]
        width, height = size(body)
        assert height == pytest.approx(site["height"], abs=1e-9)
        assert re.search(rf"^\s*SITE {re.escape(site['name'])} ;$", body, re.M), body
        count = width / site["width"]
        assert count == pytest.approx(round(count), abs=1e-9)
        assert round(count) == sites
    assert library.bbox(cell, "prBoundary") == (0, 0, round(sites * site["width"], 3), site["height"])


def test_merged_lef_holds_every_cell(library):
    merged = macros((library.out / "lef" / "esguard.lef").read_text())
    assert sorted(merged) == sorted(LIBRARY)
    for cell in LIBRARY:
        assert merged[cell] == macros(library.lef(cell))[cell]


def test_site_lef(library):
    site = library.template["site"]
    text = (library.out / "lef" / "esg_site.lef").read_text()
    block = re.search(rf"^SITE {re.escape(site['name'])}\n(.*?)^END {re.escape(site['name'])}$", text, re.M | re.S)
    assert block, text
    assert size(block.group(1)) == pytest.approx((site["width"], site["height"]), abs=1e-9)
    assert re.search(r"^\s*CLASS CORE ;$", block.group(1), re.M)
    assert re.search(rf"^\s*SYMMETRY {site['symmetry']} ;$", block.group(1), re.M)


# Metal2 inner nets under OBS

def obs_rects(body, layer):
    block = re.search(r"^  OBS\n(.*?)^  END\n", body, re.M | re.S)
    if not block:
        return []
    rects, current = [], None
    for line in block.group(1).splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            current = words[1]
        elif words[:1] == ["RECT"] and current == layer:
            rects.append(tuple(float(v) for v in words[1:5]))
    return rects


@pytest.mark.parametrize("cell", ["detff_c_x1", "dicelat_x1"])
def test_metal2_under_obs(library, cell):
    body = macros(library.lef(cell))[cell]
    drawn = library.region(cell, "Metal2")
    assert not drawn.is_empty()
    covered = db.Region()
    for rect in obs_rects(body, "Metal2"):
        covered.insert(db.Box(*(int(round(v * 1000)) for v in rect)))
    assert (drawn ^ covered.merged()).is_empty()
    pins = re.findall(r"^    PORT\n(.*?)^    END\n", body, re.M | re.S)
    assert pins and all("LAYER Metal1 ;" in pin and "Metal2" not in pin for pin in pins)


def test_cells_without_metal2_have_no_metal2_obs(library):
    body = macros(library.lef("cel2_x1"))["cel2_x1"]
    assert library.region("cel2_x1", "Metal2").is_empty()
    assert "Metal2" not in body


def test_metal2_net_needs_two_vias(run, cell_copy, tmp_path):
    folder = cell_copy("fill_x1")
    edit(folder / "layout.py", "    pass", "    c.metal2_net(2.52, [0.24])")
    assert "a Metal2 line at y = 2.52 needs two vias or more" in failure(
        run("build", folder, "--out", tmp_path / "out"))


def test_turned_pad_needs_its_via(run, cell_copy, tmp_path):
    folder = cell_copy("fill_x1")
    edit(folder / "layout.py", "    pass", "    c.metal2_net(2.52, [0.12, 0.36], turned=[0.24])")
    assert "turned pads at [0.24] have no via on the line at y = 2.52" in failure(
        run("build", folder, "--out", tmp_path / "out"))


def test_turned_pad_lies_along_the_line(cell_copy, build_folder):
    folder = cell_copy("fill_x1")
    edit(folder / "layout.py", "    pass", "    c.metal2_net(2.52, [0.1, 2.0], turned=[2.0])")
    built = build_folder(folder)
    pads = [box for box in built.boxes("fill_x1", "Metal1") if box[1] > 2.3 and box[3] < 2.8]
    assert pads == [(-0.005, 2.375, 0.205, 2.665), (1.855, 2.415, 2.145, 2.625)]

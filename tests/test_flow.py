import os
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT


TECH_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
TINY = ROOT / "tests" / "cases" / "stream" / "tiny.def"


def script(name, *args, env=None):
    command = [sys.executable, str(ROOT / "flow" / name), *map(str, args)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120,
                          env=env if env is not None else os.environ.copy())


def stream(def_path, gds, out, env=None):
    lefs = [os.path.join(os.environ.get("PDK_ROOT", ""), TECH_LEF), ROOT / "lef" / "esg_site.lef",
            ROOT / "lef" / "esguard.lef"]
    return script("stream.py", def_path, gds, out, *lefs, env=env)


def metal1(layout, name):
    cell = layout.cell(name)
    return db.Region(cell.begin_shapes_rec(layout.find_layer(8, 0))).merged()


def test_stream_puts_the_cells_layouts_under_the_block(library, tmp_path):
    out = tmp_path / "tiny.gds"
    result = stream(TINY, library.out / "gds" / "esguard.gds", out)
    assert result.returncode == 0, result.stderr
    streamed = db.Layout()
    streamed.read(str(out))
    top = streamed.top_cell()
    assert top.name == "tiny"
    assert sorted(streamed.cell(index).name for index in top.each_child_cell()) == ["inv_x1", "tap_x1"]
    assert (metal1(streamed, "inv_x1") ^ metal1(library.layout("inv_x1"), "inv_x1")).is_empty()


def test_stream_refuses_a_cell_with_no_layout(build, tmp_path):
    only_tap = build("tap_x1", merge=True)
    out = tmp_path / "tiny.gds"
    result = stream(TINY, only_tap.out / "gds" / "esguard.gds", out)
    assert result.returncode == 1
    assert "no layout in" in result.stderr and "for inv_x1" in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("missing", ["def", "gds"])
def test_stream_refuses_a_missing_input(library, tmp_path, missing):
    paths = {"def": TINY, "gds": library.out / "gds" / "esguard.gds"}
    paths[missing] = tmp_path / f"absent.{missing}"
    result = stream(paths["def"], paths["gds"], tmp_path / "tiny.gds")
    assert result.returncode == 1
    assert f"no file {paths[missing]}" in result.stderr


def test_stream_needs_the_kit(library, tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = stream(TINY, library.out / "gds" / "esguard.gds", tmp_path / "tiny.gds", env=env)
    assert result.returncode == 1
    assert "PDK_ROOT is not set" in result.stderr


def test_render_writes_a_png(library, tmp_path):
    png = tmp_path / "inv.png"
    result = script("render.py", library.out / "gds" / "inv_x1.gds", png, 200, 300)
    assert result.returncode == 0, result.stderr
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_render_refuses_a_missing_gds(tmp_path):
    result = script("render.py", tmp_path / "absent.gds", tmp_path / "out.png")
    assert result.returncode != 0
    assert "render: no file" in result.stderr
    assert not (tmp_path / "out.png").exists()

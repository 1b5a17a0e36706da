import copy
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest
import yaml


ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "cells" / "template.yaml"
LIBRARY = ("inv_x1", "tap_x1", "fill_x1", "cel2_x1", "detff_c_x1", "dicelat_x1", "inv_x2", "buf_x1", "buf_x2", "tiehi_x1",
           "tielo_x1")


def esguard(*args, cwd=ROOT, env=None, timeout=120):
    command = [sys.executable, "-m", "esguard.cli", *map(str, args)]
    return subprocess.run(command, cwd=cwd, stdin=subprocess.DEVNULL, capture_output=True, text=True, env=env,
                          timeout=timeout)


class Build:
    """One finished --out folder, read back through klayout.db and the LEF text."""

    def __init__(self, out, template):
        self.out = Path(out)
        self.template = template

    def layout(self, name):
        layout = db.Layout()
        layout.read(str(self.out / "gds" / f"{name}.gds"))
        assert abs(layout.dbu - 0.001) < 1e-12
        return layout

    def region(self, name, layer):
        layout = self.layout(name)
        index = layout.find_layer(*self.template["layers"][layer])
        if index is None:
            return db.Region()
        return db.Region(layout.cell(name).begin_shapes_rec(index)).merged()

    def texts(self, name, layer="Metal1.text"):
        layout = self.layout(name)
        index = layout.find_layer(*self.template["layers"][layer])
        if index is None:
            return []
        out = []
        for shape in layout.cell(name).shapes(index).each():
            if shape.is_text():
                x, y = shape.text_pos.x * layout.dbu, shape.text_pos.y * layout.dbu
                out.append((shape.text_string, round(x, 3), round(y, 3)))
        return sorted(out)

    def boxes(self, name, layer):
        return sorted(to_um(polygon.bbox()) for polygon in self.region(name, layer).each())

    def bbox(self, name, layer):
        return to_um(self.region(name, layer).bbox())

    def covers(self, name, layer, x1, y1, x2, y2):
        return (db.Region(db.Box(*(units(v) for v in (x1, y1, x2, y2)))) - self.region(name, layer)).is_empty()

    def lef(self, name):
        return (self.out / "lef" / f"{name}.lef").read_text()


def failure(result):
    """The message of a command that refused its input: exit 2 and one line of its own, no traceback."""
    assert result.returncode == 2, result.stdout + result.stderr
    assert result.stderr.startswith("esguard: "), result.stderr
    assert "Traceback" not in result.stderr
    return result.stderr


def extract(root, cells):
    """The netlists that signoff extracts, in a project root of their own, from {name: (cell folder, GDS)}."""
    (root / "signoff").mkdir(parents=True)
    for path in ("esguard.toml", "esguard.limits.toml"):
        shutil.copy(ROOT / "signoff" / path, root / "signoff" / path)
    (root / "build" / "gds").mkdir(parents=True)
    netlists = {}
    for name, (folder, gds) in cells.items():
        shutil.copytree(folder, root / "cells" / name)
        shutil.copy(gds, root / "build" / "gds" / f"{name}.gds")
        done = subprocess.run(["signoff", "extract", "signoff/esguard.toml", name], cwd=root,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
        assert done.returncode == 0, done.stdout + done.stderr
        netlists[name] = root / "build" / "extracted" / f"{name}.spice"
        assert netlists[name].is_file(), done.stdout
    return netlists


class Sketch:
    """A one-cell layout drawn in um on the template's layers, written as GDS for a deck."""

    def __init__(self, name="case"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layers = yaml.safe_load(TEMPLATE.read_text())["layers"]

    def add(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*self.layers[layer])).insert(db.DBox(x1, y1, x2, y2))

    def label(self, text, x, y):
        self.cell.shapes(self.layout.layer(*self.layers["Metal1.text"])).insert(db.DText(text, db.DTrans(x, y)))

    def write(self, path):
        self.layout.write(str(path))
        return path


def units(value):
    return int(round(value * 1000))


def to_um(b):
    return tuple(round(v / 1000, 3) for v in (b.left, b.bottom, b.right, b.top))


@pytest.fixture
def run():
    return esguard


@pytest.fixture
def template_data():
    return copy.deepcopy(yaml.safe_load(TEMPLATE.read_text()))


@pytest.fixture
def write_template(tmp_path):
    def write(data, name="template.yaml"):
        path = tmp_path / name
        path.write_text(data if isinstance(data, str) else yaml.safe_dump(data, sort_keys=False))
        return path
    return write


@pytest.fixture
def cell_copy(tmp_path):
    def make(name="inv_x1"):
        folder = tmp_path / "cells" / name
        shutil.copytree(ROOT / "cells" / name, folder)
        return folder
    return make


@pytest.fixture
def fake_magic(tmp_path, monkeypatch):
    def install(body):
        folder = tmp_path / "bin"
        folder.mkdir(exist_ok=True)
        script = folder / "magic"
        script.write_text("#!/bin/sh\n" + body)
        script.chmod(0o755)
        monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
        return script
    return install


@pytest.fixture
def build(tmp_path):
    def make(*cells, template=TEMPLATE, merge=False, out=None):
        out = Path(out or tmp_path / "out")
        args = ["--template", template, "build", *(ROOT / "cells" / name for name in cells), "--out", out]
        if merge:
            args.append("--merge")
        result = esguard(*args)
        assert result.returncode == 0, result.stderr
        return Build(out, yaml.safe_load(Path(template).read_text()))
    return make


@pytest.fixture(scope="session")
def library(tmp_path_factory):
    out = tmp_path_factory.mktemp("library")
    args = ["build", *(ROOT / "cells" / name for name in LIBRARY), "--out", out, "--merge"]
    result = esguard(*args)
    assert result.returncode == 0, result.stderr
    return Build(out, yaml.safe_load(TEMPLATE.read_text()))


@pytest.fixture
def build_folder(tmp_path):
    def make(folder, template=TEMPLATE):
        out = tmp_path / "out"
        result = esguard("--template", template, "build", folder, "--out", out)
        assert result.returncode == 0, result.stderr
        return Build(out, yaml.safe_load(Path(template).read_text()))
    return make

import re
import tokenize
from pathlib import Path

import pytest
import yaml

from conftest import failure


ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "cells" / "template.yaml"


def pin_rects(lef, pin):
    block = re.search(rf"^  PIN {pin}\n(.*?)^  END {pin}$", lef, re.M | re.S)
    assert block, lef
    return [tuple(float(v) for v in rect.split()) for rect in re.findall(r"RECT (.*?) ;", block.group(1))]


def lef_size(text):
    found = re.findall(r"^\s*SIZE (\S+) BY (\S+) ;$", text, re.M)
    assert len(found) == 1, text
    return float(found[0][0]), float(found[0][1])


def inner_contacts(built, cell, stripe):
    middle = round(sum(stripe) / 2, 3)
    return sorted(round((b[0] + b[2]) / 2, 3) for b in built.boxes(cell, "Cont")
                  if round((b[1] + b[3]) / 2, 3) == middle)


# garbled template

def delete(section, key=None):
    def change(data):
        if key is None:
            del data[section]
        else:
            del data[section][key]
        return data
    return change


def put(section, key, value):
    def change(data):
        if key is None:
            data[section] = value
        else:
            data[section][key] = value
        return data
    return change


GARBLED = [
    ("not yaml", lambda data: "site: [0.48, 5.04\nrails: {width\n", "not valid YAML"),
    ("empty", lambda data: "", "expected a mapping"),
    ("list", lambda data: "- kit\n- grid\n", "expected a mapping"),
    ("binary", lambda data: b"\xff\xfe\x00\x81", "not a UTF-8 text file"),
    ("missing section", delete("rails"), "missing key 'rails'"),
    ("missing key", delete("nwell", "overhang"), "nwell: missing key 'overhang'"),
    ("missing metal2 key", delete("metal2", "endcap"), "metal2: missing key 'endcap'"),
    ("number for metal2 pad", put("metal2", "metal1_pad", 0.21), "metal2.metal1_pad: expected a pair of numbers"),
    ("unknown section", put("ring_width", None, 0.3), "unknown key 'ring_width'"),
    ("unknown key", put("nwell", "overhand", 0.4), "nwell: unknown key 'overhand'"),
    ("unknown number key", put(7, None, "x"), "unknown key 7"),
    ("text for int", put("site", "tracks", "twelve"), "site.tracks: expected int, got 'twelve'"),
    ("text for number", put("site", "height", "5um"), "site.height: expected a number, got '5um'"),
    ("bool for number", put("nwell", "overhang", True), "nwell.overhang: expected a number, got True"),
    ("number for pair", put("zones", "pmos", 3.3), "zones.pmos: expected a pair of numbers"),
    ("short layer", put("layers", "NWell", [31]), "layers.NWell: expected [layer, datatype]"),
    ("list for section", put("site", None, ["esg_site"]), "site: expected a mapping"),
    ("height off tracks", put("site", "tracks", 12), "is not 12 tracks of"),
    ("rails apart", put("rails", "vdd_y", 4.62), "the rails are not one site height apart"),
    ("gate contact side", put("devices", "pmos_gate_contact", "left"), "must be top or bottom"),
]


@pytest.mark.parametrize("change, expected", [case[1:] for case in GARBLED], ids=[case[0] for case in GARBLED])
def test_garbled_template(run, template_data, tmp_path, change, expected):
    path = tmp_path / "template.yaml"
    content = change(template_data)
    if isinstance(content, bytes):
        path.write_bytes(content)
    else:
        path.write_text(content if isinstance(content, str) else yaml.safe_dump(content, sort_keys=False))
    out = tmp_path / "out"
    message = failure(run("--template", path, "build", ROOT / "cells" / "inv_x1", "--out", out))
    assert f"{path}: " in message
    assert expected in message
    assert not out.exists()


def test_missing_template(run, tmp_path):
    path = tmp_path / "template.yaml"
    message = failure(run("--template", path, "build", ROOT / "cells" / "inv_x1", "--out", tmp_path / "out"))
    assert f"{path}: template file not found" in message


def test_template_option_after_build(run, tmp_path):
    result = run("build", ROOT / "cells" / "fill_x1", "--out", tmp_path / "out", "--template", TEMPLATE)
    assert result.returncode == 0, result.stderr


# template copy drives the build

def test_taller_template(build, template_data, write_template):
    original = template_data["site"]["height"]
    pitch = template_data["site"]["track_pitch"]

    def up(value):
        return round(value + pitch, 3)

    data = template_data
    data["site"]["tracks"] += 1
    data["site"]["height"] = up(data["site"]["height"])
    data["rails"]["vdd_y"] = up(data["rails"]["vdd_y"])
    data["nwell"]["bottom"] = up(data["nwell"]["bottom"])
    data["nwell"]["top"] = up(data["nwell"]["top"])
    for section, key in (("ring", "n_inner"), ("psd", "pmos"), ("zones", "pmos")):
        data[section][key] = [up(value) for value in data[section][key]]
    built = build("inv_x1", template=write_template(data), merge=True)

    site, rails, nwell = data["site"], data["rails"], data["nwell"]
    height = site["height"]
    assert height != original
    width, lef_height = lef_size(built.lef("inv_x1"))
    assert lef_height == pytest.approx(height, abs=1e-9)
    site_lef = (built.out / "lef" / "esg_site.lef").read_text()
    assert lef_size(site_lef) == pytest.approx((site["width"], height), abs=1e-9)
    assert built.bbox("inv_x1", "prBoundary") == (0, 0, width, height)

    # supply rail on the new VDD row
    half = rails["width"] / 2
    vdd = (0, round(rails["vdd_y"] - half, 3), width, round(rails["vdd_y"] + half, 3))
    assert built.covers("inv_x1", "Metal1.pin", *vdd)
    assert vdd in pin_rects(built.lef("inv_x1"), "VDD")
    assert ("VDD", round(width / 2, 3), rails["vdd_y"]) in built.texts("inv_x1")

    # well, ring, implant and PMOS moved up a track
    right = round(width + nwell["overhang"], 3)
    assert built.bbox("inv_x1", "NWell") == (-nwell["overhang"], nwell["bottom"], right, nwell["top"])
    n_inner = data["ring"]["n_inner"]
    assert built.covers("inv_x1", "Activ", 0, n_inner[0], width, n_inner[1])
    assert len(inner_contacts(built, "inv_x1", n_inner)) >= 2
    inset = data["psd"]["pmos_inset"]
    assert built.covers("inv_x1", "pSD", inset, data["psd"]["pmos"][0], width - inset, data["psd"]["pmos"][1])
    zone = data["zones"]["pmos"]
    assert [b for b in built.boxes("inv_x1", "Activ") if b[1] >= zone[0] and b[3] == zone[1]]


def test_overhang_pitch_and_rail_width(build, library, template_data, write_template):
    data = template_data
    site_width = data["site"]["width"]
    changes = {("nwell", "overhang"): 0.62, ("contacts", "inner_max_pitch"): round(2 * site_width, 3),
               ("rails", "width"): 0.52}
    for (section, key), value in changes.items():
        assert data[section][key] != value
        data[section][key] = value
    built = build("inv_x1", template=write_template(data))
    width, _ = lef_size(built.lef("inv_x1"))

    overhang = data["nwell"]["overhang"]
    nwell = built.bbox("inv_x1", "NWell")
    assert (nwell[0], nwell[2]) == (-overhang, round(width + overhang, 3))

    # inner stripe contacts no further apart than the new pitch
    stripe = data["ring"]["p_inner"]
    xs = inner_contacts(built, "inv_x1", stripe)
    assert xs[0] == round(site_width / 2, 3) and xs[-1] == round(width - site_width / 2, 3)
    assert max(b - a for a, b in zip(xs, xs[1:])) <= data["contacts"]["inner_max_pitch"] + 1e-9
    assert len(xs) > len(inner_contacts(library, "inv_x1", stripe))

    half = data["rails"]["width"] / 2
    vss = (0, round(data["rails"]["vss_y"] - half, 3), width, round(data["rails"]["vss_y"] + half, 3))
    assert vss in pin_rects(built.lef("inv_x1"), "VSS")
    assert built.bbox("inv_x1", "Metal1.pin")[1] == vss[1]


# no template number in code

def template_numbers(value, floats, integers):
    if isinstance(value, dict):
        for item in value.values():
            template_numbers(item, floats, integers)
    elif isinstance(value, list):
        for item in value:
            template_numbers(item, floats, integers)
    elif isinstance(value, bool) or isinstance(value, str):
        pass
    elif isinstance(value, float) and value != 0:
        floats.add(value)
    elif isinstance(value, int) and value >= 10:
        integers.add(value)


def literal(text):
    text = text.replace("_", "").lower()
    if text.endswith("j") or text.startswith(("0x", "0o", "0b")):
        return None
    if "." in text or "e" in text:
        return float(text)
    return int(text)


SOURCES = [pytest.param(path, id=str(path.relative_to(ROOT))) for path in sorted((ROOT / "esguard").rglob("*.py"))]


def template_literals():
    floats, integers = set(), set()
    template_numbers(yaml.safe_load(TEMPLATE.read_text()), floats, integers)
    return floats, integers


def literal_hits(path):
    floats, integers = template_literals()
    hits = []
    with tokenize.open(path) as source:
        tokens = list(tokenize.generate_tokens(source.readline))
    for token in tokens:
        if token.type == tokenize.NUMBER:
            words = [token.string]
        elif token.type == tokenize.STRING:
            words = re.findall(r"(?<![\w.])\d+\.\d+(?![\w.])", token.string)
        else:
            continue
        for word in words:
            value = literal(word)
            if isinstance(value, float) and any(abs(value - number) < 1e-9 for number in floats) \
                    or isinstance(value, int) and value in integers:
                hits.append(f"line {token.start[0]}: {word}")
    return hits


def test_template_literals_found(tmp_path):
    floats, integers = template_literals()
    assert {5.46, 0.48, 0.44, 2.50, 1.76, 2.96, 3.70, 4.98, 0.40} <= floats
    assert {13, 31, 189} <= integers

    # the scan itself finds a planted number, in code and in a format string
    planted = tmp_path / "planted.py"
    planted.write_text('HEIGHT = 5.46\nPITCH = 1e-9\nSIZE = f"SIZE {x} BY 5.460 ;"\n# 0.48 in a comment\n')
    assert literal_hits(planted) == ["line 1: 5.46", "line 3: 5.460"]


@pytest.mark.parametrize("path", SOURCES)
def test_code_holds_no_template_literal(path):
    hits = literal_hits(path)
    assert not hits, "template numbers written in code:\n" + "\n".join(hits)

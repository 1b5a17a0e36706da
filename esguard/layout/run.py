from pathlib import Path

import klayout.db as db

from esguard.layout import lef
from esguard.layout.assemble import build_layout
from esguard.layout.magic import generate_devices
from esguard.layout.sources import load_cell
from esguard.errors import InputError


def build_cell(folder, template, out):
    out = Path(out)
    sources = load_cell(folder, template)
    device_gds = generate_devices(sources.devices, template, out / "run" / sources.name)
    builder = build_layout(sources, template, device_gds)
    drawn = {name for name, _ in builder.pins}
    missing = [port for port in sources.ports if port not in drawn]
    if missing:
        raise InputError(f"{sources.name}: no pin drawn for port {', '.join(missing)}")
    gds = out / "gds" / f"{sources.name}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    builder.layout.write(str(gds), options)
    macro = lef.macro_lef(builder)
    lef_path = out / "lef" / f"{sources.name}.lef"
    lef_path.parent.mkdir(parents=True, exist_ok=True)
    lef_path.write_text(lef.library_lef({sources.name: macro}, template, f" and cells/{sources.name}"))
    (out / "lef" / "macros").mkdir(exist_ok=True)
    (out / "lef" / "macros" / f"{sources.name}.lef").write_text(macro)
    return builder


def merge_library(names, template, out):
    out = Path(out)
    merged = db.Layout()
    merged.dbu = 0.001
    macros = {}
    for name in names:
        gds = out / "gds" / f"{name}.gds"
        macro = out / "lef" / "macros" / f"{name}.lef"
        if not gds.is_file() or not macro.is_file():
            raise InputError(f"{name}: not built yet ({gds})")
        merged.read(str(gds))
        macros[name] = macro.read_text()
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    merged.write(str(out / "gds" / "esguard.gds"), options)
    (out / "lef" / "esguard.lef").write_text(lef.library_lef(macros, template, " and the cells' layout.py"))
    (out / "lef" / "esg_site.lef").write_text(lef.site_lef(template))

import runpy
import re
from dataclasses import dataclass
from pathlib import Path

from esguard.errors import InputError


DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT", "P": "INOUT", "G": "INOUT"}


@dataclass
class DeviceSpec:
    name: str
    type: str
    w: float
    x: float
    nf: int = 1

    @property
    def kind(self):
        return "nmos" if self.type.endswith("nmos") else "pmos"

    @property
    def key(self):
        return f"{self.kind}_w{self.w:.3f}_nf{self.nf}".replace(".", "p")


@dataclass
class CellSources:
    name: str
    folder: Path
    ports: list
    directions: dict
    devices: list
    sites: int
    ring: str
    draw: object
    cell_class: str
    inner_sites: list = None


def read_text(path):
    try:
        return path.read_text()
    except UnicodeDecodeError:
        raise InputError(f"{path}: not a UTF-8 text file") from None


def read_cdl_ports(path, name):
    text = read_text(path)
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    ports = None
    directions = {}
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].upper() == ".SUBCKT" and len(words) >= 2 and words[1] == name:
            ports = words[2:]
        elif words[0].upper() == "*.PININFO":
            for item in words[1:]:
                pin, _, kind = item.partition(":")
                if kind.upper() not in DIRECTIONS:
                    raise InputError(f"{path}: unknown pin direction {item!r} in .PININFO")
                directions[pin] = kind.upper()
    if ports is None:
        raise InputError(f"{path}: no .SUBCKT {name}")
    missing = [p for p in ports if p not in directions]
    if missing:
        raise InputError(f"{path}: .PININFO gives no direction for {', '.join(missing)}")
    return ports, directions


def _device(entry, index, template, where):
    if not isinstance(entry, dict):
        raise InputError(f"{where}: DEVICES[{index}] is not a mapping")
    unknown = set(entry) - {"name", "type", "w", "x", "nf"}
    if unknown:
        raise InputError(f"{where}: DEVICES[{index}] has unknown key {sorted(unknown)[0]!r}")
    for key in ("name", "type", "w", "x"):
        if key not in entry:
            raise InputError(f"{where}: DEVICES[{index}] has no {key}")
    allowed = template["devices"]["types"]
    if entry["type"] not in allowed:
        raise InputError(f"{where}: device {entry['name']}: type {entry['type']!r} is not an sg13_lv "
                         f"device of {template['kit']} ({', '.join(allowed)})")
    nf = entry.get("nf", 1)
    if not isinstance(nf, int) or nf < 1:
        raise InputError(f"{where}: device {entry['name']}: nf must be a positive whole number")
    try:
        w = float(entry["w"])
        x = float(entry["x"])
    except (TypeError, ValueError):
        raise InputError(f"{where}: device {entry['name']}: w and x must be numbers") from None
    zone = template["zones"]["nmos" if entry["type"].endswith("nmos") else "pmos"]
    if not 0.15 <= w <= zone[1] - zone[0] + 1e-9:
        raise InputError(f"{where}: device {entry['name']}: w = {w} does not fit the template's zone "
                         f"of {zone[1] - zone[0]:.2f} um")
    return DeviceSpec(entry["name"], entry["type"], w, x, nf)


def load_cell(folder, template):
    folder = Path(folder)
    if not folder.is_dir():
        raise InputError(f"{folder}: no such cell folder")
    name = folder.resolve().name
    paths = {kind: folder / f"{name}.{kind}" for kind in ("cdl", "v")}
    paths["layout"] = folder / "layout.py"
    for kind, path in paths.items():
        if not path.is_file():
            raise InputError(f"{path}: missing cell source")
    if not re.search(rf"\bmodule\s+{re.escape(name)}\b", read_text(paths["v"])):
        raise InputError(f"{paths['v']}: no module {name}")
    ports, directions = read_cdl_ports(paths["cdl"], name)
    try:
        namespace = runpy.run_path(str(paths["layout"]))
    except Exception as err:
        raise InputError(f"{paths['layout']}: {type(err).__name__}: {err}") from None
    where = str(paths["layout"])
    sites = namespace.get("SITES")
    if not isinstance(sites, int) or sites < 1:
        raise InputError(f"{where}: SITES must be a positive whole number")
    ring = namespace.get("RING", "stripes")
    if ring not in ("stripes", "column"):
        raise InputError(f"{where}: RING must be 'stripes' or 'column'")
    entries = namespace.get("DEVICES", [])
    if not isinstance(entries, list):
        raise InputError(f"{where}: DEVICES must be a list")
    devices = [_device(entry, index, template, where) for index, entry in enumerate(entries)]
    names = [d.name for d in devices]
    if len(set(names)) != len(names):
        raise InputError(f"{where}: two devices share a name")
    draw = namespace.get("draw")
    if not callable(draw):
        raise InputError(f"{where}: no draw(cell) function")
    cell_class = namespace.get("CLASS", "CORE")
    if cell_class not in ("CORE", "CORE WELLTAP", "CORE SPACER", "CORE TIEHIGH", "CORE TIELOW"):
        raise InputError(f"{where}: unknown CLASS {cell_class!r}")
    inner_sites = namespace.get("INNER_CONTACT_SITES")
    if inner_sites is not None and not (isinstance(inner_sites, list)
                                        and all(isinstance(i, int) and 0 <= i < sites for i in inner_sites)):
        raise InputError(f"{where}: INNER_CONTACT_SITES must list site indices of the cell")
    return CellSources(name, folder, ports, directions, devices, sites, ring, draw, cell_class, inner_sites)

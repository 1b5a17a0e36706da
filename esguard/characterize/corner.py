import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from esguard.errors import InputError


KIT = "ihp-sg13g2"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# library attributes taken from the kit's Liberty of the same corner
HEADER = (
    "delay_model", "capacitive_load_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit",
    "time_unit", "voltage_unit", "default_cell_leakage_power", "default_fanout_load", "default_inout_pin_cap",
    "default_input_pin_cap", "default_leakage_power_density", "default_max_capacitance", "default_max_fanout",
    "default_max_transition", "default_output_pin_cap", "input_threshold_pct_fall", "input_threshold_pct_rise",
    "nom_process", "nom_temperature", "nom_voltage", "output_threshold_pct_fall", "output_threshold_pct_rise",
    "slew_derate_from_library", "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise")
TEMPLATES = ("TIMING_DELAY_7x7ds1", "POWER_7x7ds1", "passive_POWER_7x1ds1")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    liberty: str

    @property
    def library(self):
        return Path(self.liberty).stem


def _number(entry, key, where):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise InputError(f"{where}: {key} must be a number, got {value!r}")
    return float(value)


def all_corners(path):
    """Every corner of the specification's limits file, by name."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"limits file {path} does not exist")
    try:
        limits = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise InputError(f"limits file {path} cannot be read: {error}") from None
    kit = limits.get("kit")
    if kit != KIT:
        raise InputError(f"limits file {path} names kit {kit!r}; the characteriser has models for {KIT} only")
    entries = limits.get("corner")
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise InputError(f"limits file {path} has no [[corner]] tables")

    found = {}
    for entry in entries:
        name = entry.get("name")
        where = f"{path} corner {name!r}"
        if not isinstance(name, str) or not name:
            raise InputError(f"{path}: a [[corner]] has no name")
        process = entry.get("process")
        if process not in PROCESSES:
            raise InputError(f"{where}: process must be one of {', '.join(PROCESSES)}, got {process!r}")
        libs = entry.get("lib")
        if not (isinstance(libs, list) and len(libs) == 1 and isinstance(libs[0], str) and libs[0].endswith(".lib")):
            raise InputError(f"{where}: lib must name exactly one .lib file, got {libs!r}")
        found[name] = Corner(name, process, _number(entry, "vdd", where), _number(entry, "temp", where), libs[0])
    return found


def read_corners(path, names):
    """The named corners of the specification's limits file, in the order asked."""
    found = all_corners(path)
    if len(set(names)) != len(names):
        raise InputError(f"a corner is named twice in {', '.join(names)}")
    missing = [name for name in names if name not in found]
    if missing:
        raise InputError(f"limits file {path} has no corner {', '.join(missing)} (it has {', '.join(found) or 'none'})")
    return [found[name] for name in names]


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / KIT).is_dir():
        raise InputError(f"PDK_ROOT does not hold {KIT}")
    return Path(root) / KIT


def model_lines(corner):
    models = kit_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    if not models.is_file():
        raise InputError(f"the kit has no MOS model library {models}")
    return [f".lib {models} mos_{corner.process}", f".temp {corner.temp:g}"]


def osdi_files():
    found = sorted((kit_root() / "libs.tech" / "ngspice" / "osdi").glob("psp103*.osdi"))
    if not found:
        raise InputError("the kit has no PSP103 OSDI model for ngspice")
    return found


def kit_libraries():
    return sorted((kit_root() / "libs.ref" / "sg13g2_stdcell" / "lib").glob("sg13g2_stdcell_*.lib"))


def _header(path):
    text = path.read_text()
    start = text.find("\n  cell (")
    if start < 0:
        raise InputError(f"{path} holds no cell")
    # liberty-parser loads sympy, half a second that the decks reading corners do not need
    from liberty.parser import parse_liberty
    return parse_liberty(text[:start] + "\n}\n")


def kit_header(corner):
    """The kit's standard-cell library header at the corner's supply and temperature."""
    for path in kit_libraries():
        header = _header(path)
        if (abs(float(header["nom_voltage"]) - corner.vdd) < 1e-6
                and abs(float(header["nom_temperature"]) - corner.temp) < 1e-6):
            return path, header
    raise InputError(f"the kit has no standard-cell Liberty at {corner.vdd:g} V and {corner.temp:g} C "
                     f"for corner {corner.name}")

from dataclasses import dataclass
from pathlib import Path

from esguard.errors import InputError
from esguard.yamlfile import read_yaml, validate


PAIR = "pair"
LAYER = "layer"
NUMBERS = "numbers"

SCHEMA = {
    "kit": str,
    "grid": float,
    "layers": {name: LAYER for name in (
        "Activ", "GatPoly", "Cont", "Metal1", "Metal1.pin", "Metal1.text", "Via1", "Metal2", "pSD", "NWell",
        "prBoundary")},
    "site": {"name": str, "width": float, "height": float, "tracks": int, "track_pitch": float,
             "symmetry": str},
    "rails": {"width": float, "vss_y": float, "vdd_y": float},
    "ring": {"stripe_width": float, "p_inner": PAIR, "n_inner": PAIR},
    "nwell": {"bottom": float, "top": float, "overhang": float},
    "psd": {"rail_half_height": float, "side_half_width": float, "p_inner": PAIR, "pmos": PAIR,
            "pmos_inset": float},
    "tunnels": {"tracks": PAIR, "poly_width": float, "pad": float},
    "zones": {"nmos": PAIR, "pmos": PAIR, "side_clearance": float},
    "metal2": {"via_size": float, "metal1_pad": PAIR, "width": float, "endcap": float},
    "contacts": {"size": float, "rail_pitch": float, "inner_pad": PAIR, "inner_max_pitch": float},
    "devices": {"types": list, "length": float, "generator": str, "nmos_gate_contact": str,
                "pmos_gate_contact": str},
    "rules": NUMBERS,
}


def _check(value, kind, where):
    if kind is LAYER:
        if not (isinstance(value, list) and len(value) == 2 and all(isinstance(v, int) for v in value)):
            raise InputError(f"{where}: expected [layer, datatype], got {value!r}")
        return tuple(value)
    if kind is PAIR:
        if not (isinstance(value, list) and len(value) == 2
                and all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in value)):
            raise InputError(f"{where}: expected a pair of numbers, got {value!r}")
        return (float(value[0]), float(value[1]))
    if kind is NUMBERS:
        if not isinstance(value, dict):
            raise InputError(f"{where}: expected a mapping")
        for key in value:
            if not isinstance(key, str):
                raise InputError(f"{where}: expected a name, got {key!r}")
        return {key: _check(number, float, f"{where}.{key}") for key, number in value.items()}
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise InputError(f"{where}: expected a number, got {value!r}")
        return float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise InputError(f"{where}: expected {kind.__name__}, got {value!r}")
    return value


@dataclass
class Template:
    path: Path
    data: dict

    def __getitem__(self, key):
        return self.data[key]

    @property
    def site_width(self):
        return self.data["site"]["width"]

    @property
    def height(self):
        return self.data["site"]["height"]

    def layer(self, name):
        return self.data["layers"][name]


def load_template(path):
    path = Path(path)
    data = read_yaml(path, "template file")
    try:
        data = validate(data, SCHEMA, "", _check)
    except InputError as err:
        raise InputError(f"{path}: {err}") from None
    site = data["site"]
    if abs(site["tracks"] * site["track_pitch"] - site["height"]) > 1e-6:
        raise InputError(f"{path}: site height {site['height']} is not {site['tracks']} tracks "
                         f"of {site['track_pitch']}")
    if abs(data["rails"]["vdd_y"] - data["rails"]["vss_y"] - site["height"]) > 1e-6:
        raise InputError(f"{path}: the rails are not one site height apart")
    for key in ("nmos_gate_contact", "pmos_gate_contact"):
        if data["devices"][key] not in ("top", "bottom"):
            raise InputError(f"{path}: devices.{key} must be top or bottom")
    return Template(path, data)

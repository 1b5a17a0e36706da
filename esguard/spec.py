import re
from dataclasses import dataclass
from pathlib import Path

from esguard.errors import InputError
from esguard.template import load_template
from esguard.yamlfile import read_yaml, validate


KIT = "ihp-sg13g2"
SUFFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnuma]?)$", re.I)


@dataclass(frozen=True)
class Limit:
    """A bound of the specification: the least or the greatest value allowed, in its unit."""

    bound: str
    unit: str


@dataclass(frozen=True)
class Bound:
    name: str
    bound: str
    value: float
    unit: str

    def holds(self, measured):
        if self.bound == "min":
            return measured >= self.value - 1e-9
        return measured <= self.value + 1e-9

    def text(self):
        sign = ">=" if self.bound == "min" else "<="
        return f"{sign} {self.value:g} {self.unit}"


RINGS = {
    "kit": "kit",
    "stripe_width": Limit("min", "um"),
    "tap_distance": Limit("max", "um"),
    "ties": {"ptap": str, "ntap": str},
}


def _limit(value, limit, where):
    if not isinstance(value, dict):
        raise InputError(f"{where}: expected {{{limit.bound}: VALUE, unit: {limit.unit}}}, got {value!r}")
    unknown = sorted(set(value) - {limit.bound, "unit"}, key=str)
    if unknown:
        raise InputError(f"{where}: unknown key {unknown[0]!r} (this limit takes {limit.bound} and unit)")
    if limit.bound not in value:
        raise InputError(f"{where}: missing limit {limit.bound!r}")
    if "unit" not in value:
        raise InputError(f"{where}: missing key 'unit'")
    if value["unit"] != limit.unit:
        raise InputError(f"{where}: unit must be {limit.unit}, got {value['unit']!r}")
    number = value[limit.bound]
    if isinstance(number, bool) or not isinstance(number, (int, float)):
        raise InputError(f"{where}.{limit.bound}: expected a number, got {number!r}")
    if number <= 0:
        raise InputError(f"{where}.{limit.bound}: must be above 0, got {number!r}")
    return Bound(where, limit.bound, float(number), limit.unit)


def check_value(value, kind, where):
    if isinstance(kind, Limit):
        return _limit(value, kind, where)
    if kind == "kit":
        if value != KIT:
            raise InputError(f"{where}: the decks know the layers of {KIT} only, not {value!r}")
        return value
    if not isinstance(value, kind) or isinstance(value, bool) or value == "":
        raise InputError(f"{where}: expected {kind.__name__}, got {value!r}")
    return value


def _number_or(value, kind, where):
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise InputError(f"{where}: expected a number, got {value!r}")
        return float(value)
    return check_value(value, kind, where)


def quantity(value, unit, where):
    """A {value, unit} entry in the given unit and above 0, as its number."""
    data = validate(value, {"value": float, "unit": str}, where, _number_or)
    if data["unit"] != unit:
        raise InputError(f"{where}: unit must be {unit}, got {data['unit']!r}")
    if data["value"] <= 0:
        raise InputError(f"{where}.value: must be above 0, got {data['value']!r}")
    return data["value"]


def load_cells(path, build):
    """Every cell of a spec file of the kit and its cells, each made by build(name, entry, where); a fault in the
    file is an InputError that names it, so the command exits 2."""
    data = read_yaml(path, "spec file")
    try:
        top = validate(data, {"kit": "kit", "cells": dict}, "", check_value)
        if not top["cells"]:
            raise InputError("cells: names no cell")
        return {name: build(name, entry, f"cells.{name}") for name, entry in top["cells"].items()}
    except InputError as err:
        raise InputError(f"{path}: {err}") from None


def load_deck_template(path):
    """The row template, whose layers the decks read, refused unless it is drawn for the kit they know."""
    template = load_template(path)
    if template["kit"] != KIT:
        raise InputError(f"{template.path}: the decks know the layers of {KIT} only, not {template['kit']!r}")
    return template


def load_spec(path, schema):
    """Reads and validates a spec file; every fault in it is an InputError, so the command exits 2."""
    path = Path(path)
    data = read_yaml(path, "spec file")
    try:
        return validate(data, schema, "", check_value)
    except InputError as err:
        raise InputError(f"{path}: {err}") from None


def spice_number(text, where):
    """A SPICE number with an optional scale letter, in SI units."""
    found = NUMBER.match(text)
    if not found:
        raise InputError(f"{where}: {text!r} is not a number")
    return float(found[1]) * SUFFIX[found[2].lower()]

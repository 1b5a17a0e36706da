import math
import sys
from dataclasses import dataclass

import klayout.db as db
from tabulate import tabulate

from esguard.errors import InputError
from esguard.gds import place, read_layout, region
from esguard.nets import Nets
from esguard.pending import close, judge, read_rows
from esguard.spec import Limit, check_value, load_deck_template
from esguard.yamlfile import read_yaml, validate


KINDS = ("nmos", "pmos")
COMBINATIONS = tuple(f"{first}-{second}" for first in KINDS for second in KINDS)
LIMIT = Limit("min", "um")
PAIR = {"nets": list, "combinations": list, "spacing": LIMIT}


@dataclass(frozen=True)
class Pair:
    first: str
    second: str
    combinations: tuple
    spacing: object

    @property
    def name(self):
        return f"{self.first}-{self.second}"


def _pairs(cell, entries, where):
    if not isinstance(entries, list) or not entries:
        raise InputError(f"{where}: expected a list of pairs")
    pairs, seen = [], set()
    for index, entry in enumerate(entries):
        here = f"{where}[{index}]"
        data = validate(entry, PAIR, here, check_value)
        nets = data["nets"]
        if len(nets) != 2 or not all(isinstance(net, str) and net for net in nets):
            raise InputError(f"{here}.nets: expected two net names, got {nets!r}")
        if nets[0] == nets[1]:
            raise InputError(f"{here}.nets: a net cannot pair with itself ({nets[0]})")
        combinations = data["combinations"]
        if not combinations:
            raise InputError(f"{here}.combinations: expected one or more of {', '.join(COMBINATIONS)}")
        for combination in combinations:
            if combination not in COMBINATIONS:
                raise InputError(f"{here}.combinations: {combination!r} is not one of {', '.join(COMBINATIONS)}")
        if len(set(combinations)) != len(combinations):
            raise InputError(f"{here}.combinations: a combination is named twice")
        key = frozenset(nets)
        if key in seen:
            raise InputError(f"{here}: the pair {nets[0]}-{nets[1]} is named twice in {cell}")
        seen.add(key)
        pairs.append(Pair(nets[0], nets[1], tuple(combinations), data["spacing"]))
    return pairs


def load_pairs(path):
    """The critical pairs of each cell from a pairs spec, validated as every spec is."""
    data = read_yaml(path, "spec file")
    try:
        top = validate(data, {"kit": "kit", "pair_limit": LIMIT, "cells": dict}, "", check_value)
        if not top["cells"]:
            raise InputError("cells: names no cell")
        cells = {}
        for cell, entries in top["cells"].items():
            if not isinstance(cell, str) or not cell:
                raise InputError(f"cells: expected a cell name, got {cell!r}")
            cells[cell] = _pairs(cell, entries, f"cells.{cell}")
        return cells
    except InputError as err:
        raise InputError(f"{path}: {err}") from None


def segment_distance(a, b):
    """The least distance between two edges that do not cross, in dbu."""
    def point_to(p, edge):
        dx, dy = edge.dx(), edge.dy()
        length = dx * dx + dy * dy
        if length == 0:
            return math.hypot(p.x - edge.p1.x, p.y - edge.p1.y)
        t = max(0.0, min(1.0, ((p.x - edge.p1.x) * dx + (p.y - edge.p1.y) * dy) / length))
        return math.hypot(p.x - (edge.p1.x + t * dx), p.y - (edge.p1.y + t * dy))
    return min(point_to(a.p1, b), point_to(a.p2, b), point_to(b.p1, a), point_to(b.p2, a))


def spacing(first, second):
    """The least edge-to-edge distance between two regions in dbu, with the two polygons that give it."""
    best = (math.inf, None, None)
    for a in first.each():
        for b in second.each():
            if not (db.Region(a) & db.Region(b)).is_empty():
                return (0.0, a, b)
            distance = min(segment_distance(ea, eb) for ea in a.each_edge() for eb in b.each_edge())
            if distance < best[0]:
                best = (distance, a, b)
    return best


class Cell:
    """The drain diffusions of one cell's nets, from the kit's layers, by the Metal1 labels."""

    def __init__(self, layout, top, template):
        layers = template["layers"]
        get = lambda name: region(layout, top, layers[name])
        activ, poly = get("Activ"), get("GatPoly")
        psd, nwell = get("pSD"), get("NWell")
        outside = activ - poly
        self.name = top.name
        self.dbu = layout.dbu
        self.diffusion = {"nmos": outside - nwell - psd, "pmos": (outside & nwell) & psd}
        self.nets = Nets(layout, top, layers, self.diffusion)

    def drains(self, net_name, kind):
        nets = self.nets.labelled.get(net_name)
        if not nets:
            raise InputError(f"{self.name}: no Metal1 label {net_name}")
        if len(nets) > 1:
            raise InputError(f"{self.name}: the label {net_name} stands on {len(nets)} separate nets")
        found = self.nets.shapes(next(iter(nets.values())), kind)
        if found.is_empty():
            raise InputError(f"{self.name}: net {net_name} has no {kind} drain diffusion")
        return found


def measure(cell, pairs):
    """Rows of (item, pair, combination, spacing in um, limit, finding) for every combination of every pair."""
    rows = []
    for pair in pairs:
        for combination in pair.combinations:
            first_kind, second_kind = combination.split("-")
            first = cell.drains(pair.first, first_kind)
            second = cell.drains(pair.second, second_kind)
            distance, a, b = spacing(first, second)
            value = distance * cell.dbu
            finding = None
            if not pair.spacing.holds(value):
                finding = (f"pair too close: {pair.first} {first_kind} drain at {place(a.bbox(), cell.dbu)} and "
                           f"{pair.second} {second_kind} drain at {place(b.bbox(), cell.dbu)} are {value:.3f} um "
                           f"apart, less than {pair.spacing.value:g} um")
            rows.append((f"{pair.name}.{combination}", pair.name, combination, value, pair.spacing, finding))
    return rows


def run(names, gds, spec_path, template_path, pending=None, out=sys.stdout):
    cells = load_pairs(spec_path)
    template = load_deck_template(template_path)
    layout, tops = read_layout(gds)
    listed = read_rows(pending, "pairs")
    by_name = {top.name: top for top in tops}
    for name in names:
        if name not in cells:
            raise InputError(f"{spec_path}: no pairs for cell {name}")
        if name not in by_name:
            raise InputError(f"{gds}: no top cell {name}")

    results = []
    for name in names:
        cell = Cell(layout, by_name[name], template)
        results += [(name, *row) for row in measure(cell, cells[name])]
    verdicts, stale = judge([(name, item, finding is None) for name, item, *_, finding in results], listed)

    table = [(name, pair, combination, f"{value:.3f}", limit.text(), verdict)
             for (name, _, pair, combination, value, limit, _), verdict in zip(results, verdicts)]
    print(tabulate(table, headers=("cell", "pair", "combination", "spacing (um)", "limit", "verdict"),
                   disable_numparse=True), file=out)
    print(file=out)
    for (name, item, *_, finding), verdict in zip(results, verdicts):
        if finding:
            print(f"pairs: {name}: {item}: {finding}{' (open)' if verdict == 'open' else ''}",
                  file=out)
    return close("pairs", verdicts, stale, out)

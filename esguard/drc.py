import argparse
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
from tabulate import tabulate

from esguard import pending
from esguard.errors import InputError
from esguard.gds import read_layout
from esguard.spec import KIT, RINGS, load_deck_template, load_spec
from esguard.tools import inside, own_out, tool


NAME = "esguard-drc"
CONFIG = Path("build/esguard/drc.toml")
DECKS = Path("decks")
LEF = ["build/lef/esguard.lef", "build/lef/esg_site.lef"]
SIGNOFF_SECONDS = 3600
DECK_SECONDS = 600
MACRO = re.compile(r"^\s*MACRO\s+(\S+)", re.M)

# the rules of each deck in table order, with the words of their violation lines
RULES = {
    "hardened": {
        "ESG.ring.w": "tap Activ narrower than the ring stripe width",
        "ESG.ring.poly": "GatPoly over tap Activ",
        "ESG.nw.edge": "NWell edge off its written position",
        "ESG.psd.edge": "pSD edge off its written position",
        "ESG.tap.d": "MOS diffusion beyond the tap distance from a tap contact of its type",
    },
}
ROW_RULES = {"ESG.nw.edge", "ESG.psd.edge"}


def units(value, dbu):
    return int(round(value / dbu))


def off_template(boundary, site, height, dbu):
    """Why a top cell's prBoundary is not a row cell's outline on the template, or None when it is one."""
    box = boundary.bbox()
    if boundary.is_empty():
        return "no prBoundary outline"
    if boundary.count() != 1 or not boundary.is_box():
        return "its prBoundary is not one box"
    if box.left != 0 or box.bottom != 0:
        return f"its outline starts at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}), not at the origin"
    if box.height() != height:
        return f"its outline is {box.height() * dbu:.3f} um high, not the template's {height * dbu:.3f} um"
    if box.width() % site:
        return f"its outline is {box.width() * dbu:.3f} um wide, no whole number of {site * dbu:.3f} um sites"
    return None


def placed_cells(path, template):
    """The top cells of a GDS as (name, reason), where the reason says why a cell is not on the template and is
    None for a row cell, which has one prBoundary box of its own on the site."""
    layout, tops = read_layout(path)
    index = layout.find_layer(*template.layer("prBoundary"))
    site = units(template.site_width, layout.dbu)
    height = units(template.height, layout.dbu)
    found = []
    for cell in tops:
        boundary = db.Region(cell.shapes(index)) if index is not None else db.Region()
        found.append((cell.name, off_template(boundary, site, height, layout.dbu)))
    return found


def top_cells(path, template):
    """The top cells of a GDS as (name, row)."""
    return [(name, reason is None) for name, reason in placed_cells(path, template)]


def lef_macros(paths):
    macros = set()
    for path in map(Path, paths):
        if not path.is_file():
            raise InputError(f"{path}: LEF file not found")
        try:
            macros.update(MACRO.findall(path.read_text()))
        except UnicodeDecodeError:
            raise InputError(f"{path}: not a UTF-8 text file") from None
    return macros


def quoted(value):
    return json.dumps(str(value))


def write_config(path, gds, rows, blocks, lef, tap):
    lines = [f"name = {quoted(NAME)}", 'kind = "cells"', f"kit = {quoted(KIT)}"]
    if rows:
        lines += ["", "[library]", f"cells = [{', '.join(map(quoted, rows))}]", f"layout = {quoted(gds)}",
                  f"lef = [{', '.join(map(quoted, lef))}]", f"tap = {quoted(tap)}"]
    for block in blocks:
        lines += ["", "[[cell]]", f"name = {quoted(block)}", f"layout = {quoted(gds)}", "row = false"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def read_kit_report(path):
    """The items of the drc check in signoff's report.json, each a dict with name, status and text."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: signoff wrote no report")
    try:
        data = json.loads(path.read_text())
        items = data["checks"]["drc"]["items"]
    except (ValueError, KeyError, TypeError):
        raise InputError(f"{path}: no drc check in the report") from None
    if not isinstance(items, list):
        raise InputError(f"{path}: the drc check holds no list of items")
    for item in items:
        if not (isinstance(item, dict) and all(isinstance(item.get(key), str) for key in ("name", "status", "text"))):
            raise InputError(f"{path}: unreadable drc item {item!r}")
        if item["status"] not in ("pass", "fail", "open"):
            raise InputError(f"{path}: drc item {item['name']} is {item['status']}: {item['text']}")
    return items


def kit_rules(signoff, config, out):
    report = out / "report.json"
    report.unlink(missing_ok=True)
    command = [signoff, "run", str(config), "--only", "drc", "--out", str(out)]
    try:
        result = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                timeout=SIGNOFF_SECONDS)
    except subprocess.TimeoutExpired:
        raise InputError(f"signoff did not finish within {SIGNOFF_SECONDS} s") from None
    if result.returncode not in (0, 1):
        said = (result.stdout + result.stderr).strip().splitlines()
        raise InputError(f"signoff exited with {result.returncode}: {said[-1] if said else 'nothing said'}")
    return read_kit_report(report)


def place(value):
    if value.is_edge():
        edge = value.edge()
        corners = (edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y)
    elif value.is_polygon() or value.is_box() or value.is_edge_pair():
        shape = value.polygon() if value.is_polygon() else value.box() if value.is_box() else value.edge_pair()
        box = shape.bbox()
        corners = (box.left, box.bottom, box.right, box.top)
    else:
        return None
    return "({:.3f}, {:.3f})-({:.3f}, {:.3f})".format(*corners)


def deck_rules(deck, row):
    return [rule for rule in RULES[deck] if row or rule not in ROW_RULES]


def run_deck(deck, gds, cell, row, report, template="cells/template.yaml", spec="spec/rings.yaml", rules=None):
    """Runs a KLayout deck on one top cell and returns the places of its violations for each rule, in um.

    rules are those that must stand in the report, by default the hardened deck's for a row cell or a block."""
    klayout = tool("klayout", "the deck")
    if rules is None:
        rules = deck_rules("hardened", row)

    # KLayout resolves a relative report path from the layout's folder and exits with 0 when it cannot
    # write there, so every path goes in whole and the report is looked for afterwards
    report = Path(report).resolve()
    report.parent.mkdir(parents=True, exist_ok=True)
    report.unlink(missing_ok=True)
    gds, template, spec = (Path(path).resolve() for path in (gds, template, spec))
    command = [klayout, "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"topcell={cell}",
               "-rd", f"report={report}", "-rd", f"template={template}", "-rd", f"spec={spec}",
               "-rd", f"row={1 if row else 0}"]
    try:
        result = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                timeout=DECK_SECONDS)
    except subprocess.TimeoutExpired:
        raise InputError(f"{deck} on {cell}: klayout did not finish within {DECK_SECONDS} s") from None
    if result.returncode != 0:
        said = (result.stderr + result.stdout).strip().splitlines()
        raise InputError(f"{deck} on {cell}: klayout exited with {result.returncode}: "
                         f"{said[0] if said else 'nothing said'}")
    if not report.is_file():
        raise InputError(f"{deck} on {cell}: klayout wrote no report {report}")

    # categories
    database = rdb.ReportDatabase("")
    try:
        database.load(str(report))
    except RuntimeError as err:
        raise InputError(f"{report}: cannot be read as a report database ({str(err).splitlines()[0]})") from None
    found = {}
    for category in database.each_category():
        name = category.name()
        if name not in rules:
            raise InputError(f"{report}: category {name} is not a rule of the deck for {cell}")
        places = []
        for item in database.each_item_per_category(category.rdb_id()):
            values = [place(value) for value in item.each_value()]
            if not values or None in values:
                raise InputError(f"{report}: an item of {name} has no place")
            places.extend(values)
        found[name] = places
    missing = [rule for rule in rules if rule not in found]
    if missing:
        raise InputError(f"{report}: rule {missing[0]} did not run on {cell}")
    return {rule: found[rule] for rule in rules}


def check_kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise InputError("PDK_ROOT is not set, so the kit cannot be found")
    if not (Path(root) / KIT).is_dir():
        raise InputError(f"{Path(root) / KIT}: kit not installed")


def check_cells(args, tops):
    rows = [name for name, row in tops if row]
    if not rows:
        return
    macros = lef_macros(args.lef)
    for name in rows:
        if name not in macros:
            raise InputError(f"{name}: a row cell with no MACRO in {' '.join(map(str, args.lef))}")
    if args.tap not in rows:
        raise InputError(f"{args.tap}: not a row cell of {args.gds}; signoff needs the tap cell in the GDS "
                         f"to place the row cells between taps")


def by_cell(items, names):
    """signoff's items grouped by the cell that they name (CELL or CELL/RULE); every top cell must have one."""
    grouped = {}
    for item in items:
        grouped.setdefault(item["name"].partition("/")[0], []).append(item)
    for name in names:
        if name not in grouped:
            raise InputError(f"{name}: signoff's report has no drc item for this top cell")
    return grouped


def kit_verdict(items):
    failed = [item for item in items if item["status"] != "pass"]
    if not failed:
        return True, "; ".join(item["text"] for item in items)
    names = ", ".join(item["name"].partition("/")[2] or item["name"] for item in failed)
    listed = " (on signoff's pending list)" if any("pending" in item for item in failed) else ""
    return False, f"{failed[0]['status']}: {names}{listed}"


def print_verdicts(names, kit, decked, words, values, listed, idle=None):
    """Prints the table and the violation lines and returns the exit status.

    idle maps a cell that is not on the template to the reason, and its template rules show as n/a."""
    idle = idle or {}
    results, table, lines = [], [], []
    for name in names + sorted(set(kit) - set(names)):
        passed, text = kit_verdict(kit[name])
        results.append((name, "kit", passed))
        table.append([name, "kit", "kit rules", text, len(results) - 1])
        for item in kit[name]:
            if item["status"] != "pass":
                rule = item["name"].partition("/")[2] or item["name"]
                lines.append((len(results) - 1, f"drc: {name}: kit: {rule}: {item['text']}"))
        places = decked.get(name, {})
        for rule in words:
            if rule in places:
                results.append((name, rule, not places[rule]))
                count = len(places[rule])
                table.append([name, rule, values[rule], f"{count} violation{'' if count == 1 else 's'}",
                              len(results) - 1])
                lines += [(len(results) - 1, f"drc: {name}: {rule}: {words[rule]} at {where}")
                          for where in places[rule]]
            elif rule in ROW_RULES and name in idle:
                table.append([name, rule, values[rule], f"not on the template: {idle[name]}", None])
    verdicts, stale = pending.judge(results, listed)
    for entry in table:
        entry[-1] = "n/a" if entry[-1] is None else verdicts[entry[-1]]
    print(tabulate(table, headers=["cell", "rule", "value", "found", "verdict"]))
    for index, line in lines:
        print(line + (" (open)" if verdicts[index] == "open" else ""))
    count = sum(1 for entry in table if entry[-1] == "n/a")
    return pending.close("drc", verdicts + ["n/a"] * count, stale, sys.stdout, count)


def run(args):
    template = load_deck_template(getattr(args, "template", "cells/template.yaml"))
    check_kit()
    spec = load_spec(args.spec, RINGS)
    deck = None
    if args.deck is not None:
        deck = DECKS / f"{args.deck}.drc"
        if not deck.is_file():
            raise InputError(f"{deck}: no such deck")
        if args.deck not in RULES:
            raise InputError(f"{deck}: esguard does not know the rules of deck {args.deck}")
    listed = pending.read_rows(args.pending, "drc")
    out = own_out(args.out)
    if inside(CONFIG, out):
        raise InputError(f"--out {out} would hold {CONFIG}, which signoff would erase")
    signoff = tool("signoff", "the kit's rules")
    if deck is not None:
        tool("klayout", "the deck")
    placed = placed_cells(args.gds, template)
    tops = [(name, reason is None) for name, reason in placed]
    check_cells(args, tops)

    # kit rules
    write_config(CONFIG, args.gds, [name for name, row in tops if row], [name for name, row in tops if not row],
                 args.lef, args.tap)
    kit = by_cell(kit_rules(signoff, CONFIG, out), [name for name, _ in tops])

    # deck rules
    decked = {}
    if deck is not None:
        with ThreadPoolExecutor(len(os.sched_getaffinity(0))) as pool:
            jobs = {name: pool.submit(run_deck, deck, args.gds, name, row, out / args.deck / f"{name}.lyrdb",
                                      template.path, args.spec, deck_rules(args.deck, row))
                    for name, row in tops}
            decked = {name: job.result() for name, job in jobs.items()}
    values = {
        "ESG.ring.w": spec["stripe_width"].text(),
        "ESG.ring.poly": "none over tap Activ",
        "ESG.nw.edge": "template band",
        "ESG.psd.edge": "template bands",
        "ESG.tap.d": spec["tap_distance"].text(),
    }
    idle = {name: reason for name, reason in placed if reason is not None} if deck is not None else {}
    return print_verdicts([name for name, _ in tops], kit, decked, RULES.get(args.deck, {}), values, listed, idle)


def add_parser(commands):
    drc = commands.add_parser("drc", help="the kit's DRC through signoff and a project deck on every top cell")
    drc.add_argument("gds")
    drc.add_argument("--deck", help="a deck of decks/, such as hardened")
    drc.add_argument("--lef", nargs="+", default=LEF, help="LEF files that hold the row cells' macros")
    drc.add_argument("--tap", default="tap_x1", help="the tap cell that signoff places the row cells between")
    drc.add_argument("--spec", default="spec/rings.yaml")
    drc.add_argument("--pending", help="pending list whose decks:drc:CELL/ITEM rows are open items")
    drc.add_argument("--out", default="build/esguard/drc")
    drc.add_argument("--template", default=argparse.SUPPRESS)
    drc.set_defaults(run=run)

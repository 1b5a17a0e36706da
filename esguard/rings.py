import math
import sys

import klayout.db as db
from tabulate import tabulate

from esguard.errors import InputError
from esguard.gds import place, read_layout, region
from esguard.nets import Nets
from esguard.pending import close, judge, read_rows
from esguard.spec import RINGS, load_deck_template, load_spec


CIRCLE_POINTS = 128
RESOLUTION = 0.001
FIRST_RADIUS = 0.25
CONTEXT = 4.0
LARGEST_GAP = 2.0
GAP_STEP = 0.1
TYPES = (("nmos", "ptap", "p-ring"), ("pmos", "ntap", "n-ring"))
NAMES = {"ptap": "p-tap", "ntap": "n-tap"}


class Cell:
    """The layers of one top cell and the regions that the checks derive from them."""

    def __init__(self, layout, cell, template):
        self.layout = layout
        self.cell = cell
        self.name = cell.name
        self.dbu = layout.dbu
        layers = template["layers"]
        get = lambda name: region(layout, cell, layers[name])
        self.activ = get("Activ")
        self.poly = get("GatPoly")
        self.cont = get("Cont")
        self.psd = get("pSD")
        self.nwell = get("NWell")
        self.layers = layers

        self.taps = {
            "ptap": (self.activ & self.psd) - self.nwell,
            "ntap": (self.activ & self.nwell) - self.psd,
        }
        gates = self.poly & self.activ
        self.channels = {
            "nmos": gates - self.nwell - self.psd,
            "pmos": gates & self.nwell & self.psd,
        }
        self.diffusion = {
            "nmos": (self.activ - self.nwell - self.psd).interacting(self.channels["nmos"]),
            "pmos": (self.activ & self.nwell & self.psd).interacting(self.channels["pmos"]),
        }
        self.tap_contacts = {kind: self.cont.inside(tap) for kind, tap in self.taps.items()}


def holes(polygons):
    found = db.Region()
    for polygon in polygons.each():
        for index in range(polygon.holes()):
            found.insert(db.Polygon(list(polygon.each_point_hole(index))))
    return found.merged()


def gaps(channel, taps, dbu):
    """The pieces that close the smallest ring of taps around the channel, or None if none closes it."""
    steps = int(round(LARGEST_GAP / GAP_STEP))
    for step in range(1, steps + 1):
        size = int(round(step * GAP_STEP / dbu))
        closed = taps.sized(size).sized(-size)
        if not channel.inside(holes(closed)).is_empty():
            bridges = []
            for piece in (closed - taps).each():
                rest = closed - db.Region(piece)
                if channel.inside(holes(rest)).is_empty():
                    bridges.append(piece.bbox())
            return bridges
    return None


def closure(cell, kind, tap, ring):
    """Channels of one device kind that lie in no hole of a tap polygon of their type, one finding a gap."""
    channels = cell.channels[kind]
    open_channels = channels.not_inside(holes(cell.taps[tap]))
    by_gap = {}
    for channel in open_channels.each():
        bridges = gaps(db.Region(channel), cell.taps[tap], cell.dbu)
        key = tuple(place(box, cell.dbu) for box in bridges) if bridges else None
        by_gap.setdefault(key, db.Region()).insert(channel)
    findings = []
    for key, stranded in by_gap.items():
        count = stranded.count()
        what = (f"{count} {kind} channel{'s' if count > 1 else ''} in {place(stranded.bbox(), cell.dbu)} "
                f"{'lie' if count > 1 else 'lies'} in no closed {ring}")
        if key:
            findings.append(f"open ring: {what}, which has a gap at {', '.join(key)}")
        else:
            findings.append(f"open ring: {what}, and no gap of up to {LARGEST_GAP} um closes one around "
                            f"{'them' if count > 1 else 'it'}")
    return channels.count(), open_channels.count(), findings


def disc(radius):
    """A polygon inscribed in the circle of the radius, in dbu, so that coverage errs on the strict side."""
    points = [db.Point(int(math.floor(radius * math.cos(2 * math.pi * index / CIRCLE_POINTS) + 0.5)),
                       int(math.floor(radius * math.sin(2 * math.pi * index / CIRCLE_POINTS) + 0.5)))
              for index in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def rounded(box, radius):
    """The points within the radius of a box, with its corners' arcs inscribed as in disc()."""
    quarter = CIRCLE_POINTS // 4
    corners = ((box.right, box.top), (box.left, box.top), (box.left, box.bottom), (box.right, box.bottom))
    points = []
    for index, (x, y) in enumerate(corners):
        for step in range(quarter + 1):
            angle = (index * quarter + step) * 2 * math.pi / CIRCLE_POINTS
            points.append(db.Point(int(math.floor(x + radius * math.cos(angle) + 0.5)),
                                   int(math.floor(y + radius * math.sin(angle) + 0.5))))
    return db.Polygon(points)


def uncovered(diffusion, contacts, radius):
    """The diffusion that lies farther than the radius from every contact."""
    reach = db.Region()
    for polygon in contacts.each():
        if polygon.is_box():
            reach.insert(rounded(polygon.bbox(), radius))
        else:
            reach.insert(db.Region(polygon).minkowski_sum(disc(radius)))
    return diffusion - reach


def farthest_from(piece, contacts, dbu):
    """farthest() for one polygon of diffusion, against the contacts within reach of it."""
    frame = piece.bbox()
    near = lambda radius: contacts.interacting(db.Region(frame.enlarged(radius, radius)))
    low, high = 0, max(1, int(round(FIRST_RADIUS / dbu)))
    while not uncovered(piece, near(high), high).is_empty():
        low, high = high, 2 * high
    reach = near(high)
    step = max(1, int(round(RESOLUTION / dbu)))
    while high - low > step:
        middle = (low + high) // 2
        if uncovered(piece, reach, middle).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu, uncovered(piece, reach, low).bbox()


def farthest(diffusion, contacts, dbu):
    """The greatest distance in um from a point of the diffusion to the nearest contact, and where it is.

    For each polygon of diffusion, the radius of the discs around the contacts is doubled until they
    cover it and then bisected to RESOLUTION, so that no disc grows much past the answer. A block repeats
    its cells, so a polygon whose neighbourhood within CONTEXT has been seen before, moved, takes that
    answer."""
    if contacts.is_empty():
        return math.inf, diffusion.bbox()
    context = int(round(CONTEXT / dbu))
    seen = {}
    worst, where = -1.0, None
    for polygon in diffusion.each():
        frame = polygon.bbox()
        origin = db.Trans(-frame.left, -frame.bottom)
        near = contacts.interacting(db.Region(frame.enlarged(context, context)))
        key = (str(polygon.transformed(origin)), tuple(sorted(str(box.transformed(origin))
                                                               for box in near.each())))
        if key in seen:
            distance, at = seen[key]
            at = at.transformed(origin.inverted())
        else:
            distance, at = farthest_from(db.Region(polygon), contacts, dbu)
            if distance < CONTEXT:
                seen[key] = (distance, at.transformed(origin))
        if distance > worst:
            worst, where = distance, at
    return worst, where


def ties(cell, spec):
    """Each tap on its rail, every NWell with an n-tap on VDD and every p-region with a p-tap on VSS."""
    nets = Nets(cell.layout, cell.cell, cell.layers, cell.taps)
    rails = spec["ties"]
    findings = []
    tied = {kind: db.Region() for kind in cell.taps}
    for kind, taps in cell.taps.items():
        for tap in taps.each():
            contacts = cell.tap_contacts[kind].interacting(db.Region(tap))
            at = place(tap.bbox(), cell.dbu)
            if contacts.is_empty():
                findings.append((kind, f"tap not tied: {NAMES[kind]} at {at} has no contact"))
                continue
            names = nets.names(kind, next(contacts.each()).bbox().center())
            if rails[kind] in names:
                tied[kind].insert(tap)
            else:
                on = ", ".join(sorted(names)) or "an unlabelled net"
                findings.append((kind, f"tap not tied: {NAMES[kind]} at {at} is on {on}, not {rails[kind]}"))

    wells = list(cell.nwell.each())
    frame = (cell.activ + cell.nwell + cell.psd + cell.poly).bbox()
    substrate = list((db.Region(frame) - cell.nwell).each())
    counts = {}
    for kind, parts, name in (("ntap", wells, "NWell"), ("ptap", substrate, "p-region")):
        held = 0
        for part in parts:
            if tied[kind].interacting(db.Region(part)).is_empty():
                findings.append((kind, f"well not tied: {name} at {place(part.bbox(), cell.dbu)} holds no "
                                       f"{NAMES[kind]} on {rails[kind]}"))
            else:
                held += 1
        counts[kind] = (held, len(parts))
    return counts, findings


def check_cell(cell, spec):
    """The rows of one cell: (item, check, measured, limit, applies, findings)."""
    rows = []
    limit = spec["tap_distance"]
    for kind, tap, ring in TYPES:
        total, stranded, findings = closure(cell, kind, tap, ring)
        rows.append((f"closure_{kind}", f"{kind} channels inside a closed {ring}",
                     f"{total - stranded} of {total}", "every channel", total > 0, findings))
    for kind, tap, ring in TYPES:
        diffusion = cell.diffusion[kind]
        item, check = f"tap_{kind}", f"{kind} diffusion to the nearest {NAMES[tap]} contact"
        if diffusion.is_empty():
            rows.append((item, check, "no diffusion", limit.text(), False, []))
            continue
        distance, where = farthest(diffusion, cell.tap_contacts[tap], cell.dbu)
        shown = "no contact" if math.isinf(distance) else f"{distance:.3f} um"
        findings = []
        if math.isinf(distance):
            findings.append(f"tap too far: {kind} diffusion at {place(where, cell.dbu)} has no {NAMES[tap]} "
                            f"contact")
        elif not limit.holds(distance):
            findings.append(f"tap too far: {kind} diffusion at {place(where, cell.dbu)} is {shown} from the "
                            f"nearest {NAMES[tap]} contact, more than {limit.value:g} um")
        rows.append((item, check, shown, limit.text(), True, findings))
    counts, findings = ties(cell, spec)
    rails = spec["ties"]
    for kind, name in (("ntap", "NWell"), ("ptap", "p-region")):
        held, total = counts[kind]
        mine = [text for which, text in findings if which == kind]
        rows.append((f"tie_{kind}", f"each {name} and {NAMES[kind]} tied to {rails[kind]}",
                     f"{held} of {total} {name}", "every one", True, mine))
    return rows


def run(gds, spec_path, template_path, pending=None, out=sys.stdout):
    spec = load_spec(spec_path, RINGS)
    template = load_deck_template(template_path)
    layout, tops = read_layout(gds)
    rows = read_rows(pending, "rings")

    results = []
    for top in tops:
        cell = Cell(layout, top, template)
        for item, check, measured, limit, applies, findings in check_cell(cell, spec):
            results.append((cell.name, item, check, measured, limit, applies, findings))
    verdicts, stale = judge([(cell, item, not findings) for cell, item, *_, findings in results], rows)

    for name in [top.name for top in tops]:
        table = [(check, measured, limit, verdict if applies else "n/a")
                 for (cell, _, check, measured, limit, applies, _), verdict in zip(results, verdicts)
                 if cell == name]
        print(f"rings: {name}", file=out)
        print(tabulate(table, headers=("check", "measured", "limit", "verdict")), file=out)
        print(file=out)
    for (cell, item, *_, findings), verdict in zip(results, verdicts):
        for finding in findings:
            print(f"rings: {cell}: {item}: {finding}{' (open)' if verdict == 'open' else ''}",
                  file=out)
    idle = sum(1 for *_, applies, _ in results if not applies)
    return close("rings", verdicts, stale, out, idle)

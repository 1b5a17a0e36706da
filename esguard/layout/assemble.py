import math

import klayout.db as db

from esguard.errors import InputError


DBU = 0.001
DEVICE_LAYERS = ("Activ", "GatPoly", "Cont", "Metal1")


def units(value):
    return int(round(value / DBU))


def box(x1, y1, x2, y2):
    return db.Box(units(min(x1, x2)), units(min(y1, y2)), units(max(x1, x2)), units(max(y1, y2)))


def to_um(b):
    return (b.left * DBU, b.bottom * DBU, b.right * DBU, b.top * DBU)


class Device:
    """A placed device, with the places that wires attach to, in um."""

    def __init__(self, spec, shapes):
        self.spec = spec
        self.shapes = shapes
        active = shapes["Activ"]
        poly = shapes["GatPoly"]
        gates = (poly & active).merged()
        self.active = to_um(active.bbox())
        self.gates = sorted(to_um(g.bbox()) for g in gates.each())
        contacts = (shapes["Cont"] & active).merged()
        columns = {}
        for c in contacts.each():
            b = c.bbox()
            columns.setdefault(b.center().x, []).append(b)
        self.sd = [x * DBU for x in sorted(columns)]
        metal = shapes["Metal1"].merged()
        self._metal = metal
        self.gate_contacts = sorted(to_um(c.bbox()) for c in (shapes["Cont"] - active).each())

    @property
    def gate_x(self):
        return [(g[0] + g[2]) / 2 for g in self.gates]

    def _pad_over(self, x, y):
        point = db.Box(units(x) - 1, units(y) - 1, units(x) + 1, units(y) + 1)
        for polygon in self._metal.each():
            if polygon.bbox().overlaps(point) or polygon.bbox().contains(point.center()):
                return to_um(polygon.bbox())
        raise InputError(f"device {self.spec.name}: no Metal1 at ({x:.3f}, {y:.3f})")

    def sd_pad(self, index):
        """Metal1 over the index-th source/drain column, left to right."""
        y = (self.active[1] + self.active[3]) / 2
        return self._pad_over(self.sd[index], y)

    def gate_pad(self, index=0):
        """Metal1 over the gate contact of the index-th finger."""
        contact = self.gate_contacts[index]
        return self._pad_over((contact[0] + contact[2]) / 2, (contact[1] + contact[3]) / 2)


class CellBuilder:
    """What layout.py draws with: the template, the placed devices and the wires."""

    def __init__(self, sources, template, device_gds):
        self.sources = sources
        self.template = template
        self.name = sources.name
        self.sites = sources.sites
        self.width = round(sources.sites * template.site_width, 6)
        self.height = template.height
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(sources.name)
        self.layers = {name: self.layout.layer(*template.layer(name)) for name in template["layers"]}
        self.devices = {}
        self.pins = []
        self.nodes = []
        self._place_devices(device_gds)

    # template geometry

    def inner_contact_x(self):
        pitch = self.template.site_width
        count = self.sites
        first, last = 0, count - 1
        limit = self.template["contacts"]["inner_max_pitch"]
        if last == first:
            return [pitch / 2]
        chosen = self.sources.inner_sites
        if chosen is not None:
            chosen = sorted(set(chosen))
            if chosen[0] != first or chosen[-1] != last:
                raise InputError(f"{self.name}: INNER_CONTACT_SITES must hold the first and last site")
            gaps = [(b - a) * pitch for a, b in zip(chosen, chosen[1:])]
            if max(gaps) > limit + 1e-9:
                raise InputError(f"{self.name}: inner-stripe contacts {max(gaps):.2f} um apart, "
                                 f"more than {limit} um")
            return [(index + 0.5) * pitch for index in chosen]
        intervals = 1
        while True:
            chosen = sorted({round(first + i * (last - first) / intervals) for i in range(intervals + 1)})
            gaps = [(b - a) * pitch for a, b in zip(chosen, chosen[1:])]
            if max(gaps) <= limit + 1e-9:
                break
            intervals += 1
        return [(index + 0.5) * pitch for index in chosen]

    def rail_contact_x(self):
        pitch = self.template["contacts"]["rail_pitch"]
        count = int(math.floor(self.width / pitch + 1e-9))
        return [(index + 0.5) * pitch for index in range(count)]

    def rows(self):
        t = self.template
        half = t["ring"]["stripe_width"] / 2
        return {
            "vss": t["rails"]["vss_y"],
            "vdd": t["rails"]["vdd_y"],
            "p_rail": (t["rails"]["vss_y"] - half, t["rails"]["vss_y"] + half),
            "n_rail": (t["rails"]["vdd_y"] - half, t["rails"]["vdd_y"] + half),
            "p_inner": t["ring"]["p_inner"],
            "n_inner": t["ring"]["n_inner"],
            "nmos": t["zones"]["nmos"],
            "pmos": t["zones"]["pmos"],
        }

    # drawing

    def add(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layers[layer]).insert(box(x1, y1, x2, y2))

    def metal1(self, x1, y1, x2, y2):
        self.add("Metal1", x1, y1, x2, y2)

    def poly(self, x1, y1, x2, y2):
        self.add("GatPoly", x1, y1, x2, y2)

    def activ(self, x1, y1, x2, y2):
        self.add("Activ", x1, y1, x2, y2)

    def contact(self, x, y):
        half = self.template["contacts"]["size"] / 2
        self.add("Cont", x - half, y - half, x + half, y + half)

    def tunnel(self, track, x1, x2, contacts):
        """A GatPoly underpass on a tunnel track between the inner stripes, with contacts up to Metal1."""
        t = self.template["tunnels"]
        y = t["tracks"][track]
        half = t["poly_width"] / 2
        pad = t["pad"] / 2
        self.poly(x1, y - half, x2, y + half)
        for x in contacts:
            if not x1 - 1e-9 <= x <= x2 + 1e-9:
                raise InputError(f"{self.name}: tunnel contact at {x} is off its underpass")
            self.poly(x - pad, y - pad, x + pad, y + pad)
            self.contact(x, y)

    def metal2_net(self, y, xs, turned=()):
        """A horizontal Metal2 line at y joining vias on the vertical straps at xs.

        The Metal1 pad of a via has its ends above and below the via, or, for the xs also listed in
        turned, beside it along the line, where a via sits on a gate-contact pad and a taller pad would
        come too near the source and drain pads."""
        if len(xs) < 2:
            raise InputError(f"{self.name}: a Metal2 line at y = {y} needs two vias or more")
        stray = [x for x in turned if x not in xs]
        if stray:
            raise InputError(f"{self.name}: turned pads at {stray} have no via on the line at y = {y}")
        m2 = self.template["metal2"]
        half = m2["via_size"] / 2
        pad_w, pad_h = m2["metal1_pad"]
        for x in xs:
            w, h = (pad_h, pad_w) if x in turned else (pad_w, pad_h)
            self.add("Via1", x - half, y - half, x + half, y + half)
            self.metal1(x - w / 2, y - h / 2, x + w / 2, y + h / 2)
        reach = half + m2["endcap"]
        self.add("Metal2", min(xs) - reach, y - m2["width"] / 2, max(xs) + reach, y + m2["width"] / 2)

    def strap(self, x, y1, y2):
        """A vertical Metal1 strap as wide as a contact, centred on x."""
        half = self.template["contacts"]["size"] / 2
        self.metal1(x - half, y1, x + half, y2)

    def pads(self, column, index):
        """The Metal1 pads over the index-th source/drain contacts of devices MN<column> and MP<column>."""
        return self.device("MN" + column).sd_pad(index), self.device("MP" + column).sd_pad(index)

    def to_rails(self, column, index):
        """Joins the index-th contacts of column's NMOS to the VSS rail and of its PMOS to the VDD rail."""
        n, p = self.pads(column, index)
        rows = self.rows()
        self.metal1(n[0], rows["vss"], n[2], n[3])
        self.metal1(p[0], p[1], p[2], rows["vdd"])

    def escape(self, x, n, p):
        """A drain strap at x from the NMOS pad n to the PMOS pad p, bridged to both pads."""
        half = self.template["contacts"]["size"] / 2
        for pad in (n, p):
            self.metal1(min(pad[0], x - half), pad[1], max(pad[2], x + half), pad[3])
        self.strap(x, n[1], p[3])

    def tunnel_y(self, track):
        return self.template["tunnels"]["tracks"][track]

    def text(self, name, x, y):
        self.cell.shapes(self.layers["Metal1.text"]).insert(db.Text(name, db.Trans(units(x), units(y))))

    def pin(self, name, x1, y1, x2, y2):
        if name not in self.sources.ports:
            raise InputError(f"{self.name}: pin {name} is not a port of the schematic")
        self.metal1(x1, y1, x2, y2)
        self.add("Metal1.pin", x1, y1, x2, y2)
        self.text(name, (x1 + x2) / 2, (y1 + y2) / 2)
        self.pins.append((name, (x1, y1, x2, y2)))

    def node(self, name, x, y):
        """Labels an internal storage node on its Metal1, for the decks."""
        self.text(name, x, y)
        self.nodes.append((name, (x, y)))

    def device(self, name):
        try:
            return self.devices[name]
        except KeyError:
            raise InputError(f"{self.name}: no device {name} in DEVICES") from None

    # stages

    def _place_devices(self, device_gds):
        zones = self.template["zones"]
        cache = {}
        for spec in self.sources.devices:
            if spec.key not in cache:
                source = db.Layout()
                source.read(str(device_gds[spec.key]))
                top = source.cell(spec.key)
                if top is None:
                    raise InputError(f"device GDS {device_gds[spec.key]} has no cell {spec.key}")
                regions = {}
                for layer in DEVICE_LAYERS:
                    number, datatype = self.template.layer(layer)
                    index = source.find_layer(number, datatype)
                    region = db.Region()
                    if index is not None:
                        region = db.Region(top.begin_shapes_rec(index))
                        if abs(source.dbu - DBU) > 1e-12:
                            region = region.transformed(db.ICplxTrans(source.dbu / DBU))
                    regions[layer] = region.merged()
                if regions["Activ"].is_empty() or regions["GatPoly"].is_empty():
                    raise InputError(f"device GDS {device_gds[spec.key]} holds no transistor")
                cache[spec.key] = regions
            regions = cache[spec.key]
            active = regions["Activ"].bbox()
            gates = sorted((regions["GatPoly"] & regions["Activ"]).merged().each(),
                           key=lambda p: p.bbox().left)
            gate_x = gates[0].bbox().center().x
            if spec.kind == "nmos":
                dy = units(zones["nmos"][0]) - active.bottom
            else:
                dy = units(zones["pmos"][1]) - active.top
            move = db.Trans(units(spec.x) - gate_x, dy)
            placed = {layer: region.transformed(move) for layer, region in regions.items()}
            left, right = placed["Activ"].bbox().left, placed["Activ"].bbox().right
            clearance = units(zones["side_clearance"])
            if left < clearance or right > units(self.width) - clearance:
                raise InputError(f"{self.name}: device {spec.name} has Activ from {left * DBU:.3f} to "
                                 f"{right * DBU:.3f} um, closer than {zones['side_clearance']} um to a cell edge")
            for layer, region in placed.items():
                self.cell.shapes(self.layers[layer]).insert(region)
            self.devices[spec.name] = Device(spec, placed)

    def draw_template(self):
        t = self.template
        w, h = self.width, self.height
        rows = self.rows()
        half = t["ring"]["stripe_width"] / 2
        rail = t["rails"]["width"] / 2

        self.add("prBoundary", 0, 0, w, h)
        self.metal1(0, rows["vss"] - rail, w, rows["vss"] + rail)
        self.metal1(0, rows["vdd"] - rail, w, rows["vdd"] + rail)
        self.add("Metal1.pin", 0, rows["vss"] - rail, w, rows["vss"] + rail)
        self.add("Metal1.pin", 0, rows["vdd"] - rail, w, rows["vdd"] + rail)
        self.text("VSS", w / 2, rows["vss"])
        self.text("VDD", w / 2, rows["vdd"])
        self.pins.append(("VSS", (0, rows["vss"] - rail, w, rows["vss"] + rail)))
        self.pins.append(("VDD", (0, rows["vdd"] - rail, w, rows["vdd"] + rail)))

        # rings
        p_low, p_high = rows["p_rail"][0], rows["p_inner"][1]
        n_low, n_high = rows["n_inner"][0], rows["n_rail"][1]
        if self.sources.ring == "column":
            self.activ(-half, p_low, w + half, p_high)
            self.activ(-half, n_low, w + half, n_high)
        else:
            for y1, y2 in (rows["p_rail"], rows["p_inner"], rows["n_inner"], rows["n_rail"]):
                self.activ(-half, y1, w + half, y2)
            for x in (0, w):
                self.activ(x - half, p_low, x + half, p_high)
                self.activ(x - half, n_low, x + half, n_high)

        # contacts under the rails and on the inner stripes
        for x in self.rail_contact_x():
            self.contact(x, rows["vss"])
            self.contact(x, rows["vdd"])
        pad_w, pad_h = t["contacts"]["inner_pad"]
        for x in self.inner_contact_x():
            for y1, y2 in (rows["p_inner"], rows["n_inner"]):
                y = (y1 + y2) / 2
                self.contact(x, y)
                self.metal1(x - pad_w / 2, y - pad_h / 2, x + pad_w / 2, y + pad_h / 2)

        # pSD over the p+ ring and the PMOS half
        psd = t["psd"]
        side = psd["side_half_width"]
        self.add("pSD", -side, rows["vss"] - psd["rail_half_height"], w + side,
                 rows["vss"] + psd["rail_half_height"])
        self.add("pSD", -side, psd["p_inner"][0], w + side, psd["p_inner"][1])
        if self.sources.ring == "column":
            self.add("pSD", -side, rows["vss"], w + side, psd["p_inner"][1])
        else:
            for x in (0, w):
                self.add("pSD", x - side, rows["vss"], x + side, psd["p_inner"][1])
        if any(spec.kind == "pmos" for spec in self.sources.devices):
            inset = psd["pmos_inset"]
            self.add("pSD", inset, psd["pmos"][0], w - inset, psd["pmos"][1])

        nwell = t["nwell"]
        self.add("NWell", -nwell["overhang"], nwell["bottom"], w + nwell["overhang"], nwell["top"])

    def finish(self):
        for layer in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "pSD", "NWell", "Metal1.pin"):
            shapes = self.cell.shapes(self.layers[layer])
            merged = db.Region(shapes).merged()
            shapes.clear()
            shapes.insert(merged)
        grid = units(self.template["grid"])
        for layer in self.layers.values():
            for shape in self.cell.shapes(layer).each():
                if shape.is_text():
                    continue
                for point in shape.polygon.each_point_hull():
                    if point.x % grid or point.y % grid:
                        raise InputError(f"{self.name}: shape off the {self.template['grid']} um grid "
                                         f"at ({point.x * DBU:.3f}, {point.y * DBU:.3f})")


def build_layout(sources, template, device_gds):
    builder = CellBuilder(sources, template, device_gds)
    builder.draw_template()
    try:
        sources.draw(builder)
    except InputError:
        raise
    except Exception as err:
        raise InputError(f"{sources.folder}/layout.py: draw failed: {type(err).__name__}: {err}") from None
    builder.finish()
    return builder

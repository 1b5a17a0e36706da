import klayout.db as db

from esguard.gds import texts


class Nets:
    """Nets of a top cell through Cont, Metal1, Via1 and Metal2 and the given diffusion regions, which
    connect to Metal1 through Cont; the nets are named by the Metal1 labels."""

    def __init__(self, layout, top, layers, diffusions):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        make = lambda name: self.l2n.make_layer(layout.layer(*layers[name]), name)
        metal1 = make("Metal1")
        pins = make("Metal1.pin")
        cont = make("Cont")
        via1 = make("Via1")
        metal2 = make("Metal2")
        labels = self.l2n.make_text_layer(layout.layer(*layers["Metal1.text"]), "labels")
        self.layers = {}
        for name, region in diffusions.items():
            self.l2n.register(region, name)
            self.layers[name] = region
            self.l2n.connect(region)
            self.l2n.connect(region, cont)
        for layer in (metal1, pins, cont, via1, metal2):
            self.l2n.connect(layer)
        self.l2n.connect(cont, metal1)
        self.l2n.connect(metal1, pins)
        self.l2n.connect(metal1, via1)
        self.l2n.connect(via1, metal2)
        self.l2n.connect(metal1, labels)
        self.l2n.extract_netlist()

        # labels by net, and the nets that carry each label
        self.named = {}
        self.labelled = {}
        for text, x, y in texts(layout, top, layers["Metal1.text"]):
            net = self.l2n.probe_net(metal1, db.Point(x, y))
            if net is not None:
                self.named.setdefault(net.cluster_id, set()).add(text)
                self.labelled.setdefault(text, {})[net.cluster_id] = net

    def names(self, layer, point):
        """The labels of the net of a diffusion region at a point inside it."""
        net = self.l2n.probe_net(self.layers[layer], point)
        if net is None:
            return set()
        return self.named.get(net.cluster_id, set())

    def shapes(self, net, layer):
        """The polygons of a diffusion region that belong to a net."""
        return self.l2n.shapes_of_net(net, self.layers[layer], True).merged()

# ============================================================================
# layout.py               unit devices and nets extracted from a GDS cell
# ============================================================================
from dataclasses import dataclass, field
from fractions import Fraction

import klayout.db as db

from matchcells.tech import get_tech
from matchcells.views.gds import read_cell

CENTROID_LIMIT_NM = 5
SUPPLIES = {"VDD", "VSS", "B"}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
STACK = [("Cont", "Metal1"), ("Metal1", "Via1"), ("Via1", "Metal2"), ("Metal2", "Via2"),
         ("Via2", "Metal3"), ("Metal3", "Via3"), ("Via3", "Metal4"), ("Metal4", "Via4"),
         ("Via4", "Metal5"), ("Metal5", "TopVia1"), ("TopVia1", "TopMetal1"),
         ("MIM", "Vmim"), ("Vmim", "TopMetal1")]


class CheckError(RuntimeError):
    pass


@dataclass
class Unit:
    kind: str
    size: tuple
    key: tuple
    box: db.Box
    island: tuple = None

    @property
    def nets(self):
        names = set()
        for part in self.key:
            names.update(part if isinstance(part, frozenset) else {part})
        return names

    @property
    def centre(self):
        return (Fraction(self.box.left + self.box.right, 2), Fraction(self.box.bottom + self.box.top, 2))


@dataclass
class Line:
    what: str
    text: str
    ok: bool

    def __str__(self):
        return f"{self.what:<6} {self.text}  {'PASS' if self.ok else 'FAIL'}"


@dataclass
class Report:
    """Lines of one check; sets holds (box, counts) of every matched set found.

    box is (left, bottom, right, top) in nm around the set's units, and counts holds
    the units of each of its groups.
    """

    cell: str
    lines: list = field(default_factory=list)
    sets: list = field(default_factory=list)

    @property
    def ok(self):
        return bool(self.lines) and all(line.ok for line in self.lines)


# layout reading
def load(path, cell_name=None):
    return read_cell(path, cell_name, CheckError)


def drawn(layout, cell, tech, name, purpose="drawing"):
    """Merged shapes of one layer under cell; empty when the layout lacks the layer."""
    index = layout.find_layer(*tech.layer(name, purpose))
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()


def _index(layout, tech, name, purpose="drawing"):
    layer, datatype = tech.layer(name, purpose)
    index = layout.find_layer(layer, datatype)
    return layout.layer(layer, datatype) if index is None else index


def extract(layout, cell, tech=None):
    """Unit devices with their terminal nets, from the drawn layers and the port labels."""
    tech = tech or get_tech()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    names = ["Activ", "GatPoly", "Cont", "pSD", "MIM", "Vmim", "Via1", "Via2", "Via3", "Via4", "TopVia1"]
    regions = {name: l2n.make_polygon_layer(_index(layout, tech, name), name) for name in names + METALS}
    texts = {name: l2n.make_text_layer(_index(layout, tech, name, "text"), f"{name}_text") for name in METALS}

    gate = regions["Activ"] & regions["GatPoly"]
    diffusion = regions["Activ"] - regions["GatPoly"]
    layers = {
        "nmos": (gate - regions["pSD"], diffusion - regions["pSD"]),
        "pmos": (gate & regions["pSD"], diffusion & regions["pSD"]),
    }
    for kind, (gates, sd) in layers.items():
        l2n.register(gates, f"{kind}_gate")
        l2n.register(sd, f"{kind}_sd")
        extractor = db.DeviceExtractorMOS3Transistor(kind.upper())
        l2n.extract_devices(extractor, {"SD": sd, "G": gates, "P": regions["GatPoly"]})
    l2n.extract_devices(db.DeviceExtractorCapacitor("MIM", 1.0), {"P1": regions["MIM"], "P2": regions["Metal5"]})

    for lower, upper in STACK:
        l2n.connect(regions[lower], regions[upper])
    for kind, (gates, sd) in layers.items():
        l2n.connect(sd)
        l2n.connect(sd, regions["Cont"])
    l2n.connect(regions["GatPoly"])
    l2n.connect(regions["GatPoly"], regions["Cont"])
    for name in METALS + ["MIM"]:
        l2n.connect(regions[name])
    for name in METALS:
        l2n.connect(regions[name], texts[name])
    l2n.extract_netlist()
    netlist = l2n.netlist()
    netlist.flatten()
    circuit = netlist.circuit_by_name(cell.name)
    if circuit is None:
        raise CheckError(f"{cell.name}: no circuit after extraction")

    outlines = {"nmos": layers["nmos"][0].merged(), "pmos": layers["pmos"][0].merged(),
                "cap": regions["MIM"].merged()}
    islands = regions["Activ"].merged()
    units = []
    for device in circuit.each_device():
        device_class = device.device_class()
        nets = {}
        for terminal in device_class.terminal_definitions():
            net = device.net_for_terminal(terminal.id())
            nets[terminal.name] = net.expanded_name() if net is not None else f"?{device.id()}"
        params = {p.name: device.parameter(p.id()) for p in device_class.parameter_definitions()}
        point = device.trans.disp
        point = db.Point(int(round(point.x / layout.dbu)), int(round(point.y / layout.dbu)))
        if device_class.name == "MIM":
            kind, size = "cap", (round(params["A"], 4), round(params["P"], 4))
            key = (nets["A"], nets["B"])
        else:
            kind = device_class.name.lower()
            size = (round(params["W"], 4), round(params["L"], 4))
            key = (nets["G"], frozenset((nets["S"], nets["D"])))
        box = _outline_at(outlines[kind], point)
        if box is None:
            raise CheckError(f"{cell.name}: no {kind} outline under the device at {point}")
        island = None
        if kind != "cap":
            island = _outline_at(islands, point)
            if island is None:
                raise CheckError(f"{cell.name}: no Activ under the {kind} device at {point}")
            island = (island.left, island.bottom, island.right, island.top)
        units.append(Unit(kind, size, key, box, island))
    return units, l2n


def _outline_at(region, point):
    probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    hits = region.interacting(probe)
    if hits.count() != 1:
        return None
    return hits.bbox()


# unit classes
def is_dummy(unit):
    nets = unit.nets
    return len(nets) == 1 and next(iter(nets)) in SUPPLIES


def is_shorted(unit):
    return unit.kind != "cap" and len(unit.key[1]) == 1 and not is_dummy(unit)


def bbox(units):
    box = db.Box()
    for unit in units:
        box += unit.box
    return box


def centroid(units):
    xs = sum(unit.centre[0] for unit in units)
    ys = sum(unit.centre[1] for unit in units)
    return xs / len(units), ys / len(units)


# port labels
def port_labels(layout, cell, tech=None):
    """Names of the texts on the metal text layers of a cell and its children."""
    tech = tech or get_tech()
    names = set()
    for name in METALS:
        index = layout.find_layer(*tech.layer(name, "text"))
        if index is not None:
            names.update(text.string for text in db.Texts(cell.begin_shapes_rec(index)).each())
    return names

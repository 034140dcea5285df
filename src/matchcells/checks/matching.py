# ============================================================================
# matching.py             layout matching checker read from GDS
# ============================================================================
import argparse
import sys
from collections import Counter
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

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
    cell: str
    lines: list = field(default_factory=list)

    @property
    def ok(self):
        return bool(self.lines) and all(line.ok for line in self.lines)


# layout reading
def load(path, cell_name=None):
    return read_cell(path, cell_name, CheckError)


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


def _differ(key_a, key_b):
    return sum(1 for a, b in zip(key_a, key_b) if a != b)


def _share_end(a, b):
    """MOS groups on one gate must also share an end, as a mirror's branches share the source.

    Without it every device on a tie-off gate (VDD, say) would join one set.
    """
    if a[0] == "cap":
        return True
    (gate_a, ends_a), (gate_b, ends_b) = a[2], b[2]
    return gate_a != gate_b or bool(ends_a & ends_b)


def _pair(key_a, key_b):
    """Two MOS groups with their own gates whose source/drain nets meet in one net."""
    (gate_a, ends_a), (gate_b, ends_b) = key_a, key_b
    return gate_a != gate_b and len(ends_a & ends_b) == 1


def _crossed(key_a, key_b, net):
    """Two groups meeting on net, each with its gate on the other's own end."""
    (gate_a, ends_a), (gate_b, ends_b) = key_a, key_b
    return _pair(key_a, key_b) and gate_a in ends_b - {net} and gate_b in ends_a - {net}


def _pairings(alone):
    """Differential pairs among lone MOS groups, and the groups that pair in more than one way.

    Returns the pairs and a list of (family, nets, keys) that no single pairing explains.
    """
    meeting = {}
    for key in alone:
        if key[0] != "cap":
            for net in sorted(key[2][1]):
                meeting.setdefault((key[:2], key[3], net), []).append(key)

    proposed = []
    unsure = []
    for (family, place, net), candidates in meeting.items():
        if len(candidates) == 2:
            if _pair(candidates[0][2], candidates[1][2]):
                proposed.append((net, tuple(candidates)))
            continue
        if len(candidates) < 2:
            continue

        # More than two groups on one net pair only where they are cross-coupled, as
        # in latches and SRAM cells. Pairing them by the common net alone would chain
        # every device on a supply into one set.
        crossed = [(a, b) for i, a in enumerate(candidates) for b in candidates[i + 1:]
                   if _crossed(a[2], b[2], net)]
        uses = Counter(key for pair in crossed for key in pair)
        taken = [pair for pair in crossed if uses[pair[0]] == uses[pair[1]] == 1]
        proposed.extend((net, pair) for pair in taken)
        left = [key for key in candidates if not any(key in pair for pair in taken)]
        if len(left) > 1:
            unsure.append((family, [net], left))

    # a group that pairs on two nets joins neither pair
    uses = Counter(key for _, pair in proposed for key in pair)
    pairs = [pair for _, pair in proposed if uses[pair[0]] == uses[pair[1]] == 1]
    tangled = {}
    for net, pair in proposed:
        if uses[pair[0]] > 1 or uses[pair[1]] > 1:
            nets, keys = tangled.setdefault((pair[0][:2], pair[0][3]), ([], []))
            nets.append(net)
            keys.extend(key for key in pair if key not in keys)
    unsure.extend((family, sorted(set(nets)), keys) for (family, _), (nets, keys) in tangled.items())
    return pairs, unsure


def matched_sets(units, rings=None, unsure=None):
    """Groups of one kind and size joined into matched sets, each set a list of (key, units).

    rings maps id(unit) to the guard ring around a MOS unit. Units in different rings
    belong to different parts of a block, so they never join one set. Lone groups that
    pair in more than one way are appended to unsure as (family, nets, groups), each
    group a (key, units).
    """
    rings = rings or {}
    groups = {}
    for unit in units:
        if is_dummy(unit) or is_shorted(unit):
            continue
        place = None if unit.kind == "cap" else rings.get(id(unit))
        groups.setdefault((unit.kind, unit.size, unit.key, place), []).append(unit)

    keys = list(groups)
    boxes = {key: _bbox(groups[key]) for key in keys}
    parent = {key: key for key in keys}

    def find(key):
        while parent[key] != key:
            key = parent[key]
        return key

    def join(a, b):
        parent[find(a)] = find(b)

    kin = [(a, b) for i, a in enumerate(keys) for b in keys[i + 1:] if a[:2] == b[:2] and a[3] == b[3]]

    # one terminal apart
    for a, b in kin:
        if _differ(a[2], b[2]) == 1 and _share_end(a, b):
            join(a, b)

    # A differential pair differs in gate and drain, so it is joined on its common
    # source wherever its groups sit. Groups already in a set above are left out, to
    # keep a mirror or a switch from pairing with a device in series of the same size.
    counts = Counter(find(key) for key in keys)
    alone = [key for key in keys if counts[find(key)] == 1]
    pairs, doubtful = _pairings(alone)
    for a, b in pairs:
        join(a, b)

    # interleaved groups, and capacitor groups of one array
    arrays = _arrays([unit for unit in units if unit.kind == "cap"])
    for a, b in kin:
        same_array = a[0] == "cap" and arrays[id(groups[a][0])] == arrays[id(groups[b][0])]
        if boxes[a].overlaps(boxes[b]) or same_array:
            join(a, b)

    # groups interleaved into one set need no pairing
    if unsure is not None:
        unsure.extend((family, nets, [(key, groups[key]) for key in members])
                      for family, nets, members in doubtful if len({find(key) for key in members}) > 1)

    sets = {}
    for key in keys:
        sets.setdefault(find(key), []).append(key)
    return [[(key, groups[key]) for key in members] for members in sets.values() if len(members) > 1]


def split_sets(units, rings, sets):
    """Sets found with the rings ignored whose groups find no partner in their own ring.

    sets are the matched sets of the same units with the rings in place. Returns
    (set, number of rings) for each set split this way.
    """
    if not rings:
        return []
    paired = {id(unit) for members in sets for _, group in members for unit in group}
    found = []
    for members in matched_sets(units):
        inside = [unit for _, group in members for unit in group]
        places = {rings.get(id(unit)) for unit in inside}
        if len(places) > 1 and any(id(unit) not in paired for unit in inside):
            found.append((members, len(places)))
    return found


def _arrays(units):
    """{id(unit): (size, array)} of capacitor units, taking units within one unit side as one array.

    Capacitor groups with separate plates share no net, so the array they sit in,
    dummies included, is what ties them into one set.
    """
    found = {}
    for size in {unit.size for unit in units}:
        members = [unit for unit in units if unit.size == size]
        reach = min(min(unit.box.width(), unit.box.height()) for unit in members) // 2
        region = db.Region()
        for unit in members:
            region.insert(unit.box.enlarged(reach, reach))
        outlines = list(region.merged().each())
        for unit in members:
            found[id(unit)] = (size, next(i for i, outline in enumerate(outlines)
                                          if outline.inside(unit.box.center())))
    return found


def _bbox(units):
    box = db.Box()
    for unit in units:
        box += unit.box
    return box


def centroid(units):
    xs = sum(unit.centre[0] for unit in units)
    ys = sum(unit.centre[1] for unit in units)
    return xs / len(units), ys / len(units)


def spread_nm(centres, dbu):
    """Largest distance between any two group centroids, in nm."""
    worst = Fraction(0)
    for i, (xa, ya) in enumerate(centres):
        for xb, yb in centres[i + 1:]:
            worst = max(worst, (xa - xb) ** 2 + (ya - yb) ** 2)
    return float(worst) ** 0.5 * dbu * 1000


def _label(key):
    parts = []
    for part in key:
        parts.append(",".join(sorted(part)) if isinstance(part, frozenset) else part)
    return "/".join(parts)


# array perimeter
MAX_SITES_PER_UNIT = 4


def _pitch(values):
    """Most common gap between neighbouring distinct coordinates."""
    gaps = {}
    for a, b in zip(values, values[1:]):
        gaps[b - a] = gaps.get(b - a, 0) + 1
    return max(gaps, key=lambda gap: (gaps[gap], gap))


def lattice(units):
    """Columns, rows and site map of the lattice the units sit on, or a reason it has none.

    Units are snapped to the nearest site, so a small shift of one unit is left to the
    centroid check rather than breaking the lattice.
    """
    xs = sorted({unit.centre[0] for unit in units})
    ys = sorted({unit.centre[1] for unit in units})
    pitch_x = _pitch(xs) if len(xs) > 1 else None
    pitch_y = _pitch(ys) if len(ys) > 1 else None
    if pitch_x is None or pitch_y is None:
        return "fewer than two columns or rows"
    columns = int(round((xs[-1] - xs[0]) / pitch_x)) + 1
    rows = int(round((ys[-1] - ys[0]) / pitch_y)) + 1
    if columns * rows > MAX_SITES_PER_UNIT * len(units):
        return f"{columns}x{rows} sites for {len(units)} units"
    sites = {}
    for unit in units:
        c = (unit.centre[0] - xs[0]) / pitch_x
        r = (unit.centre[1] - ys[0]) / pitch_y
        site = (int(round(c)), int(round(r)))
        if abs(c - site[0]) > Fraction(1, 4) or abs(r - site[1]) > Fraction(1, 4):
            return f"a unit at ({float(unit.centre[0]):g}, {float(unit.centre[1]):g}) dbu lies between sites"
        if site in sites:
            return f"two units share site {site}"
        sites[site] = unit
    return columns, rows, sites


def check_array(units):
    size = units[0].size
    shape = lattice(units)
    if isinstance(shape, str):
        return Line("array", f"cap A={size[0]:g}: no regular lattice ({shape})", False)
    columns, rows, sites = shape
    perimeter = {(c, r) for c in range(columns) for r in range(rows)
                 if c in (0, columns - 1) or r in (0, rows - 1)}
    empty_edge = sorted(site for site in perimeter if site not in sites)
    active_edge = sorted(site for site in perimeter if site in sites and not is_dummy(sites[site]))
    empty_inner = sorted((c, r) for c in range(1, columns - 1) for r in range(1, rows - 1)
                         if (c, r) not in sites)
    held = len(perimeter) - len(empty_edge) - len(active_edge)
    text = f"cap A={size[0]:g}: {columns}x{rows} sites, perimeter dummies {held}/{len(perimeter)}"
    if empty_edge:
        text += f", no dummy at {empty_edge[:4]}"
    if active_edge:
        text += f", active units on the edge at {active_edge[:4]}"
    if empty_inner:
        text += f", empty inner sites {empty_inner[:4]}"
    return Line("array", text, not (empty_edge or active_edge or empty_inner))


def check_row_ends(units):
    """Every row of MOS units of one size starts and ends with a dummy."""
    rows = {}
    for unit in units:
        rows.setdefault(unit.centre[1], []).append(unit)
    bad = []
    for y, row in rows.items():
        row.sort(key=lambda unit: unit.centre[0])
        if not (is_dummy(row[0]) and is_dummy(row[-1])):
            bad.append(y)
    unit = units[0]
    text = (f"{unit.kind} W={unit.size[0]:g} L={unit.size[1]:g}: {len(rows)} rows, dummies at both ends "
            f"of {len(rows) - len(bad)}")
    return Line("array", text, not bad)


# guard rings
def _ring_like(polygon):
    """A closed loop, or an open one that encloses far less area than its box."""
    box = polygon.bbox()
    return polygon.holes() > 0 or (min(box.width(), box.height()) > 0
                                   and polygon.area() < 0.5 * box.area())


def _openings(polygons):
    """The areas that the holes of polygons enclose."""
    region = db.Region()
    for polygon in polygons:
        for hole in range(polygon.holes()):
            region.insert(db.Polygon(list(polygon.each_point_hole(hole))))
    return region


def ring_places(units, openings):
    """{id(unit): index of the closed ring opening around it} for MOS units inside one."""
    places = {}
    for unit in units:
        if unit.kind == "cap":
            continue
        for index, opening in enumerate(openings):
            if opening.interacting(db.Region(unit.box)).count():
                places[id(unit)] = index
                break
    return places


def check_rings(layout, cell, units, tech=None, openings=None):
    """Lines on every ring; the openings of the closed ones are appended to openings."""
    tech = tech or get_tech()
    region = {}
    for name in ("Activ", "GatPoly", "Metal1"):
        index = layout.find_layer(*tech.layer(name))
        region[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()
    taps = region["Activ"].not_interacting(region["GatPoly"])
    gates = [unit for unit in units if unit.kind != "cap"]

    lines = []
    closed = []
    for tap in taps.each():
        if not _ring_like(tap):
            continue
        metal = region["Metal1"].interacting(db.Region(tap))
        activ_closed = tap.holes() > 0
        metal_closed = any(polygon.holes() > 0 for polygon in metal.each())
        hull = db.Region(tap.bbox())
        inside = [unit for unit in gates if hull.interacting(db.Region(unit.box)).count()]
        box = tap.bbox()
        text = (f"ring at ({box.left * layout.dbu:g}, {box.bottom * layout.dbu:g}): Activ "
                f"{'closed' if activ_closed else 'open'}, Metal1 {'closed' if metal_closed else 'open'}, "
                f"{len(inside)} gates inside")
        lines.append(Line("ring", text, activ_closed and metal_closed))

        # A ring with tie bars stays closed where a side is cut between two bars, so a
        # gate counts as enclosed only inside a loop that both layers close.
        if activ_closed and metal_closed:
            closed.append(_openings([tap]) & _openings(metal.each()))

    # a ring cut in both layers leaves devices that no loop surrounds
    outside = [unit for unit in gates if not any(opening.interacting(db.Region(unit.box)).count()
                                                 for opening in closed)]
    if outside:
        lines.append(Line("ring", f"{len(outside)} gates lie in no closed guard ring", False))
    if openings is not None:
        openings.extend(closed)
    return lines


# switches
def _barred(name):
    return len(name) > 1 and name.endswith("B") and not name.startswith("$")


def opposite_phase(main_gate, dummy_gate):
    """True if a dummy gated by dummy_gate can take the phase opposite to main_gate.

    It must be another net and no supply. Where either net is named in the X and XB
    style, the two must be each other's complement by name.
    """
    if dummy_gate == main_gate or dummy_gate in SUPPLIES:
        return False
    if dummy_gate == main_gate + "B" or main_gate == dummy_gate + "B":
        return True
    return not (_barred(main_gate) or _barred(dummy_gate))


def _devices(units, places, label):
    """Units of one kind, length, ring, label and diffusion island joined into devices."""
    found = {}
    for unit in units:
        found.setdefault((unit.kind, unit.size[1], places.get(id(unit)), label(unit), unit.island), []).append(unit)
    return list(found.values())


def _width_nm(device):
    return sum(int(round(unit.size[0] * 1000)) for unit in device)


def switches(units, places):
    """Switches as (main device, dummy devices), and the shorted devices that belong to none.

    A shorted device joins the nearest device along its row, in its own ring, that has
    the shorted net as one end.
    """
    mos = [unit for unit in units if unit.kind != "cap" and not is_dummy(unit)]
    shorted = _devices([unit for unit in mos if is_shorted(unit)], places, lambda unit: unit.key)
    through = _devices([unit for unit in mos if len(unit.key[1]) == 2], places, lambda unit: unit.key[1])

    attached = {}
    strays = []
    for dummy in shorted:
        net = next(iter(dummy[0].key[1]))
        box = _bbox(dummy)
        x = centroid(dummy)[0]
        near = [index for index, main in enumerate(through)
                if main[0].kind == dummy[0].kind and places.get(id(main[0])) == places.get(id(dummy[0]))
                and net in main[0].key[1] and _bbox(main).bottom < box.top and box.bottom < _bbox(main).top]
        if not near:
            strays.append(dummy)
            continue
        nearest = min(near, key=lambda index: (abs(centroid(through[index])[0] - x), index))
        attached.setdefault(nearest, []).append(dummy)
    return [(through[index], attached[index]) for index in sorted(attached)], strays


def _device_text(device, dbu, net_text):
    unit = device[0]
    x, y = centroid(device)
    return (f"{unit.kind} W={_width_nm(device) / 1000:g} L={unit.size[1]:g} {net_text} "
            f"at ({float(x) * dbu:g}, {float(y) * dbu:g})")


def check_switch(main, dummies, dbu):
    """One line on a switch: a half-width dummy of the opposite phase on each side."""
    gates = sorted({unit.key[0] for unit in main})
    ends = sorted(main[0].key[1])
    width = _width_nm(main)
    length = main[0].size[1]
    axis = centroid(main)[0]

    found = []
    faults = []
    if len(gates) > 1:
        faults.append(f"fingers on {len(gates)} gate nets")
    sides = []
    for net in ends:
        on_net = [dummy for dummy in dummies if net in dummy[0].key[1]]
        if not on_net:
            faults.append(f"no dummy on {net}")
        elif len(on_net) > 1:
            faults.append(f"{len(on_net)} dummies on {net}")
        for dummy in on_net:
            gate = dummy[0].key[0]
            side = "left" if centroid(dummy)[0] < axis else "right"
            sides.append(side)
            found.append(f"{gate}/{net} W={_width_nm(dummy) / 1000:g} {side}")
            if 2 * _width_nm(dummy) != width:
                faults.append(f"dummy on {net} W={_width_nm(dummy) / 1000:g} is not half of W={width / 1000:g}")
            if dummy[0].size[1] != length:
                faults.append(f"dummy on {net} L={dummy[0].size[1]:g} is not the main L={length:g}")
            if len(gates) == 1 and not opposite_phase(gates[0], gate):
                reason = "the main device's own phase" if gate == gates[0] else f"not the complement of {gates[0]}"
                faults.append(f"dummy on {net} gate {gate} is {reason}")
    if len(sides) == 2 and sides[0] == sides[1]:
        faults.append(f"both dummies {sides[0]} of the main device")

    text = _device_text(main, dbu, f"{','.join(gates)}/{','.join(ends)}") + ": "
    text += f"dummies {', '.join(found)}" if found else "no dummies"
    if all(any(net in dummy[0].key[1] for dummy in dummies) for net in ends):
        offset = abs(centroid([unit for dummy in dummies for unit in dummy])[0] - axis) * dbu * 1000
        text += f", centroid offset {float(offset):.1f} nm (limit {CENTROID_LIMIT_NM} nm)"
        if offset > CENTROID_LIMIT_NM:
            faults.append("dummies off the main device's axis")
    if faults:
        text += ": " + ", ".join(faults)
    return Line("switch", text, not faults)


def stray_line(device, dbu):
    unit = device[0]
    text = _device_text(device, dbu, f"{unit.key[0]}/{next(iter(unit.key[1]))}")
    return Line("switch", f"{text}: source and drain shorted, in no switch", False)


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


# the whole check
def check(path, cell_name=None):
    tech = get_tech()
    layout, cell = load(path, cell_name)
    if cell.bbox().empty():
        raise CheckError(f"{path}: cell {cell.name} holds no shapes")
    if not port_labels(layout, cell, tech):
        raise CheckError(f"{path}: cell {cell.name} carries no port label on {METALS[0]} to {METALS[-1]}")
    units, _ = extract(layout, cell, tech)
    report = Report(cell.name)
    dbu = layout.dbu
    openings = []
    ring_lines = check_rings(layout, cell, units, tech, openings)
    places = ring_places(units, openings)

    # switch devices and their dummies stay out of the matched sets
    found, strays = switches(units, places)
    taken = {id(unit) for device, dummies in found for part in [device, *dummies] for unit in part}
    units = [unit for unit in units if id(unit) not in taken]
    unsure = []
    sets = matched_sets(units, places, unsure)

    for members in sets:
        centres = [centroid(group) for _, group in members]
        spread = spread_nm(centres, dbu)
        kind, size = members[0][0][:2]
        report.lines.append(Line("set", f"{_family_text(kind, size)}: {_members_text(members)}: centroid spread "
                                        f"{spread:.1f} nm (limit {CENTROID_LIMIT_NM} nm)",
                                 spread <= CENTROID_LIMIT_NM))
    for (kind, size), nets, members in unsure:
        report.lines.append(Line("pair", f"{_family_text(kind, size)}: {_members_text(members)}: "
                                         f"{len(members)} lone groups meet on {','.join(nets)} with no "
                                         f"single pairing", False))
    for members, count in split_sets(units, places, sets):
        kind, size = members[0][0][:2]
        report.lines.append(Line("split", f"{_family_text(kind, size)}: {_members_text(members)}: groups that "
                                          f"would match are split over {count} guard rings", False))
    for device, dummies in found:
        report.lines.append(check_switch(device, dummies, dbu))
    for device in strays:
        report.lines.append(stray_line(device, dbu))

    families = {}
    for unit in units:
        families.setdefault((unit.kind, unit.size), []).append(unit)
    matched = {(key[0], key[1]) for members in sets for key, _ in members}
    for (kind, size), members in families.items():
        if kind == "cap" and (size in {s for k, s in matched if k == "cap"} or any(map(is_dummy, members))):
            report.lines.append(check_array(members))
        elif kind != "cap" and ((kind, size) in matched or any(map(is_dummy, members))):
            report.lines.append(check_row_ends(members))

    report.lines.extend(ring_lines)
    return report


def _family_text(kind, size):
    return f"{kind} A={size[0]:g}" if kind == "cap" else f"{kind} W={size[0]:g} L={size[1]:g}"


def _members_text(members):
    return " | ".join(f"{_label(key[2])} x{len(group)}" for key, group in members)


def run(path, cell_name=None):
    """Print one report; return 0 on a pass."""
    try:
        report = check(path, cell_name)
    except CheckError as error:
        print(f"matching: FAIL {error}")
        return 2
    print(f"matching: {report.cell}")
    for line in report.lines:
        print(f"  {line}")
    if not report.lines:
        print(f"matching: FAIL {report.cell}: no matched set, array or ring found")
        return 1
    print(f"matching: {'PASS' if report.ok else 'FAIL'} {report.cell}")
    return 0 if report.ok else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m matchcells.checks.matching")
    parser.add_argument("gds", nargs="+", help="GDS file, or several with --each")
    parser.add_argument("--each", action="store_true",
                        help="check every GDS named, each for the cell named as its file")
    args = parser.parse_args(argv)
    if not args.each:
        if len(args.gds) > 2:
            parser.error("give GDS [CELL], or --each GDS...")
        return run(*args.gds)
    failed = [path for path in args.gds if run(path, Path(path).stem)]
    print(f"matching: {len(args.gds) - len(failed)} of {len(args.gds)} cells pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

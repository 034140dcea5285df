# ============================================================================
# rings.py                guard ring closure read from GDS
# ============================================================================
from dataclasses import dataclass

import klayout.db as db

from matchcells.checks.layout import Line, drawn
from matchcells.tech import get_tech


@dataclass
class Ring:
    """A guard ring: its outer box, whether it closes, and the area it encloses.

    The enclosed area of a closed ring is the loops that both Activ and Metal1 close,
    and of an open ring its outer box.
    """

    box: db.Box
    closed: bool
    inside: db.Region

    def place(self, dbu):
        return f"({self.box.left * dbu:g}, {self.box.bottom * dbu:g})"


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


def check_rings(layout, cell, units, tech=None, found=None):
    """Lines on every ring; each ring is appended to found as a Ring."""
    tech = tech or get_tech()
    region = {name: drawn(layout, cell, tech, name) for name in ("Activ", "GatPoly", "Metal1")}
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
        ring = Ring(tap.bbox(), activ_closed and metal_closed, hull)
        text = (f"ring at {ring.place(layout.dbu)}: Activ {'closed' if activ_closed else 'open'}, "
                f"Metal1 {'closed' if metal_closed else 'open'}, {len(inside)} gates inside")
        lines.append(Line("ring", text, ring.closed))

        # A ring with tie bars stays closed where a side is cut between two bars, so a
        # gate counts as enclosed only inside a loop that both layers close.
        if ring.closed:
            ring.inside = _openings([tap]) & _openings(metal.each())
            closed.append(ring.inside)
        if found is not None:
            found.append(ring)

    # a ring cut in both layers leaves devices that no loop surrounds
    outside = [unit for unit in gates if not any(opening.interacting(db.Region(unit.box)).count()
                                                 for opening in closed)]
    if outside:
        lines.append(Line("ring", f"{len(outside)} gates lie in no closed guard ring", False))
    return lines

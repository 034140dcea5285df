# ============================================================================
# logic.py                guard rings marked as unmatched logic
# ============================================================================
import klayout.db as db

from matchcells.checks.layout import Line
from matchcells.tech import LOGIC_LAYER, LOGIC_TEXT, get_tech


def markers(layout, cell, tech=None):
    """Texts on the logic marker layer in cell and the cells below it, in cell coordinates."""
    tech = tech or get_tech()
    index = layout.find_layer(*tech.layer(*LOGIC_LAYER))
    if index is None:
        return []
    return list(db.Texts(cell.begin_shapes_rec(index)).each())


def _innermost(rings):
    return min(rings, key=lambda ring: ring.box.area(), default=None)


def logic_units(layout, cell, units, rings, tech=None):
    """Ids of the units in rings marked as logic, and the lines on the markers.

    A unit belongs to the innermost ring whose enclosed area it touches, and a marker
    to the innermost ring whose enclosed area holds it. Each marked ring gets one line,
    as does each marker in no ring and each other text on the marker layer.
    """
    dbu = layout.dbu
    marked = {}
    strays = []
    for text in markers(layout, cell, tech):
        point = db.Point(text.x, text.y)
        place = f"({point.x * dbu:g}, {point.y * dbu:g}) um"
        if text.string != LOGIC_TEXT:
            strays.append(Line("logic", f"text {text.string!r} at {place} on {'.'.join(LOGIC_LAYER)} is no "
                                        f"logic marker", False))
            continue
        ring = _innermost([ring for ring in rings if any(polygon.inside(point) for polygon in ring.inside.each())])
        if ring is None:
            strays.append(Line("logic", f"marker at {place} lies in no guard ring", False))
            continue
        marked[rings.index(ring)] = []

    if marked:
        for unit in units:
            home = _innermost([ring for ring in rings if ring.inside.interacting(db.Region(unit.box)).count()])
            if home is not None and rings.index(home) in marked:
                marked[rings.index(home)].append(unit)

    lines = []
    for index, members in sorted(marked.items()):
        place = rings[index].place(dbu)
        if members:
            lines.append(Line("logic", f"{len(members)} devices in the ring at {place} um, not matched", True))
        else:
            lines.append(Line("logic", f"marker in the ring at {place} um, which holds no device", False))
    taken = {id(unit) for members in marked.values() for unit in members}
    return taken, lines + strays

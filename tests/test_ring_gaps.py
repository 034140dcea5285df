# ============================================================================
# test_ring_gaps.py       gaps around a two-row-pair mirror's ring
# ============================================================================
import klayout.db as db
import pytest

from matchcells.checks.matching import check
from matchcells.catalog import cells
from matchcells.primitives import CascodeMirror

MIRROR = next(cell for cell in cells() if isinstance(cell, CascodeMirror) and cell.row_pairs == 2)
PITCH  = 370
REACH  = 100

# where the gap is cut, and the half of the ring it opens
GAPS = {
    "left_lower":   ("left", "lower"),
    "left_upper":   ("left", "upper"),
    "right_lower":  ("right", "lower"),
    "right_upper":  ("right", "upper"),
    "bottom":       ("bottom", "lower"),
    "top":          ("top", "upper"),
    "corner_ll":    ("corner_left", "lower"),
    "corner_lr":    ("corner_right", "lower"),
    "corner_ul":    ("corner_left", "upper"),
    "corner_ur":    ("corner_right", "upper"),
}


def holes(polygon):
    """Boxes of the ring's openings, from the bottom up."""
    found = [db.Polygon(list(polygon.each_point_hole(i))).bbox() for i in range(polygon.holes())]
    return sorted(found, key=lambda box: box.bottom)


def gap_box(outer, hole, where):
    middle_x, middle_y = hole.center().x, hole.center().y
    if where == "left":
        return db.Box(outer.left - REACH, middle_y - PITCH // 2, hole.left + REACH, middle_y + PITCH // 2)
    if where == "right":
        return db.Box(hole.right - REACH, middle_y - PITCH // 2, outer.right + REACH, middle_y + PITCH // 2)
    if where == "bottom":
        return db.Box(middle_x - PITCH // 2, outer.bottom - REACH, middle_x + PITCH // 2, hole.bottom + REACH)
    if where == "top":
        return db.Box(middle_x - PITCH // 2, hole.top - REACH, middle_x + PITCH // 2, outer.top + REACH)

    # a corner of the opening, cut through the ring to the outside
    left = where == "corner_left"
    x1, x2 = (outer.left - REACH, hole.left + REACH) if left else (hole.right - REACH, outer.right + REACH)
    lower = hole.bottom - outer.bottom < outer.top - hole.top
    y1, y2 = (outer.bottom - REACH, hole.bottom + REACH) if lower else (hole.top - REACH, outer.top + REACH)
    return db.Box(x1, y1, x2, y2)


def cut(tech, where, half):
    def edit(layout, cell):
        activ = db.Region(cell.shapes(layout.find_layer(*tech.layer("Activ")))).merged()
        ring = max((polygon for polygon in activ.each() if polygon.holes()), key=lambda p: p.area())
        lower, upper = holes(ring)
        hole = lower if half == "lower" else upper
        outer = ring.bbox()
        if where.startswith("corner"):
            outer = db.Box(outer.left, outer.bottom if half == "lower" else hole.bottom,
                           outer.right, outer.top if half == "upper" else hole.top)
        gap = db.Region(gap_box(outer, hole, where))
        for name in ("Activ", "Metal1"):
            shapes = cell.shapes(layout.find_layer(*tech.layer(name)))
            remains = db.Region(shapes) - gap
            shapes.clear()
            shapes.insert(remains)
        shapes = cell.shapes(layout.find_layer(*tech.layer("Cont")))
        remains = db.Region(shapes).not_interacting(gap)
        shapes.clear()
        shapes.insert(remains)

    return edit


def gates(cell):
    return sum(int(line.rsplit("ng=", 1)[1]) for line in cell.devices())


def test_ring_has_two_openings(build, tech):
    layout = db.Layout()
    layout.read(str(build / "gds" / f"{MIRROR.name}.gds"))
    cell = layout.cell(MIRROR.name)
    activ = db.Region(cell.shapes(layout.find_layer(*tech.layer("Activ")))).merged()
    ring = max((polygon for polygon in activ.each() if polygon.holes()), key=lambda p: p.area())
    assert len(holes(ring)) == 2
    assert check(build / "gds" / f"{MIRROR.name}.gds", MIRROR.name).ok


@pytest.mark.parametrize("gap", GAPS)
def test_gap_opens_its_half(build, edit_gds, tech, gap):
    where, half = GAPS[gap]
    path = edit_gds(build / "gds" / f"{MIRROR.name}.gds", MIRROR.name, cut(tech, where, half))

    report = check(path, MIRROR.name)
    failed = [line.text for line in report.lines if line.what == "ring" and not line.ok]
    assert f"{gates(MIRROR) // 2} gates lie in no closed guard ring" in failed
    assert not report.ok

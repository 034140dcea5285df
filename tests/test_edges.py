# ============================================================================
# test_edges.py           drawn geometry at the parameter edges
# ============================================================================
import klayout.db as db
import pytest

from matchcells.catalog import cells
from matchcells.primitives import CapArray, CascodeMirror, CcPair, CmosSwitch, GuardRing
from matchcells.tech import GRID_NM, get_tech


def off_grid(canvas):
    """(layer, point) of every polygon corner off the grid; labels are texts and not read."""
    layout = canvas.layout
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(canvas.top.begin_shapes_rec(index))
        for polygon in region.each():
            for point in polygon.each_point_hull():
                if point.x % GRID_NM or point.y % GRID_NM:
                    found.append((f"{info.layer}/{info.datatype}", point))
    return found


def label(cell):
    return cell.name


# ============================================================================
# 5 nm grid
# ============================================================================
EDGES = [
    CcPair(kind="nmos", ring_width=1.115),
    CcPair(kind="pmos", ring_width=0.525),
    CascodeMirror(kind="nmos", ring_width=1.115),
    CascodeMirror(kind="pmos", ring_width=0.525, ratios=(1, 2)),
    GuardRing(kind="ptap", inner_width=3.335, inner_height=1.005, ring_width=1.115),
    GuardRing(kind="ntap", inner_width=0.005, inner_height=7.775, ring_width=0.525),
    CmosSwitch(ring_width=1.115),
    CmosSwitch(style="nmos", w_n=1.16, ring_width=0.305),
    CapArray(unit=3.405),
    CapArray(unit=2.605, groups=(("CA", 2), ("CB", 4))),
]


@pytest.mark.parametrize("cell", EDGES + cells(), ids=label)
def test_on_grid(cell):
    assert off_grid(cell.layout()) == []


def test_off_grid_found():
    canvas = GuardRing().layout()
    canvas.rect("Metal2", 0, 0, 1002, 300)
    found = off_grid(canvas)
    assert found and all(point.x == 1002 for _, point in found)


# ============================================================================
# Four-finger units and row pairs
# ============================================================================
def unit_geometry(canvas):
    """(Activ box, Metal1 strip centres) of every unit device placed in the top cell."""
    found = []
    for instance in canvas.top.each_inst():
        cell = instance.cell
        activ = db.Region(cell.begin_shapes_rec(canvas.index("Activ"))).bbox().transformed(instance.trans)
        strips = db.Region(cell.begin_shapes_rec(canvas.index("Metal1"))).merged().transformed(instance.trans)
        found.append((activ, sorted(polygon.bbox().center().x for polygon in strips.each())))
    return found


GATE_CONTACTS = [
    CcPair(kind="nmos", fingers=8, unit_fingers=4),
    CcPair(kind="pmos", w=8.75, l=1.0, fingers=8, pattern="2d", unit_fingers=4),
    CcPair(kind="nmos", w=0.15, l=0.13, fingers=8, unit_fingers=4),
    CcPair(kind="nmos", fingers=4),
    CascodeMirror(kind="pmos", ratios=(1, 2), unit_fingers=4, row_pairs=2),
]


@pytest.mark.parametrize("cell", GATE_CONTACTS, ids=label)
def test_gate_contact_over_middle_strip(cell):
    canvas = cell.layout()
    gate_poly = db.Region(canvas.top.shapes(canvas.index("GatPoly")))
    contacts = db.Region(canvas.top.shapes(canvas.index("Cont"))).interacting(gate_poly)
    units = unit_geometry(canvas)
    assert contacts.count() == len(units)
    for activ, strips in units:
        assert len(strips) == cell.unit_fingers + 1
        middle = strips[len(strips) // 2]
        assert middle == activ.center().x
        over = [box.center() for box in (polygon.bbox() for polygon in contacts.each())
                if activ.left <= box.center().x <= activ.right and box.bottom > activ.top]
        lowest = min(point.y for point in over)
        assert [point.x for point in over if point.y == lowest] == [middle]


@pytest.mark.parametrize("row_pairs", [1, 2, 4])
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_tie_bar_between_row_pairs(kind, row_pairs):
    canvas = CascodeMirror(kind=kind, ratios=(2, 2), row_pairs=row_pairs).layout()
    activ = db.Region(canvas.top.begin_shapes_rec(canvas.index("Activ"))).merged()
    gate_poly = db.Region(canvas.top.begin_shapes_rec(canvas.index("GatPoly")))
    taps = list(activ.not_interacting(gate_poly).each())
    assert len(taps) == 1
    assert taps[0].holes() == row_pairs

    # each opening holds one mirror row and its cascode row
    rows = {activ.bottom for activ, _ in unit_geometry(canvas)}
    for hole in range(row_pairs):
        opening = db.Polygon(list(taps[0].each_point_hole(hole)))
        assert len([y for y in rows if opening.bbox().bottom < y < opening.bbox().top]) == 2


# ============================================================================
# TopMetal1 tab of small cmim units
# ============================================================================
def tab_units():
    """Units from the kit's cmim_minLW to 5 um in grid steps, as accepted or not."""
    start = round(get_tech().limit_um("cmim_minLW") * 1000)
    units = {}
    for value in range(start, 5000 + GRID_NM, GRID_NM):
        try:
            units[value / 1000] = CapArray(unit=value / 1000, groups=(("C", 2),))
        except ValueError:
            units[value / 1000] = None
    return units


def test_tab_units_accepted_from_2p6():
    accepted = [unit for unit, cell in tab_units().items() if cell is not None]
    assert accepted[0] == 2.6
    assert len(accepted) == (5000 - 2600) // GRID_NM + 1


def test_tab_on_plate():
    tech = get_tech()
    width, space = tech.rule("TM1_a"), tech.rule("Mn_b")
    failures = []
    for unit, cell in tab_units().items():
        if cell is None:
            continue
        canvas = cell.layout()
        top = canvas.top
        plates = [db.Region(instance.cell.begin_shapes_rec(canvas.index("TopMetal1"))).bbox().transformed(
            instance.trans) for instance in top.each_inst()]
        tabs = [shape.box for shape in top.shapes(canvas.index("TopMetal1")).each()]
        assert len(tabs) == len(plates)

        # every tab within its plate's TopMetal1 across x
        for tab in tabs:
            plate = [plate for plate in plates if plate.overlaps(tab)]
            if len(plate) != 1 or tab.left < plate[0].left or tab.right > plate[0].right:
                failures.append((unit, "tab", tab))

        # whole TopMetal1 wide enough, islands and tracks apart
        merged = db.Region(top.begin_shapes_rec(canvas.index("TopMetal1"))).merged()
        if not merged.width_check(width).is_empty():
            failures.append((unit, "TopMetal1 width"))
        for metal in ("Metal4", "Metal5"):
            region = db.Region(top.begin_shapes_rec(canvas.index(metal))).merged()
            if not region.space_check(space).is_empty():
                failures.append((unit, f"{metal} space"))
    assert failures == []

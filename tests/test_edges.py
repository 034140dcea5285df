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

# ============================================================================
# matching_cases.py       synthetic MIM unit arrays in GDS
# ============================================================================
import klayout.db as db

from matchcells.tech import get_tech

UNIT_NM  = 2000
RIM_NM   = 600
GAP_NM   = 600
INSET_NM = 400

DUMMY  = "D"
EMPTY  = "."
SUPPLY = "VSS"


def with_ring(core, width=1):
    """Core rows surrounded by a ring of dummy sites."""
    columns = len(core[0]) + 2 * width
    edge = [DUMMY * columns] * width
    return edge + [DUMMY * width + row + DUMMY * width for row in core] + edge


def sites(rows, letter):
    """Sites (column, row) holding letter, counted from the lower left."""
    height = len(rows)
    return [(c, height - 1 - r) for r, row in enumerate(rows) for c, ch in enumerate(row) if ch == letter]


def write_case(path, cell_name, rows, nets, offsets=None, unit_nm=UNIT_NM, pins=False):
    """Write one cell of MIM units and return its path.

    rows are strings listed top row first, as the array is seen. nets maps a letter
    to its (top, bottom) nets, D is a dummy with both plates on VSS and . is an
    empty site. offsets maps a site (column, row), counted from the lower left, to
    a (dx, dy) move in nm.
    """
    tech = get_tech()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell_name)

    def shapes(name, purpose="drawing"):
        return top.shapes(layout.layer(*tech.layer(name, purpose)))

    pitch = unit_nm + 2 * RIM_NM + GAP_NM
    offsets = offsets or {}
    height = len(rows)
    for r, row in enumerate(rows):
        for c, letter in enumerate(row):
            if letter == EMPTY:
                continue
            site = (c, height - 1 - r)
            dx, dy = offsets.get(site, (0, 0))
            x = RIM_NM + site[0] * pitch + dx
            y = RIM_NM + site[1] * pitch + dy
            top_net, bottom_net = (SUPPLY, SUPPLY) if letter == DUMMY else nets[letter]

            # plates and cut
            mim = db.Box(x, y, x + unit_nm, y + unit_nm)
            plate = mim.enlarged(RIM_NM, RIM_NM)
            shapes("MIM").insert(mim)
            shapes("Metal5").insert(plate)
            shapes("Vmim").insert(mim.enlarged(-INSET_NM, -INSET_NM))
            shapes("TopMetal1").insert(mim)

            # net labels
            centre = mim.center()
            shapes("TopMetal1", "text").insert(db.Text(top_net, db.Trans(centre.x, centre.y)))
            shapes("Metal5", "text").insert(db.Text(bottom_net, db.Trans(plate.left + RIM_NM // 2, centre.y)))
            if pins:
                shapes("TopMetal1", "pin").insert(mim)
                shapes("Metal5", "pin").insert(db.Box(plate.left, plate.bottom, x, plate.top))

    layout.write(str(path))
    return path

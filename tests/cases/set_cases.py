# ============================================================================
# set_cases.py            synthetic MOS rows and guard rings in GDS
# ============================================================================
from dataclasses import dataclass

import klayout.db as db

from matchcells.tech import get_tech

WIDTH_NM  = 1000
LENGTH_NM = 500
SD_NM     = 600
PITCH_NM  = 2400
ROW_NM    = 4000
RING_NM   = 600
MARGIN_NM = 1500
BLOCK_GAP = 3000


@dataclass(frozen=True)
class Mos:
    gate: str
    left: str
    right: str
    kind: str = "nmos"
    w_nm: int = WIDTH_NM


def dummy(kind="nmos"):
    supply = "VDD" if kind == "pmos" else "VSS"
    return Mos(supply, supply, supply, kind)


def _pad(shapes, label, box):
    shapes("Metal1").insert(box)
    centre = box.center()
    shapes("Metal1", "text").insert(db.Text(label, db.Trans(centre.x, centre.y)))


def draw_mos(shapes, mos, x, y):
    """One finger with its gate to the right of x, labelled pads on gate, left and right."""
    activ = db.Box(x, y, x + 2 * SD_NM + LENGTH_NM, y + mos.w_nm)
    shapes("Activ").insert(activ)
    if mos.kind == "pmos":
        shapes("pSD").insert(activ.enlarged(200, 200))

    # gate and its head
    gate_x = x + SD_NM
    top = y + mos.w_nm
    middle = gate_x + LENGTH_NM // 2
    shapes("GatPoly").insert(db.Box(gate_x, y - 180, gate_x + LENGTH_NM, top + 900))
    shapes("Cont").insert(db.Box(middle - 80, top + 520, middle + 80, top + 680))
    _pad(shapes, mos.gate, db.Box(middle - 200, top + 400, middle + 200, top + 800))

    # source and drain
    for net, left in ((mos.left, x), (mos.right, gate_x + LENGTH_NM)):
        centre_y = y + mos.w_nm // 2
        shapes("Cont").insert(db.Box(left + 220, centre_y - 80, left + 380, centre_y + 80))
        _pad(shapes, net, db.Box(left + 100, y + 100, left + SD_NM - 100, top - 100))


def draw_ring(shapes, inner):
    outer = inner.enlarged(RING_NM, RING_NM)
    loop = db.Region(outer) - db.Region(inner)
    shapes("Activ").insert(loop)
    shapes("Metal1").insert(loop)


def write_rows(path, cell_name, blocks, rings=True):
    """Write blocks of MOS rows side by side, each in its own guard ring, and return path.

    A block is a list of rows listed bottom first, and a row a list of Mos placed
    left to right at a fixed pitch. With rings=False, one ring holds every block.
    """
    tech = get_tech()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell_name)

    def shapes(name, purpose="drawing"):
        return top.shapes(layout.layer(*tech.layer(name, purpose)))

    x = RING_NM + MARGIN_NM
    frames = []
    for rows in blocks:
        y = RING_NM + MARGIN_NM
        columns = max(len(row) for row in rows)
        for row in rows:
            for column, mos in enumerate(row):
                if mos is not None:
                    draw_mos(shapes, mos, x + column * PITCH_NM, y)
            y += ROW_NM
        frame = db.Box(x - MARGIN_NM, RING_NM, x + columns * PITCH_NM + MARGIN_NM, y + MARGIN_NM)
        frames.append(frame)
        x = frame.right + 2 * RING_NM + BLOCK_GAP + MARGIN_NM

    if rings:
        for frame in frames:
            draw_ring(shapes, frame)
    else:
        whole = db.Box()
        for frame in frames:
            whole += frame
        draw_ring(shapes, whole)

    layout.write(str(path))
    return path

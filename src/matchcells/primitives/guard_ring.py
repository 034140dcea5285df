# ============================================================================
# guard_ring.py           closed ptap or ntap guard ring
# ============================================================================
from dataclasses import dataclass

import klayout.db as db

from matchcells.cell import Cell, check_choice, check_kit, check_length, check_number, name_tag
from matchcells.tech import GRID_NM, nm

WELL_MARGIN = 240
SELECT_MARGIN = 30
CONTACT_PITCH = 370


def ring_minimum_nm(tech, kind):
    contacts = tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c")
    if kind == "ntap":
        return max(contacts, tech.rule("NBL_a") - 2 * WELL_MARGIN)
    return contacts


def ring_maximum_nm(tech):
    # Metal1 wider than this takes the wide-metal spacing M1.f, which no cell is drawn for.
    return tech.rule("M1_f_w")


def check_ring_width(tech, kind, ring_width):
    """ring_width of a ptap or ntap ring in um; returns nm."""
    return check_length("ring_width", ring_width, ring_minimum_nm(tech, kind) / 1000,
                        maximum_um=ring_maximum_nm(tech) / 1000,
                        maximum_bound="the wide-Metal1 width M1_f_w")


def inner_maximum_um(tech, kind, ring_nm):
    """Each side is one tap, so the outer side stays within the kit's longest tap."""
    return (nm(tech.limit_um(f"{kind}_maxLW")) - 2 * ring_nm) / 1000


def _ring(inner, width):
    x1, y1, x2, y2 = inner.left, inner.bottom, inner.right, inner.top
    return [
        db.Box(x1 - width, y1 - width, x2 + width, y1),
        db.Box(x1 - width, y2, x2 + width, y2 + width),
        db.Box(x1 - width, y1, x1, y2),
        db.Box(x2, y1, x2 + width, y2),
    ]


def _snap(value):
    return int(round(value / GRID_NM)) * GRID_NM


def ring_centre(width):
    """A grid point on the centre line of a band width nm wide, from its outer edge."""
    return _snap(width / 2)


def ring_contacts(inner, width):
    """Contact centres along the ring's centre line, corners included once."""
    half = width // 2
    corners = [(inner.left - half, inner.bottom - half), (inner.right + half, inner.bottom - half),
               (inner.right + half, inner.top + half), (inner.left - half, inner.top + half)]
    points = []
    for k in range(4):
        (xa, ya), (xb, yb) = corners[k], corners[(k + 1) % 4]
        length = abs(xb - xa) + abs(yb - ya)
        count = max(1, length // CONTACT_PITCH)
        for i in range(count):
            points.append((_snap(xa + (xb - xa) * i / count), _snap(ya + (yb - ya) * i / count)))
    return points


def draw_ring(canvas, kind, inner, width):
    """Draw the ring around inner (nm box); return its bottom Metal1 side for the label."""
    sides = _ring(inner, width)
    outer = db.Box(inner.left - width, inner.bottom - width, inner.right + width, inner.top + width)
    for box in sides:
        canvas.rect("Activ", box.left, box.bottom, box.right, box.top)
        canvas.rect("Metal1", box.left, box.bottom, box.right, box.top)
        if kind == "ptap":
            canvas.rect("Substrate", box.left, box.bottom, box.right, box.top)

    if kind == "ptap":
        select = db.Region(outer.enlarged(SELECT_MARGIN, SELECT_MARGIN)) - db.Region(
            inner.enlarged(-SELECT_MARGIN, -SELECT_MARGIN))
        for polygon in select.each():
            canvas.top.shapes(canvas.index("pSD")).insert(polygon)
    else:
        well = outer.enlarged(WELL_MARGIN, WELL_MARGIN)
        canvas.rect("NWell", well.left, well.bottom, well.right, well.top)
        buried = db.Region(well) - db.Region(inner.enlarged(-WELL_MARGIN, -WELL_MARGIN))
        for polygon in buried.each():
            canvas.top.shapes(canvas.index("nBuLay")).insert(polygon)

    for x, y in ring_contacts(inner, width):
        canvas.contact(x, y)
    return sides[0]


def bar_contacts(inner, width, bottom):
    """Contact centres on the centre line of a bar across inner, at the pitch of the ring's bottom side."""
    half = width // 2
    xa, xb = inner.left - half, inner.right + half
    count = max(1, (xb - xa) // CONTACT_PITCH)
    y = _snap(bottom + width / 2)
    return [(_snap(xa + (xb - xa) * i / count), y) for i in range(1, count)]


def draw_bars(canvas, kind, inner, width, bottoms):
    """Tie bars of the ring's width across inner, from the given bottom edges.

    Each bar meets both sides of the ring drawn around inner, so ring and bars
    form one tap.
    """
    for bottom in bottoms:
        bar = db.Box(inner.left, bottom, inner.right, bottom + width)
        for name in ("Activ", "Metal1") + (("Substrate",) if kind == "ptap" else ()):
            canvas.rect(name, bar.left, bar.bottom, bar.right, bar.top)
        if kind == "ptap":
            canvas.rect("pSD", bar.left, bar.bottom - SELECT_MARGIN, bar.right, bar.top + SELECT_MARGIN)
        else:
            canvas.rect("nBuLay", bar.left, bar.bottom - WELL_MARGIN, bar.right, bar.top + WELL_MARGIN)
        for x, y in bar_contacts(inner, width, bottom):
            canvas.contact(x, y)


@dataclass(frozen=True)
class GuardRing(Cell):
    """A closed tap ring around an empty box of inner_width by inner_height um."""

    kind: str = "ptap"
    inner_width: float = 10.0
    inner_height: float = 10.0
    ring_width: float = 0.6
    kit: str = "ihp-sg13g2"

    def __post_init__(self):
        tech = check_kit(self.kit)
        check_choice("kind", self.kind, {"ptap", "ntap"})
        check_number("inner_width", self.inner_width)
        check_number("inner_height", self.inner_height)
        if self.inner_width <= 0:
            raise ValueError(f"inner_width={self.inner_width} must be over 0")
        if self.inner_height <= 0:
            raise ValueError(f"inner_height={self.inner_height} must be over 0")
        ring = check_ring_width(tech, self.kind, self.ring_width)
        for name in ("inner_width", "inner_height"):
            check_length(name, getattr(self, name), 0.005, bound="the grid step",
                         maximum_um=inner_maximum_um(tech, self.kind, ring),
                         maximum_bound=f"the kit's {self.kind}_maxLW less two ring widths")

    @property
    def name(self):
        return (f"guard_ring_{self.kind}_{name_tag(self.inner_width)}x{name_tag(self.inner_height)}"
                f"{ring_suffix(self.ring_width)}")

    @property
    def ports(self):
        return ["B"]

    def devices(self):
        return []

    def draw(self, canvas):
        width = int(round(self.ring_width * 1000))
        inner = db.Box(width, width, width + int(round(self.inner_width * 1000)),
                       width + int(round(self.inner_height * 1000)))
        side = draw_ring(canvas, self.kind, inner, width)
        return {"B": ("Metal1", side)}


def ring_suffix(ring_width, default=0.6):
    return "" if nm(ring_width) == nm(default) else f"_rw{name_tag(ring_width)}"


def dummy_suffix(dummies, default=1):
    return "" if dummies == default else f"_dm{dummies}"


def unit_suffix(unit_fingers, default=2):
    return "" if unit_fingers == default else f"_u{unit_fingers}"

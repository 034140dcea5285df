# ============================================================================
# cc_pair.py              common-centroid differential pair
# ============================================================================
from dataclasses import dataclass
from fractions import Fraction

import klayout.db as db

from matchcells.cell import (Cell, check_choice, check_finger_width, check_integer, check_kit,
                             check_length, name_tag)
from matchcells.primitives.guard_ring import (check_ring_width, draw_ring, dummy_suffix, ring_centre,
                                                ring_suffix, unit_suffix)
from matchcells.tech import MOS_MODELS
from matchcells.views import spice
from matchcells.views.mosrow import MosRows, Row, Unit

RING_MARGIN = 800
MAX_FINGERS = 64
UNIT_FINGERS = (2, 4)


def centroid(rows, letter):
    """Exact centroid (column, row) of one letter in a pattern given as rows."""
    points = [(c, r) for r, row in enumerate(rows) for c, ch in enumerate(row) if ch == letter]
    if not points:
        raise ValueError(f"group {letter} is empty")
    count = len(points)
    return (Fraction(sum(p[0] for p in points), count), Fraction(sum(p[1] for p in points), count))


def check_common_centroid(name, rows, letters):
    widths = {len(row) for row in rows}
    if len(widths) != 1:
        raise ValueError(f"{name}={'/'.join(rows)!r}: rows differ in length")
    centres = {letter: centroid(rows, letter) for letter in letters}
    first = centres[letters[0]]
    for letter in letters[1:]:
        if centres[letter] != first:
            raise ValueError(f"{name}={'/'.join(rows)!r} is not common-centroid: "
                             f"{letters[0]} at {_show(first)}, {letter} at {_show(centres[letter])}")
    return rows


def _show(point):
    return f"({float(point[0]):g}, {float(point[1]):g})"


def pair_pattern(style, units, unit_fingers=2):
    """ABBA rows for 1d, cross-coupled rows for 2d, with units per side."""
    if units % 2:
        raise ValueError(f"pattern={style!r} needs an even unit count per side, got {units} "
                         f"({unit_fingers * units} fingers)")
    if style == "1d":
        return ["ABBA" * (units // 2)]
    return ["AB" * (units // 2), "BA" * (units // 2)]


@dataclass(frozen=True)
class CcPair(Cell):
    """Differential pair of unit devices of unit_fingers fingers in a common-centroid pattern.

    fingers counts the fingers of one side; pattern is "1d", "2d" or rows of A and B
    joined by "/", one letter a unit.
    """

    kind: str = "nmos"
    w: float = 2.0
    l: float = 0.5
    fingers: int = 4
    pattern: str = "1d"
    dummies: int = 1
    unit_fingers: int = 2
    ring_width: float = 0.6
    kit: str = "ihp-sg13g2"

    def __post_init__(self):
        tech = check_kit(self.kit)
        check_choice("kind", self.kind, set(MOS_MODELS))
        check_integer("unit_fingers", self.unit_fingers)
        if self.unit_fingers not in UNIT_FINGERS:
            raise ValueError(f"unit_fingers={self.unit_fingers} is not one of {list(UNIT_FINGERS)}")
        check_finger_width("w", self.w, tech.limit_um(f"{self.kind}_minW"), tech.limit_um(f"{self.kind}_maxW"))
        check_length("l", self.l, tech.limit_um(f"{self.kind}_minL"), maximum_um=tech.limit_um(f"{self.kind}_maxL"))
        check_integer("fingers", self.fingers, minimum=2 * self.unit_fingers, maximum=MAX_FINGERS)
        if self.fingers % self.unit_fingers:
            multiple = "even" if self.unit_fingers == 2 else f"a multiple of {self.unit_fingers}"
            raise ValueError(f"fingers={self.fingers} must be {multiple}, a whole number of "
                             f"unit_fingers={self.unit_fingers} units")
        check_integer("dummies", self.dummies, minimum=1, maximum=4)
        ring = "ntap" if self.kind == "pmos" else "ptap"
        check_ring_width(tech, ring, self.ring_width)
        if not isinstance(self.pattern, str):
            raise ValueError(f"pattern={self.pattern!r} is not a string")
        object.__setattr__(self, "_rows", self.rows())

    def rows(self):
        units = self.fingers // self.unit_fingers
        if self.pattern in ("1d", "2d"):
            rows = pair_pattern(self.pattern, units, self.unit_fingers)
        else:
            rows = self.pattern.split("/")
            if any(set(row) - {"A", "B"} for row in rows):
                raise ValueError(f"pattern={self.pattern!r} may hold only A, B and /")
        for letter in "AB":
            count = sum(row.count(letter) for row in rows)
            if count != units:
                raise ValueError(f"pattern={self.pattern!r} holds {count} {letter} units, "
                                 f"fingers={self.fingers} needs {units}")
        return check_common_centroid("pattern", rows, "AB")

    @property
    def name(self):
        style = self.pattern if self.pattern in ("1d", "2d") else self.pattern.replace("/", "_")
        return (f"cc_pair_{self.kind[0]}_w{name_tag(self.w)}_l{name_tag(self.l)}"
                f"_f{self.fingers}_{style}{unit_suffix(self.unit_fingers)}{dummy_suffix(self.dummies)}"
                f"{ring_suffix(self.ring_width)}")

    @property
    def ports(self):
        return ["D1", "D2", "G1", "G2", "S", "B"]

    def unit_rows(self):
        dummy = Unit("B", "B", "B", "dummy")
        units = {"A": Unit("G1", "D1", "S", "A"), "B": Unit("G2", "D2", "S", "B")}
        return [[dummy] * self.dummies + [units[ch] for ch in row] + [dummy] * self.dummies
                for row in self._rows]

    def matched_groups(self):
        """(set, {group: units}) of each matched set, a unit being one finger as the matching checker reads it."""
        return [("units", {"A": self.fingers, "B": self.fingers})]

    def devices(self):
        model = MOS_MODELS[self.kind]
        lines = []
        count = {}
        for row in self.unit_rows():
            for unit in row:
                tag = "D" if unit.role == "dummy" else unit.role
                count[tag] = count.get(tag, 0) + 1
                lines.append(spice.mos_line(f"M{tag}{count[tag]}", unit.drain, unit.gate, unit.source,
                                            "B", model, self.unit_fingers * self.w, self.l, self.unit_fingers))
        return lines

    def draw(self, canvas):
        ring = int(round(self.ring_width * 1000))
        start = ring + RING_MARGIN
        size = (int(round(self.w * 1000)), int(round(self.l * 1000)))
        rows = MosRows(canvas, self.kind, [Row(*size, tuple(units), fingers=self.unit_fingers)
                                           for units in self.unit_rows()], ring_net="B")
        rows.build(start, start)
        rows.finish(ring_x=ring_centre(ring))
        inner = db.Box(ring, ring, rows.x_right + RING_MARGIN, rows.y_top + RING_MARGIN)
        side = draw_ring(canvas, "ntap" if self.kind == "pmos" else "ptap", inner, ring)
        pins = {net: ("Metal3", rows.port_box(net)) for net in ("D1", "D2", "G1", "G2", "S")}
        pins["B"] = ("Metal1", side)
        return pins

# ============================================================================
# cascode_mirror.py       interdigitated cascoded current mirror
# ============================================================================
from dataclasses import dataclass

import klayout.db as db

from matchcells.cell import (Cell, check_choice, check_finger_width, check_integer, check_kit, check_length,
                             name_tag)
from matchcells.primitives.cc_pair import RING_MARGIN, check_common_centroid
from matchcells.primitives.guard_ring import (check_ring_width, draw_bars, draw_ring, dummy_suffix, ring_centre,
                                                ring_suffix, unit_suffix)
from matchcells.tech import MOS_MODELS
from matchcells.views import spice
from matchcells.views.mosrow import TRACK, MosRows, Row, Unit

MAX_RATIO = 16
UNIT_FINGERS = (2, 4)
MAX_ROW_PAIRS = 4


def interleave(ratios):
    """Half sequence spreading branch i ratios[i] times, mirrored into a palindrome."""
    total = sum(ratios)
    placed = [0] * len(ratios)
    half = []
    for k in range(total):
        deficit = [ratio * (k + 1) / total - count for ratio, count in zip(ratios, placed)]
        branch = max(range(len(ratios)), key=lambda i: (deficit[i], -i))
        placed[branch] += 1
        half.append(branch)
    return half + half[::-1]


def spread(counts):
    """One row holding branch i counts[i] times, spread evenly."""
    return interleave(counts)[: sum(counts)]


def mirror_orders(ratios, row_pairs):
    """Branch order of each mirror row, every branch common-centroid over the rows.

    One row is a palindrome of 2*ratios[i] units a branch. Over an even number of
    rows each row holds 2*ratios[i]/row_pairs units of branch i and every second row
    is the first reversed, so row k and row row_pairs-1-k are point-symmetric about
    the array centre.
    """
    if row_pairs == 1:
        return [interleave(ratios)]
    base = spread([2 * ratio // row_pairs for ratio in ratios])
    return [base if k % 2 == 0 else base[::-1] for k in range(row_pairs)]


@dataclass(frozen=True)
class CascodeMirror(Cell):
    """Mirror and cascode rows, each branch i holding 2*ratios[i] units of unit_fingers fingers.

    row_pairs splits the units over that many mirror/cascode row pairs, each cascode
    unit above its mirror unit, with every branch common-centroid in both directions.
    """

    kind: str = "nmos"
    w: float = 2.0
    l: float = 2.0
    w_cascode: float = 2.0
    l_cascode: float = 0.5
    ratios: tuple = (1, 1)
    dummies: int = 1
    taps: bool = False
    split_cascode: bool = False
    unit_fingers: int = 2
    row_pairs: int = 1
    ring_width: float = 0.6
    kit: str = "ihp-sg13g2"

    def __post_init__(self):
        tech = check_kit(self.kit)
        check_choice("kind", self.kind, set(MOS_MODELS))
        width = (tech.limit_um(f"{self.kind}_minW"), tech.limit_um(f"{self.kind}_maxW"))
        length = (tech.limit_um(f"{self.kind}_minL"), tech.limit_um(f"{self.kind}_maxL"))
        check_finger_width("w", self.w, *width)
        check_length("l", self.l, length[0], maximum_um=length[1])
        check_finger_width("w_cascode", self.w_cascode, *width)
        check_length("l_cascode", self.l_cascode, length[0], maximum_um=length[1])
        if not isinstance(self.ratios, (tuple, list)) or len(self.ratios) < 2:
            raise ValueError(f"ratios={self.ratios!r} must list at least two branches")
        for index, ratio in enumerate(self.ratios):
            check_integer(f"ratios[{index}]", ratio, minimum=1, maximum=MAX_RATIO)
        object.__setattr__(self, "ratios", tuple(self.ratios))
        check_integer("dummies", self.dummies, minimum=1, maximum=4)
        check_integer("unit_fingers", self.unit_fingers)
        if self.unit_fingers not in UNIT_FINGERS:
            raise ValueError(f"unit_fingers={self.unit_fingers} is not one of {list(UNIT_FINGERS)}")
        check_integer("row_pairs", self.row_pairs, minimum=1, maximum=MAX_ROW_PAIRS)
        if self.row_pairs > 1:
            if self.row_pairs % 2:
                raise ValueError(f"row_pairs={self.row_pairs} must be 1 or even, so the rows pair off "
                                 f"point-symmetric about the array centre")
            for index, ratio in enumerate(self.ratios):
                if 2 * ratio % self.row_pairs:
                    raise ValueError(f"ratios[{index}]={ratio}: its {2 * ratio} units do not split evenly "
                                     f"over row_pairs={self.row_pairs}")
        for flag in ("taps", "split_cascode"):
            if not isinstance(getattr(self, flag), bool):
                raise ValueError(f"{flag}={getattr(self, flag)!r} is not a bool")
        ring = "ntap" if self.kind == "pmos" else "ptap"
        check_ring_width(tech, ring, self.ring_width)
        letters = [chr(ord("A") + i) for i in range(len(self.ratios))]
        rows = ["".join(letters[i] for i in order) for order in self.orders()]
        check_common_centroid("ratios", rows, letters)

    def order(self):
        """Branch order of the single mirror row of one row pair."""
        return interleave(self.ratios)

    def orders(self):
        return [self.order()] if self.row_pairs == 1 else mirror_orders(self.ratios, self.row_pairs)

    @property
    def name(self):
        ratio = "_".join(str(r) for r in self.ratios)
        return (f"cascode_mirror_{self.kind[0]}_w{name_tag(self.w)}_l{name_tag(self.l)}"
                f"_wc{name_tag(self.w_cascode)}_lc{name_tag(self.l_cascode)}_r{ratio}"
                f"{'_taps' if self.taps else ''}{'_split' if self.split_cascode else ''}"
                f"{unit_suffix(self.unit_fingers)}"
                f"{'' if self.row_pairs == 1 else f'_rp{self.row_pairs}'}{dummy_suffix(self.dummies)}"
                f"{ring_suffix(self.ring_width)}")

    @property
    def ports(self):
        branches = range(len(self.ratios))
        taps = [f"N{i}" for i in branches] if self.taps else []
        gates = [f"GC{i}" for i in branches] if self.split_cascode else ["GC"]
        return ["G", *gates, "S", *[f"D{i}" for i in branches], *taps, "B"]

    def unit_rows(self):
        dummy = (Unit("B", "B", "B", "dummy"),) * self.dummies
        rows = []
        for order in self.orders():
            mirror = tuple(Unit("G", f"N{i}", "S", f"M{i}") for i in order)
            cascode = tuple(Unit(f"GC{i}" if self.split_cascode else "GC", f"D{i}", f"N{i}", f"C{i}")
                            for i in order)
            rows += [dummy + mirror + dummy, dummy + cascode + dummy]
        return rows

    def sizes(self):
        return [(self.w, self.l), (self.w_cascode, self.l_cascode)] * self.row_pairs

    def matched_groups(self):
        """(set, {group: units}) of each matched set, a unit being one finger as the matching checker reads it."""
        fingers = [2 * ratio * self.unit_fingers for ratio in self.ratios]
        return [("mirror row", {f"M{i}": count for i, count in enumerate(fingers)}),
                ("cascode row", {f"C{i}": count for i, count in enumerate(fingers)})]

    def devices(self):
        model = MOS_MODELS[self.kind]
        lines = []
        count = {}
        for row, (units, (w, l)) in enumerate(zip(self.unit_rows(), self.sizes())):
            for unit in units:
                tag = unit.role if unit.role != "dummy" else ("DM", "DC")[row % 2]
                count[tag] = count.get(tag, 0) + 1
                lines.append(spice.mos_line(f"M{tag}_{count[tag]}", unit.drain, unit.gate, unit.source,
                                            "B", model, self.unit_fingers * w, l, self.unit_fingers))
        return lines

    def draw(self, canvas):
        ring = int(round(self.ring_width * 1000))
        start = ring + RING_MARGIN

        # A tie bar of the ring runs between row pairs, because without it the middle
        # of a tall PMOS array lies beyond the kit's latch-up distance LU.a from the ring.
        bar_gap = ring + 2 * TRACK
        rows = []
        for index, (units, (w, l)) in enumerate(zip(self.unit_rows(), self.sizes())):
            gap = bar_gap if index and index % 2 == 0 else 0
            rows.append(Row(int(round(w * 1000)), int(round(l * 1000)), units, gap=gap, fingers=self.unit_fingers))
        router = MosRows(canvas, self.kind, rows, ring_net="B")
        router.build(start, start)
        router.finish(ring_x=ring_centre(ring))
        bars = [router.spans[index - 1][1] + TRACK for index in range(2, len(rows), 2)]

        # ring
        inner = db.Box(ring, ring, router.x_right + RING_MARGIN, router.y_top + RING_MARGIN)
        tap = "ntap" if self.kind == "pmos" else "ptap"
        side = draw_ring(canvas, tap, inner, ring)
        draw_bars(canvas, tap, inner, ring, bars)
        pins = {net: ("Metal3", router.port_box(net)) for net in self.ports if net != "B"}
        pins["B"] = ("Metal1", side)
        return pins

# ============================================================================
# cmos_switch.py          transmission gate with half-size dummy switches
# ============================================================================
from dataclasses import dataclass

import klayout.db as db

from matchcells.cell import Cell, check_choice, check_kit, check_length, check_number, name_tag, show_um
from matchcells.primitives.cc_pair import RING_MARGIN
from matchcells.primitives.guard_ring import check_ring_width, draw_ring, ring_suffix
from matchcells.tech import GRID_NM, MOS_MODELS
from matchcells.views import spice
from matchcells.views.mosrow import MosRows, Row, Unit

RING_SPACE = 1500
NARROW_FINGER = 300


def check_width_step(name, w_nm):
    """w in nm must split into main fingers of w/2 and dummy fingers of w/4 that the kit draws.

    Fingers sit on the 5 nm grid, and a finger under 0.3 um gets its contacts only on a
    multiple of 10 nm, so the step is 20 nm, or 40 nm while w/4 is under 0.3 um.
    """
    step = 8 * GRID_NM if w_nm < 4 * NARROW_FINGER else 4 * GRID_NM
    if w_nm % step:
        raise ValueError(f"{name}={show_um(w_nm / 1000)}u is not a multiple of {step} nm: its main fingers "
                         f"({name}/2={w_nm / 2000:g}u) and dummy fingers ({name}/4={w_nm / 4000:g}u) must sit "
                         f"on the {GRID_NM} nm grid, and on 10 nm under {show_um(NARROW_FINGER / 1000)}u")
    return w_nm


@dataclass(frozen=True)
class CmosSwitch(Cell):
    """Main switch of two fingers between A and B, a half-width dummy beside it on each side.

    The dummies have source and drain shorted to their side's terminal and take the
    opposite phase, so they absorb the channel charge the main device releases.
    """

    w_n: float = 1.0
    l_n: float = 0.13
    w_p: float = 2.0
    l_p: float = 0.13
    style: str = "cmos"
    ring_width: float = 0.6
    kit: str = "ihp-sg13g2"

    def __post_init__(self):
        tech = check_kit(self.kit)
        check_choice("style", self.style, {"cmos", "nmos"})
        kinds = ["nmos", "pmos"] if self.style == "cmos" else ["nmos"]
        for name in ("w_n", "l_n", "w_p", "l_p"):
            check_number(name, getattr(self, name))
        for kind in kinds:
            w, l = (self.w_n, self.l_n) if kind == "nmos" else (self.w_p, self.l_p)
            name = f"w_{kind[0]}"
            minimum = tech.limit_um(f"{kind}_minW")
            check_width_step(name, check_length(name, w, 4 * minimum, bound="four kit minimum widths",
                                                maximum_um=tech.limit_um(f"{kind}_maxW")))
            check_length(f"l_{kind[0]}", l, tech.limit_um(f"{kind}_minL"),
                         maximum_um=tech.limit_um(f"{kind}_maxL"))
        for kind in kinds:
            check_ring_width(tech, "ntap" if kind == "pmos" else "ptap", self.ring_width)

    @property
    def name(self):
        if self.style == "nmos":
            return f"nmos_switch_w{name_tag(self.w_n)}_l{name_tag(self.l_n)}{ring_suffix(self.ring_width)}"
        return (f"cmos_switch_wn{name_tag(self.w_n)}_ln{name_tag(self.l_n)}"
                f"_wp{name_tag(self.w_p)}_lp{name_tag(self.l_p)}{ring_suffix(self.ring_width)}")

    @property
    def ports(self):
        return ["A", "B", "PH", "PHB", "VDD", "VSS"] if self.style == "cmos" else ["A", "B", "PH", "PHB", "VSS"]

    def _devices(self):
        """(kind, main gate, dummy gate, bulk, w, l) of each row."""
        rows = [("nmos", "PH", "PHB", "VSS", self.w_n, self.l_n)]
        if self.style == "cmos":
            rows.append(("pmos", "PHB", "PH", "VDD", self.w_p, self.l_p))
        return rows

    def unit_rows(self, kind, gate, dummy_gate, w):
        finger = int(round(w * 1000)) // 2
        return (Unit(dummy_gate, "A", "A", "dummy", finger // 2),
                Unit(gate, "B", "A", "main", finger),
                Unit(dummy_gate, "B", "B", "dummy", finger // 2))

    def devices(self):
        lines = []
        for kind, gate, dummy_gate, bulk, w, l in self._devices():
            model = MOS_MODELS[kind]
            tag = kind[0].upper()
            lines.append(spice.mos_line(f"M{tag}", "B", gate, "A", bulk, model, w, l, 2))
            lines.append(spice.mos_line(f"M{tag}DA", "A", dummy_gate, "A", bulk, model, w / 2, l, 2))
            lines.append(spice.mos_line(f"M{tag}DB", "B", dummy_gate, "B", bulk, model, w / 2, l, 2))
        return lines

    def draw(self, canvas):
        ring = int(round(self.ring_width * 1000))
        start = ring + RING_MARGIN
        rows = []
        for index, (kind, gate, dummy_gate, _, w, l) in enumerate(self._devices()):
            gap = 0 if index == 0 else 2 * (RING_MARGIN + ring) + RING_SPACE
            rows.append(Row(0, int(round(l * 1000)), self.unit_rows(kind, gate, dummy_gate, w), kind, gap))
        router = MosRows(canvas, "nmos", rows)
        router.build(start, start)
        router.finish()

        pins = {net: ("Metal3", router.port_box(net)) for net in ("A", "B", "PH", "PHB")}
        for (kind, *_rest), (y1, y2) in zip(self._devices(), router.spans):
            bulk = _rest[2]
            inner = db.Box(ring, y1 - RING_MARGIN, router.x_right + RING_MARGIN, y2 + RING_MARGIN)
            side = draw_ring(canvas, "ntap" if kind == "pmos" else "ptap", inner, ring)
            pins[bulk] = ("Metal1", side)
        return pins

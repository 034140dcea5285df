# ============================================================================
# clockgen.py             non-overlapping two-phase clock generator
# ============================================================================
from dataclasses import dataclass

import klayout.db as db

from matchcells.cell import Cell, check_finger_width, check_kit, check_length, check_number
from matchcells.primitives.cc_pair import RING_MARGIN
from matchcells.primitives.cmos_switch import RING_SPACE
from matchcells.primitives.guard_ring import check_ring_width, draw_ring, ring_centre
from matchcells.tech import MOS_MODELS, nm
from matchcells.views import spice
from matchcells.views.mosrow import WIRE, MosRows, Row, Unit

PORTS = ["VDD", "VSS", "CLK", "PH1", "PH1B", "PH1E", "PH1EB", "PH2", "PH2B", "PH2E", "PH2EB"]
SIZES = ("logic", "delay", "buffer", "early", "driver")

# rows from the bottom as (kind, delay), and the ring around each pair of rows
ROWS = (("nmos", False), ("nmos", True), ("pmos", True), ("pmos", False))
RINGS = (("nmos", "ptap", "VSS"), ("pmos", "ntap", "VDD"))


@dataclass(frozen=True)
class Gate:
    """One gate of the generator: inv, nor or pass (a transmission gate held on)."""

    name: str
    kind: str
    inputs: tuple
    output: str
    size: str


@dataclass(frozen=True)
class Mos:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    w: float
    l: float
    fingers: int
    delay: bool


# ============================================================================
# circuit
# ============================================================================
def gates():
    """Every gate, in the order the rows place them: phase 1, the input inverters, phase 2.

    Each phase is a NOR of the clock and the other phase, two delay pairs and an
    output section for the early phase and for the phase. The early phase is taken
    after the first delay pair and the phase after the second, so the early phase
    leads by the second pair. The other phase's NOR waits for this phase's driven
    output, so the non-overlap holds at the load.
    """
    listed = []
    for k in (1, 2):
        other = 3 - k
        clock = "CKB" if k == 1 else "CK"
        phase = [
            Gate(f"NOR{k}", "nor", (clock, f"PH{other}"), f"N{k}", "logic"),
            Gate(f"D{k}A", "inv", (f"N{k}",), f"DA{k}", "delay"),
            Gate(f"D{k}B", "inv", (f"DA{k}",), f"DB{k}", "delay"),
            Gate(f"S{k}E", "inv", (f"DB{k}",), f"EN{k}", "logic"),
            Gate(f"D{k}C", "inv", (f"EN{k}",), f"DC{k}", "delay"),
            Gate(f"D{k}D", "inv", (f"DC{k}",), f"DD{k}", "delay"),
            Gate(f"S{k}P", "inv", (f"DD{k}",), f"P{k}", "logic"),
        ]
        phase += output_section(f"EN{k}", f"PH{k}E", "early", low=True)
        phase += output_section(f"P{k}", f"PH{k}", "driver", low=False)
        if k == 1:
            listed += phase
            listed += [Gate("I1", "inv", ("CLK",), "CKB", "logic"), Gate("I2", "inv", ("CKB",), "CK", "logic")]
        else:
            listed += phase
    return listed


def output_section(node, out, size, low):
    """A line and its complement from node, which is active low when low is set.

    The path with one inversion fewer takes a transmission gate held on in place of
    the inverter, so both drivers switch within a few tens of ps.
    """
    passed, inverted = (out, f"{out}B") if low else (f"{out}B", out)
    return [
        Gate(f"T{out}", "pass", (node,), f"T{out}", "buffer"),
        Gate(f"B{out}", "inv", (node,), f"B{out}", "buffer"),
        Gate(f"G{passed}", "inv", (f"T{out}",), passed, size),
        Gate(f"G{inverted}", "inv", (f"B{out}",), inverted, size),
    ]


# ============================================================================
# the cell
# ============================================================================
@dataclass(frozen=True)
class ClockGen(Cell):
    """Non-overlapping two-phase clock from CLK, with early phases and every complement.

    Widths are the NMOS and PMOS widths of each gate in um; delay gates take the
    length delay_l, every other gate the kit minimum. A NOR's series PMOS are twice
    logic_wp each.
    """

    logic_wn: float = 0.6
    logic_wp: float = 1.2
    delay_wn: float = 0.3
    delay_wp: float = 1.0
    delay_l: float = 2.0
    buffer_wn: float = 0.6
    buffer_wp: float = 1.2
    early_wn: float = 1.0
    early_wp: float = 2.0
    driver_wn: float = 2.0
    driver_wp: float = 4.0
    ring_width: float = 0.6
    name: str = "clockgen"
    kit: str = "ihp-sg13g2"

    def __post_init__(self):
        tech = check_kit(self.kit)
        if not isinstance(self.name, str) or not self.name.isidentifier():
            raise ValueError(f"name={self.name!r} is not an identifier")
        for size in SIZES:
            for kind in ("nmos", "pmos"):
                field = f"{size}_w{kind[0]}"
                check_number(field, getattr(self, field))
        check_length("delay_l", self.delay_l, tech.limit_um("nmos_minL"), maximum_um=tech.limit_um("nmos_maxL"))
        for device in self.mos():
            field = f"{self._size_of(device)}_w{device.kind[0]}"
            check_finger_width(f"{field} finger", device.w / device.fingers, tech.limit_um(f"{device.kind}_minW"),
                               tech.limit_um(f"{device.kind}_maxW"))
        for ring in ("ptap", "ntap"):
            check_ring_width(tech, ring, self.ring_width)

    @property
    def ports(self):
        return list(PORTS)

    def _size_of(self, device):
        return next(gate.size for gate in gates() if device.name.startswith(f"M{gate.name}_"))

    # devices
    def mos(self):
        """The transistors of every gate, named M<gate>_<role>."""
        found = []
        for gate in gates():
            wn, wp = getattr(self, f"{gate.size}_wn"), getattr(self, f"{gate.size}_wp")
            delay = gate.size == "delay"
            length = self.delay_l if delay else self.tech.limit_um("nmos_minL")
            fingers = 1 if delay else 2
            y = gate.output
            if gate.kind == "inv":
                (a,) = gate.inputs
                found += [Mos(f"M{gate.name}_N", "nmos", y, a, "VSS", wn, length, fingers, delay),
                          Mos(f"M{gate.name}_P", "pmos", y, a, "VDD", wp, length, fingers, delay)]
            elif gate.kind == "nor":
                a, b = gate.inputs
                middle = f"{gate.name}M"
                found += [Mos(f"M{gate.name}_NA", "nmos", y, a, "VSS", wn, length, fingers, delay),
                          Mos(f"M{gate.name}_NB", "nmos", y, b, "VSS", wn, length, fingers, delay),
                          Mos(f"M{gate.name}_PA", "pmos", middle, a, "VDD", 2 * wp, length, fingers, delay),
                          Mos(f"M{gate.name}_PB", "pmos", y, b, middle, 2 * wp, length, fingers, delay)]
            elif gate.kind == "pass":
                (a,) = gate.inputs
                found += [Mos(f"M{gate.name}_N", "nmos", y, "VDD", a, wn, length, fingers, delay),
                          Mos(f"M{gate.name}_P", "pmos", y, "VSS", a, wp, length, fingers, delay)]
            else:
                raise ValueError(f"gate {gate.name} has the unknown kind {gate.kind!r}")
        return found

    def devices(self):
        lines = []
        for device in self.mos():
            bulk = "VSS" if device.kind == "nmos" else "VDD"
            lines.append(spice.mos_line(device.name, device.drain, device.gate, device.source, bulk,
                                        MOS_MODELS[device.kind], device.w, device.l, device.fingers))
        return lines

    def netlist(self):
        return spice.subcircuit(self.name, self.ports, self.devices(), "matchcells.blocks.clockgen")

    # layout
    def draw(self, canvas):
        """NMOS rows in a ptap ring under PMOS rows in an ntap ring, joined by M4 straps at the right."""
        ring = nm(self.ring_width)
        start = ring + RING_MARGIN
        devices = self.mos()

        # short and delay rows of each kind, the delay rows facing each other
        rows = []
        for index, (kind, delay) in enumerate(ROWS):
            units = tuple(Unit(device.gate, device.drain, device.source, device.name, nm(device.w / device.fingers))
                          for device in devices if device.kind == kind and device.delay == delay)
            length = nm(self.delay_l) if delay else nm(self.tech.limit_um(f"{kind}_minL"))
            gap = 2 * (RING_MARGIN + ring) + RING_SPACE if index == 2 else 0
            rows.append(Row(0, length, units, kind, gap, fingers=1 if delay else 2))
        router = MosRows(canvas, "nmos", rows)
        router.build(start, start)
        router.finish()

        # rings, each tied to its own supply tracks at the left
        rings = {}
        for (kind, tap, net), (first, last) in zip(RINGS, ((0, 1), (2, 3))):
            inner = db.Box(ring, router.spans[first][0] - RING_MARGIN, router.x_right + RING_MARGIN,
                           router.spans[last][1] + RING_MARGIN)
            draw_ring(canvas, tap, inner, ring)
            rings[net] = inner
        ring_x = ring_centre(ring)
        for track in router.tracks:
            inner = rings.get(track.net)
            if inner is None or not inner.bottom < track.y < inner.top:
                continue
            canvas.rect("Metal3", ring_x - WIRE // 2, track.y - WIRE // 2, track.x1, track.y + WIRE // 2)
            canvas.via("Metal1", "Metal3", ring_x, track.y)

        # every port on its Metal4 strap
        pins = {}
        for port in self.ports:
            tracks = [track for track in router.tracks if track.net == port]
            if len(tracks) < 2:
                raise RuntimeError(f"{self.name}: port {port} lies in {len(tracks)} channel, so it has no strap")
            x = tracks[0].x2 - WIRE // 2
            ys = [track.y for track in tracks]
            pins[port] = ("Metal4", db.Box(x - WIRE // 2, min(ys) - WIRE // 2, x + WIRE // 2, max(ys) + WIRE // 2))
        return pins

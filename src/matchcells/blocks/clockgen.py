# ============================================================================
# clockgen.py             non-overlapping two-phase clock generator
# ============================================================================
from dataclasses import dataclass

import klayout.db as db

from matchcells import spicerun
from matchcells.cell import Cell, check_finger_width, check_integer, check_kit, check_length, check_number
from matchcells.primitives.cc_pair import RING_MARGIN
from matchcells.primitives.cmos_switch import RING_SPACE
from matchcells.primitives.guard_ring import check_ring_width, draw_bars, draw_ring, ring_centre
from matchcells.tech import MOS_MODELS, nm
from matchcells.views import spice
from matchcells.views.mosrow import TRACK, WIRE, MosRows, Row, Unit

PORTS = ["VDD", "VSS", "CLK", "PH1", "PH1B", "PH1E", "PH1EB", "PH2", "PH2B", "PH2E", "PH2EB"]
SIZES = ("logic", "delay", "buffer", "early", "driver")

# rows from the bottom as (kind, delay, phase), and the ring around each half;
# the input inverters sit in the rows of phase 1
ROWS = (("nmos", False, 1), ("nmos", False, 2), ("nmos", True, None),
        ("pmos", True, None), ("pmos", False, 1), ("pmos", False, 2))
RINGS = (("nmos", "ptap", "VSS"), ("pmos", "ntap", "VDD"))

# rows with a tie bar of their ring below them, one between the short rows of
# each kind, so that no part of a row lies beyond the kit's latch-up distance
# (LU.a, LU.b) from a tap
BAR_ROWS = (1, 5)


@dataclass(frozen=True)
class Gate:
    """One gate of the generator: inv, nor or pass (a transmission gate held on)."""

    name: str
    kind: str
    inputs: tuple
    output: str
    size: str
    phase: int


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
    size: str
    phase: int

    @property
    def delay(self):
        return self.size == "delay"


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
            Gate(f"NOR{k}", "nor", (clock, f"PH{other}"), f"N{k}", "logic", k),
            Gate(f"D{k}A", "inv", (f"N{k}",), f"DA{k}", "delay", k),
            Gate(f"D{k}B", "inv", (f"DA{k}",), f"DB{k}", "delay", k),
            Gate(f"S{k}E", "inv", (f"DB{k}",), f"EN{k}", "logic", k),
            Gate(f"D{k}C", "inv", (f"EN{k}",), f"DC{k}", "delay", k),
            Gate(f"D{k}D", "inv", (f"DC{k}",), f"DD{k}", "delay", k),
            Gate(f"S{k}P", "inv", (f"DD{k}",), f"P{k}", "logic", k),
        ]
        phase += output_section(f"EN{k}", f"PH{k}E", "early", k, low=True)
        phase += output_section(f"P{k}", f"PH{k}", "driver", k, low=False)
        listed += phase
        if k == 1:
            listed += [Gate("I1", "inv", ("CLK",), "CKB", "logic", 1), Gate("I2", "inv", ("CKB",), "CK", "logic", 1)]
    return listed


def output_section(node, out, size, phase, low):
    """A line and its complement from node, which is active low when low is set.

    The path with one inversion fewer takes a transmission gate held on in place of
    the inverter, so both drivers switch within a few tens of ps.
    """
    passed, inverted = (out, f"{out}B") if low else (f"{out}B", out)
    return [
        Gate(f"T{out}", "pass", (node,), f"T{out}", "buffer", phase),
        Gate(f"B{out}", "inv", (node,), f"B{out}", "buffer", phase),
        Gate(f"G{passed}", "inv", (f"T{out}",), passed, size, phase),
        Gate(f"G{inverted}", "inv", (f"B{out}",), inverted, size, phase),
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
    delay_wn: float = 0.6
    delay_wp: float = 2.0
    delay_l: float = 2.0
    buffer_wn: float = 0.6
    buffer_wp: float = 1.2
    early_wn: float = 1.0
    early_wp: float = 2.0
    driver_wn: float = 3.0
    driver_wp: float = 6.0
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
        for kind in ("nmos", "pmos"):
            check_length("delay_l", self.delay_l, tech.limit_um(f"{kind}_minL"),
                         maximum_um=tech.limit_um(f"{kind}_maxL"))
        for device in self.mos():
            field = f"{device.size}_w{device.kind[0]}"
            check_finger_width(f"{field} finger", device.w / device.fingers, tech.limit_um(f"{device.kind}_minW"),
                               tech.limit_um(f"{device.kind}_maxW"))
        for ring in ("ptap", "ntap"):
            check_ring_width(tech, ring, self.ring_width)

    @property
    def ports(self):
        return list(PORTS)

    # devices
    def mos(self):
        """The transistors of every gate, named M<gate>_<role>."""
        found = []
        for gate in gates():
            wn, wp = getattr(self, f"{gate.size}_wn"), getattr(self, f"{gate.size}_wp")
            delay = gate.size == "delay"
            length = self.delay_l if delay else self.tech.limit_um("nmos_minL")
            fingers = 1 if delay else 2

            def unit(role, kind, drain, gate_net, source, w, gate=gate, length=length, fingers=fingers):
                return Mos(f"M{gate.name}_{role}", kind, drain, gate_net, source, w, length, fingers, gate.size,
                           gate.phase)

            y = gate.output
            if gate.kind == "inv":
                (a,) = gate.inputs
                found += [unit("N", "nmos", y, a, "VSS", wn), unit("P", "pmos", y, a, "VDD", wp)]
            elif gate.kind == "nor":
                a, b = gate.inputs
                middle = f"{gate.name}M"
                found += [unit("NA", "nmos", y, a, "VSS", wn), unit("NB", "nmos", y, b, "VSS", wn),
                          unit("PA", "pmos", middle, a, "VDD", 2 * wp), unit("PB", "pmos", y, b, middle, 2 * wp)]
            elif gate.kind == "pass":
                (a,) = gate.inputs
                found += [unit("N", "nmos", y, "VDD", a, wn), unit("P", "pmos", y, "VSS", a, wp)]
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
        for index, (kind, delay, phase) in enumerate(ROWS):
            units = tuple(Unit(device.gate, device.drain, device.source, device.name, nm(device.w / device.fingers))
                          for device in devices if device.kind == kind and device.delay == delay
                          and phase in (None, device.phase))
            length = nm(self.delay_l) if delay else nm(self.tech.limit_um(f"{kind}_minL"))
            gap = 2 * (RING_MARGIN + ring) + RING_SPACE if index == len(ROWS) // 2 else 0
            if index in BAR_ROWS:
                gap = ring + 2 * TRACK
            rows.append(Row(0, length, units, kind, gap, fingers=1 if delay else 2))
        router = MosRows(canvas, "nmos", rows)
        router.build(start, start)
        router.finish()

        # rings, each tied to its own supply tracks at the left
        rings = {}
        half = len(ROWS) // 2
        for (kind, tap, net), (first, last) in zip(RINGS, ((0, half - 1), (half, len(ROWS) - 1))):
            inner = db.Box(ring, router.spans[first][0] - RING_MARGIN, router.x_right + RING_MARGIN,
                           router.spans[last][1] + RING_MARGIN)
            draw_ring(canvas, tap, inner, ring)
            rings[net] = inner

            # logic marker in the ring's first row, clear of any tie bar
            canvas.mark_logic(inner.center().x, sum(router.spans[first]) // 2)

            bars = [router.spans[index - 1][1] + TRACK for index in BAR_ROWS if first < index <= last]
            draw_bars(canvas, tap, inner, ring, bars)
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

    def matched(self):
        """No matched sets, since every gate of the generator is marked as logic."""
        return []


# ============================================================================
# switch load of one biquad
# ============================================================================
@dataclass(frozen=True)
class SwitchGroup:
    """Switches of one size on each line of a phase, with their channel held at channel_v."""

    label: str
    style: str
    w_n: float
    w_p: float
    count: int
    lines: str
    channel_v: float


# Three of the five signal and of the five summing-node switches of each side
# share a phase, and each OTA clocks two CmosSwitch and two nmos_switch of its
# CMFB a phase.
BIQUAD_SWITCHES = (
    SwitchGroup("signal CmosSwitch Wn 2 Wp 4, 3 a side", "cmos", 2.0, 4.0, 6, "phase", 0.6),
    SwitchGroup("CMFB CmosSwitch Wn 1 Wp 2, 2 an OTA", "cmos", 1.0, 2.0, 4, "phase", 0.6),
    SwitchGroup("CMFB nmos_switch W 1, 2 an OTA", "nmos", 1.0, 0.0, 4, "phase", 0.3),
    SwitchGroup("summing-node nmos_switch W 1, 3 a side", "nmos", 1.0, 0.0, 6, "early", 0.3),
)

# Wiring of each line: about 400 um of Metal2 across the biquad, 0.3 um wide beside
# a neighbour at the minimum space, 0.23 fF/um from the area, fringe and sidewall
# values of the kit's Magic extract tech.
WIRE_UM = 400
WIRE_FF_PER_UM = 0.23


def gate_widths(groups=BIQUAD_SWITCHES):
    """{lines: {(kind, channel_v): um}} of switch gate width on each line of phase or early.

    A line and its complement carry the same widths: the line drives the main NMOS
    and the PMOS dummies, the complement the main PMOS and the NMOS dummies, and
    each switch has two dummies of half its width.
    """
    widths = {"phase": {}, "early": {}}
    for group in groups:
        if group.style not in ("cmos", "nmos"):
            raise ValueError(f"switch group {group.label!r} has the unknown style {group.style!r}")
        if group.lines not in widths:
            raise ValueError(f"switch group {group.label!r} is on {group.lines!r}, not phase or early")
        check_integer(f"{group.label} count", group.count, minimum=0)
        kinds = [("nmos", group.w_n)] + ([("pmos", group.w_p)] if group.style == "cmos" else [])
        for kind, w in kinds:
            check_number(f"{group.label} {kind} width", w, minimum=0)
            key = (kind, group.channel_v)
            widths[group.lines][key] = widths[group.lines].get(key, 0.0) + group.count * w
    return widths


# ============================================================================
# kit figures from ngspice
# ============================================================================
CORNERS = {"tt": ("mos_tt", 27, 1.2), "slow": ("mos_ss", 85, 1.08), "fast": ("mos_ff", -40, 1.32)}
PROBE_UM = 10.0


class ClockError(RuntimeError):
    pass


def kit_deck(corner, lengths):
    """Gate charge and on-current of 10 um devices, at each length and at each switch channel voltage."""
    if corner not in CORNERS:
        raise ClockError(f"corner {corner!r} is not one of {sorted(CORNERS)}")
    mos, temp, vdd = CORNERS[corner]
    lines = ["clockgen kit figures", f".lib cornerMOSlv.lib {mos}", f".temp {temp}", f".param vdd={vdd}",
             "VDD vdd 0 {vdd}"]
    ramp = "pwl(0 0 5n 0 15n {vdd})"
    figures = []

    # switch gates, channel held at its voltage
    for index, (kind, channel_v) in enumerate(sorted({key for entry in gate_widths().values() for key in entry})):
        name = f"switch_{kind}_{round(channel_v * 1000)}"
        bulk = "0" if kind == "nmos" else "vdd"
        lines += [f"VC{index} c{index} 0 {channel_v}", f"VG{index} g{index} 0 {ramp}",
                  spice.mos_line(f"S{index}", f"c{index}", f"g{index}", f"c{index}", bulk, MOS_MODELS[kind],
                                 PROBE_UM, 0.13, 2),
                  f".meas tran {name} integ i(VG{index}) from=4n to=20n"]
        figures.append(name)

    # inverter gates and on-currents at each length
    for index, length in enumerate(lengths):
        fingers = 2 if length < 0.5 else 1
        for kind, rail, far in (("nmos", "0", "vdd"), ("pmos", "vdd", "0")):
            tag = f"{kind}_{round(length * 1000)}"
            lines += [f"VQ{tag} q{tag} 0 {ramp}",
                      spice.mos_line(f"Q{tag}", rail, f"q{tag}", rail, rail, MOS_MODELS[kind], PROBE_UM, length,
                                     fingers),
                      f".meas tran gate_{tag} integ i(VQ{tag}) from=4n to=20n",
                      f"VI{tag} i{tag} 0 {{vdd}}" if kind == "nmos" else f"VI{tag} i{tag} 0 0",
                      spice.mos_line(f"I{tag}", f"i{tag}", far, rail, rail, MOS_MODELS[kind], PROBE_UM, length,
                                     fingers),
                      f".meas tran on_{tag} find i(VI{tag}) at=1n"]
            figures += [f"gate_{tag}", f"on_{tag}"]
    lines += [".tran 10p 20n", ".end", ""]
    return "\n".join(lines), figures, vdd


def kit_figures(corner="tt", lengths=(0.13, 2.0)):
    """{figure: value per um of width}: gate charge over VDD in F, on-current in A."""
    deck, names, vdd = kit_deck(corner, lengths)
    try:
        result = spicerun.run(deck, error=ClockError, prefix=f"clockgen-kit-{corner}-", strict=True)
        found = spicerun.figures(result.output, names, ClockError)
    except ClockError as error:
        raise ClockError(f"kit figures at {corner}: {error}") from None
    per_um = {}
    for name, value in found.items():
        if name.startswith(("switch_", "gate_")):
            per_um[name] = abs(value) / vdd / PROBE_UM
        else:
            per_um[name] = abs(value) / PROBE_UM
        if not per_um[name] > 0:
            raise ClockError(f"kit figures at {corner}: {name} is {value}, not above 0")
    return per_um


def line_loads_ff(figures, groups=BIQUAD_SWITCHES):
    """{"phase": fF, "early": fF} on each line: switch gates from the kit figures and the wiring."""
    loads = {}
    for lines, widths in gate_widths(groups).items():
        total = 0.0
        for (kind, channel_v), width in widths.items():
            name = f"switch_{kind}_{round(channel_v * 1000)}"
            if name not in figures:
                raise ClockError(f"no gate charge {name} among the kit figures")
            total += width * figures[name] * 1e15
        loads[lines] = total + WIRE_UM * WIRE_FF_PER_UM
    return loads


# ============================================================================
# hand estimate of the non-overlap
# ============================================================================
# PH1 falls, the NOR of phase 2 rises, and the edge runs down both delay pairs and
# the complement's buffer to PH2, which rises.
NONOVERLAP_PATH = ("PH1", "N2", "DA2", "DB2", "EN2", "DC2", "DD2", "P2", "BPH2", "PH2")


def _tag(kind, length_um):
    return f"{kind}_{round(length_um * 1000)}"


def _figure(figures, name):
    if name not in figures:
        raise ClockError(f"no {name} among the kit figures")
    return figures[name]


def input_capacitance(cell, figures, net, load_ff=0.0):
    """F on net: the gates it drives, through a pass gate the gates behind it, and load_ff on a port."""
    devices = cell.mos()
    total = load_ff * 1e-15 if net in PORTS else 0.0
    for gate in gates():
        if net not in gate.inputs:
            continue
        if gate.kind == "pass":
            total += input_capacitance(cell, figures, gate.output)
            continue
        for device in devices:
            if device.name.startswith(f"M{gate.name}_") and device.gate == net:
                total += device.w * _figure(figures, f"gate_{_tag(device.kind, device.l)}")
    return total


def stage_delay(cell, figures, vdd, net, rising, load_ff=0.0):
    """s for the gate that drives net to reach VDD/2, its pull-up or pull-down at full on-current.

    A NOR rises through its two series PMOS, which act as one of half their width.
    """
    drivers = [gate for gate in gates() if gate.output == net and gate.kind != "pass"]
    if len(drivers) != 1:
        raise ClockError(f"net {net} has {len(drivers)} driving gates")
    gate = drivers[0]
    kind = "pmos" if rising else "nmos"
    pulling = [device for device in cell.mos() if device.name.startswith(f"M{gate.name}_") and device.kind == kind]
    width = pulling[0].w / len(pulling) if rising else pulling[0].w
    current = width * _figure(figures, f"on_{_tag(kind, pulling[0].l)}")
    return input_capacitance(cell, figures, net, load_ff) * vdd / (2 * current)


def hand_nonoverlap_ns(cell, figures, vdd, load_ff):
    """PH1 falling to PH2 rising at 50 %, in ns, as a sum of stage delays.

    A gate is taken to start its own step delay once its input has finished its
    swing, and an input driven at constant current swings in twice its own step
    delay, so each stage adds its step delay and that of the stage before.
    """
    check_number("vdd", vdd, minimum=0.5)
    check_number("load_ff", load_ff, minimum=0)
    steps = []
    rising = False
    for net in NONOVERLAP_PATH:
        steps.append(stage_delay(cell, figures, vdd, net, rising, load_ff))
        rising = not rising
    if rising:
        raise ClockError("the non-overlap path ends on a falling edge")
    return sum(before + step for before, step in zip(steps, steps[1:])) * 1e9

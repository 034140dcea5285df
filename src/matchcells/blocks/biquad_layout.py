# ============================================================================
# biquad_layout.py        biquad floorplan, placement and routing
# ============================================================================
from dataclasses import dataclass

import klayout.db as db

from matchcells.blocks.ota_layout import draw_diode, longest_segment
from matchcells.tech import snap_up
from matchcells.views.maze import LAYERS, PITCH, Maze, Pin

# The filter is one row of parts above a clock channel. The clock generator and the
# bias sit at the left end. OTA1 is drawn mirrored and OTA2 as drawn, so both face
# the centre with their inputs and are mirror images about the axis between the two
# signal switch columns. Each array sits between its OTA and those switch columns,
# with its top-plate straps towards the OTA and a row of summing-node switches
# between the two.
CHANNEL_UM = 4.0
WIDE_UM = 8.0
CLOCK_CHANNEL_UM = 14.0
TOP_CHANNEL_UM = 8.0
SWITCH_GAP_UM = 2.0
EDGE_PITCHES = 4
STUB_PITCHES = 4

CLOCKS = ("PH1", "PH1B", "PH2", "PH2B", "PH1E", "PH1EB", "PH2E", "PH2EB")
SUMMING = ("S1P", "S1M", "S2P", "S2M")
OUTPUTS = ("V1P", "V1M", "OUTP", "OUTM")
BIASES = ("IBIAS", "NBG", "PBG", "PCG", "IB1", "IB2")
CLOCK_KEEP_TRACKS = 2

LEFT_PORTS = ("VSS", "IBIAS", "CLK", "VDD")
TOP_PORTS = ("VCMI", "INP", "INM", "VCM")
RIGHT_PORTS = ("OUTM", "OUTP")

# Inner nets that the biquad's benches probe, labelled in the top cell, because under
# a layout fault the extraction keeps only labelled names. A net inside an OTA takes
# the flat name that the extraction gives it (XOTA1_VCMFB for xota1/vcmfb).
PROBED_NETS = ("S1P", "S1M", "S2P", "S2M", "V1P", "V1M", "PH1", "PH1E", "PH2E")
PROBED_OTA_NETS = ("VCMFB", "VBN")


@dataclass
class Part:
    """A placed instance: its cell, its transformation and its pins by port."""

    name: str
    cell: object
    trans: db.Trans
    box: db.Box
    pins: dict
    tracks: dict


def _nm(value_um):
    return snap_up(round(value_um * 1000))


# ============================================================================
# cells
# ============================================================================
class Library:
    """Cells built once and copied into the biquad's layout, each name once."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.cells = {}
        self.pins = {}
        self.routes = {}
        self.tracks = {}

    def add(self, part):
        if part.name in self.cells:
            return self.cells[part.name]
        built = part.layout()
        existing = self.canvas.layout.cell(part.name)
        cell = existing if existing is not None else self.canvas.layout.create_cell(part.name)
        if existing is None or existing.is_empty():
            cell.copy_tree(built.top)
        self.cells[part.name] = cell
        self.pins[part.name] = part._pins
        self.routes[part.name] = getattr(built, "routes", {})
        left, bottom = getattr(part, "_origin", (0, 0))
        self.tracks[part.name] = {net: [box.moved(-left, -bottom) for box in boxes]
                                  for net, boxes in getattr(built, "tracks", {}).items()}
        return cell

    def size(self, part):
        box = self.add(part).bbox()
        return box.width(), box.height()


def _up(value):
    return -(-value // PITCH) * PITCH


def placed(library, name, part, x, y, mirror_x=False, mirror_y=False, align=None):
    """An instance whose drawing lands with its lower left corner at or just past (x, y) nm.

    The displacement is held to the router's grid, or where align names a port, so that
    port's centre lands on a grid column; the router reaches a narrow Metal4 pin only there.
    """
    cell = library.add(part)
    box = cell.bbox()
    if mirror_x and mirror_y:
        rotation, dx, dy = db.Trans.R180, x + box.right, y + box.top
    elif mirror_x:
        rotation, dx, dy = db.Trans.M90, x + box.right, y - box.bottom
    elif mirror_y:
        rotation, dx, dy = db.Trans.M0, x - box.left, y + box.top
    else:
        rotation, dx, dy = db.Trans.R0, x - box.left, y - box.bottom
    dy = _up(dy)
    if align is None:
        dx = _up(dx)
    else:
        centre = db.Trans(rotation, dx, dy) * library.pins[part.name][align][1].center()
        dx += -centre.x % PITCH
    trans = db.Trans(rotation, dx, dy)
    library.canvas.top.insert(db.CellInstArray(cell.cell_index(), trans))
    pins = {port: (metal, pin.transformed(trans)) for port, (metal, pin) in library.pins[part.name].items()}
    tracks = {port: [track.transformed(trans) for track in found] for port, found in library.tracks[part.name].items()}
    return Part(name, cell, trans, box.transformed(trans), pins, tracks)


# ============================================================================
# floorplan
# ============================================================================
def draw(biquad, canvas):
    """Parts at their places, port terminals and routing; returns {port: (metal, box)}."""
    library = Library(canvas)
    instances = biquad.instances()
    channel, wide = _nm(CHANNEL_UM), _nm(WIDE_UM)
    margin = EDGE_PITCHES * PITCH
    base = _nm(CLOCK_CHANNEL_UM)
    gap = _nm(SWITCH_GAP_UM)
    parts = {}

    def put(name, x, y, **options):
        cell, _ = instances[name]
        parts[name] = placed(library, name, cell, x, y, **options)
        return parts[name]

    # clock generator and bias at the left end
    x = margin
    put("XCLK", x, base, align="CLK")
    x = parts["XCLK"].box.right + wide
    sinks = put("XBN", x, base)
    sources = put("XBP", x, sinks.box.top + channel)
    diode_x, diode_y = x, sources.box.top + channel
    diode_pins, diode_box = draw_diode(canvas, biquad.cascode_diode(), diode_x, diode_y)
    x = max(sinks.box.right, sources.box.right, diode_box.right) + wide

    # widths, for the second integrator placed as the first's mirror image
    width = {name: library.size(cell)[0] for name, (cell, _) in instances.items()}
    rows = {index: sum(width[name] for name in instances if name[:3] in ("XST", "XSI") and name[4] == str(index))
            + 3 * gap for index in (1, 2)}
    columns = {}
    for index, node in enumerate(biquad.integrators(), start=1):
        stems = [f"XS{kind}{branch.capacitor}" for branch in biquad.branches() if branch.integrator == node
                 for kind in "SV"]
        columns[index] = max(width[f"{stem}{side}"] for stem in stems for side in "PM")
    half = {index: columns[index] + width[f"XARR{index}"] + rows[index] + 3 * wide for index in (1, 2)}

    # OTA1 mirrored, its summing-node switches and array
    ota1 = put("XOTA1", x, base, mirror_x=True, align="INP")
    x = ota1.box.right + wide
    top_plates1 = _summing_column(biquad, put, instances, 1, x, base, gap)
    x = max(part.box.right for part in top_plates1) + wide
    array1 = put("XARR1", x, base, mirror_x=True)
    x = array1.box.right + wide + max(0, half[2] - half[1])

    # signal switch columns about the axis of the arrays
    axis = base + max(array1.box.height(), library.size(instances["XARR2"][0])[1]) // 2
    column1 = _signal_column(biquad, put, 1, x, axis, gap)
    x = max(part.box.right for part in column1) + wide
    column2 = _signal_column(biquad, put, 2, x, axis, gap)
    middle = (max(part.box.right for part in column1) + min(part.box.left for part in column2)) // 2

    # OTA2 the mirror image of OTA1 about the middle, its switches and array inwards from it
    ota2 = put("XOTA2", 2 * middle - ota1.box.left - width["XOTA2"], base, align="INP")
    x = ota2.box.left - wide - rows[2]
    top_plates2 = _summing_column(biquad, put, instances, 2, x, base, gap)
    array2 = put("XARR2", min(part.box.left for part in top_plates2) - wide - width["XARR2"], base)
    if array2.box.left < max(part.box.right for part in column2) + wide:
        raise RuntimeError(f"{biquad.name}: the second array overlaps the switch channel")
    x = ota2.box.right + margin

    # block outline and port terminals
    top = max(part.box.top for part in parts.values()) + _nm(TOP_CHANNEL_UM)
    area = db.Box(0, 0, x // PITCH * PITCH + PITCH, top // PITCH * PITCH + PITCH)
    pad_half = canvas.pad_size(LAYERS[0], canvas.tech.rule("Vn_a"), canvas.tech.rule("Vn_c1")) // 2
    pins, terminals = _pins(canvas, parts, instances, diode_pins, pad_half)
    terminals.update(_terminals(canvas, area, pins, column1, column2))

    # routing
    quiet = {"arrays": [array1.box, array2.box], "otas": [ota1.box, ota2.box], "base": base}
    maze = _route(canvas, area, pins, quiet, parts)
    canvas.routes = {net: {metal: list(boxes) for metal, boxes in drawn.items()}
                     for net, drawn in maze.drawn.items()}
    object.__setattr__(biquad, "_placed", parts)
    object.__setattr__(biquad, "_extra_boxes", [diode_box])
    object.__setattr__(biquad, "_routes", canvas.routes)
    _labels(canvas, library, parts, biquad.ota)
    canvas.library = library
    return terminals


def _labels(canvas, library, parts, ota):
    """Inner-net labels on the routed wires; an OTA's on a copy of its wire in the top cell."""
    for net in PROBED_NETS:
        canvas.net_label(*longest_segment(canvas.routes, net), net)
    routes = library.routes[ota.name]
    left, bottom = ota._origin
    for name in ("XOTA1", "XOTA2"):
        for net in PROBED_OTA_NETS:
            metal, box = longest_segment(routes, net)
            box = box.moved(-left, -bottom).transformed(parts[name].trans)
            canvas.rect(metal, box.left, box.bottom, box.right, box.top)
            canvas.net_label(metal, box, f"{name}_{net}")


def _summing_column(biquad, put, instances, index, x, base, gap):
    """The nmos switches of integrator index's top plates in a row over the clock channel.

    Each is turned so its gates face the channel and its channel faces the array, so
    no clock crosses a summing node or a top plate on its way in. The M copies mirror
    the P copies about the row's middle.
    """
    names = [name for name in instances if name[:3] in ("XST", "XSI") and name[4] == str(index)]
    order = []
    for side, kinds in (("M", ("XSI", "XST")), ("P", ("XST", "XSI"))):
        for kind in kinds:
            order += [name for name in names if name.startswith(kind) and name.endswith(side)]
    placed_parts = []
    for name in order:
        part = put(name, x, base, mirror_x=name.endswith("M"), mirror_y=True, align="PH")
        placed_parts.append(part)
        x = part.box.right + gap
    return placed_parts


def _signal_column(biquad, put, index, x, axis, gap):
    """Bottom-plate switches of integrator index: P copies above the axis, their M twins mirrored below."""
    node = list(biquad.integrators())[index - 1]
    names = []
    for branch in biquad.branches():
        if branch.integrator == node:
            names += [f"XSS{branch.capacitor}", f"XSV{branch.capacitor}"]
    placed_parts = []
    up = down = axis
    for stem in names:
        part = put(f"{stem}P", x, up + gap // 2)
        placed_parts.append(part)
        up = part.box.top + gap
        height = part.box.height()
        twin = put(f"{stem}M", x, down - gap // 2 - height, mirror_y=True)
        placed_parts.append(twin)
        down = twin.box.bottom - gap
    return placed_parts


# ============================================================================
# pins and terminals
# ============================================================================
def _stub(canvas, box, outward):
    """A Metal4 run from a block's edge pad out past the block, where the router can land.

    The pad already carries the block's own cut stack, which leaves no room for a second.
    """
    reach = STUB_PITCHES * PITCH
    if outward > 0:
        return canvas.rect("Metal4", box.left, box.bottom, box.right + reach, box.top)
    return canvas.rect("Metal4", box.left - reach, box.bottom, box.right, box.top)


def _pins(canvas, parts, instances, diode_pins, pad_half):
    """Pins by net. A Metal4 strap narrower than a cut pad is handed to the router a pad wide,
    so the strap lies within its own pin and the pad may sit on it."""
    pins = {}
    for name, part in parts.items():
        _, nets = instances[name]
        for port, (metal, box) in part.pins.items():
            net = nets[port]
            if name.startswith("XOTA"):
                box = _stub(canvas, box, box.center().x - part.box.center().x)
            grow = pad_half - box.width() // 2
            if metal == "Metal4" and box.height() > box.width() and grow > 0:
                box = box.enlarged(grow, 0)
            # a plate's other tracks in the array, but for the summing nodes, whose
            # lowest tracks face the OTA inputs
            others = () if net in SUMMING else tuple(track for track in part.tracks.get(port, []) if track != box)
            pins.setdefault(net, []).append(Pin(net, metal, box, others))
    for port, net in (("VCP", "PCG"), ("VDD", "VDD"), ("RING", "VDD")):
        metal, box = diode_pins[port]
        pins.setdefault(net, []).append(Pin(net, metal, box))
    return pins, {}


def _pad(canvas, x, y):
    half = PITCH // 2 - 110
    return canvas.rect("Metal4", x - half, y - half, x + half, y + half)


def _terminals(canvas, area, pins, column1, column2):
    """Metal4 pads on the block's edges: supplies, clock and bias left, references and inputs on top."""
    terminals = {}
    for index, port in enumerate(LEFT_PORTS):
        y = _nm(CLOCK_CHANNEL_UM) + (index + 1) * 4 * PITCH
        terminals[port] = ("Metal4", _pad(canvas, PITCH, y // PITCH * PITCH))
    middle = (max(part.box.right for part in column1) + min(part.box.left for part in column2)) // 2
    y = area.top - PITCH
    for index, port in enumerate(TOP_PORTS):
        x = middle + (index - len(TOP_PORTS) // 2) * 4 * PITCH
        terminals[port] = ("Metal4", _pad(canvas, x // PITCH * PITCH, y))
    for index, port in enumerate(RIGHT_PORTS):
        y = area.top - (index + 2) * 4 * PITCH
        terminals[port] = ("Metal4", _pad(canvas, area.right - PITCH, y // PITCH * PITCH))
    for port, (metal, box) in terminals.items():
        pins.setdefault(port, []).append(Pin(port, metal, box))
    return terminals


# ============================================================================
# routing
# ============================================================================
def route_order(nets):
    """Summing nodes first, so they are shortest, then the top plates, the clocks and the rest.

    Clocks keep a free track from each other's parallel runs. The OTA outputs, which
    the next stage samples as PH2E falls, and the bias lines, whose kicks reach the
    OTAs' currents, keep two from any clock.
    """
    first = [net for net in SUMMING if net in nets]
    plates = sorted(net for net in nets if net.startswith("T") and net[-1] in "PM")
    clocks = [net for net in CLOCKS if net in nets] + ["CLK"]
    late = ["VCM", "VCMI", "VSS", "VDD"]
    rest = sorted(net for net in nets if net not in first + plates + clocks + late)
    return first + plates + clocks + rest + late


def _route(canvas, area, pins, quiet, parts):
    maze = Maze(canvas, area, guided=True)
    # a mirror's cascode nodes are ports of its cell and meet nothing outside it
    nets = [net for net, found in pins.items() if len(found) > 1]
    order = route_order(nets)
    maze.reserve({net: pins[net] for net in order})

    arrays = db.Region(quiet["arrays"])
    otas = db.Region([box.enlarged(-3 * PITCH, -3 * PITCH) for box in quiet["otas"]])
    # Within a switch a gate sits a track from its channel, so there a clock keeps one
    # track from the summing nodes, top plates and outputs, elsewhere two.
    inside = db.Region([part.box.enlarged(PITCH, PITCH) for name, part in parts.items() if name[:3] in ("XST", "XSI")])
    switches = inside + db.Region([part.box.enlarged(PITCH, PITCH) for name, part in parts.items()
                                   if name[:3] in ("XSS", "XSV")])
    sensitive = [net for net in order if net in SUMMING or (net.startswith("T") and net[-1] in "PM")]
    # Summing nodes and top plates keep out of the clock channel and of the band
    # between it and the gates of their switches, which face it.
    gates = db.Region(db.Box(area.left, area.bottom, area.right, quiet["base"]))
    for index in (1, 2):
        row = [part for name, part in parts.items() if name[:3] in ("XST", "XSI") and name[4] == str(index)]
        tops = [box.top for part in row for port, (_, box) in part.pins.items() if port in ("PH", "PHB")]
        gates.insert(db.Box(min(part.box.left for part in row) - 2 * PITCH, area.bottom,
                            max(part.box.right for part in row) + 2 * PITCH, max(tops) + PITCH))
    for net in order:
        keep_out = otas.dup()
        if net in sensitive:
            keep_out += gates
        on_array = any(pin.box.inside(box) for pin in pins[net] for box in quiet["arrays"])
        if not on_array:
            keep_out += arrays
        avoid = {layer: keep_out.dup() for layer in LAYERS}
        if net in CLOCKS or net == "CLK":
            # the top-plate tracks end just inside the arrays' edges
            for layer in LAYERS:
                avoid[layer] += arrays.sized(CLOCK_KEEP_TRACKS * PITCH)
            near = db.Region()
            for other in sensitive:
                for boxes in maze.drawn.get(other, {}).values():
                    near.insert(boxes)
            near = (near.sized(CLOCK_KEEP_TRACKS * PITCH) - inside) + (near.sized(PITCH) & inside)
            for layer in LAYERS:
                avoid[layer] += near
        if net in CLOCKS:
            for layer in LAYERS:
                for other in CLOCKS:
                    if other != net:
                        avoid[layer] += maze.beside(other, layer).sized(PITCH) - switches
        if net in OUTPUTS or net in BIASES:
            own = db.Region([pin.box for pin in pins[net]]).sized(PITCH)
            for layer in LAYERS:
                for other in (*CLOCKS, "CLK"):
                    clock = maze.beside(other, layer)
                    avoid[layer] += (clock.sized(CLOCK_KEEP_TRACKS * PITCH) - switches) + (clock.sized(PITCH) & switches)
                avoid[layer] -= own
        maze.route(net, pins[net], avoid=avoid)
    return maze

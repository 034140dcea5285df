# ============================================================================
# ota_layout.py           OTA placement, cascode diode and routing
# ============================================================================
from dataclasses import dataclass

import klayout.db as db

from matchcells.primitives.cc_pair import RING_MARGIN
from matchcells.primitives.guard_ring import draw_ring, ring_centre
from matchcells.tech import snap_up
from matchcells.views.gds import Canvas
from matchcells.views.maze import LAYERS, PITCH, Maze, Pin, RouteError
from matchcells.views.mosrow import MosRows, Row, Unit

# Each channel holds six Metal3 or Metal4 tracks at the router's 0.6 um pitch, which
# carries the nets that one part hands to its neighbours.
CHANNEL_UM = 4.0

# PMOS sources and their cascode diode under VDD at the top, the input pair and
# the bias in the middle, the folding mirror and the CMFB capacitors over VSS;
# each entry is a part and its columns and rows of copies
PLACEMENT = (
    (("sources", 1, 1), ("signal_switch", 2, 2), ("cascode_diode_p", 1, 1)),
    (("pair", 1, 1), ("boosters", 1, 1), ("bias", 1, 1)),
    (("folding", 1, 1), ("cmfb_caps", 1, 1), ("bias_switch", 1, 4)),
)
COPIES = {"signal_switch": 4, "bias_switch": 4}
PARTS = ("pair", "folding", "boosters", "sources", "bias", "cmfb_caps", "signal_switch", "bias_switch")

# ports at the left edge and at the right edge, from the bottom up; the clocks enter
# beside the switches they drive
LEFT_PORTS = ("VSS", "IBIAS", "INM", "INP", "VDD")
RIGHT_PORTS = ("PH2B", "PH2", "PH1B", "PH1", "VCM", "OUTM", "OUTP")
CLOCKS = ("PH1", "PH1B", "PH2", "PH2B")
QUIET = ("pair", "cmfb_caps")
EDGE_PITCHES = 4
# The clocks go first, then the CMFB capacitor plates and VCMFB, which float for half
# of each period. A few tenths of a fF from a clock to an X plate or to VCMFB moves the
# output common mode by millivolts, so they keep two tracks from clock wires that run
# beside them (one inside the switches) and one track from each other; crossing a clock
# on the other layer is allowed. Near their own pins the parts set the spacing.
CMFB_NETS = ("XSP", "XSM", "YSP", "YSM", "VCMFB")
CLOCK_KEEP_TRACKS = 2
ROUTE_ORDER = ("PH1", "PH1B", "PH2", "PH2B", *CMFB_NETS, "INP", "INM", "FP", "FM", "OUTP", "OUTM", "GAP", "GAM",
               "TAIL", "VBP", "VCP", "VBN", "IBIAS", "VCM", "VSS", "VDD")
RING_UM = 0.6
# Inner nets that the OTA benches probe are labelled in the top cell without a pin,
# because an extraction with an LVS fault keeps the schematic's names only for the
# nets it matched.
PROBED_NETS = ("VCMFB",)


class PlacementError(RuntimeError):
    pass


@dataclass
class Placed:
    label: str
    cell: str
    width: float
    height: float
    x: float
    y: float
    columns: int = 1
    rows: int = 1

    @property
    def copies(self):
        return self.columns * self.rows

    @property
    def area(self):
        return self.width * self.height * self.copies

    def origins(self, channel):
        """Lower left corners of the copies in um, row by row from the bottom."""
        return [(self.x + c * (self.width + channel), self.y + r * (self.height + channel))
                for r in range(self.rows) for c in range(self.columns)]


# ============================================================================
# cascode diode
# ============================================================================
def draw_diode(canvas, diode, x0=0, y0=0):
    """The cascode diode in its own ntap ring from (x0, y0) nm; returns its pins and box."""
    ring = round(RING_UM * 1000)
    start = ring + RING_MARGIN
    row = Row(round(diode.w / diode.fingers * 1000), round(diode.l * 1000),
              (Unit("VCP", "VCP", "VDD", "MCP"),), fingers=diode.fingers)
    router = MosRows(canvas, diode.kind, [row], ring_net="VDD")
    router.build(x0 + start, y0 + start)
    router.finish(ring_x=x0 + ring_centre(ring))
    inner = db.Box(x0 + ring, y0 + ring, router.x_right + RING_MARGIN, router.y_top + RING_MARGIN)
    side = draw_ring(canvas, "ntap", inner, ring)

    # The gate track runs left to the ring, since the strap's pad leaves its own
    # span of one unit too short for a cut stack from above.
    gate = router.port_box("VCP")
    gate = canvas.rect("Metal3", x0 + ring + RING_MARGIN // 2, gate.bottom, gate.right, gate.top)
    pins = {"VCP": ("Metal3", gate), "VDD": ("Metal3", router.port_box("VDD")), "RING": ("Metal1", side)}
    return pins, inner.enlarged(ring, ring)


def diode_box(diode, tech):
    canvas = Canvas(tech, "diode")
    _, box = draw_diode(canvas, diode)
    bounds = canvas.top.bbox()
    return bounds.width() / 1000, bounds.height() / 1000


# ============================================================================
# placement
# ============================================================================
def part_boxes(ota):
    """{label: (cell name, width um, height um)} of every part the OTA places."""
    boxes = {}
    for label in PARTS:
        part = getattr(ota, label)
        canvas = part.layout()
        box = canvas.top.dbbox()
        boxes[label] = (part.name, box.width(), box.height())
    diode = ota.cascode_diode_p
    boxes["cascode_diode_p"] = (f"{diode.kind} W={diode.w:g} L={diode.l:g}", *diode_box(diode, ota.tech))
    return boxes


def place(boxes, placement=PLACEMENT, channel=CHANNEL_UM, copies=None):
    """Parts placed in rows from the top, a channel between parts and around the block.

    Returns the placed parts and the block's width and height in um.
    """
    copies = COPIES if copies is None else copies
    seen = {}
    for row in placement:
        for label, columns, rows in row:
            if label not in boxes:
                raise PlacementError(f"placement names {label}, which the OTA does not hold")
            seen[label] = seen.get(label, 0) + columns * rows
    for label in boxes:
        if seen.get(label, 0) != copies.get(label, 1):
            raise PlacementError(f"placement holds {seen.get(label, 0)} of {label}, the OTA "
                                 f"{copies.get(label, 1)}")

    shelves = []
    for row in placement:
        x = channel
        items = []
        for label, columns, rows in row:
            cell, width, height = boxes[label]
            items.append(Placed(label, cell, width, height, x, 0.0, columns, rows))
            x += columns * width + (columns - 1) * channel + channel
        height = max(item.rows * item.height + (item.rows - 1) * channel for item in items)
        shelves.append((items, x, height))

    total_height = channel + sum(height + channel for _, _, height in shelves)
    top = total_height - channel
    placed = []
    for items, _, height in shelves:
        for item in items:
            item.y = top - (item.rows * item.height + (item.rows - 1) * channel)
            placed.append(item)
        top -= height + channel
    total_width = max(x for _, x, _ in shelves)
    return placed, total_width, total_height


# ============================================================================
# the drawn block
# ============================================================================
def _nm(value_um):
    return snap_up(round(value_um * 1000))


def longest_segment(routes, net):
    """Metal and box of the longest routed Metal3 or Metal4 box of a net."""
    segments = [(metal, box) for metal in LAYERS for box in routes.get(net, {}).get(metal, [])]
    if not segments:
        raise RouteError(f"net {net} has no routed Metal3 or Metal4")
    return max(segments, key=lambda segment: (max(segment[1].width(), segment[1].height()),
                                              -segment[1].left, -segment[1].bottom))


def placed_boxes(placed):
    """(part, copy index, box) of every placed copy, in nm on the canvas before the shift to the origin."""
    margin = EDGE_PITCHES * PITCH
    for item in placed:
        for index, (x, y) in enumerate(item.origins(CHANNEL_UM)):
            x_nm, y_nm = margin + _nm(x), _nm(y)
            yield item, index, db.Box(x_nm, y_nm, x_nm + _nm(item.width), y_nm + _nm(item.height))


def draw(ota, canvas):
    """Parts as subcells at their places, the diode, the port terminals and the routing.

    Returns {port: (metal, box)} of the OTA's ports.
    """
    boxes = part_boxes(ota)
    placed, width, height = place(boxes)
    channel = _nm(CHANNEL_UM)
    margin = EDGE_PITCHES * PITCH

    # parts
    cells, pins_of = {}, {}
    for label in PARTS:
        part = getattr(ota, label)
        if part.name not in cells:
            built = part.layout()
            cell = canvas.layout.create_cell(part.name)
            cell.copy_tree(built.top)
            cells[part.name] = cell
            pins_of[part.name] = part._pins

    instances = ota.instances()
    copies = {label: [name for name, (part_label, _) in instances.items() if part_label == label]
              for label in COPIES}
    pins = {}
    diode_pins = None
    quiet, switches = [], []
    for item, index, box in placed_boxes(placed):
        x_nm, y_nm = box.left, box.bottom
        if item.label == "cascode_diode_p":
            diode_pins, _ = draw_diode(canvas, ota.cascode_diode_p, x_nm, y_nm)
            continue
        part = getattr(ota, item.label)
        canvas.top.insert(db.CellInstArray(cells[part.name].cell_index(), db.Trans(x_nm, y_nm)))
        if item.label in QUIET:
            quiet.append(box)
        if item.label in COPIES or item.label == "cmfb_caps":
            switches.append(box)
        name = copies[item.label][index] if item.label in copies else \
            next(key for key, (label, _) in instances.items() if label == item.label)
        for port, (metal, pin) in pins_of[part.name].items():
            net = instances[name][1][port]
            pins.setdefault(net, []).append(Pin(net, metal, pin.moved(x_nm, y_nm)))
    for port, net in (("VCP", "VCP"), ("VDD", "VDD"), ("RING", "VDD")):
        metal, box = diode_pins[port]
        pins.setdefault(net, []).append(Pin(net, metal, box))

    # port terminals beyond the parts, on Metal4 pads at the block's sides
    area = db.Box(0, 0, 2 * margin + _nm(width), _nm(height))
    terminals = {}
    for side, names in ((PITCH, LEFT_PORTS), (area.right - PITCH, RIGHT_PORTS)):
        x = side // PITCH * PITCH
        for index, port in enumerate(names):
            y = (channel + (index + 1) * 4 * PITCH) // PITCH * PITCH
            box = canvas.rect("Metal4", x - PITCH // 2 + 110, y - PITCH // 2 + 110, x + PITCH // 2 - 110,
                              y + PITCH // 2 - 110)
            terminals[port] = ("Metal4", box)
            pins.setdefault(port, []).append(Pin(port, "Metal4", box))

    # routing
    maze = Maze(canvas, area)
    missing = [net for net in pins if net not in ROUTE_ORDER and len(pins[net]) > 1]
    if missing:
        raise RouteError(f"nets {missing} have no place in the routing order")
    missing = [net for net in ROUTE_ORDER if net not in pins]
    if missing:
        raise RouteError(f"nets {missing} have no pin")
    maze.reserve({net: pins[net] for net in ROUTE_ORDER})
    inside = db.Region(switches)
    for net in ROUTE_ORDER:
        avoid = {layer: db.Region() for layer in LAYERS}
        if net in CLOCKS:
            avoid = {layer: db.Region(quiet) for layer in LAYERS}
        if net in CMFB_NETS:
            own = db.Region([pin.box for pin in pins[net]]).sized(PITCH)
            for layer in LAYERS:
                for other in CLOCKS:
                    clock = maze.beside(other, layer)
                    avoid[layer] += clock.sized(CLOCK_KEEP_TRACKS * PITCH) - inside
                    avoid[layer] += clock.sized(PITCH) & inside
                for other in CMFB_NETS:
                    if other != net:
                        avoid[layer] += maze.beside(other, layer).sized(PITCH)
                avoid[layer] -= own
        maze.route(net, pins[net], avoid=avoid)
    # the routed Metal3 and Metal4 of every net, for measures of the drawn wiring
    canvas.routes = {net: {metal: list(boxes) for metal, boxes in drawn.items()}
                     for net, drawn in maze.drawn.items()}

    # probed inner nets
    for net in PROBED_NETS:
        canvas.net_label(*longest_segment(canvas.routes, net), net)
    return terminals

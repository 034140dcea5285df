# ============================================================================
# mosrow.py               rows of unit MOS devices and their bus routing
# ============================================================================
from dataclasses import dataclass

import klayout.db as db

from matchcells.tech import GRID_NM, snap_up

WIRE = 300
TRACK = 600
UNIT_GAP = 420
BAR = 320


@dataclass(frozen=True)
class Unit:
    gate: str
    drain: str
    source: str
    role: str = ""
    w_finger: int = 0


@dataclass(frozen=True)
class Row:
    w_finger: int
    length: int
    units: tuple
    kind: str = ""
    gap: int = 0
    fingers: int = 2


@dataclass
class Track:
    net: str
    y: int
    x1: int
    x2: int


def unit_params(w_finger_nm, l_nm, fingers=2):
    return {"w": f"{w_finger_nm * fingers / 1000:g}u", "l": f"{l_nm / 1000:g}u", "ng": fingers}


class Device:
    """Geometry of one kit PCell variant, read from its own shapes.

    The Metal1 strips alternate source and drain from the left, so a unit of
    n fingers has n + 1 strips, source at both ends.
    """

    def __init__(self, canvas, kind, cell, fingers=2):
        self.cell = cell
        self.canvas = canvas
        poly = self._boxes("GatPoly")
        strips = sorted(box.center().x for box in self._boxes("Metal1"))
        if len(strips) != fingers + 1 or len(poly) != fingers:
            raise RuntimeError(f"unexpected {kind} PCell of {fingers} fingers: {len(strips)} strips, "
                               f"{len(poly)} gates")
        self.active = db.Region(self._boxes("Activ")).bbox()
        self.strips = strips
        self.gates = sorted(box.center().x for box in poly)
        self.gate_x1 = min(box.left for box in poly)
        self.gate_x2 = max(box.right for box in poly)
        self.poly_top = max(box.top for box in poly)
        self.poly_bottom = min(box.bottom for box in poly)

        # narrow fingers: lift the gate contact clear of the source/drain via pads
        clear = self.active.bottom + WIRE + canvas.tech.rule("Mn_b") + WIRE // 2 - BAR // 2
        self.bar_bottom = snap_up(max(self.poly_top, clear), GRID_NM)
        select = self._boxes("pSD")
        self.select = select[0] if select else None
        self.pitch = snap_up(self.active.width() + UNIT_GAP, 2 * GRID_NM)

    def _boxes(self, name):
        region = db.Region(self.cell.begin_shapes_rec(self.canvas.index(name))).merged()
        return [polygon.bbox() for polygon in region.each()]


class MosRows:
    """Rows of unit devices with M2 stubs, M3 buses and M4 straps.

    Each row has a source/drain channel below it and a gate channel above it, so the
    stubs of one row never meet those of another. Nets found in more than one channel
    are joined by M4 straps to the right of the rows.
    """

    def __init__(self, canvas, kind, rows, ring_net=None):
        self.canvas = canvas
        self.kind = kind
        self.rows = rows
        self.ring_net = ring_net
        self.library = canvas.tech.pcell_library()
        self.devices = {}
        self.tracks = []
        self.unit_boxes = []
        self.spans = []

    def device(self, kind, w_finger_nm, l_nm, fingers=2):
        key = (kind, w_finger_nm, l_nm, fingers)
        if key not in self.devices:
            cell = self.canvas.layout.create_cell(kind, self.library.name(),
                                                  unit_params(w_finger_nm, l_nm, fingers))
            if cell is None:
                raise RuntimeError(f"kit PCell {kind} did not build")
            self.devices[key] = Device(self.canvas, kind, cell, fingers)
        return self.devices[key]

    # placement and routing
    def build(self, x0, y0):
        """Place every row from (x0, y0) upwards; return the bounding box of the drawing."""
        y = y0
        self.x_right = x0
        for row in self.rows:
            y = self._row(row, x0, y)
        self.y_top = y
        return db.Box(x0, y0, self.x_right, self.y_top)

    def _row(self, row, x0, y):
        canvas = self.canvas
        kind = row.kind or self.kind
        devices = [self.device(kind, unit.w_finger or row.w_finger, row.length, row.fingers) for unit in row.units]
        sd_nets = _ordered({net for unit in row.units for net in (unit.drain, unit.source)})
        gate_nets = _ordered({unit.gate for unit in row.units})
        y += row.gap
        start = y

        sd_tracks = {net: y + TRACK // 2 + k * TRACK for k, net in enumerate(sd_nets)}
        y += len(sd_nets) * TRACK + TRACK // 2

        # units share their Activ bottom edge
        row_y = y - min(device.poly_bottom for device in devices)
        via_y = row_y + WIRE // 2
        bar_top = row_y + max(device.bar_bottom for device in devices) + BAR
        y = bar_top + TRACK // 2

        gate_tracks = {net: y + TRACK // 2 + k * TRACK for k, net in enumerate(gate_nets)}
        y += len(gate_nets) * TRACK + TRACK // 2

        stubs = {}
        placed = []
        x_unit = x0
        for unit, device in zip(row.units, devices):
            x = x_unit - device.active.left
            canvas.top.insert(db.CellInstArray(device.cell.cell_index(), db.Trans(x, row_y)))
            placed.append((x, device.select))
            self.unit_boxes.append((unit, db.Box(x + device.active.left, row_y + device.active.bottom,
                                                 x + device.active.right, row_y + device.active.top)))

            # gate bar, contact and stub up
            bar_y1 = row_y + device.bar_bottom
            gate_y = bar_y1 + BAR // 2
            canvas.rect("GatPoly", x + device.gate_x1, row_y + device.poly_top, x + device.gate_x2, bar_y1 + BAR)
            # An odd unit has a gate, not a strip, at its middle, and the contact sits on it.
            middle = len(device.gates) // 2
            xc = x + (device.gates[middle] if len(device.gates) % 2 else device.strips[middle])
            canvas.contact(xc, gate_y)
            canvas.rect("Metal1", xc - WIRE // 2, gate_y - WIRE // 2, xc + WIRE // 2, gate_y + WIRE // 2)
            canvas.via("Metal1", "Metal2", xc, gate_y, pads=False)
            self._stub(xc, gate_y, gate_tracks[unit.gate])
            stubs.setdefault(("gate", unit.gate), []).append(xc)

            # source and drain strips down
            for index, strip in enumerate(device.strips):
                net = unit.drain if index % 2 else unit.source
                xs = x + strip
                canvas.via("Metal1", "Metal2", xs, via_y + device.active.bottom, pads=("Metal1",))
                self._stub(xs, via_y + device.active.bottom, sd_tracks[net])
                stubs.setdefault(("sd", net), []).append(xs)
            x_unit += device.pitch

        # one implant over the row, so no pSD notch opens between units
        selects = [box.moved(origin, row_y) for origin, box in placed if box is not None]
        if selects:
            canvas.rect("pSD", min(box.left for box in selects), min(box.bottom for box in selects),
                        max(box.right for box in selects), max(box.top for box in selects))

        for (channel, net), xs in stubs.items():
            track_y = (gate_tracks if channel == "gate" else sd_tracks)[net]
            self.tracks.append(Track(net, track_y, min(xs) - WIRE // 2, max(xs) + WIRE // 2))
            for x in xs:
                canvas.via("Metal2", "Metal3", x, track_y, pads=False)

        self.x_right = max(self.x_right, x_unit - UNIT_GAP)
        self.spans.append((start, y))
        return y

    def _stub(self, x, y_from, y_to):
        half = WIRE // 2
        self.canvas.rect("Metal2", x - half, min(y_from, y_to) - half, x + half, max(y_from, y_to) + half)

    def finish(self, ring_x=None):
        """Draw buses, join split nets with M4 straps and tie the ring net to the ring."""
        canvas = self.canvas
        counts = {}
        for track in self.tracks:
            counts[track.net] = counts.get(track.net, 0) + 1
        split = [net for net in _ordered(set(counts)) if counts[net] > 1 and net != self.ring_net]

        strap_x = {net: self.x_right + TRACK + k * TRACK for k, net in enumerate(split)}
        if split:
            self.x_right += TRACK * len(split) + TRACK // 2

        shortest = snap_up(int(1e6 * float(canvas.tech.params["Mn_d"])) // WIRE + 1, 2 * GRID_NM)
        for track in self.tracks:
            x1, x2 = track.x1, track.x2
            if x2 - x1 < shortest:
                middle = (x1 + x2) // (2 * GRID_NM) * GRID_NM
                x1, x2 = middle - shortest // 2, middle + shortest // 2
            if track.net in strap_x:
                x2 = max(x2, strap_x[track.net] + WIRE // 2)
                canvas.via("Metal3", "Metal4", strap_x[track.net], track.y)
            if track.net == self.ring_net and ring_x is not None:
                x1 = min(x1, ring_x - WIRE // 2)
                canvas.via("Metal1", "Metal3", ring_x, track.y)
            canvas.rect("Metal3", x1, track.y - WIRE // 2, x2, track.y + WIRE // 2)
            track.x1, track.x2 = x1, x2

        for net, x in strap_x.items():
            ys = [track.y for track in self.tracks if track.net == net]
            canvas.rect("Metal4", x - WIRE // 2, min(ys) - WIRE // 2, x + WIRE // 2, max(ys) + WIRE // 2)

    def port_box(self, net):
        for track in self.tracks:
            if track.net == net:
                return db.Box(track.x1, track.y - WIRE // 2, track.x2, track.y + WIRE // 2)
        raise KeyError(net)


def _ordered(nets):
    return sorted(nets, key=_natural)


def _natural(name):
    head = name.rstrip("0123456789")
    tail = name[len(head):]
    return (head, int(tail) if tail else -1)

# ============================================================================
# maze.py                 grid router on Metal3 and Metal4 between cells
# ============================================================================
import heapq
from dataclasses import dataclass

import klayout.db as db
import numpy as np

from matchcells.tech import GRID_NM, snap_up
from matchcells.views.gds import METALS

# Wires of 0.3 um on a 0.6 um grid leave room for a cut pad beside a wire.
PITCH = 600
WIRE = 300
LAYERS = ("Metal3", "Metal4")
VERTICAL = "Metal4"

ACCESS_TRIES = 24
GAP_PASSES = 3
RESERVED = 6
STEP = 1
ACROSS = 4
VIA = 3


class RouteError(RuntimeError):
    pass


@dataclass
class Pin:
    """A shape of a net on one metal, reached by a cut stack and a short jog to the grid.

    alternatives are more shapes of the net on the same metal, already joined to box
    inside its cell (the tracks of one net in a capacitor array, say), any of which
    may take the access.
    """

    net: str
    metal: str
    box: db.Box
    alternatives: tuple = ()

    def boxes(self):
        return [self.box, *self.alternatives]


class Maze:
    """Routes nets one after another over the shapes already in canvas.top."""

    def __init__(self, canvas, area, guided=False):
        self.canvas = canvas
        self.guided = guided
        self.x0 = area.left
        self.y0 = area.bottom
        self.columns = area.width() // PITCH + 1
        self.rows = area.height() // PITCH + 1
        self.reserved = {}
        self.claims = {}
        self.drawn = {}

        # A grid point is free when a cut pad on it keeps the Metal3/Metal4 spacing to
        # every shape of another net.
        tech = canvas.tech
        self.spacing = tech.rule("Mn_b")
        self.pad_half = canvas.pad_size(LAYERS[0], tech.rule("Vn_a"), tech.rule("Vn_c1")) // 2
        self.clear = self.pad_half + self.spacing

    # grid
    def point(self, i, j):
        return self.x0 + i * PITCH, self.y0 + j * PITCH

    def _shapes(self, metal):
        region = db.Region(self.canvas.top.begin_shapes_rec(self.canvas.index(metal)))
        region.merged_semantics = False
        return region

    def _others(self, metal, own, window=None):
        """Shapes of metal other than the pins themselves; a pad on a pin's track counts.

        With a window, only the shapes that touch it, which is all an access within it can meet.
        """
        if window is None:
            shapes = self._shapes(metal)
        else:
            shapes = db.Region(self.canvas.top.begin_shapes_rec_touching(self.canvas.index(metal), window))
            shapes.merged_semantics = False
        if own.is_empty():
            return shapes
        return shapes.not_inside(own)

    def _blocked(self, others):
        grid = np.zeros((self.columns, self.rows), dtype=bool)
        # A merged region holds L and U shapes, whose bounding boxes would block the
        # grid inside the bend, so each polygon is cut into boxes first.
        boxes = []
        for polygon in others.each():
            if polygon.is_box():
                boxes.append(polygon.bbox())
            else:
                boxes.extend(piece.bbox() for piece in polygon.decompose_trapezoids())
        for box in boxes:
            box = box.enlarged(self.clear, self.clear)
            i1 = max(0, -(-(box.left - self.x0) // PITCH))
            i2 = min(self.columns - 1, (box.right - self.x0) // PITCH)
            j1 = max(0, -(-(box.bottom - self.y0) // PITCH))
            j2 = min(self.rows - 1, (box.top - self.y0) // PITCH)
            if i1 <= i2 and j1 <= j2:
                grid[i1:i2 + 1, j1:j2 + 1] = True
        return grid

    # access to a pin
    def _landing(self, pin):
        """Metal on which an access lands: Metal4, or Metal3 under a Metal4 pin."""
        return LAYERS[0] if pin.metal == VERTICAL else VERTICAL

    def _stack(self, pin, x, y, landing_y):
        """Boxes a pin access draws, by metal: cut pads between the pin and the landing metal, and a jog."""
        landing = self._landing(pin)
        low_metal, high_metal = sorted((METALS.index(pin.metal), METALS.index(landing)))
        boxes = {}
        half = self.pad_half
        for metal in METALS[low_metal:high_metal + 1]:
            boxes.setdefault(metal, []).append(db.Box(x - half, y - half, x + half, y + half))
        # The jog is as wide as the pads, so two pads close together leave no notch.
        low, high = sorted((y, landing_y))
        boxes[landing].append(db.Box(x - half, low - half, x + half, high + half))
        return boxes

    def _accesses(self, pin, own):
        """Landing grid points for a pin, each with the boxes that reach it."""
        if pin.alternatives:
            return [found for box in pin.boxes() for found in self._accesses(Pin(pin.net, pin.metal, box), own)]
        found = []
        landing = LAYERS.index(self._landing(pin))
        y = pin.box.center().y
        if pin.box.height() > pin.box.width():
            ys = range(pin.box.bottom + self.pad_half, pin.box.top - self.pad_half + 1, PITCH)
        else:
            ys = [y]
        metals = sorted((METALS.index(pin.metal), METALS.index(LAYERS[landing])))
        # an access stays within a pitch and a pad of its pin, and meets shapes a spacing further
        reach = 2 * PITCH + self.pad_half + self.spacing
        window = pin.box.enlarged(reach, reach)
        others = {metal: self._others(metal, own.get(metal, db.Region()), window)
                  for metal in METALS[metals[0]:metals[1] + 1]}
        i1 = max(0, -(-(pin.box.left + self.pad_half - self.x0) // PITCH))
        i2 = min(self.columns - 1, (pin.box.right - self.pad_half - self.x0) // PITCH)
        stride = max(1, (i2 - i1 + 1) // ACCESS_TRIES)
        for i in range(i1, i2 + 1, stride):
            x = self.x0 + i * PITCH
            for y in ys:
                for j in {(y - self.y0) // PITCH, -(-(y - self.y0) // PITCH)}:
                    if not 0 <= j < self.rows:
                        continue
                    boxes = self._stack(pin, x, y, self.y0 + j * PITCH)
                    if all(not others[metal].interacting(db.Region(box).sized(self.spacing - 1)).count()
                           for metal, items in boxes.items() for box in items):
                        found.append(((landing, i, j), (x, y, pin, boxes)))
        return found

    # pin access held for each net until it is routed
    def reserve(self, nets):
        """Pick a few accesses of every pin before any wire is drawn, and hold them.

        A pin among tightly packed tracks (a capacitor array's) keeps only a handful
        of accesses, which an earlier net's wire would otherwise cover.
        """
        for net, pins in nets.items():
            own = {}
            for pin in pins:
                own.setdefault(pin.metal, db.Region()).insert(pin.boxes())
            held = []
            for pin in pins:
                choices = self._accesses(pin, own)
                stride = max(1, len(choices) // RESERVED)
                kept = dict(choices[::stride][:RESERVED])
                held.append(kept)
                for (_, i, j), (_, _, _, boxes) in kept.items():
                    for layer in range(len(LAYERS)):
                        self.claims.setdefault((layer, i, j), net)
                    # the cut pads and the jog of the access, too, keep other wires away
                    for layer, metal in enumerate(LAYERS):
                        if metal not in boxes:
                            continue
                        near = self._blocked(db.Region(boxes[metal]))
                        for a, b in zip(*np.nonzero(near)):
                            self.claims.setdefault((layer, int(a), int(b)), net)
            self.reserved[net] = held

    # routing
    def beside(self, net, layer):
        """Shapes of net that a wire on layer would run beside for more than a step.

        They are the net's shapes on layer and its shapes on the other layer that run in
        layer's direction; a wire that crosses those of the other direction meets them
        at one point only.
        """
        vertical = layer == VERTICAL
        region = db.Region()
        for metal, boxes in self.drawn.get(net, {}).items():
            for box in boxes:
                runs_vertical = box.height() > box.width()
                runs_horizontal = box.width() > box.height()
                if metal == layer or (runs_vertical if vertical else runs_horizontal):
                    region.insert(box)
        return region

    def route(self, net, pins, avoid=None):
        """Connect every pin of net; draws the wires and returns the paths on the grid.

        avoid keeps the wires out of a region: one region for both layers, or a
        region for each layer by name.

        Wires keep clear of every shape already drawn, the net's own included, so
        only the cut stacks of the accesses touch the pins.
        """
        if len(pins) < 2:
            raise RouteError(f"{net}: {len(pins)} pin, nothing to connect")
        own = {}
        for pin in pins:
            own.setdefault(pin.metal, db.Region()).insert(pin.boxes())
        blocked = [self._blocked(self._shapes(metal)) for metal in LAYERS]
        if avoid is None:
            avoid = {}
        elif isinstance(avoid, db.Region):
            avoid = {metal: avoid for metal in LAYERS}
        unknown = sorted(set(avoid) - set(LAYERS))
        if unknown:
            raise RouteError(f"{net}: keep-out given on {unknown}, the router draws on {list(LAYERS)}")
        for metal, grid in zip(LAYERS, blocked):
            if metal in avoid and not avoid[metal].is_empty():
                grid |= self._blocked(avoid[metal])
        for (layer, i, j), holder in self.claims.items():
            if holder != net:
                blocked[layer][i, j] = True

        accesses = []
        for index, pin in enumerate(pins):
            choices = dict(self._accesses(pin, own))
            held = self.reserved.get(net, [{}] * len(pins))[index]
            if any(node in choices for node in held):
                choices = {node: access for node, access in choices.items() if node in held}
            if not choices:
                raise RouteError(f"{net}: no free access to its {pin.metal} pin at {pin.box}")
            accesses.append(choices)
        # Every access ends in a Metal3-Metal4 cut beside its landing, so a landing takes
        # no second cut, which would sit closer than the cut spacing.
        single = set()
        for choices in accesses:
            for (layer, i, j), (x, y, _, _) in choices.items():
                blocked[layer][i, j] = False
                single.update((i, row) for row in {(y - self.y0) // PITCH, -(-(y - self.y0) // PITCH)})

        tree = set(accesses[0])
        drawn = []
        paths = []
        for index, choices in enumerate(accesses[1:]):
            path = self._search(tree, set(choices), blocked, single)
            if path is None:
                pin = pins[index + 1]
                raise RouteError(f"{net}: no path to pin {index + 2} of {len(pins)} ({pin.metal} at {pin.box})")
            if index == 0:
                drawn.append(accesses[0][path[0]])
                tree = set()
            paths.append(path)
            tree.update(path)
            drawn.append(choices[path[-1]])
        shapes = self._draw(paths, drawn)
        self._close_gaps(shapes)
        self.drawn[net] = {metal: list(shapes.get(metal, [])) for metal in LAYERS}
        self.claims = {point: holder for point, holder in self.claims.items() if holder != net}
        return paths

    def _search(self, sources, targets, blocked, single=()):
        """Cheapest path from sources to targets; guided, it is steered by the distance left.

        The guide is the grid distance to the targets' bounding box, which no path can
        beat since every step costs at least STEP, so the path found is as cheap.
        """
        if self.guided:
            i_low = min(i for _, i, _ in targets)
            i_high = max(i for _, i, _ in targets)
            j_low = min(j for _, _, j in targets)
            j_high = max(j for _, _, j in targets)

            def guide(i, j):
                return STEP * (max(i_low - i, 0, i - i_high) + max(j_low - j, 0, j - j_high))
        else:
            def guide(i, j):
                return 0

        cost = {node: 0 for node in sources}
        before = {}
        queue = [(guide(node[1], node[2]), 0, node) for node in sources]
        heapq.heapify(queue)
        while queue:
            _, distance, node = heapq.heappop(queue)
            if node in targets:
                path = [node]
                while path[-1] in before:
                    path.append(before[path[-1]])
                return path[::-1]
            if distance > cost[node]:
                continue
            layer, i, j = node
            steps = []
            for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                along = (di != 0) == (LAYERS[layer] != VERTICAL)
                steps.append(((layer, i + di, j + dj), STEP if along else ACROSS))
            if (i, j) not in single:
                steps.append(((1 - layer, i, j), VIA))
            for (k, a, b), price in steps:
                if not (0 <= a < self.columns and 0 <= b < self.rows) or blocked[k][a, b]:
                    continue
                if price == VIA and blocked[1 - k][a, b]:
                    continue
                total = distance + price
                if total < cost.get((k, a, b), 1 << 30):
                    cost[(k, a, b)] = total
                    before[(k, a, b)] = node
                    heapq.heappush(queue, (total + guide(a, b), total, (k, a, b)))
        return None

    def _draw(self, paths, accesses):
        """Draw the wires, cuts and accesses of one net; returns its new shapes by metal."""
        canvas = self.canvas
        half = WIRE // 2
        pad = self.pad_half
        drawn = {}
        for path in paths:
            for (la, ia, ja), (lb, ib, jb) in zip(path, path[1:]):
                xa, ya = self.point(ia, ja)
                xb, yb = self.point(ib, jb)
                if la != lb:
                    canvas.via(LAYERS[0], LAYERS[1], xa, ya)
                    for metal in LAYERS:
                        drawn.setdefault(metal, []).append(db.Box(xa - pad, ya - pad, xa + pad, ya + pad))
                else:
                    box = canvas.rect(LAYERS[la], min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half,
                                      max(ya, yb) + half)
                    drawn.setdefault(LAYERS[la], []).append(box)
        for x, y, pin, boxes in accesses:
            for metal, items in boxes.items():
                for box in items:
                    drawn.setdefault(metal, []).append(canvas.rect(metal, box.left, box.bottom, box.right, box.top))
            low, high = sorted((pin.metal, self._landing(pin)), key=METALS.index)
            if low != high:
                canvas.via(low, high, x, y, pads=False)
        return drawn

    def _close_gaps(self, drawn):
        """Fill the gaps under the spacing rule between shapes of the net just drawn.

        Pads, jogs and wires of one net can meet at odd offsets and leave a notch or a
        gap narrower than the rule, which a fill of the same net closes.
        """
        for metal, boxes in drawn.items():
            new = db.Region(boxes)
            for _ in range(GAP_PASSES):
                every = db.Region(self.canvas.top.begin_shapes_rec(self.canvas.index(metal))).merged()
                net = every.interacting(new)
                others = every.not_interacting(new)
                faults = net.space_check(self.spacing) + net.notch_check(self.spacing)
                if faults.is_empty():
                    break
                for pair in faults.each():
                    box = pair.bbox()
                    fill = db.Box(box.left // GRID_NM * GRID_NM, box.bottom // GRID_NM * GRID_NM,
                                  snap_up(box.right, GRID_NM), snap_up(box.top, GRID_NM))
                    clear = not others.interacting(db.Region(fill).sized(self.spacing - 1)).count()
                    if fill.width() and fill.height() and clear:
                        new.insert(self.canvas.rect(metal, fill.left, fill.bottom, fill.right, fill.top))

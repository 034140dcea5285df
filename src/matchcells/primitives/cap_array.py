# ============================================================================
# cap_array.py            cap_cmim unit array in 2-D common centroid
# ============================================================================
import math
from dataclasses import dataclass

import klayout.db as db

from matchcells.cell import Cell, check_integer, check_kit, check_length, name_tag, show_um
from matchcells.primitives.cascode_mirror import interleave
from matchcells.tech import CAP_MODEL, GRID_NM, nm, snap_up
from matchcells.views.mosrow import TRACK, WIRE

DUMMY = "dummy"
FILLER = "filler"
PLATE_GAP = 600
ISLAND = 640
TRACK_CLEAR = 450
MAX_UNITS = 400
SHIELD = "VSS_SHIELD"


def _snap(value):
    return int(round(value / GRID_NM)) * GRID_NM


def unit_capacitance(tech, unit_um):
    """Capacitance in F of one square unit, by the kit's own area and perimeter formula."""
    side = unit_um * 1e-6 + tech.value("cmim_lwd")
    return side * side * tech.value("cmim_caspec") + 4 * side * tech.value("cmim_cpspec")


def unit_maximum_um(tech):
    """Largest unit on the grid within cmim_maxC and cmim_maxLW; cmim_maxC binds in SG13G2."""
    area, perimeter = tech.value("cmim_caspec"), tech.value("cmim_cpspec")
    side = (-4 * perimeter + math.sqrt(16 * perimeter ** 2 + 4 * area * tech.value("cmim_maxC"))) / (2 * area)
    unit = min((side - tech.value("cmim_lwd")) * 1e9, nm(tech.limit_um("cmim_maxLW")))
    unit = int(unit // GRID_NM) * GRID_NM

    # rounding can put a root that falls on the grid one step over
    if unit_capacitance(tech, unit / 1000) > tech.value("cmim_maxC"):
        unit -= GRID_NM
    return unit / 1000


def array_shape(active):
    """Columns and rows of the active core for a unit count."""
    columns = math.ceil(math.sqrt(active))
    rows = math.ceil(active / columns)
    return columns, rows


def centre_pattern(counts, columns, rows):
    """Site -> group index (or None for filler) with every group point-symmetric about the centre.

    Sites are taken in point-symmetric pairs in raster order, and the pairs are dealt to
    the groups as a palindrome-free spread of count/2 slots each.
    """
    sites = [(c, r) for r in range(rows) for c in range(columns)]
    pairs = []
    for c, r in sites:
        mate = (columns - 1 - c, rows - 1 - r)
        if (c, r) < mate:
            pairs.append(((c, r), mate))
    centre = [(c, r) for c, r in sites if (c, r) == (columns - 1 - c, rows - 1 - r)]

    slots = [count // 2 for count in counts]
    fillers = len(pairs) - sum(slots)
    if fillers < 0:
        raise ValueError(f"{sum(counts)} units do not fit {columns} x {rows} sites")
    order = interleave(slots + ([fillers] if fillers else []))[: len(pairs)]
    pattern = {site: None for site in centre}
    for (first, second), group in zip(pairs, order):
        value = group if group < len(counts) else None
        pattern[first] = value
        pattern[second] = value
    return pattern


def tab_centre(top_plate, tab_half, wanted):
    """Centre of the top plate's TopMetal1 tab, moved in so it stays on the plate.

    The kit's TopMetal1 covers only the TopVia1 grid, which leaves small units with a
    plate well short of the MIM edge. A tab sticking out past it leaves a 10 nm sliver.
    """
    low, high = top_plate.left + tab_half, top_plate.right - tab_half
    if low > high:
        raise RuntimeError(f"top plate {top_plate} is narrower than the TopMetal1 tab")
    return min(max(wanted, low), high)


@dataclass(frozen=True)
class CapArray(Cell):
    """Unit cap_cmim array: each (name, count) is a P and an M group of count units.

    Every group sits point-symmetric about the array centre, so all groups share one
    centroid. A ring of dummy units, plates tied to VSS, surrounds the core.
    """

    unit: float = 6.0
    groups: tuple = (("C", 4),)
    dummy_ring: int = 1
    split_tracks: bool = False
    kit: str = "ihp-sg13g2"

    def __post_init__(self):
        tech = check_kit(self.kit)
        # the top plate leaves each unit on a TopMetal1 tab, which needs a plate at least that wide
        tab = (tech.rule("TM1_a") + 2 * 480) / 1000
        if tab > tech.limit_um("cmim_minLW"):
            check_length("unit", self.unit, tab, bound="the TopMetal1 tab minimum")
        check_length("unit", self.unit, tech.limit_um("cmim_minLW"), maximum_um=unit_maximum_um(tech),
                     maximum_bound=f"the largest unit within the kit's cmim_maxC {tech.params['cmim_maxC']}F,")
        if not isinstance(self.groups, (tuple, list)) or not self.groups:
            raise ValueError(f"groups={self.groups!r} must list at least one (name, count) pair")
        names = set()
        for index, group in enumerate(self.groups):
            if not isinstance(group, (tuple, list)) or len(group) != 2:
                raise ValueError(f"groups[{index}]={group!r} is not a (name, count) pair")
            name, count = group
            if not isinstance(name, str) or not name.isascii() or not name.isidentifier() or not name.isupper():
                raise ValueError(f"groups[{index}] name {name!r} must be an upper-case identifier")
            if name in names:
                raise ValueError(f"groups[{index}] name {name!r} is repeated")
            names.add(name)
            check_integer(f"groups[{index}] count", count, minimum=1, maximum=MAX_UNITS)
            if count % 2:
                raise ValueError(f"groups[{index}] {name} count {count} is odd: a P and an M group of "
                                 f"odd count cannot both sit point-symmetric about the array centre")
        object.__setattr__(self, "groups", tuple(tuple(group) for group in self.groups))
        check_integer("dummy_ring", self.dummy_ring, minimum=1, maximum=4)
        if not isinstance(self.split_tracks, bool):
            raise ValueError(f"split_tracks={self.split_tracks!r} is not True or False")

    # groups and sites
    def group_names(self):
        return [f"{name}{side}" for name, _ in self.groups for side in "PM"]

    def group_counts(self):
        return [count for _, count in self.groups for _ in "PM"]

    def matched_groups(self):
        """(set, {group: units}) of the array's one matched set."""
        return [("units", dict(zip(self.group_names(), self.group_counts())))]

    def sites(self):
        """(column, row) -> group name, DUMMY or FILLER over the whole array, ring included."""
        counts = self.group_counts()
        columns, rows = array_shape(sum(counts))
        core = centre_pattern(counts, columns, rows)
        names = self.group_names()
        ring = self.dummy_ring
        result = {}
        for r in range(rows + 2 * ring):
            for c in range(columns + 2 * ring):
                inner = (c - ring, r - ring)
                if inner in core:
                    group = core[inner]
                    result[(c, r)] = FILLER if group is None else names[group]
                else:
                    result[(c, r)] = DUMMY
        return result

    def nets(self, site_group):
        if site_group in (DUMMY, FILLER):
            return "VSS", "VSS"
        return f"{site_group}_T", f"{site_group}_B"

    @property
    def name(self):
        # underscores within a group name are doubled, so no two group lists read alike
        groups = "_".join(f"{name.lower().replace('_', '__')}x{count}" for name, count in self.groups)
        return f"cap_array_u{name_tag(self.unit)}_{groups}_d{self.dummy_ring}" + ("_st" if self.split_tracks else "")

    @property
    def ports(self):
        return [f"{group}_{plate}" for group in self.group_names() for plate in "TB"] + ["VSS"]

    def devices(self):
        size = f"w={show_um(self.unit)}u l={show_um(self.unit)}u"
        lines = []
        count = {}
        for (c, r), group in sorted(self.sites().items(), key=lambda item: (item[0][1], item[0][0])):
            top, bottom = self.nets(group)
            tag = "D" if group in (DUMMY, FILLER) else group
            count[tag] = count.get(tag, 0) + 1
            lines.append(f"XC{tag}_{count[tag]} {top} {bottom} {CAP_MODEL} {size}")
        return lines

    # tracks
    def track_order(self):
        """Nets in the order of their tracks under a row, from the top, and of their straps.

        The P nets of the groups come first, then VSS, then the M nets in the reverse
        order, so the list reads the same with P and M exchanged and then reversed:
        each plate's track has its twin's neighbours, and VSS parts the two sides.
        The order is (P_B, P_T) of every group, VSS, then (M_T, M_B) of the groups
        backwards.

        With split_tracks the top plates of both sides come first, the first group's
        twins in the middle, and VSS parts them from the bottom plates, so no
        top-plate track runs beside a bottom-plate track. Beside each other, a top
        plate and a bottom plate add an unswitched capacitor in parallel with a
        branch, which moves every ratio of a filter. A second VSS track, SHIELD,
        heads the top plates, so the outer top plate of each side lies beside VSS;
        with VSS on one side only, the M plates carried ten to twenty times the P
        plates' capacitance to VSS, which the summing nodes' common-mode error turns
        into a differential charge.
        """
        names = [name for name, _ in self.groups]
        if self.split_tracks:
            order = [SHIELD] + [f"{name}P_T" for name in reversed(names)] + [f"{name}M_T" for name in names]
            order += ["VSS"]
            order += [f"{name}P_B" for name in names] + [f"{name}M_B" for name in reversed(names)]
            return order
        order = [f"{name}P_{plate}" for name in names for plate in "BT"]
        order += ["VSS"]
        order += [f"{name}M_{plate}" for name in reversed(names) for plate in "TB"]
        return order

    def row_tracks(self):
        """Track nets under each row, from the top: both sides of every group that the row holds.

        A row that holds a unit of either side of a group carries the tracks of both
        sides, so each P plate and its M twin see the same wiring.
        """
        sites = self.sites()
        columns = max(c for c, _ in sites) + 1
        rows = max(r for _, r in sites) + 1
        result = []
        for r in range(rows):
            groups, nets = set(), set()
            for c in range(columns):
                group = sites[(c, r)]
                nets.update(self.nets(group))
                if group not in (DUMMY, FILLER):
                    groups.add(group[:-1])
            nets.update(f"{name}{side}_{plate}" for name in groups for side in "PM" for plate in "TB")
            if self.split_tracks and groups:
                nets.add(SHIELD)
            result.append([net for net in self.track_order() if net in nets])
        return result

    # layout
    def draw(self, canvas):
        tech = canvas.tech
        library = tech.pcell_library()
        unit = int(round(self.unit * 1000))
        side = f"{show_um(self.unit)}u"
        cell = canvas.layout.create_cell("cmim", library.name(), {"w": side, "l": side})
        if cell is None:
            raise RuntimeError("kit PCell cmim did not build")
        top_plate = db.Region(cell.begin_shapes_rec(canvas.index("TopMetal1"))).bbox()
        plate = db.Region(cell.begin_shapes_rec(canvas.index("Metal5"))).bbox()
        rim = -plate.bottom

        sites = self.sites()
        columns = max(c for c, _ in sites) + 1
        rows = max(r for _, r in sites) + 1
        row_nets = self.row_tracks()
        tracks = max(len(nets) for nets in row_nets)

        # geometry relative to a unit's MIM origin
        island_y = -rim - tech.rule("Mn_b") - 40 - ISLAND // 2
        tab_bottom = island_y - tech.rule("TV1_d") - tech.rule("TV1_a") // 2 - 10
        first_track = snap_up(min(tab_bottom, island_y - ISLAND // 2) - TRACK_CLEAR - WIRE // 2, GRID_NM)
        last_track = first_track - (tracks - 1) * TRACK
        pitch_x = unit + 2 * rim + PLATE_GAP
        pitch_y = snap_up(unit + rim - (last_track - WIRE // 2 - TRACK_CLEAR), 2 * GRID_NM)
        x_bottom = _snap(unit // 4)
        tab_half = tech.rule("TM1_a") // 2
        x_top = tab_centre(top_plate, tab_half, _snap(3 * unit // 4))

        origin_x = rim
        origin_y = -last_track + WIRE // 2 + TRACK_CLEAR
        for (c, r), group in sites.items():
            x = origin_x + c * pitch_x
            y = origin_y + r * pitch_y
            canvas.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))
            top_net, bottom_net = self.nets(group)
            track_y = {net: y + first_track - k * TRACK for k, net in enumerate(row_nets[r])}

            # bottom plate straight down on Metal5
            xb = x + x_bottom
            canvas.rect("Metal5", xb - WIRE // 2, y - rim, xb + WIRE // 2, track_y[bottom_net] - WIRE // 2)
            canvas.via("Metal4", "Metal5", xb, track_y[bottom_net], pads=False)

            # top plate out on TopMetal1, down to a Metal5 island
            xt = x + x_top
            yv = y + island_y
            canvas.rect("TopMetal1", xt - tab_half, y + top_plate.bottom + 10, xt + tab_half, y + tab_bottom)
            half_via = tech.rule("TV1_a") // 2
            canvas.rect("TopVia1", xt - half_via, yv - half_via, xt + half_via, yv + half_via)
            canvas.rect("Metal5", xt - ISLAND // 2, yv - ISLAND // 2, xt + ISLAND // 2, yv + ISLAND // 2)
            canvas.rect("Metal5", xt - WIRE // 2, yv, xt + WIRE // 2, track_y[top_net] - WIRE // 2)
            canvas.via("Metal4", "Metal5", xt, track_y[top_net], pads=False)

        # Metal4 tracks under each row, Metal3 straps at the right. Every track of the
        # array runs from the first unit's plate wire past the last strap, so the tracks
        # of a P and an M group, which a row holds together, are of one length, and each
        # crosses every strap once.
        right = origin_x + (columns - 1) * pitch_x + unit + rim + TRACK
        nets = [net for net in self.track_order() if net != SHIELD and any(net in names for names in row_nets)]
        strap_x = {net: right + k * TRACK for k, net in enumerate(nets)}
        strap_x[SHIELD] = strap_x["VSS"]
        left = origin_x + x_bottom - WIRE // 2
        end = strap_x[nets[-1]] + WIRE // 2
        span = {}
        pins = {}
        tracks = {}
        for r, names in enumerate(row_nets):
            for net in names:
                y = origin_y + r * pitch_y + first_track - names.index(net) * TRACK
                box = canvas.rect("Metal4", left, y - WIRE // 2, end, y + WIRE // 2)
                canvas.via("Metal3", "Metal4", strap_x[net], y)
                if net == SHIELD:
                    continue
                low, high = span.get(net, (y, y))
                span[net] = (min(low, y), max(high, y))
                pins.setdefault(net, ("Metal4", box))
                tracks.setdefault(net, []).append(box)
        for net, (low, high) in span.items():
            canvas.rect("Metal3", strap_x[net] - WIRE // 2, low - WIRE // 2, strap_x[net] + WIRE // 2, high + WIRE // 2)

        # every track of each net, which a block's router may reach in place of the pin
        canvas.tracks = tracks
        return pins

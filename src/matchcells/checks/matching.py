# ============================================================================
# matching.py             layout matching checker read from GDS
# ============================================================================
import argparse
import sys
from collections import Counter
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from matchcells.checks.layout import (CENTROID_LIMIT_NM, METALS, CheckError, Line, Report, bbox, centroid,
                                      extract, is_dummy, is_shorted, load, port_labels)
from matchcells.checks.logic import logic_units
from matchcells.checks.rings import check_rings, ring_places
from matchcells.checks.switches import check_switch, stray_line, switches
from matchcells.tech import get_tech


LATTICE_SIDES = 2


# matched sets
def _differ(key_a, key_b):
    return sum(1 for a, b in zip(key_a, key_b) if a != b)


def _share_end(a, b):
    """MOS groups on one gate must also share an end, as a mirror's branches share the source.

    Without it every device on a tie-off gate (VDD, say) would join one set.
    """
    if a[0] == "cap":
        return True
    (gate_a, ends_a), (gate_b, ends_b) = a[2], b[2]
    return gate_a != gate_b or bool(ends_a & ends_b)


def _pair(key_a, key_b):
    """Two MOS groups with their own gates whose source/drain nets meet in one net."""
    (gate_a, ends_a), (gate_b, ends_b) = key_a, key_b
    return gate_a != gate_b and len(ends_a & ends_b) == 1


def _crossed(key_a, key_b, net):
    """Two groups meeting on net, each with its gate on the other's own end."""
    (gate_a, ends_a), (gate_b, ends_b) = key_a, key_b
    return _pair(key_a, key_b) and gate_a in ends_b - {net} and gate_b in ends_a - {net}


def _pairings(alone):
    """Differential pairs among lone MOS groups, and the groups that pair in more than one way.

    Returns the pairs and a list of (family, nets, keys) that no single pairing explains.
    """
    meeting = {}
    for key in alone:
        if key[0] != "cap":
            for net in sorted(key[2][1]):
                meeting.setdefault((key[:2], key[3], net), []).append(key)

    proposed = []
    unsure = []
    for (family, place, net), candidates in meeting.items():
        if len(candidates) == 2:
            if _pair(candidates[0][2], candidates[1][2]):
                proposed.append((net, tuple(candidates)))
            continue
        if len(candidates) < 2:
            continue

        # More than two groups on one net pair only where they are cross-coupled, as
        # in latches and SRAM cells. Pairing them by the common net alone would chain
        # every device on a supply into one set.
        crossed = [(a, b) for i, a in enumerate(candidates) for b in candidates[i + 1:]
                   if _crossed(a[2], b[2], net)]
        uses = Counter(key for pair in crossed for key in pair)
        taken = [pair for pair in crossed if uses[pair[0]] == uses[pair[1]] == 1]
        proposed.extend((net, pair) for pair in taken)
        left = [key for key in candidates if not any(key in pair for pair in taken)]
        if len(left) > 1:
            unsure.append((family, [net], left))

    # a group that pairs on two nets joins neither pair
    uses = Counter(key for _, pair in proposed for key in pair)
    pairs = [pair for _, pair in proposed if uses[pair[0]] == uses[pair[1]] == 1]
    tangled = {}
    for net, pair in proposed:
        if uses[pair[0]] > 1 or uses[pair[1]] > 1:
            nets, keys = tangled.setdefault((pair[0][:2], pair[0][3]), ([], []))
            nets.append(net)
            keys.extend(key for key in pair if key not in keys)
    unsure.extend((family, sorted(set(nets)), keys) for (family, _), (nets, keys) in tangled.items())
    return pairs, unsure


def matched_sets(units, rings=None, unsure=None):
    """Groups of one kind and size joined into matched sets, each set a list of (key, units).

    rings maps id(unit) to the guard ring around a MOS unit. Units in different rings
    belong to different parts of a block, so they never join one set. Lone groups that
    pair in more than one way are appended to unsure as (family, nets, groups), each
    group a (key, units).
    """
    rings = rings or {}
    groups = {}
    for unit in units:
        if is_dummy(unit) or is_shorted(unit):
            continue
        place = None if unit.kind == "cap" else rings.get(id(unit))
        groups.setdefault((unit.kind, unit.size, unit.key, place), []).append(unit)

    keys = list(groups)
    boxes = {key: bbox(groups[key]) for key in keys}
    parent = {key: key for key in keys}

    def find(key):
        while parent[key] != key:
            key = parent[key]
        return key

    def join(a, b):
        parent[find(a)] = find(b)

    kin = [(a, b) for i, a in enumerate(keys) for b in keys[i + 1:] if a[:2] == b[:2] and a[3] == b[3]]

    # one terminal apart
    for a, b in kin:
        if _differ(a[2], b[2]) == 1 and _share_end(a, b):
            join(a, b)

    # A differential pair differs in gate and drain, so it is joined on its common
    # source wherever its groups sit. Groups already in a set above are left out, to
    # keep a mirror or a switch from pairing with a device in series of the same size.
    counts = Counter(find(key) for key in keys)
    alone = [key for key in keys if counts[find(key)] == 1]
    pairs, doubtful = _pairings(alone)
    for a, b in pairs:
        join(a, b)

    # interleaved groups, and capacitor groups of one array
    arrays = _arrays([unit for unit in units if unit.kind == "cap"])
    for a, b in kin:
        same_array = a[0] == "cap" and arrays[id(groups[a][0])] == arrays[id(groups[b][0])]
        if boxes[a].overlaps(boxes[b]) or same_array:
            join(a, b)

    # groups interleaved into one set need no pairing
    if unsure is not None:
        unsure.extend((family, nets, [(key, groups[key]) for key in members])
                      for family, nets, members in doubtful if len({find(key) for key in members}) > 1)

    sets = {}
    for key in keys:
        sets.setdefault(find(key), []).append(key)
    return [[(key, groups[key]) for key in members] for members in sets.values() if len(members) > 1]


def split_sets(units, rings, sets):
    """Sets found with the rings ignored whose groups find no partner in their own ring.

    sets are the matched sets of the same units with the rings in place. Returns
    (set, number of rings) for each set split this way.
    """
    if not rings:
        return []
    paired = {id(unit) for members in sets for _, group in members for unit in group}
    found = []
    for members in matched_sets(units):
        inside = [unit for _, group in members for unit in group]
        places = {rings.get(id(unit)) for unit in inside}
        if len(places) > 1 and any(id(unit) not in paired for unit in inside):
            found.append((members, len(places)))
    return found


def _arrays(units, sides=1):
    """{id(unit): (size, array)} of capacitor units, taking units within sides unit sides as one array.

    Capacitor groups with separate plates share no net, so the array they sit in,
    dummies included, is what ties them into one set.
    """
    found = {}
    for size in {unit.size for unit in units}:
        members = [unit for unit in units if unit.size == size]
        reach = sides * min(min(unit.box.width(), unit.box.height()) for unit in members) // 2
        region = db.Region()
        for unit in members:
            region.insert(unit.box.enlarged(reach, reach))
        outlines = list(region.merged().each())
        for unit in members:
            found[id(unit)] = (size, next(i for i, outline in enumerate(outlines)
                                          if outline.inside(unit.box.center())))
    return found


def spread_nm(centres, dbu):
    """Largest distance between any two group centroids, in nm."""
    worst = Fraction(0)
    for i, (xa, ya) in enumerate(centres):
        for xb, yb in centres[i + 1:]:
            worst = max(worst, (xa - xb) ** 2 + (ya - yb) ** 2)
    return float(worst) ** 0.5 * dbu * 1000


def _label(key):
    parts = []
    for part in key:
        parts.append(",".join(sorted(part)) if isinstance(part, frozenset) else part)
    return "/".join(parts)


# array perimeter
MAX_SITES_PER_UNIT = 4


def _pitch(values):
    """Most common gap between neighbouring distinct coordinates."""
    gaps = {}
    for a, b in zip(values, values[1:]):
        gaps[b - a] = gaps.get(b - a, 0) + 1
    return max(gaps, key=lambda gap: (gaps[gap], gap))


def lattice(units):
    """Columns, rows and site map of the lattice the units sit on, or a reason it has none.

    Units are snapped to the nearest site, so a small shift of one unit is left to the
    centroid check rather than breaking the lattice.
    """
    xs = sorted({unit.centre[0] for unit in units})
    ys = sorted({unit.centre[1] for unit in units})
    pitch_x = _pitch(xs) if len(xs) > 1 else None
    pitch_y = _pitch(ys) if len(ys) > 1 else None
    if pitch_x is None or pitch_y is None:
        return "fewer than two columns or rows"
    columns = int(round((xs[-1] - xs[0]) / pitch_x)) + 1
    rows = int(round((ys[-1] - ys[0]) / pitch_y)) + 1
    if columns * rows > MAX_SITES_PER_UNIT * len(units):
        return f"{columns}x{rows} sites for {len(units)} units"
    sites = {}
    for unit in units:
        c = (unit.centre[0] - xs[0]) / pitch_x
        r = (unit.centre[1] - ys[0]) / pitch_y
        site = (int(round(c)), int(round(r)))
        if abs(c - site[0]) > Fraction(1, 4) or abs(r - site[1]) > Fraction(1, 4):
            return f"a unit at ({float(unit.centre[0]):g}, {float(unit.centre[1]):g}) dbu lies between sites"
        if site in sites:
            return f"two units share site {site}"
        sites[site] = unit
    return columns, rows, sites


def check_array(units):
    size = units[0].size
    shape = lattice(units)
    if isinstance(shape, str):
        return Line("array", f"cap A={size[0]:g}: no regular lattice ({shape})", False)
    columns, rows, sites = shape
    perimeter = {(c, r) for c in range(columns) for r in range(rows)
                 if c in (0, columns - 1) or r in (0, rows - 1)}
    empty_edge = sorted(site for site in perimeter if site not in sites)
    active_edge = sorted(site for site in perimeter if site in sites and not is_dummy(sites[site]))
    empty_inner = sorted((c, r) for c in range(1, columns - 1) for r in range(1, rows - 1)
                         if (c, r) not in sites)
    held = len(perimeter) - len(empty_edge) - len(active_edge)
    text = f"cap A={size[0]:g}: {columns}x{rows} sites, perimeter dummies {held}/{len(perimeter)}"
    if empty_edge:
        text += f", no dummy at {empty_edge[:4]}"
    if active_edge:
        text += f", active units on the edge at {active_edge[:4]}"
    if empty_inner:
        text += f", empty inner sites {empty_inner[:4]}"
    return Line("array", text, not (empty_edge or active_edge or empty_inner))


def check_row_ends(units):
    """Every row of MOS units of one size starts and ends with a dummy."""
    rows = {}
    for unit in units:
        rows.setdefault(unit.centre[1], []).append(unit)
    bad = []
    for y, row in rows.items():
        row.sort(key=lambda unit: unit.centre[0])
        if not (is_dummy(row[0]) and is_dummy(row[-1])):
            bad.append(y)
    unit = units[0]
    text = (f"{unit.kind} W={unit.size[0]:g} L={unit.size[1]:g}: {len(rows)} rows, dummies at both ends "
            f"of {len(rows) - len(bad)}")
    return Line("array", text, not bad)


# the whole check
def check(path, cell_name=None):
    tech = get_tech()
    layout, cell = load(path, cell_name)
    if cell.bbox().empty():
        raise CheckError(f"{path}: cell {cell.name} holds no shapes")
    if not port_labels(layout, cell, tech):
        raise CheckError(f"{path}: cell {cell.name} carries no port label on {METALS[0]} to {METALS[-1]}")
    units, _ = extract(layout, cell, tech)
    report = Report(cell.name)
    dbu = layout.dbu
    rings = []
    ring_lines = check_rings(layout, cell, units, tech, rings)
    places = ring_places(units, [ring.inside for ring in rings if ring.closed])

    # logic devices stay out of every set, pair, array and switch
    logic, logic_lines = logic_units(layout, cell, units, rings, tech)
    units = [unit for unit in units if id(unit) not in logic]

    # switch devices and their dummies stay out of the matched sets
    found, strays = switches(units, places)
    taken = {id(unit) for device, dummies in found for part in [device, *dummies] for unit in part}
    units = [unit for unit in units if id(unit) not in taken]
    unsure = []
    sets = matched_sets(units, places, unsure)

    for members in sets:
        centres = [centroid(group) for _, group in members]
        spread = spread_nm(centres, dbu)
        kind, size = members[0][0][:2]
        report.lines.append(Line("set", f"{_family_text(kind, size)}: {_members_text(members)}: centroid spread "
                                        f"{spread:.1f} nm (limit {CENTROID_LIMIT_NM} nm)",
                                 spread <= CENTROID_LIMIT_NM))
        box = bbox([unit for _, group in members for unit in group])
        corners = tuple(int(round(value * dbu * 1000)) for value in (box.left, box.bottom, box.right, box.top))
        report.sets.append((corners, tuple(len(group) for _, group in members)))
    for (kind, size), nets, members in unsure:
        report.lines.append(Line("pair", f"{_family_text(kind, size)}: {_members_text(members)}: "
                                         f"{len(members)} lone groups meet on {','.join(nets)} with no "
                                         f"single pairing", False))
    for members, count in split_sets(units, places, sets):
        kind, size = members[0][0][:2]
        report.lines.append(Line("split", f"{_family_text(kind, size)}: {_members_text(members)}: groups that "
                                          f"would match are split over {count} guard rings", False))
    for device, dummies in found:
        report.lines.append(check_switch(device, dummies, dbu))
    for device in strays:
        report.lines.append(stray_line(device, dbu))

    # Each capacitor array is read on its own lattice, as a block holds several of one
    # unit size. Rows of a wide array sit more than a unit side apart, over their tracks.
    arrays = _arrays([unit for unit in units if unit.kind == "cap"], sides=LATTICE_SIDES)
    families = {}
    for unit in units:
        cluster = (arrays[id(unit)][1],) if unit.kind == "cap" else ()
        families.setdefault((unit.kind, unit.size, *cluster), []).append(unit)
    matched = {(key[0], key[1]) for members in sets for key, _ in members}
    for (kind, size, *_), members in families.items():
        if kind == "cap" and (size in {s for k, s in matched if k == "cap"} or any(map(is_dummy, members))):
            report.lines.append(check_array(members))
        elif kind != "cap" and ((kind, size) in matched or any(map(is_dummy, members))):
            report.lines.append(check_row_ends(members))

    report.lines.extend(logic_lines)
    report.lines.extend(ring_lines)
    return report


def _family_text(kind, size):
    return f"{kind} A={size[0]:g}" if kind == "cap" else f"{kind} W={size[0]:g} L={size[1]:g}"


def _members_text(members):
    return " | ".join(f"{_label(key[2])} x{len(group)}" for key, group in members)


def run(path, cell_name=None):
    """Print one report; return 0 on a pass."""
    try:
        report = check(path, cell_name)
    except CheckError as error:
        print(f"matching: FAIL {error}")
        return 2
    print(f"matching: {report.cell}")
    for line in report.lines:
        print(f"  {line}")
    if not report.lines:
        print(f"matching: FAIL {report.cell}: no matched set, array or ring found")
        return 1
    print(f"matching: {'PASS' if report.ok else 'FAIL'} {report.cell}")
    return 0 if report.ok else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m matchcells.checks.matching")
    parser.add_argument("gds", nargs="+", help="GDS file, or several with --each")
    parser.add_argument("--each", action="store_true",
                        help="check every GDS named, each for the cell named as its file")
    args = parser.parse_args(argv)
    if not args.each:
        if len(args.gds) > 2:
            parser.error("give GDS [CELL], or --each GDS...")
        return run(*args.gds)
    failed = [path for path in args.gds if run(path, Path(path).stem)]
    print(f"matching: {len(args.gds) - len(failed)} of {len(args.gds)} cells pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

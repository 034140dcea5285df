# ============================================================================
# test_matching.py        matching checker cases
# ============================================================================
import dataclasses
import itertools
import random
from fractions import Fraction

import klayout.db as db
import pytest

from cases.layout_edits import strip_labels
from cases.matching_cases import GAP_NM, RIM_NM, UNIT_NM, sites, with_ring, write_case
from cases.mos_cases import LoosePair, MirrorRowOrder, MirrorRowsOrder
from matchcells.checks.layout import CENTROID_LIMIT_NM, CheckError, Unit, is_dummy
from matchcells.checks.matching import check, main, spread_nm
from matchcells.catalog import cells
from matchcells.primitives import CapArray, CascodeMirror, CcPair, CmosSwitch, GuardRing
from matchcells.primitives.cascode_mirror import interleave

NAMES  = [cell.name for cell in cells()]
PAIR   = CcPair(kind="nmos")
CAPS   = CapArray(unit=6.0, groups=(("C", 4),))
MIRROR = dict(kind="nmos", w=4.0, l=2.0, w_cascode=2.0, l_cascode=0.5, ratios=(1, 1))

PITCH  = UNIT_NM + 2 * RIM_NM + GAP_NM
SPLIT  = {"A": ("TA", "BA"), "B": ("TB", "BB")}
SHARED = {"A": ("T", "BA"), "B": ("T", "BB")}
SWAP   = str.maketrans("AB", "BA")


def gds(build, name):
    return build / "gds" / f"{name}.gds"


def lines(report, what):
    return [line for line in report.lines if line.what == what]


def only(report, what):
    found = lines(report, what)
    assert len(found) == 1, report.lines
    return found[0]


# ============================================================================
# Centroid limit
# ============================================================================
@pytest.mark.parametrize("axis", [0, 1])
@pytest.mark.parametrize("shift, printed, ok", [(6.25, "6.2", False), (6, "6.0", False), (5.5, "5.5", False),
                                                (5, "5.0", True), (4.5, "4.5", True), (4, "4.0", True)])
def test_centroid_limit(tmp_path, axis, shift, printed, ok):
    rows = with_ring(["ABBA", "BAAB"])
    group = sites(rows, "A")

    # The whole shift goes on one unit to keep the move on the 1 nm grid. A spread of
    # 5 nm moves it 20 nm, and 6.25 nm moves it one 5 nm grid step further.
    move = [0, 0]
    move[axis] = int(shift * len(group))
    path = write_case(tmp_path / "shift.gds", "shift", rows, SPLIT, {group[0]: tuple(move)})

    line = only(check(path, "shift"), "set")
    assert CENTROID_LIMIT_NM == 5
    assert f"centroid spread {printed} nm (limit 5 nm)" in line.text
    assert line.ok is ok


# ============================================================================
# Groups of unequal size
# ============================================================================
CENTRED    = ["BABB", "ABBA", "BBAB"]
OFF_CENTRE = ["AABB", "AABB", "BBBB"]


@pytest.mark.parametrize("swapped", [False, True], ids=["a4_b8", "a8_b4"])
@pytest.mark.parametrize("core, ok", [(CENTRED, True), (OFF_CENTRE, False)], ids=["centred", "off_centre"])
def test_unequal_groups(tmp_path, core, ok, swapped):
    if swapped:
        core = [row.translate(SWAP) for row in core]
    rows = with_ring(core)
    path = write_case(tmp_path / "unequal.gds", "unequal", rows, SPLIT)

    line = only(check(path, "unequal"), "set")
    counts = {letter: len(sites(rows, letter)) for letter in "AB"}
    assert f"TA/BA x{counts['A']}" in line.text
    assert f"TB/BB x{counts['B']}" in line.text
    assert line.ok is ok


# ============================================================================
# Groups sharing a terminal
# ============================================================================
class SwappedMirror(CascodeMirror):
    """Mirror whose first two slots trade branches in both rows."""

    def __post_init__(self):
        # The parent rejects an order that is not common-centroid, so the swap is
        # switched on after its checks have run.
        super().__post_init__()
        object.__setattr__(self, "swapped", True)

    def order(self):
        order = interleave(self.ratios)
        if getattr(self, "swapped", False):
            order[0], order[1] = order[1], order[0]
        return order


def test_mirror_branch_swap(tmp_path):
    plain = CascodeMirror(**MIRROR)
    swapped = SwappedMirror(**MIRROR)
    assert swapped.order() != swapped.order()[::-1]
    assert sorted(swapped.order()) == sorted(plain.order())

    report = check(gds(plain.write(tmp_path / "plain"), plain.name), plain.name)
    assert len(lines(report, "set")) == 2
    assert report.ok, report.lines

    report = check(gds(swapped.write(tmp_path / "swapped"), swapped.name), swapped.name)
    found = lines(report, "set")
    assert len(found) == 2
    assert not any(line.ok for line in found), found


@pytest.mark.parametrize("core, ok", [(["ABBA", "BAAB"], True), (["BABA", "BAAB"], False)],
                         ids=["symmetric", "swapped"])
def test_shared_top_plate(tmp_path, core, ok):
    path = write_case(tmp_path / "cmfb.gds", "cmfb", with_ring(core), SHARED, pins=True)

    line = only(check(path, "cmfb"), "set")
    assert "T/BA x4" in line.text
    assert "T/BB x4" in line.text
    assert line.ok is ok


# ============================================================================
# Groups apart
# ============================================================================
@pytest.mark.parametrize("kind, fingers, pattern, ok", [
    ("nmos", 4, "ABBA",      True),
    ("nmos", 4, "AABB",      False),
    ("nmos", 4, "BBAA",      False),
    ("pmos", 8, "AAAA/BBBB", False),
    ("pmos", 8, "BBBB/AAAA", False),
], ids=["ABBA", "AABB", "BBAA", "rows_AB", "rows_BA"])
def test_pair_groups_apart(tmp_path, kind, fingers, pattern, ok):
    pair = LoosePair(kind=kind, l=1.0, fingers=fingers, pattern=pattern)
    report = check(gds(pair.write(tmp_path), pair.name), pair.name)

    line = only(report, "set")
    assert f"G1/D1,S x{fingers}" in line.text and f"G2/D2,S x{fingers}" in line.text
    assert line.ok is ok
    assert report.ok is ok


@pytest.mark.parametrize("order", [(0, 0, 1, 1), (1, 1, 0, 0)], ids=["AABB", "BBAA"])
def test_mirror_row_apart(tmp_path, order):
    mirror = MirrorRowOrder(**MIRROR, mirror_order=order)
    assert sorted(order) == sorted(mirror.order())
    report = check(gds(mirror.write(tmp_path), mirror.name), mirror.name)

    found = {line.text.split(":")[0]: line for line in lines(report, "set")}
    mirror_row, cascode_row = found.pop("nmos W=4 L=2"), found.pop("nmos W=2 L=0.5")
    assert not found
    assert not mirror_row.ok
    assert float(mirror_row.text.split("centroid spread ")[1].split()[0]) > CENTROID_LIMIT_NM
    assert cascode_row.ok
    assert not report.ok


@pytest.mark.parametrize("taps", [False, True], ids=["internal", "taps"])
def test_rows_of_one_size_stay_apart(tmp_path, taps):
    mirror = CascodeMirror(kind="nmos", w=2.0, l=1.0, w_cascode=2.0, l_cascode=1.0, taps=taps)
    report = check(gds(mirror.write(tmp_path), mirror.name), mirror.name)

    found = lines(report, "set")
    assert [line.text.count(" x4") for line in found] == [2, 2]
    assert report.ok, report.lines


@pytest.mark.parametrize("core", [["AAAA", "BBBB"], ["BBBB", "AAAA"], ["AADBB", "AADBB"]],
                         ids=["rows_AB", "rows_BA", "dummy_between"])
def test_cap_groups_apart(tmp_path, core):
    path = write_case(tmp_path / "apart.gds", "apart", with_ring(core), SPLIT)

    line = only(check(path, "apart"), "set")
    assert "TA/BA x4" in line.text and "TB/BB x4" in line.text
    assert not line.ok


def test_separate_arrays_stay_apart(tmp_path):
    # two common-centroid arrays of one unit size, three empty sites apart
    pairs = zip(with_ring(["ABBA", "BAAB"]), with_ring(["EFFE", "FEEF"]))
    rows = [left + "..." + right for left, right in pairs]
    nets = {**SPLIT, "E": ("TE", "BE"), "F": ("TF", "BF")}
    path = write_case(tmp_path / "two.gds", "two", rows, nets)

    found = lines(check(path, "two"), "set")
    assert len(found) == 2
    assert sum("TA/BA" in line.text for line in found) == sum("TE/BE" in line.text for line in found) == 1
    assert not any("TA/BA" in line.text and "TE/BE" in line.text for line in found)
    assert all(line.ok for line in found), found


# ============================================================================
# Dummy ring of a catalogued array
# ============================================================================
def remove_unit(source, target, name, site):
    """Delete the cmim instance nearest a lattice site (column, row) of the array."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.cell(name)
    units = [inst for inst in top.each_inst() if inst.cell.name.startswith("cmim")]
    xs = sorted({inst.bbox().center().x for inst in units})
    ys = sorted({inst.bbox().center().y for inst in units})
    wanted = db.Point(xs[site[0]], ys[site[1]])
    nearest = min(units, key=lambda inst: inst.bbox().center().distance(wanted))
    nearest.delete()
    layout.write(str(target))
    return target


@pytest.mark.parametrize("site", [(0, 0), (2, 0), (0, 2)], ids=["corner", "bottom_edge", "left_edge"])
def test_missing_dummy(tmp_path, site):
    assert CAPS.sites()[site] == "dummy"
    source = gds(CAPS.write(tmp_path), CAPS.name)
    path = remove_unit(source, tmp_path / "missing.gds", CAPS.name, site)

    line = only(check(path, CAPS.name), "array")
    assert not line.ok
    assert f"no dummy at [{site}]" in line.text


def test_missing_active_unit(tmp_path, capsys):
    site = min(site for site, group in CAPS.sites().items() if group == "CP")
    source = gds(CAPS.write(tmp_path), CAPS.name)
    path = remove_unit(source, tmp_path / "missing.gds", CAPS.name, site)

    report = check(path, CAPS.name)
    assert not report.ok
    assert main([str(path), CAPS.name]) != 0
    printed = capsys.readouterr().out
    assert f"empty inner sites [{site}]" in printed
    assert "CP_T/CP_B x3" in printed
    assert not only(report, "set").ok


def test_empty_inner_site_alone_fails(tmp_path):
    path = write_case(tmp_path / "hole.gds", "hole", with_ring(["AB.BA", "BA.AB"]), SPLIT)

    report = check(path, "hole")
    assert only(report, "set").ok
    array = only(report, "array")
    assert "empty inner sites [(3, 1), (3, 2)]" in array.text
    assert not array.ok and not report.ok


@pytest.mark.parametrize("plates", [("VDD", "VSS"), ("VSS", "VDD"), ("VSS", "TX"), ("TX", "VSS")],
                         ids=["vdd_vss", "vss_vdd", "vss_signal", "signal_vss"])
def test_edge_unit_on_two_nets_is_active(tmp_path, plates):
    rows = with_ring(["ABBA", "BAAB"])
    rows[0] = "P" + rows[0][1:]
    path = write_case(tmp_path / "edge.gds", "edge", rows, {**SPLIT, "P": plates})

    array = only(check(path, "edge"), "array")
    assert "active units on the edge at [(0, 3)]" in array.text
    assert not array.ok


@pytest.mark.parametrize("kind, key, dummy", [
    ("cap",  ("VSS", "VSS"),                      True),
    ("cap",  ("VDD", "VSS"),                      False),
    ("cap",  ("VSS", "VDD"),                      False),
    ("cap",  ("TA", "VSS"),                       False),
    ("nmos", ("B", frozenset({"B"})),             True),
    ("nmos", ("B", frozenset({"B", "VSS"})),      False),
    ("nmos", ("VSS", frozenset({"VSS", "VDD"})),  False),
    ("nmos", ("G1", frozenset({"G1"})),           False),
])
def test_dummy_rule(kind, key, dummy):
    assert is_dummy(Unit(kind, (1.0, 1.0), key, db.Box())) is dummy


# ============================================================================
# Guard ring gaps
# ============================================================================
def cut_ring(tech, layers, height=None):
    """Return an edit opening one contact pitch across the right side of the ring.

    The gap is centred on the ring's middle, or at height (a Fraction) of its outer box.
    """
    pitch = 370

    def cut(layout, cell):
        activ = db.Region(cell.shapes(layout.find_layer(*tech.layer("Activ")))).merged()
        ring = max((polygon for polygon in activ.each() if polygon.holes()), key=lambda p: p.area())
        outer = ring.bbox()
        inner = db.Polygon(list(ring.each_point_hole(0))).bbox()
        middle = outer.center().y
        if height is not None:
            middle = outer.bottom + outer.height() * height.numerator // height.denominator
        gap = db.Region(db.Box(inner.right - 100, middle - pitch // 2, outer.right + 100, middle + pitch // 2))

        for name in layers:
            shapes = cell.shapes(layout.find_layer(*tech.layer(name)))
            remains = db.Region(shapes) - gap
            shapes.clear()
            shapes.insert(remains)
        if "Activ" in layers:
            shapes = cell.shapes(layout.find_layer(*tech.layer("Cont")))
            remains = db.Region(shapes).not_interacting(gap)
            shapes.clear()
            shapes.insert(remains)

    return cut


@pytest.mark.parametrize("layer", ["Activ", "Metal1"])
def test_ring_gap_one_layer(build, edit_gds, tech, layer):
    path = edit_gds(gds(build, PAIR.name), PAIR.name, cut_ring(tech, [layer]))

    report = check(path, PAIR.name)
    ring, outside = lines(report, "ring")
    other = "Metal1" if layer == "Activ" else "Activ"
    assert f"{layer} open" in ring.text
    assert f"{other} closed" in ring.text
    assert "12 gates lie in no closed guard ring" in outside.text
    assert not ring.ok and not outside.ok


def test_ring_gap_both_layers(build, edit_gds, tech):
    path = edit_gds(gds(build, PAIR.name), PAIR.name, cut_ring(tech, ["Activ", "Metal1"]))

    report = check(path, PAIR.name)
    texts = [line.text for line in lines(report, "ring")]
    assert any("Activ open, Metal1 open" in text for text in texts)
    assert "12 gates lie in no closed guard ring" in texts
    assert not report.ok


# The tie bar of a two-row-pair mirror closes the ring's upper half on its own, so a
# gap in the lower half must still leave the lower row pair in no closed ring.
ROW_PAIR_MIRROR = next(cell for cell in cells() if isinstance(cell, CascodeMirror) and cell.row_pairs == 2)


@pytest.mark.parametrize("layers", [["Activ"], ["Metal1"], ["Activ", "Metal1"]], ids="_".join)
def test_ring_gap_below_tie_bar(build, edit_gds, tech, layers):
    name = ROW_PAIR_MIRROR.name
    path = edit_gds(gds(build, name), name, cut_ring(tech, layers, Fraction(1, 4)))

    report = check(path, name)
    lower = fingers(ROW_PAIR_MIRROR) // 2
    texts = [line.text for line in lines(report, "ring") if not line.ok]
    assert f"{lower} gates lie in no closed guard ring" in texts
    assert not report.ok


def test_ring_gap_at_tie_bar_stays_closed(build, edit_gds, tech):
    # the bar is wider than the gap, so the ring still closes through the bar's end
    name = ROW_PAIR_MIRROR.name
    path = edit_gds(gds(build, name), name, cut_ring(tech, ["Activ", "Metal1"]))

    assert check(path, name).ok


# ============================================================================
# Unusable input
# ============================================================================
def empty_cell(tmp_path, build):
    layout = db.Layout()
    layout.create_cell(PAIR.name)
    layout.write(str(tmp_path / "empty.gds"))
    return tmp_path / "empty.gds", PAIR.name, f"cell {PAIR.name} holds no shapes"


def absent_cell(tmp_path, build):
    return gds(build, PAIR.name), "nocell", "no cell nocell"


def garbled(tmp_path, build):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(2).randbytes(4096))
    return path, PAIR.name, "unreadable GDS"


def absent_file(tmp_path, build):
    return tmp_path / "absent.gds", PAIR.name, "no such GDS"


@pytest.mark.parametrize("make", [empty_cell, absent_cell, garbled, absent_file],
                         ids=["empty_cell", "absent_cell", "garbled", "absent_file"])
def test_unusable_input(tmp_path, build, capsys, make):
    path, name, message = make(tmp_path, build)

    with pytest.raises(CheckError, match=message):
        check(path, name)
    assert main([str(path), name]) != 0
    assert f"matching: FAIL {path}: {message}" in capsys.readouterr().out


# ============================================================================
# Port labels
# ============================================================================
LABELLED = [PAIR.name, next(cell.name for cell in cells() if isinstance(cell, GuardRing)),
            next(cell.name for cell in cells() if isinstance(cell, CmosSwitch))]


@pytest.mark.parametrize("name", LABELLED, ids=["pair", "ring", "switch"])
def test_cell_without_labels_fails(build, edit_gds, capsys, name):
    path = edit_gds(gds(build, name), name, strip_labels)

    message = f"cell {name} carries no port label on Metal1 to TopMetal1"
    with pytest.raises(CheckError, match=message):
        check(path, name)
    assert main([str(path), name]) != 0
    assert f"matching: FAIL {path}: {message}" in capsys.readouterr().out


# ============================================================================
# Catalogue
# ============================================================================
@pytest.mark.parametrize("name", NAMES)
def test_catalogue_passes(build, capsys, name):
    report = check(gds(build, name), name)
    assert report.lines
    assert all(line.ok for line in report.lines), report.lines
    assert main([str(gds(build, name)), name]) == 0
    assert capsys.readouterr().out.rstrip().endswith(f"matching: PASS {name}")


# ============================================================================
# Worst pair of centres
# ============================================================================
# pairwise 5, 9.8 and 10 nm
CENTRES = [(Fraction(0), Fraction(0)), (Fraction(3), Fraction(4)), (Fraction(-6), Fraction(8))]


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_spread_worst_pair(order):
    centres = [CENTRES[i] for i in order]
    assert spread_nm(centres, 0.001) == pytest.approx(10.0)


# ============================================================================
# Lattice and ring corner cases
# ============================================================================
CORE = ["ABBA", "BAAB"]
NETS = {"A": ("TA", "BA"), "B": ("TB", "BB")}


@pytest.mark.parametrize("move", [10, 2])
def test_small_dummy_move_keeps_lattice(tmp_path, move):
    path = write_case(tmp_path / "moved.gds", "moved", with_ring(CORE), NETS, offsets={(0, 0): (move, move)})

    array = only(check(path, "moved"), "array")
    assert "6x4 sites" in array.text and array.ok


# A quarter pitch (950 nm) from its site still snaps; one 5 nm grid step more does not.
@pytest.mark.parametrize("axis", [0, 1])
@pytest.mark.parametrize("move, ok", [(PITCH // 4, True), (PITCH // 4 + 5, False)], ids=["quarter", "past"])
def test_lattice_snap_limit(tmp_path, axis, move, ok):
    rows = with_ring(CORE)
    corner = (len(rows[0]) - 1, len(rows) - 1)
    offset = [0, 0]
    offset[axis] = move
    path = write_case(tmp_path / "snap.gds", "snap", rows, NETS, offsets={corner: tuple(offset)})

    array = only(check(path, "snap"), "array")
    assert ("lies between sites" in array.text) is not ok
    assert array.ok is ok


@pytest.mark.parametrize("unit_fingers", [2, 4], ids=["u2", "u4"])
@pytest.mark.parametrize("end", ["left", "right"])
@pytest.mark.parametrize("pattern", ["ABBA", "ABAB/BABA"], ids=["1d", "2d"])
def test_row_end_without_dummy(tmp_path, end, pattern, unit_fingers):
    fingers = unit_fingers * (2 * pattern.count("/") + 2)
    pair = LoosePair(kind="nmos", fingers=fingers, pattern=pattern, bare_end=end, unit_fingers=unit_fingers)
    report = check(gds(pair.write(tmp_path), pair.name), pair.name)

    array = only(report, "array")
    assert "dummies at both ends of 0" in array.text
    assert not array.ok and not report.ok


def test_array_without_dummies_fails(tmp_path):
    path = write_case(tmp_path / "bare.gds", "bare", CORE, NETS)

    array = only(check(path, "bare"), "array")
    assert "active units on the edge" in array.text
    assert not array.ok


def test_missing_edge_row_names_active_edge(tmp_path):
    rows = with_ring(CORE)[1:]
    path = write_case(tmp_path / "row.gds", "row", rows, NETS)

    array = only(check(path, "row"), "array")
    assert "active units on the edge" in array.text
    assert not array.ok


def test_inner_ring_gap_inside_closed_ring(build, edit_gds, tech):
    def nest_and_cut(layout, cell):
        outer = cell.bbox().enlarged(2000, 2000)
        ring = db.Region(outer) - db.Region(outer.enlarged(-600, -600))
        for name in ("Activ", "Metal1"):
            cell.shapes(layout.layer(*tech.layer(name))).insert(ring)
        cut_inner = cut_ring(tech, ["Activ", "Metal1"])
        outer_shapes = {}
        for name in ("Activ", "Metal1"):
            shapes = cell.shapes(layout.layer(*tech.layer(name)))
            outer_shapes[name] = db.Region(shapes) & ring
            remains = db.Region(shapes) - ring
            shapes.clear()
            shapes.insert(remains)
        cut_inner(layout, cell)
        for name, region in outer_shapes.items():
            cell.shapes(layout.layer(*tech.layer(name))).insert(region)

    path = edit_gds(gds(build, PAIR.name), PAIR.name, nest_and_cut)
    report = check(path, PAIR.name)
    rings = lines(report, "ring")
    assert any("Activ closed, Metal1 closed" in line.text for line in rings)
    assert any("Activ open, Metal1 open" in line.text for line in rings)
    assert not report.ok


# ============================================================================
# Row pairs and four-finger units
# ============================================================================
NEW_SHAPES = {
    "mirror_rp2":    CascodeMirror(kind="pmos", w=9.0, l=1.0, w_cascode=8.5, l_cascode=0.5,
                                   ratios=(1, 1, 1, 4, 1, 1), taps=True, row_pairs=2),
    "mirror_rp4":    CascodeMirror(kind="nmos", w=2.0, l=1.0, w_cascode=2.0, l_cascode=0.5,
                                   ratios=(2, 2, 4), taps=True, row_pairs=4),
    "mirror_u4":     CascodeMirror(kind="nmos", w=4.0, l=2.0, w_cascode=2.0, l_cascode=0.5,
                                   ratios=(1, 2), taps=True, unit_fingers=4),
    "mirror_u4_rp2": CascodeMirror(kind="nmos", w=5.335, l=2.0, w_cascode=1.67, l_cascode=1.0, ratios=(3, 3),
                                   taps=True, split_cascode=True, unit_fingers=4, row_pairs=2),
    "pair_u4_2d":    CcPair(kind="pmos", w=8.75, l=1.0, fingers=8, pattern="2d", unit_fingers=4),
    "pair_u4_1d":    CcPair(kind="nmos", w=2.0, l=0.5, fingers=8, pattern="1d", unit_fingers=4),
}


def plain(cell):
    """The one-row-pair, two-finger shape of the same sizes and ratios or fingers."""
    if isinstance(cell, CascodeMirror):
        return dataclasses.replace(cell, unit_fingers=2, row_pairs=1)
    return dataclasses.replace(cell, unit_fingers=2)


def groups(report):
    """{family: {group key: fingers}} of every matched set of a report."""
    found = {}
    for line in lines(report, "set"):
        family, members, _ = line.text.split(": ")
        assert family not in found, report.lines
        found[family] = {key: int(count) for key, count in
                         (member.rsplit(" x", 1) for member in members.split(" | "))}
    return found


def fingers(cell):
    return sum(int(line.rsplit("ng=", 1)[1]) for line in cell.devices())


def row_count(cell):
    return cell.row_pairs if isinstance(cell, CascodeMirror) else len(cell.rows())


@pytest.mark.parametrize("name", NEW_SHAPES)
def test_new_shape_same_sets(tmp_path, name):
    cell = NEW_SHAPES[name]
    reference = plain(cell)
    found = groups(check(gds(cell.write(tmp_path / "new"), cell.name), cell.name))
    expected = groups(check(gds(reference.write(tmp_path / "plain"), reference.name), reference.name))

    # a pair keeps its fingers a side; a mirror keeps its units, so its fingers scale
    scale = cell.unit_fingers // 2 if isinstance(cell, CascodeMirror) else 1
    assert found == {family: {key: scale * count for key, count in members.items()}
                     for family, members in expected.items()}
    if isinstance(cell, CascodeMirror):
        for members in found.values():
            assert sorted(members.values()) == sorted(2 * ratio * cell.unit_fingers for ratio in cell.ratios)
    else:
        assert [set(members.values()) for members in found.values()] == [{cell.fingers}]


@pytest.mark.parametrize("name", NEW_SHAPES)
def test_new_shape_passes(tmp_path, name):
    cell = NEW_SHAPES[name]
    report = check(gds(cell.write(tmp_path), cell.name), cell.name)

    assert report.ok, report.lines
    assert len(lines(report, "set")) == (2 if isinstance(cell, CascodeMirror) else 1)
    for line in lines(report, "set"):
        assert "centroid spread 0.0 nm" in line.text
    families = lines(report, "array")
    assert len(families) == len(lines(report, "set"))
    rows = row_count(cell)
    assert all(f"{rows} rows, dummies at both ends of {rows}" in line.text for line in families), families
    ring = only(report, "ring")
    assert f"Activ closed, Metal1 closed, {fingers(cell)} gates inside" in ring.text


def unreversed(cell, row):
    """Mirror orders of cell with one row pair given the base order in place of its reverse."""
    orders = [tuple(order) for order in cell.orders()]
    assert orders[row] == orders[0][::-1] != orders[0]
    orders[row] = orders[0]
    return tuple(orders)


@pytest.mark.parametrize("name, row", [("mirror_rp2", 1), ("mirror_rp4", 1), ("mirror_rp4", 3),
                                       ("mirror_u4_rp2", 1)],
                         ids=["rp2", "rp4_second", "rp4_last", "u4_rp2"])
def test_row_not_reversed(tmp_path, name, row):
    base = NEW_SHAPES[name]
    mirror = MirrorRowsOrder(**{field.name: getattr(base, field.name) for field in dataclasses.fields(base)},
                             mirror_orders=unreversed(base, row))
    report = check(gds(mirror.write(tmp_path), mirror.name), mirror.name)

    mirror_size = f"{base.kind} W={base.w:g} L={base.l:g}"
    found = {line.text.split(":")[0]: line for line in lines(report, "set")}
    assert set(found) == set(groups(check(gds(base.write(tmp_path / "base"), base.name), base.name)))
    mirror_row = found.pop(mirror_size)
    assert not mirror_row.ok
    assert float(mirror_row.text.split("centroid spread ")[1].split()[0]) > CENTROID_LIMIT_NM
    assert all(line.ok for line in found.values())
    assert all(line.ok for line in report.lines if line.what != "set")
    assert not report.ok


@pytest.mark.parametrize("order", [(0, 0, 1, 1, 1, 1), (1, 1, 1, 1, 0, 0)], ids=["AABBBB", "BBBBAA"])
def test_u4_mirror_row_apart(tmp_path, order):
    base = NEW_SHAPES["mirror_u4"]
    mirror = MirrorRowOrder(**{field.name: getattr(base, field.name) for field in dataclasses.fields(base)},
                            mirror_order=order)
    assert sorted(order) == sorted(mirror.order())
    report = check(gds(mirror.write(tmp_path), mirror.name), mirror.name)

    found = {line.text.split(":")[0]: line for line in lines(report, "set")}
    assert not found.pop("nmos W=4 L=2").ok
    assert [line.ok for line in found.values()] == [True]
    assert not report.ok


@pytest.mark.parametrize("kind, pattern", [("nmos", "AABB"), ("nmos", "BBAA"), ("pmos", "AB/AB"), ("pmos", "BA/BA")],
                         ids=["AABB", "BBAA", "AB_AB", "BA_BA"])
def test_u4_pair_apart(tmp_path, kind, pattern):
    pair = LoosePair(kind=kind, l=1.0, fingers=8, pattern=pattern, unit_fingers=4)
    report = check(gds(pair.write(tmp_path), pair.name), pair.name)

    line = only(report, "set")
    assert "G1/D1,S x8" in line.text and "G2/D2,S x8" in line.text
    assert not line.ok
    assert not report.ok

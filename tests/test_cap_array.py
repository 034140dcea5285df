# ============================================================================
# test_cap_array.py       CapArray parameters, centroids and netlist
# ============================================================================
import dataclasses
import re
from collections import Counter
from fractions import Fraction

import pytest

from matchcells.primitives import CapArray
from matchcells.primitives.cap_array import (DUMMY, FILLER, MAX_UNITS, array_shape, centre_pattern,
                                             unit_capacitance, unit_maximum_um)
from matchcells.tech import KitError, get_tech


def rejected(words, **params):
    with pytest.raises(ValueError) as error:
        CapArray(**params)
    for word in words:
        assert word in str(error.value)
    return str(error.value)


def below(value):
    return round(value - 0.005, 3)


def unit_minimum():
    # the cell's own floor is the TopMetal1 tab width plus 480 nm each side
    tech = get_tech()
    return max(tech.limit_um("cmim_minLW"), (tech.rule("TM1_a") + 2 * 480) / 1000)


# ============================================================================
# parameters
# ============================================================================
def test_unit_minimum():
    minimum = unit_minimum()
    rejected([f"unit={below(minimum):g}u", f"{minimum:g}u"], unit=below(minimum))
    CapArray(unit=minimum).layout()


def test_unit_not_under_kit_minimum():
    kit = get_tech().limit_um("cmim_minLW")
    assert unit_minimum() >= kit
    rejected([f"unit={below(kit):g}u"], unit=below(kit))


def test_unit_minimum_not_called_kit_minimum():
    minimum = unit_minimum()
    message = rejected([f"{minimum:g}u"], unit=below(minimum))
    assert f"kit minimum {minimum:g}u" not in message


def test_unit_maximum():
    limit = unit_maximum_um(get_tech())
    over = round(limit + 0.005, 3)
    rejected([f"unit={over}u", "cmim_maxC", f"{limit:g}u"], unit=over)
    rejected(["unit=1000000.0u", "cmim_maxC"], unit=1e6)
    CapArray(unit=limit)


def test_unit_maximum_is_the_capacitance_limit():
    tech = get_tech()
    limit = unit_maximum_um(tech)
    assert unit_capacitance(tech, limit) <= tech.value("cmim_maxC") < unit_capacitance(tech, limit + 0.005)
    assert limit < tech.limit_um("cmim_maxLW")


def test_unit_capacitance():
    # 6 um unit, 10 nm edge growth: 6.01^2 x 1.5 fF/um2 + 4 x 6.01 x 0.04 fF/um
    assert unit_capacitance(get_tech(), 6.0) == pytest.approx(55.14175e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("name, value", [
    ("cmim_maxC",   None),
    ("cmim_maxC",   "8 pF"),
    ("cmim_caspec", None),
    ("cmim_cpspec", "forty"),
    ("cmim_lwd",    None),
    ("cmim_maxLW",  ""),
], ids=str)
def test_unit_maximum_kit_broken(name, value):
    tech = get_tech()
    params = dict(tech.params)
    if value is None:
        del params[name]
    else:
        params[name] = value
    with pytest.raises(KitError, match=name):
        unit_maximum_um(dataclasses.replace(tech, params=params))


def test_unit_grid():
    rejected(["unit=6.002u", "5 nm grid"], unit=6.002)
    CapArray(unit=6.005)


@pytest.mark.parametrize("groups", [(), [], None, "C4", {"C": 4}], ids=repr)
def test_no_groups(groups):
    rejected([f"groups={groups!r}", "at least one"], groups=groups)


@pytest.mark.parametrize("group", [("C",), ("C", 4, 1), "C4", ["C"], None], ids=repr)
def test_group_not_a_pair(group):
    rejected([f"groups[1]={group!r}", "(name, count) pair"], groups=(("A", 2), group))


@pytest.mark.parametrize("name", ["c", "Ca", "1C", "C-A", "C A", "", "_"], ids=repr)
def test_name_not_upper_identifier(name):
    rejected([f"groups[0] name {name!r}", "upper-case identifier"], groups=((name, 2),))


@pytest.mark.parametrize("name", ["C", "C1", "CA_1", "VREF"])
def test_name_accepted(name):
    assert CapArray(groups=((name, 2),)).group_names() == [f"{name}P", f"{name}M"]


def test_name_repeated():
    rejected(["groups[2] name 'CA'", "repeated"], groups=(("CA", 2), ("CB", 2), ("CA", 4)))
    CapArray(groups=(("CA", 2), ("CB", 2), ("CC", 4)))


def test_name_ascii_only():
    rejected(["groups[0] name 'CÄ'"], groups=(("CÄ", 2),))


@pytest.mark.parametrize("count, words", [
    (0,             ["groups[0] count=0", "minimum 1"]),
    (-2,            ["groups[0] count=-2", "minimum 1"]),
    (MAX_UNITS + 2, [f"groups[0] count={MAX_UNITS + 2}", f"maximum {MAX_UNITS}"]),
], ids=str)
def test_count_bounds(count, words):
    rejected(words, groups=(("C", count),))


@pytest.mark.parametrize("count", [2, MAX_UNITS])
def test_count_inside(count):
    CapArray(groups=(("C", count),))


@pytest.mark.parametrize("count", [1, 3, 7, MAX_UNITS - 1])
def test_count_odd(count):
    rejected([f"groups[1] CB count {count}", "odd"], groups=(("CA", 2), ("CB", count)))


@pytest.mark.parametrize("ring, words", [
    (0, ["dummy_ring=0", "minimum 1"]),
    (5, ["dummy_ring=5", "maximum 4"]),
])
def test_dummy_ring_bounds(ring, words):
    rejected(words, dummy_ring=ring)


@pytest.mark.parametrize("ring", [1, 4])
def test_dummy_ring_inside(ring):
    CapArray(dummy_ring=ring)


@pytest.mark.parametrize("params, name", [
    ({"unit": "6"},                     "unit="),
    ({"unit": "6u"},                    "unit="),
    ({"unit": True},                    "unit="),
    ({"unit": None},                    "unit="),
    ({"unit": float("nan")},            "unit="),
    ({"unit": float("inf")},            "unit="),
    ({"groups": (("C", "4"),)},         "groups[0] count="),
    ({"groups": (("C", True),)},        "groups[0] count="),
    ({"groups": (("C", 4.0),)},         "groups[0] count="),
    ({"groups": (("C", None),)},        "groups[0] count="),
    ({"groups": ((4, 4),)},             "groups[0] name"),
    ({"groups": ((True, 4),)},          "groups[0] name"),
    ({"dummy_ring": True},              "dummy_ring="),
    ({"dummy_ring": 1.0},               "dummy_ring="),
    ({"dummy_ring": "1"},               "dummy_ring="),
], ids=str)
def test_garbled(params, name):
    rejected([name], **params)


def test_unknown_kit():
    with pytest.raises(KitError, match="'nokit'"):
        CapArray(kit="nokit")


@pytest.mark.parametrize("params", [
    {"unit": 2.0},
    {"groups": ()},
    {"groups": (("C", 3),)},
    {"groups": (("C", "4"),)},
    {"dummy_ring": 0},
], ids=str)
def test_rejected_cell_writes_nothing(tmp_path, params):
    with pytest.raises(ValueError):
        CapArray(**params).write(tmp_path)
    assert not any(tmp_path.iterdir())


# names
@pytest.mark.parametrize("params", [
    {"unit": 6.5},
    {"dummy_ring": 2},
    {"groups": (("C", 6),)},
    {"groups": (("D", 4),)},
    {"groups": (("C", 2), ("D", 2))},
], ids=str)
def test_name_tells_parameters_apart(params):
    assert CapArray(**params).name != CapArray().name


def test_name_tells_groups_apart():
    assert CapArray(groups=(("C2_A", 2),)).name != CapArray(groups=(("C", 2), ("A", 2))).name


@pytest.mark.parametrize("first, second", [
    ((("CX2_AX2", 2),),           (("C", 2), ("AX2", 2))),
    ((("AX4_B", 2),),             (("A", 4), ("B", 2))),
    ((("X", 2), ("X2_X", 22)),    (("XX2_", 2), ("X", 22))),
], ids=str)
def test_name_tells_underscored_groups_apart(first, second):
    assert CapArray(groups=first).name != CapArray(groups=second).name


# ============================================================================
# sites and centroids
# ============================================================================
GROUP_LISTS = [
    (("CA", 8), ("CB", 6)),
    (("CB", 6), ("CA", 8)),
    (("C", 2),),
    (("C", 4),),
    (("CA", 8), ("CB", 6), ("CC", 6)),
    (("A", 4), ("B", 2), ("C", 10)),
    (("A", 2), ("B", 2), ("C", 2)),
]


def label(groups):
    return "_".join(f"{name}{count}" for name, count in groups)


def centroid(points):
    return (sum(Fraction(c) for c, _ in points) / len(points),
            sum(Fraction(r) for _, r in points) / len(points))


def extent(sites):
    return max(c for c, _ in sites) + 1, max(r for _, r in sites) + 1


@pytest.mark.parametrize("ring", [1, 2])
@pytest.mark.parametrize("groups", GROUP_LISTS, ids=label)
def test_sites(groups, ring):
    cell = CapArray(groups=groups, dummy_ring=ring)
    sites = cell.sites()
    columns, rows = extent(sites)
    assert len(sites) == columns * rows
    centre = (Fraction(columns - 1, 2), Fraction(rows - 1, 2))

    # every group whole and on the centre
    held = Counter(sites.values())
    for group, count in zip(cell.group_names(), cell.group_counts()):
        assert held[group] == count, group
        assert centroid([site for site, value in sites.items() if value == group]) == centre, group
    for name, count in groups:
        assert held[f"{name}P"] == held[f"{name}M"] == count

    # dummies exactly on the ring
    for (c, r), value in sites.items():
        depth = min(c, r, columns - 1 - c, rows - 1 - r)
        assert (value == DUMMY) == (depth < ring), (c, r)

    core_columns, core_rows = array_shape(sum(cell.group_counts()))
    assert (columns, rows) == (core_columns + 2 * ring, core_rows + 2 * ring)
    assert held[FILLER] == core_columns * core_rows - sum(cell.group_counts())
    assert set(held) <= set(cell.group_names()) | {DUMMY, FILLER}


@pytest.mark.parametrize("counts", [[2, 2], [8, 8, 6, 6], [6, 6, 8, 8], [4, 4, 2, 2, 10, 10], [2, 2, 2, 2, 2, 2]],
                         ids=str)
def test_centre_pattern(counts):
    columns, rows = array_shape(sum(counts))
    pattern = centre_pattern(counts, columns, rows)
    assert set(pattern) == {(c, r) for c in range(columns) for r in range(rows)}
    centre = (Fraction(columns - 1, 2), Fraction(rows - 1, 2))
    for index, count in enumerate(counts):
        points = [site for site, group in pattern.items() if group == index]
        assert len(points) == count
        assert centroid(points) == centre
    assert list(pattern.values()).count(None) == columns * rows - sum(counts)


def test_centre_pattern_overfull():
    with pytest.raises(ValueError, match="8 units do not fit 2 x 2 sites"):
        centre_pattern([4, 4], 2, 2)


# ============================================================================
# netlist
# ============================================================================
@pytest.mark.parametrize("ring", [1, 3])
@pytest.mark.parametrize("groups", GROUP_LISTS, ids=label)
def test_netlist(groups, ring):
    cell = CapArray(unit=6.0, groups=groups, dummy_ring=ring)
    lines = cell.netlist().splitlines()
    assert lines[1].split() == [".subckt", cell.name, *cell.ports]
    assert not any(re.search(r"(^|\s)m=", line, re.IGNORECASE) for line in lines)

    devices = [line.split() for line in lines if line.startswith("X")]
    assert len(devices) == len(cell.sites())
    assert len({words[0] for words in devices}) == len(devices)
    assert all(words[3:] == ["cap_cmim", "w=6u", "l=6u"] for words in devices)

    plates = Counter(tuple(words[1:3]) for words in devices)
    held = Counter(cell.sites().values())
    for group, count in zip(cell.group_names(), cell.group_counts()):
        assert plates[(f"{group}_T", f"{group}_B")] == count, group
    assert plates[("VSS", "VSS")] == held[DUMMY] + held[FILLER]
    assert sum(plates.values()) == plates[("VSS", "VSS")] + sum(cell.group_counts())


# ============================================================================
# tracks
# ============================================================================
def swapped(net):
    """The twin of a plate net on the other side; VSS is its own."""
    if net == "VSS":
        return net
    name, plate = net.rsplit("_", 1)
    return f"{name[:-1]}{'M' if name[-1] == 'P' else 'P'}_{plate}"


@pytest.mark.parametrize("groups", GROUP_LISTS, ids=label)
def test_track_order_reads_back_with_sides_exchanged(groups):
    order = CapArray(groups=groups).track_order()
    assert order[len(order) // 2] == "VSS"
    assert sorted(order) == sorted(CapArray(groups=groups).ports)
    assert [swapped(net) for net in reversed(order)] == order


def test_track_order_two_groups():
    # written out, so a sorted or a reversed order fails here too
    assert CapArray(groups=(("CC", 4), ("CS", 2))).track_order() == [
        "CCP_B", "CCP_T", "CSP_B", "CSP_T", "VSS", "CSM_T", "CSM_B", "CCM_T", "CCM_B"]


@pytest.mark.parametrize("groups", GROUP_LISTS, ids=label)
def test_row_tracks_hold_both_sides(groups):
    cell = CapArray(groups=groups)
    order = cell.track_order()
    for names in cell.row_tracks():
        assert names == [net for net in order if net in names]
        assert {swapped(net) for net in names} == set(names)


def test_ring_rows_hold_vss_only():
    rows = CapArray(groups=(("CC", 4), ("CS", 2))).row_tracks()
    assert rows[0] == rows[-1] == ["VSS"]
    assert rows[2] == ["CSP_B", "CSP_T", "VSS", "CSM_T", "CSM_B"]


def plate_tracks(cell):
    """{net: [Metal4 boxes]} of the drawn tracks, by the net of the strap each one meets."""
    canvas = cell.layout()
    metal4 = [shape.bbox() for shape in canvas.top.shapes(canvas.index("Metal4")).each()]
    tracks = [box for box in metal4 if box.width() > 10 * box.height()]
    return tracks, canvas


@pytest.mark.parametrize("groups", [(("CC", 4), ("CS", 2)), (("CA", 8), ("CB", 6))], ids=label)
def test_tracks_of_twins_alike(groups):
    """A P track and its M twin are of one length and see neighbours of one length."""
    cell = CapArray(unit=4.25, groups=groups)
    tracks, _ = plate_tracks(cell)
    lengths = {box.width() for box in tracks}
    assert len(lengths) == 1, "every track of the array runs the same span"
    rows = cell.row_tracks()
    count = Counter(net for names in rows for net in names)
    for net in cell.track_order():
        assert count[net] == count[swapped(net)], net
    # neighbours of each net, counted over the rows, match those of its twin
    beside = Counter()
    for names in rows:
        for upper, lower in zip(names, names[1:]):
            beside[(upper, lower)] += 1
            beside[(lower, upper)] += 1
    for (first, second), number in beside.items():
        assert beside[(swapped(first), swapped(second))] == number, (first, second)


# split tracks
def test_split_track_order_two_groups():
    assert CapArray(groups=(("CC", 4), ("CS", 2)), split_tracks=True).track_order() == [
        "VSS_SHIELD", "CSP_T", "CCP_T", "CCM_T", "CSM_T", "VSS", "CCP_B", "CSP_B", "CSM_B", "CCM_B"]


@pytest.mark.parametrize("groups", GROUP_LISTS, ids=label)
def test_split_tracks_keep_top_plates_from_bottom_plates(groups):
    cell = CapArray(groups=groups, split_tracks=True)
    assert sorted(cell.track_order()) == sorted(cell.ports + ["VSS_SHIELD"])
    for names in cell.row_tracks():
        for upper, lower in zip(names, names[1:]):
            assert {upper[-1], lower[-1]} != {"T", "B"}, (upper, lower)


@pytest.mark.parametrize("groups", GROUP_LISTS, ids=label)
def test_split_tracks_give_twin_top_plates_one_kind_of_neighbour(groups):
    # each row's outer top plates, one a side, lie beside a VSS track
    for names in CapArray(groups=groups, split_tracks=True).row_tracks():
        tops = [net for net in names if net.endswith("_T")]
        if tops:
            first, last = names.index(tops[0]), names.index(tops[-1])
            assert names[first - 1] == "VSS_SHIELD" and names[last + 1] == "VSS"
            assert swapped(tops[0]) == tops[-1]


def test_split_tracks_named_and_checked():
    assert CapArray(groups=(("C", 4),), split_tracks=True).name.endswith("_d1_st")
    assert CapArray(groups=(("C", 4),)).name.endswith("_d1")
    with pytest.raises(ValueError, match="split_tracks"):
        CapArray(groups=(("C", 4),), split_tracks=1)

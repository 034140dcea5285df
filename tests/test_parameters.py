# ============================================================================
# test_parameters.py      parameter checks of the primitives
# ============================================================================
import pytest

from matchcells.cell import name_tag
from matchcells.primitives import CapArray, CascodeMirror, CcPair, CmosSwitch, GuardRing
from matchcells.primitives.cascode_mirror import MAX_RATIO
from matchcells.primitives.guard_ring import inner_maximum_um, ring_maximum_nm, ring_minimum_nm
from matchcells.tech import get_tech, nm


def rejected(primitive, words, **params):
    with pytest.raises(ValueError) as error:
        primitive(**params)
    for word in words:
        assert word in str(error.value)


def label(value):
    return value.__name__ if isinstance(value, type) else str(value)


def below(value):
    return round(value - 0.005, 3)


# finger width under 0.3 um
@pytest.mark.parametrize("primitive, name", [
    (CcPair,        "w"),
    (CascodeMirror, "w"),
    (CascodeMirror, "w_cascode"),
], ids=label)
def test_narrow_finger_on_10nm(primitive, name):
    rejected(primitive, [f"{name}=0.295u", "0.3u", "10 nm"], **{name: 0.295})
    primitive(**{name: 0.29})


# kit minimum W and L
SIZES = [
    (CcPair,        "w",         "W"),
    (CcPair,        "l",         "L"),
    (CascodeMirror, "w",         "W"),
    (CascodeMirror, "l",         "L"),
    (CascodeMirror, "w_cascode", "W"),
    (CascodeMirror, "l_cascode", "L"),
]


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("primitive, name, size", SIZES, ids=label)
def test_kit_minimum(primitive, name, size, kind):
    limit = get_tech().limit_um(f"{kind}_min{size}")
    rejected(primitive, [f"{name}={below(limit):g}u", f"{limit:g}u"], kind=kind, **{name: below(limit)})
    primitive(kind=kind, **{name: limit})


# 5 nm grid
@pytest.mark.parametrize("primitive, name", [
    (CcPair,        "w"),
    (CcPair,        "l"),
    (CascodeMirror, "l_cascode"),
    (GuardRing,     "inner_width"),
    (GuardRing,     "ring_width"),
], ids=label)
def test_grid(primitive, name):
    rejected(primitive, [f"{name}=0.502u", "5 nm grid"], **{name: 0.502})
    primitive(**{name: 0.505})


# fingers and patterns
def test_odd_fingers():
    rejected(CcPair, ["fingers=5", "even"], fingers=5)
    CcPair(fingers=4)


@pytest.mark.parametrize("bad, good", [("AABB", "ABBA"), ("AB/AB", "AB/BA")])
def test_pattern_not_common_centroid(bad, good):
    rejected(CcPair, [f"pattern={bad!r}", "not common-centroid"], fingers=4, pattern=bad)
    CcPair(fingers=4, pattern=good)


def test_1d_odd_units():
    rejected(CcPair, ["pattern='1d'", "got 3", "6 fingers"], fingers=6, pattern="1d")
    CcPair(fingers=8, pattern="1d")


@pytest.mark.parametrize("params, words", [
    ({"fingers": 2},                     ["fingers=2", "minimum 4"]),
    ({"fingers": 66},                    ["fingers=66", "maximum 64"]),
    ({"dummies": 5},                     ["dummies=5", "maximum 4"]),
    ({"w": 10.005},                      ["w=10.005", "kit maximum 10"]),
    ({"l": 10.005},                      ["l=10.005", "kit maximum 10"]),
    ({"fingers": 8, "pattern": "ABBA"},  ["pattern='ABBA'", "fingers=8"]),
    ({"pattern": "ABCA"},                ["pattern='ABCA'", "only A, B"]),
    ({"dummies": 0},                     ["dummies=0", "minimum 1"]),
    ({"kind": "xmos"},                   ["kind='xmos'", "nmos", "pmos"]),
], ids=label)
def test_pair_choices(params, words):
    rejected(CcPair, words, **params)


# unit fingers and row pairs
@pytest.mark.parametrize("value", [3, 6])
@pytest.mark.parametrize("primitive", [CcPair, CascodeMirror], ids=label)
def test_unit_fingers_choices(primitive, value):
    rejected(primitive, [f"unit_fingers={value}", "[2, 4]"], unit_fingers=value)


@pytest.mark.parametrize("primitive, params", [
    (CcPair,        {"fingers": 8}),
    (CascodeMirror, {}),
], ids=label)
def test_unit_fingers_accepted(primitive, params):
    assert primitive(unit_fingers=4, **params).unit_fingers == 4


@pytest.mark.parametrize("row_pairs, ratios, words", [
    (0, (2, 2), ["row_pairs=0", "minimum 1"]),
    (3, (3, 3), ["row_pairs=3", "1 or even"]),
    (5, (5, 5), ["row_pairs=5", "maximum 4"]),
], ids=label)
def test_row_pairs_choices(row_pairs, ratios, words):
    rejected(CascodeMirror, words, ratios=ratios, row_pairs=row_pairs)


@pytest.mark.parametrize("row_pairs", [1, 2, 4])
def test_row_pairs_accepted(row_pairs):
    assert len(CascodeMirror(ratios=(2, 2), row_pairs=row_pairs).orders()) == row_pairs


@pytest.mark.parametrize("ratios, words", [
    ((1, 2), ["ratios[0]=1", "its 2 units", "row_pairs=4"]),
    ((2, 1), ["ratios[1]=1", "its 2 units", "row_pairs=4"]),
    ((3, 2), ["ratios[0]=3", "its 6 units", "row_pairs=4"]),
    ((2, 3), ["ratios[1]=3", "its 6 units", "row_pairs=4"]),
], ids=label)
def test_ratio_not_split_over_row_pairs(ratios, words):
    rejected(CascodeMirror, words, ratios=ratios, row_pairs=4)
    CascodeMirror(ratios=ratios, row_pairs=2)


@pytest.mark.parametrize("fingers, words", [
    (10, ["fingers=10", "a multiple of 4", "unit_fingers=4"]),
    (14, ["fingers=14", "a multiple of 4", "unit_fingers=4"]),
    (6,  ["fingers=6", "minimum 8"]),
    (12, ["pattern='1d'", "got 3", "12 fingers"]),
], ids=label)
def test_pair_fingers_in_four_finger_units(fingers, words):
    rejected(CcPair, words, fingers=fingers, unit_fingers=4)


@pytest.mark.parametrize("fingers", [8, 16, 64])
def test_pair_four_finger_units_accepted(fingers):
    assert CcPair(fingers=fingers, unit_fingers=4).rows() == ["ABBA" * (fingers // 8)]


# guard ring box and width
@pytest.mark.parametrize("name", ["inner_width", "inner_height"])
def test_inner_box(name):
    rejected(GuardRing, [f"{name}=0", "over 0"], **{name: 0})
    rejected(GuardRing, [f"{name}=-1", "over 0"], **{name: -1})
    GuardRing(**{name: 0.005})


@pytest.mark.parametrize("primitive, kind, tap", [
    (GuardRing,     "ptap", "ptap"),
    (GuardRing,     "ntap", "ntap"),
    (CcPair,        "nmos", "ptap"),
    (CcPair,        "pmos", "ntap"),
    (CascodeMirror, "nmos", "ptap"),
    (CascodeMirror, "pmos", "ntap"),
], ids=label)
def test_ring_width(primitive, kind, tap):
    limit = ring_minimum_nm(get_tech(), tap) / 1000
    rejected(primitive, [f"ring_width={below(limit):g}u", f"{limit:g}u"], kind=kind, ring_width=below(limit))
    primitive(kind=kind, ring_width=limit)


@pytest.mark.parametrize("primitive, params", [
    (GuardRing,     {"kind": "ptap"}),
    (GuardRing,     {"kind": "ntap"}),
    (CcPair,        {"kind": "nmos"}),
    (CcPair,        {"kind": "pmos"}),
    (CascodeMirror, {"kind": "nmos"}),
    (CascodeMirror, {"kind": "pmos"}),
    (CmosSwitch,    {"style": "cmos"}),
    (CmosSwitch,    {"style": "nmos"}),
], ids=label)
def test_ring_width_maximum(primitive, params):
    limit = ring_maximum_nm(get_tech()) / 1000
    over = round(limit + 0.005, 3)
    rejected(primitive, [f"ring_width={over}u", "M1_f_w", f"{limit:g}u"], ring_width=over, **params)
    rejected(primitive, ["ring_width=1000000.0u", "M1_f_w"], ring_width=1e6, **params)
    primitive(ring_width=limit, **params)


@pytest.mark.parametrize("ring_width", [0.6, 10.0])
@pytest.mark.parametrize("kind", ["ptap", "ntap"])
@pytest.mark.parametrize("name", ["inner_width", "inner_height"])
def test_inner_maximum(name, kind, ring_width):
    tech = get_tech()
    limit = (nm(tech.limit_um(f"{kind}_maxLW")) - 2 * nm(ring_width)) / 1000
    assert inner_maximum_um(tech, kind, nm(ring_width)) == limit
    over = round(limit + 0.005, 3)
    rejected(GuardRing, [f"{name}={over}u", f"{kind}_maxLW", f"{limit:g}u"],
             kind=kind, ring_width=ring_width, **{name: over})
    GuardRing(kind=kind, ring_width=ring_width, **{name: limit})


@pytest.mark.parametrize("name", ["inner_width", "inner_height"])
def test_inner_huge(name):
    rejected(GuardRing, [f"{name}=1000000.0u", "ptap_maxLW"], **{name: 1e6})


def test_ring_kind():
    rejected(GuardRing, ["kind='nmos'", "ntap", "ptap"], kind="nmos")


# mirror ratios
@pytest.mark.parametrize("ratios, words", [
    ((1,),               ["ratios=(1,)", "two branches"]),
    ((),                 ["ratios=()", "two branches"]),
    ((0, 1),             ["ratios[0]=0", "minimum 1"]),
    ((1, -2),            ["ratios[1]=-2", "minimum 1"]),
    ((MAX_RATIO + 1, 1), [f"ratios[0]={MAX_RATIO + 1}", f"maximum {MAX_RATIO}"]),
], ids=label)
def test_bad_ratios(ratios, words):
    rejected(CascodeMirror, words, ratios=ratios)


@pytest.mark.parametrize("ratios", [(1, 1), (MAX_RATIO, 1), (1, MAX_RATIO), [2, 3, 1]], ids=label)
def test_good_ratios(ratios):
    assert CascodeMirror(ratios=ratios).ratios == tuple(ratios)


# garbled types
@pytest.mark.parametrize("primitive, name, value", [
    (CcPair,        "w",           "2u"),
    (CcPair,        "l",           None),
    (CcPair,        "fingers",     "4"),
    (CcPair,        "fingers",     4.0),
    (CcPair,        "fingers",     True),
    (CcPair,        "dummies",     True),
    (CcPair,        "pattern",     4),
    (CascodeMirror, "ratios",      "1,1"),
    (CascodeMirror, "ratios",      (True, 1)),
    (CascodeMirror, "ratios",      (1.0, 1)),
    (CascodeMirror, "dummies",     False),
    (CcPair,        "unit_fingers", "4"),
    (CcPair,        "unit_fingers", 4.0),
    (CascodeMirror, "unit_fingers", True),
    (CascodeMirror, "row_pairs",   "2"),
    (CascodeMirror, "row_pairs",   2.0),
    (CascodeMirror, "row_pairs",   None),
    (GuardRing,     "inner_width", "10"),
    (GuardRing,     "ring_width",  True),
], ids=label)
def test_garbled(primitive, name, value):
    rejected(primitive, [name], **{name: value})


@pytest.mark.parametrize("primitive, name, value", [
    pytest.param(CcPair,    "kind", ["nmos"]),
    pytest.param(GuardRing, "kind", ["ptap"]),
    pytest.param(CcPair,    "kit",  ["ihp-sg13g2"]),
    pytest.param(CcPair,    "w",    float("inf")),
    pytest.param(CcPair,    "l",    float("nan")),
], ids=label)
def test_garbled_unchecked(primitive, name, value):
    rejected(primitive, [f"{name}="], **{name: value})


# names
@pytest.mark.parametrize("primitive, params", [
    (CcPair,        {"dummies": 2}),
    (CcPair,        {"ring_width": 1.0}),
    (CascodeMirror, {"dummies": 2}),
    (CascodeMirror, {"unit_fingers": 4}),
    (CascodeMirror, {"row_pairs": 2}),
    (GuardRing,     {"ring_width": 1.0}),
], ids=label)
def test_name_tells_parameters_apart(primitive, params):
    assert primitive(**params).name != primitive().name


def test_name_tells_units_and_row_pairs_apart():
    assert CcPair(fingers=8, unit_fingers=4).name != CcPair(fingers=8).name
    names = {CascodeMirror(ratios=(2, 2), unit_fingers=units, row_pairs=pairs).name
             for units in (2, 4) for pairs in (1, 2, 4)}
    assert len(names) == 6


# names one grid step apart
@pytest.mark.parametrize("primitive, name, low, high", [
    (GuardRing,     "inner_width",  1000.0,   1000.005),
    (GuardRing,     "inner_height", 9998.795, 9998.8),
    (GuardRing,     "ring_width",   9.995,    10.0),
    (CcPair,        "w",            9.995,    10.0),
    (CcPair,        "l",            9.995,    10.0),
    (CcPair,        "ring_width",   9.995,    10.0),
    (CascodeMirror, "w_cascode",    9.995,    10.0),
    (CascodeMirror, "l_cascode",    9.995,    10.0),
    (CascodeMirror, "ring_width",   0.6,      0.605),
    (CmosSwitch,    "w_n",          9.98,     10.0),
    (CmosSwitch,    "l_p",          9.995,    10.0),
    (CmosSwitch,    "ring_width",   9.995,    10.0),
    (CapArray,      "unit",         72.96,    72.965),
], ids=label)
def test_names_apart_at_the_grid(primitive, name, low, high):
    assert primitive(**{name: low}).name != primitive(**{name: high}).name


@pytest.mark.parametrize("value_nm", [5, 130, 555, 1000, 1115, 10000, 999995, 1000000, 1000005, 9998795])
def test_tag_exact(value_nm):
    text = name_tag(value_nm / 1000)
    assert round(float(text.replace("p", ".")) * 1000) == value_nm
    assert text != name_tag((value_nm + 5) / 1000)


@pytest.mark.parametrize("value, text", [(2.0, "2"), (0.5, "0p5"), (0.13, "0p13"), (0.555, "0p555"), (10.0, "10")])
def test_tag_keeps_catalogue_names(value, text):
    assert name_tag(value) == text


# nothing written on failure
@pytest.mark.parametrize("primitive, params", [
    (CcPair,        {"fingers": 5}),
    (CcPair,        {"w": "2u"}),
    (CascodeMirror, {"ratios": (1,)}),
    (GuardRing,     {"inner_width": 0}),
    (CcPair,        {"unit_fingers": 3}),
    (CcPair,        {"fingers": 10, "unit_fingers": 4}),
    (CascodeMirror, {"unit_fingers": 6}),
    (CascodeMirror, {"row_pairs": 3}),
    (CascodeMirror, {"ratios": (1, 1), "row_pairs": 4}),
], ids=label)
def test_rejected_cell_writes_nothing(tmp_path, primitive, params):
    with pytest.raises(ValueError):
        primitive(**params).write(tmp_path)
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("step", ["netlist", "draw", "lef"])
@pytest.mark.parametrize("primitive", [CcPair, CascodeMirror, GuardRing], ids=label)
def test_failed_view_writes_nothing(tmp_path, monkeypatch, primitive, step):
    def fail(*args, **kwargs):
        raise RuntimeError(f"{step} failed")

    monkeypatch.setattr(primitive, step, fail)
    with pytest.raises(RuntimeError, match=step):
        primitive().write(tmp_path)
    assert not any(tmp_path.iterdir())


def test_folder_in_place_of_a_view_writes_nothing(tmp_path):
    cell = GuardRing()
    (tmp_path / "lef" / f"{cell.name}.lef").mkdir(parents=True)
    with pytest.raises(OSError):
        cell.write(tmp_path)
    assert not [path for path in tmp_path.rglob("*") if path.is_file()]

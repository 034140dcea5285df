# ============================================================================
# test_ota_spec.py        OtaSpec bounds and named sizing errors
# ============================================================================
import math

import pytest

from matchcells.blocks.ota import Ota, OtaSpec


def rejected(words, **fields):
    with pytest.raises(ValueError) as error:
        OtaSpec(**fields)
    for word in words:
        assert word in str(error.value)


def sizing_rejected(words, **fields):
    spec = OtaSpec(**fields)
    with pytest.raises(ValueError) as error:
        Ota.from_spec(spec)
    for word in words:
        assert word in str(error.value)


# one value at each bound, one just past it
@pytest.mark.parametrize("field, inside, past, bound", [
    ("finger",              0.3,     0.295,        "finger floor 0.3u"),
    ("finger",              10.0,    10.005,       "kit maximum 10u"),
    ("pair_length",         0.5,     0.495,        "gm/ID tables (0.5u, 1u, 2u)"),
    ("pmos_cascode_length", 2.0,     2.005,        "gm/ID tables (0.5u, 1u, 2u)"),
    ("bias_cascode_length", 0.13,    0.125,        "kit minimum 0.13u"),
    ("bias_cascode_length", 10.0,    10.005,       "kit maximum 10u"),
    ("pair_gm_id",          3.0,     2.995,        "table minimum 3/V"),
    ("source_gm_id",        28.0,    28.005,       "table maximum 28/V"),
    ("folding_area",        0.0,     -0.001,       "minimum 0"),
    ("source_margin",       0.0,     -0.001,       "bound 0 V"),
    ("body_shift",          1.0,     1.005,        "over 1 V"),
    ("ibias",               1.25e-6, 1.249999e-6,  "bound of 16 to 1"),
    ("ibias",               80e-6,   80.000001e-6, "bound of 16 to 1"),
    ("pair_current",        40e-6,   40.000001e-6, "bound of 16 to 1"),
    ("output_current",      70e-6,   70.000001e-6, "outside 3.125e-07 A to 8e-05 A"),
    ("booster_current",     80e-6,   80.000001e-6, "bound of 16 to 1"),
    ("folding_row_pairs",   4,       5,            "maximum 4"),
    ("source_row_pairs",    2,       3,            "1 or even"),
    ("cmfb_cc",             400,     402,          "maximum 400"),
    ("cmfb_cs",             2,       0,            "minimum 2"),
    ("cmfb_unit",           2.6,     2.595,        "minimum 2.6u"),
    ("cmfb_unit",           72.965,  72.97,        "72.965u"),
])
def test_bound(field, inside, past, bound):
    OtaSpec(**{field: inside})
    rejected([f"{field}={past}", bound], **{field: past})


def test_picoamp_step():
    OtaSpec(ibias=1e-12, pair_current=2e-12, output_current=1e-12, booster_current=1e-12)
    rejected(["ibias=1.5e-12", "whole number of pA"],
             ibias=1.5e-12, pair_current=3e-12, output_current=1.5e-12, booster_current=1.5e-12)


# inputs the generator could not draw
@pytest.mark.parametrize("fields, words", [
    ({"finger": 0},                   ["finger=0u", "finger floor 0.3u"]),
    ({"finger": 0.1234},              ["finger=0.1234u", "finger floor 0.3u"]),
    ({"finger": 1.2345},              ["finger=1.2345u", "5 nm grid"]),
    ({"pair_current": 1e6},           ["pair_current=1000000.0", "8e-05 A", "16 times ibias=5e-06"]),
    ({"pair_current": 10.1e-6},       ["pair_current=1.01e-05", "151:50 units", "bound of 16 units"]),
    ({"booster_current": 7e-6},       ["booster_current=7e-06", "5:5:5:20:7:7 units", "bound of 16 units"]),
    ({"ibias": 5.0000001e-6},         ["ibias=5.0000001e-06", "whole number of pA"]),
    ({"pmos_cascode_length": 0.7},    ["pmos_cascode_length=0.7u", "gm/ID tables"]),
    ({"source_row_pairs": 4},         ["source_row_pairs=4", "2 units of the ibias branch"]),
    ({"cmfb_cc": 3},                  ["cmfb_cc=3", "odd"]),
])
def test_rejects_with_field_and_bound(fields, words):
    rejected(words, **fields)


@pytest.mark.parametrize("value", ["2", None, math.nan, True], ids=["string", "none", "nan", "bool"])
@pytest.mark.parametrize("field", ["ibias", "finger", "pair_length", "cmfb_unit", "cmfb_cc"])
def test_garbled(field, value):
    rejected([f"{field}={value!r}"], **{field: value})


@pytest.mark.parametrize("spec", [0, False, "spec"])
def test_from_spec_type(spec):
    with pytest.raises(ValueError, match="is not an OtaSpec"):
        Ota.from_spec(spec)


# bounds that follow from the gm/ID tables
@pytest.mark.parametrize("fields, words", [
    ({"source_area": 100.0},             ["source_area=100.0", "kit maximum 10 um"]),
    ({"pair_area": 1600.0},              ["pair_area=1600.0", "maximum 64"]),
    ({"folding_area": 2000.0},           ["folding_area=2000.0", "bound of 16 units"]),
    ({"folding_row_pairs": 4},           ["folding_row_pairs=4", "do not split evenly"]),
    ({"body_shift": 0.5},                ["body_shift=0.5", "range of the gm/ID table"]),
    ({"ibias": 80e-6, "finger": 0.3},    ["finger=0.3", "bound of 64 fingers"]),
    ({"ibias": 5e-9, "pair_current": 10e-9, "output_current": 5e-9, "booster_current": 5e-9},
     ["pair_current=1e-08", "under the table minimum"]),
])
def test_sizing_names_the_fields(fields, words):
    sizing_rejected(words, **fields)


@pytest.mark.parametrize("finger", [0.305, 1.005, 10.0])
def test_diode_fingers_within_finger(finger):
    diode = Ota.from_spec(OtaSpec(finger=finger)).cascode_diode_p
    assert diode.w / diode.fingers <= finger + 1e-9
    assert round(diode.w / diode.fingers * 1000, 6) % 5 == 0

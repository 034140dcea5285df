# ============================================================================
# test_ota.py             OTA sizing and netlist
# ============================================================================
import re

import pytest

from matchcells.blocks.ota import Diode, Ota, OtaSpec
from matchcells.primitives import CapArray, CcPair
from matchcells.sizing import size

OTA = Ota.from_spec()


def total_width(mirror, branch, row="mirror"):
    finger = mirror.w if row == "mirror" else mirror.w_cascode
    return 2 * mirror.ratios[branch] * mirror.unit_fingers * finger


# areas and gm/ID of the plan's sizing table
def test_minimum_areas():
    spec = OtaSpec()
    pair = OTA.pair
    assert pair.w * pair.fingers * pair.l >= spec.pair_area
    assert total_width(OTA.folding, 0) * OTA.folding.l >= spec.folding_area
    assert total_width(OTA.sources, 1) * OTA.sources.l >= spec.source_area


@pytest.mark.parametrize("kind, length, width, current, bound", [
    ("pmos", 1.0, OTA.pair.w * OTA.pair.fingers, 10e-6, 18),
    ("nmos", 2.0, total_width(OTA.folding, 0), 15e-6, 18),
    ("nmos", 1.0, total_width(OTA.folding, 0, "cascode"), 5e-6, 18),
    ("pmos", OTA.sources.l, total_width(OTA.sources, 1), 5e-6, 18),
    ("pmos", 0.5, total_width(OTA.sources, 1, "cascode"), 5e-6, 18),
])
def test_stack_gm_id(kind, length, width, current, bound):
    assert size.operating_point(kind, length, width, current).gm_id >= bound


def test_bias_replicates_folding_density():
    folding = 15e-6 / total_width(OTA.folding, 0)
    bias = 5e-6 / total_width(OTA.bias, 0)
    assert OTA.folding.w == OTA.bias.w
    assert bias == pytest.approx(folding, rel=1e-9, abs=0)


def test_source_ratios_follow_currents():
    unit = 5e-6 / OTA.sources.ratios[0]
    currents = [ratio * unit for ratio in OTA.sources.ratios]
    assert currents == pytest.approx([5e-6, 5e-6, 5e-6, 20e-6, 5e-6, 5e-6], rel=1e-9, abs=0)


def test_cascode_diode_tracks_the_cascodes():
    diode = OTA.cascode_diode_p
    assert diode.kind == "pmos" and diode.l == OTA.sources.l_cascode
    assert round(diode.w / diode.fingers * 1000) % 5 == 0


def test_default_equals_spec():
    assert Ota().netlist() == OTA.netlist()


# netlist
def test_netlist_ports_and_parts():
    text = OTA.netlist()
    header = re.search(r"^\.subckt ota (.*)$", text, re.M).group(1).split()
    assert header == ["VDD", "VSS", "INP", "INM", "OUTP", "OUTM", "VCM", "IBIAS", "PH1", "PH1B", "PH2", "PH2B"]
    for part in OTA.parts():
        assert f".subckt {part.name} " in text
        assert text.count(f".subckt {part.name} ") == 1


def test_netlist_instances_match_part_ports():
    text = OTA.netlist()
    body = text[text.index(".subckt ota"):text.index(".ends ota")]
    ports = {part.name: len(part.ports) for part in OTA.parts()}
    for line in body.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and words[-1] in ports:
            assert len(words) - 2 == ports[words[-1]], line


def test_no_multiplier_on_own_subcircuits():
    assert not re.search(r"(^|\s)m=", OTA.netlist(), re.I)


# bad input
@pytest.mark.parametrize("field, value, words", [
    ("ibias", 0, ["ibias=0", "above its bound 0"]),
    ("pair_current", -1e-6, ["pair_current=-1e-06", "bound 0"]),
    ("pair_gm_id", "22", ["pair_gm_id='22'", "not a number"]),
    ("cmfb_cs", 1, ["cmfb_cs=1", "minimum 2"]),
    ("cmfb_cc", 2.0, ["cmfb_cc=2.0", "not an integer"]),
    ("folding_row_pairs", 0, ["folding_row_pairs=0", "minimum 1"]),
    ("source_row_pairs", 2.0, ["source_row_pairs=2.0", "not an integer"]),
])
def test_spec_rejects(field, value, words):
    with pytest.raises(ValueError) as error:
        OtaSpec(**{field: value})
    for word in words:
        assert word in str(error.value)


def test_gm_id_beyond_table():
    with pytest.raises(ValueError, match="gm_id=40"):
        Ota.from_spec(OtaSpec(pair_gm_id=40))


def test_folding_ratio_bound():
    with pytest.raises(ValueError, match="151:50 units, over the bound of 16"):
        Ota.from_spec(OtaSpec(pair_current=10.1e-6))


@pytest.mark.parametrize("field, value, part", [
    ("source_area", 100.0, "PMOS source width 100 um over 4 fingers needs 25 um fingers"),
    ("pmos_cascode_gm_id", 27.0, "PMOS cascode width 58 um over 4 fingers needs 14.5 um fingers"),
])
def test_finger_over_kit_maximum(field, value, part):
    with pytest.raises(ValueError, match=f"{part}, over the kit maximum 10 um"):
        Ota.from_spec(OtaSpec(**{field: value}))


def test_row_pairs_that_do_not_split():
    with pytest.raises(ValueError, match="row_pairs=3 must be 1 or even"):
        Ota.from_spec(OtaSpec(folding_row_pairs=3))


def test_fingers_at_kit_maximum_pass():
    ota = Ota.from_spec(OtaSpec(source_area=40.0))
    assert ota.sources.w == 10.0


# units and instances
def test_fewest_units():
    assert OTA.pair.unit_fingers == 4 and OTA.pair.fingers // OTA.pair.unit_fingers == 2
    assert OTA.folding.ratios == (3, 3) and OTA.bias.ratios == (1, 1, 1)
    assert OTA.sources.ratios == (1, 1, 1, 4, 1, 1)
    for part in (OTA.pair, OTA.folding, OTA.boosters, OTA.sources, OTA.bias):
        assert part.w <= 10.0 and part.w * 1000 % 5 == 0


@pytest.mark.parametrize("field, value", [
    ("pair", CcPair(kind="nmos")),
    ("cmfb_caps", CapArray(unit=3.0, groups=(("CA", 2),))),
    ("cascode_diode_p", Diode("nmos", 1.0, 2.0)),
    ("pair", "cc_pair"),
    ("name", "1ota"),
])
def test_ota_rejects(field, value):
    with pytest.raises(ValueError):
        Ota(**{field: value})


def test_spec_type():
    with pytest.raises(ValueError, match="not an OtaSpec"):
        Ota.from_spec({"ibias": 5e-6})


# instances
def test_instances_follow_the_netlist():
    found = OTA.instances()
    assert found["XPAIR"] == ("pair", dict(zip(OTA.pair.ports, ["FM", "FP", "INP", "INM", "TAIL", "VDD"])))
    assert sorted(name for name, (label, _) in found.items() if label == "signal_switch") == \
        ["XS1M", "XS1P", "XS2M", "XS2P"]
    assert len(found) == 14

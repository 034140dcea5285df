# ============================================================================
# test_biquad_layout.py   biquad floorplan, wiring and labels
# ============================================================================
import klayout.db as db
import pytest

from matchcells.blocks.biquad_layout import CLOCKS, PROBED_NETS, PROBED_OTA_NETS, SUMMING, route_order
from matchcells.checks.expected import missing_sets
from matchcells.checks.matching import check
from matchcells.checks.ports import examine
from matchcells.views.lef import read_pins
from matchcells.views.maze import PITCH


@pytest.fixture(scope="module")
def biquad(build, built_blocks):
    return built_blocks["biquad"]


@pytest.fixture(scope="module")
def parts(biquad):
    return biquad._placed


def _routed(biquad, net):
    region = db.Region()
    for boxes in biquad._routes[net].values():
        region.insert(boxes)
    return region


# floorplan
def test_views_written(build):
    for folder, suffix in (("gds", "gds"), ("netlist", "spice"), ("lef", "lef")):
        assert (build / folder / f"biquad.{suffix}").is_file()


def test_otas_are_mirror_images_about_the_axis(parts):
    one, two = parts["XOTA1"], parts["XOTA2"]
    assert one.trans.is_mirror() and not two.trans.is_mirror()
    assert one.box.width() == two.box.width() and one.box.bottom == two.box.bottom
    switches = [part.box for name, part in parts.items() if name[:3] in ("XSS", "XSV")]
    axis2 = min(box.left for box in switches) + max(box.right for box in switches)
    # the two OTAs sit the same distance from the switch columns' middle, to a grid step
    assert abs((one.box.left + two.box.right) - axis2) <= 2 * PITCH


def test_arrays_between_otas_and_switches(parts):
    switches = [part.box for name, part in parts.items() if name[:3] in ("XSS", "XSV")]
    assert parts["XOTA1"].box.right < parts["XARR1"].box.left
    assert parts["XARR1"].box.right < min(box.left for box in switches)
    assert max(box.right for box in switches) < parts["XARR2"].box.left
    assert parts["XARR2"].box.right < parts["XOTA2"].box.left


def test_clock_and_bias_at_the_left_end(parts):
    first = min(part.box.left for name, part in parts.items() if name not in ("XCLK", "XBN", "XBP"))
    for name in ("XCLK", "XBN", "XBP"):
        assert parts[name].box.right < first


def test_signal_switch_twins_mirror_about_the_axis(parts):
    for name, part in parts.items():
        if name[:3] in ("XSS", "XSV") and name.endswith("P"):
            twin = parts[name[:-1] + "M"]
            assert twin.trans.is_mirror() != part.trans.is_mirror()
            assert twin.box.left == part.box.left and twin.box.height() == part.box.height()


# wiring
def test_summing_nodes_routed_first():
    order = route_order(["VDD", "PH1", "S1M", "T121P", "S1P", "OUTP", "S2P", "S2M"])
    assert order[:4] == ["S1P", "S1M", "S2P", "S2M"]
    assert order.index("T121P") < order.index("PH1") < order.index("OUTP") < order.index("VDD")


def test_no_clock_over_an_array(biquad, parts):
    arrays = db.Region([parts["XARR1"].box, parts["XARR2"].box])
    for net in (*CLOCKS, "CLK"):
        assert (_routed(biquad, net) & arrays).is_empty(), net


@pytest.mark.parametrize("clock", CLOCKS)
def test_no_clock_over_a_summing_node(biquad, clock):
    wires = _routed(biquad, clock)
    for net in SUMMING:
        assert (wires & _routed(biquad, net).sized(PITCH // 2)).is_empty(), (clock, net)


# ports and labels
def test_ports_and_inner_labels(build):
    problems, inner = examine(build / "netlist" / "biquad.spice", build / "gds" / "biquad.gds",
                              build / "lef" / "biquad.lef", "biquad")
    assert problems == []
    expected = set(PROBED_NETS) | {f"{name}_{net}" for name in ("XOTA1", "XOTA2") for net in PROBED_OTA_NETS}
    assert set(inner) == expected


def test_lef_covers_the_block_in_few_rectangles(build):
    text = (build / "lef" / "biquad.lef").read_text()
    assert sorted(read_pins(text)) == sorted(["VDD", "VSS", "CLK", "INP", "INM", "OUTP", "OUTM", "VCM", "VCMI",
                                              "IBIAS"])
    assert text.count("RECT") < 200


# matching
def test_matching_checker_passes(build):
    report = check(build / "gds" / "biquad.gds", "biquad")
    assert report.ok, "\n".join(str(line) for line in report.lines if not line.ok)


def test_biquad_sets_answer_its_matched(build, biquad):
    entries = biquad.matched()
    assert len(entries) == 2 * 9 + 2 + 4
    assert missing_sets(entries, check(build / "gds" / "biquad.gds", "biquad").sets) == []


# twins
def test_every_biquad_twin_is_routed(biquad):
    from matchcells.checks.twins import BIQUAD_TWINS, balance, table
    rows = balance(biquad._routes, BIQUAD_TWINS)
    assert [row[:2] for row in rows] == list(BIQUAD_TWINS)
    assert table(rows)[-1].startswith("largest difference")

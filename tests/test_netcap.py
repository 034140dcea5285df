# ============================================================================
# test_netcap.py          drawn against extracted net capacitance
# ============================================================================
import math
from pathlib import Path

import klayout.db as db
import pytest

from matchcells.checks.netcap import NetcapError, coefficients, compare, drawn, extracted, main
from matchcells.tech import get_tech
from matchcells.views.gds import Canvas

CASES = Path(__file__).parent / "cases"
TECH = CASES / "netcap_extract.tech"


def test_first_style_is_read():
    table = coefficients(TECH)
    assert table["Metal3"] == (11.994, 31.352, 37.679, -0.045)
    assert table["GatPoly"][:2] == (87.433, 44.537)


@pytest.mark.parametrize("drop", ["defaultareacap     allm4", "defaultsidewall    allm2"])
def test_tech_without_a_value_fails(tmp_path, drop):
    text = "\n".join(line for line in TECH.read_text().splitlines() if not line.strip().startswith(drop.strip()))
    path = tmp_path / "short.tech"
    path.write_text(text)
    with pytest.raises(NetcapError, match="no area, perimeter or sidewall"):
        coefficients(path)


def test_missing_tech_fails(tmp_path):
    with pytest.raises(NetcapError, match="no Magic extract tech"):
        coefficients(tmp_path / "none.tech")


def wire_gds(tmp_path, boxes):
    canvas = Canvas(get_tech(), "wire")
    for net, box in boxes:
        canvas.rect("Metal3", box.left, box.bottom, box.right, box.top)
        canvas.label("Metal3", box, net)
    path = tmp_path / "wire.gds"
    canvas.write(path)
    return path


def test_lone_wire_by_hand(tmp_path):
    path = wire_gds(tmp_path, [("A", db.Box(0, 0, 10000, 300))])
    value = drawn(path, "wire", ["A"], coefficients(TECH))["A"]
    hand = (10 * 0.3 * 11.994 + 2 * (10 + 0.3) * 31.352) / 1000
    assert value == pytest.approx(hand, rel=1e-6, abs=0)


def test_facing_wires_by_hand(tmp_path):
    path = wire_gds(tmp_path, [("A", db.Box(0, 0, 10000, 300)), ("B", db.Box(0, 600, 10000, 900))])
    value = drawn(path, "wire", ["A"], coefficients(TECH))["A"]
    alone = (10 * 0.3 * 11.994 + 2 * (10 + 0.3) * 31.352) / 1000
    facing = 10 * 37.679 / (0.3 - 0.045) / 1000
    assert value == pytest.approx(alone + facing, rel=1e-6, abs=0)


ALONE_10UM = (10 * 0.3 * 11.994 + 2 * (10 + 0.3) * 31.352) / 1000
ALONE_4UM  = (4 * 0.3 * 11.994 + 2 * (4 + 0.3) * 31.352) / 1000
FACING_4UM = 4 * 37.679 / (0.3 - 0.045) / 1000


# the 4 um wire sets the facing length whichever net is asked for
@pytest.mark.parametrize("long_net", ["A", "B"])
def test_unequal_facing_wires_by_hand(tmp_path, long_net):
    long, short = db.Box(0, 0, 10000, 300), db.Box(3000, 600, 7000, 900)
    boxes = [("A", long), ("B", short)] if long_net == "A" else [("A", short.moved(0, -600)), ("B", long.moved(0, 600))]
    path = wire_gds(tmp_path, boxes)
    value = drawn(path, "wire", ["A", "B"], coefficients(TECH))
    short_net = "B" if long_net == "A" else "A"
    assert value[long_net] == pytest.approx(ALONE_10UM + FACING_4UM, rel=1e-6, abs=0)
    assert value[short_net] == pytest.approx(ALONE_4UM + FACING_4UM, rel=1e-6, abs=0)


# Facing Manhattan edges come back from the projection check cut to equal lengths,
# so only a slanted neighbour tells the shorter edge of a pair from the longer.
@pytest.mark.parametrize("rising", [True, False])
def test_slanted_neighbour_takes_shorter_edge(tmp_path, rising):
    canvas = Canvas(get_tech(), "wire")
    wire = canvas.rect("Metal3", 0, 0, 10000, 300)
    canvas.label("Metal3", wire, "A")
    low, high = (600, 1000) if rising else (1000, 600)
    slanted = db.Polygon([db.Point(3000, low), db.Point(7000, high), db.Point(7000, 1300), db.Point(3000, 1300)])
    canvas.top.shapes(canvas.index("Metal3")).insert(slanted)
    canvas.top.shapes(canvas.index("Metal3", "text")).insert(db.Text("B", db.Trans(5000, 1200)))
    path = tmp_path / "slant.gds"
    canvas.write(path)

    pairs = list(db.Region(wire).separation_check(db.Region(slanted), 1000, False, db.Metrics.Projection).each())
    assert len(pairs) == 1
    first, second = pairs[0].first.length(), pairs[0].second.length()
    assert first != second
    facing = min(first, second) / 1000 * 37.679 / (pairs[0].distance() / 1000 - 0.045) / 1000
    value = drawn(path, "wire", ["A"], coefficients(TECH))["A"]
    assert value == pytest.approx(ALONE_10UM + facing, rel=1e-6, abs=0)
    assert min(first, second) == round(math.hypot(4000, 400))


def test_unknown_net_fails(tmp_path):
    path = wire_gds(tmp_path, [("A", db.Box(0, 0, 10000, 300))])
    with pytest.raises(NetcapError, match="no net Z"):
        drawn(path, "wire", ["Z"], coefficients(TECH))


def test_extracted_sums_both_terminals(tmp_path):
    path = tmp_path / "x.spice"
    path.write_text(".subckt x A B C\nC1 A B 2f\nCw2 C a 1e-15\nC3 B C 5f\nR1 A B 10\n.ends\n")
    assert extracted(path, ["A", "B"]) == pytest.approx({"A": 3.0, "B": 7.0}, rel=1e-9, abs=0)


def test_extracted_sums_the_pieces_of_a_net(tmp_path):
    # with wire resistance a net comes in pieces NET__*; a capacitor between two
    # pieces of A counts once, one between A and AB (another net) counts for both
    path = tmp_path / "rc.spice"
    path.write_text(".subckt x A AB\nC1 A__n0 0 2f\nC2 A__n0 A__n1 1f\nC3 a__t2 AB__n0 4f\nC4 AB 0 8f\n"
                    "R1 A__n0 A__n1 3\n.ends\n")
    assert extracted(path, ["A", "AB"]) == pytest.approx({"A": 7.0, "AB": 12.0}, rel=1e-9, abs=0)



@pytest.mark.parametrize("text, words", [
    (".subckt x A\nR1 A 0 1\n.ends\n", "no capacitor"),
    (".subckt x A\nC1 A 0\n.ends\n", "garbled capacitor line"),
    (".subckt x A\nC1 A 0 lots\n.ends\n", "garbled capacitor value"),
], ids=["none", "short", "value"])
def test_extracted_rejects(tmp_path, text, words):
    path = tmp_path / "x.spice"
    path.write_text(text)
    with pytest.raises(NetcapError, match=words):
        extracted(path, ["A"])


@pytest.mark.parametrize("measured, ok", [(0.66, False), (0.68, True), (1.49, True), (1.51, False)])
def test_bounds(measured, ok):
    lines, passed = compare({"A": 1.0}, {"A": measured})
    assert passed is ok
    assert lines[0].endswith("pass" if ok else "FAIL")


def test_worst_of_two_decides():
    for order in ([("A", 1.0), ("B", 2.0)], [("B", 2.0), ("A", 1.0)]):
        hand = {net: 1.0 for net, _ in order}
        _, passed = compare(hand, dict(order))
        assert passed is False


def test_command_fails_on_missing_extraction(tmp_path, capsys):
    path = wire_gds(tmp_path, [("A", db.Box(0, 0, 10000, 300))])
    assert main([str(path), str(tmp_path / "none.spice"), "--cell", "wire", "--nets", "A"]) == 1
    assert capsys.readouterr().out.startswith("FAIL")


@pytest.mark.parametrize("measured, ok", [(0.89, False), (0.91, True), (1.09, True), (1.11, False)])
def test_narrow_bounds(measured, ok):
    _, passed = compare({"A": 1.0}, {"A": measured}, 0.9, 1.1)
    assert passed is ok


@pytest.mark.parametrize("bounds", [["--low", "1.1"], ["--high", "0.9"], ["--low", "0"], ["--low", "-0.5"]])
def test_command_refuses_bounds_that_miss_one(tmp_path, bounds):
    path = wire_gds(tmp_path, [("A", db.Box(0, 0, 10000, 300))])
    with pytest.raises(SystemExit):
        main([str(path), str(tmp_path / "none.spice"), "--cell", "wire", "--nets", "A", *bounds])

# ============================================================================
# test_logic_marker.py    guard rings marked as unmatched logic
# ============================================================================
import klayout.db as db
import pytest

from matchcells.checks.matching import check
from matchcells.checks.rings import check_rings
from matchcells.tech import LOGIC_LAYER, LOGIC_TEXT

PAIR   = "cc_pair_n_w2_l0p5_f4_1d"
SWITCH = "nmos_switch_w1_l0p13"
EMPTY  = "guard_ring_ptap_10x10"


def gds(build, name):
    return build / "gds" / f"{name}.gds"


def lines_of(report, what):
    return [line for line in report.lines if line.what == what]


def opening(path, name, tech):
    """Box of the one ring opening of a catalogue cell, in dbu."""
    layout = db.Layout()
    layout.read(str(path))
    rings = []
    check_rings(layout, layout.cell(name), [], tech, rings)
    assert len(rings) == 1 and rings[0].closed
    return rings[0].inside.bbox()


def marked(tech, *points, text=LOGIC_TEXT):
    def change(layout, cell):
        shapes = cell.shapes(layout.layer(*tech.layer(*LOGIC_LAYER)))
        for point in points:
            shapes.insert(db.Text(text, db.Trans(point.x, point.y)))

    return change


# the clock generator
def test_clockgen_rings_are_logic(build):
    report = check(gds(build, "clockgen"), "clockgen")

    assert report.ok, [str(line) for line in report.lines if not line.ok]
    assert [line.text for line in lines_of(report, "logic")] == [
        "60 devices in the ring at (0.24, 0.03) um, not matched",
        "60 devices in the ring at (0.24, 54.07) um, not matched"]
    assert not any(lines_of(report, what) for what in ("set", "pair", "array", "switch", "split"))
    assert len(lines_of(report, "ring")) == 2
    assert not report.sets


def test_marker_read_in_a_subcell(build, tmp_path, tech):
    layout = db.Layout()
    layout.read(str(gds(build, "clockgen")))
    top = layout.create_cell("holder")
    shift = db.Trans(10000, 20000)
    top.insert(db.CellInstArray(layout.cell("clockgen").cell_index(), shift))

    # A subcell that no net of the top cell reaches is left out of the extraction,
    # so a Metal4 pad of the holder lands on the VDD label.
    metal = layout.find_layer(*tech.layer("Metal4", "text"))
    (vdd,) = [text for text in layout.cell("clockgen").shapes(metal).each() if text.text.string == "VDD"]
    point = shift * vdd.text.trans.disp
    top.shapes(layout.layer(*tech.layer("Metal4"))).insert(db.Box(point.x - 100, point.y - 100, point.x + 100,
                                                                 point.y + 100))
    path = tmp_path / "holder.gds"
    layout.write(str(path))

    report = check(path, "holder")
    assert report.ok
    assert [line.text for line in lines_of(report, "logic")] == [
        "60 devices in the ring at (10.24, 20.03) um, not matched",
        "60 devices in the ring at (10.24, 74.07) um, not matched"]


# marked primitives
def test_marked_pair_leaves_every_set(build, edit_gds, tech):
    box = opening(gds(build, PAIR), PAIR, tech)
    report = check(edit_gds(gds(build, PAIR), PAIR, marked(tech, box.center())), PAIR)

    assert report.ok
    assert not lines_of(report, "set") and not lines_of(report, "array")
    (ring,) = lines_of(report, "ring")
    (logic,) = lines_of(report, "logic")
    gates = ring.text.split(", ")[-1].split()[0]
    assert logic.text.startswith(f"{gates} devices in the ring at ")


def test_marked_switch_leaves_the_switch_lines(build, edit_gds, tech):
    box = opening(gds(build, SWITCH), SWITCH, tech)
    report = check(edit_gds(gds(build, SWITCH), SWITCH, marked(tech, box.center())), SWITCH)

    assert report.ok
    assert not lines_of(report, "switch")
    assert len(lines_of(report, "logic")) == 1


def test_two_markers_give_one_line(build, edit_gds, tech):
    box = opening(gds(build, PAIR), PAIR, tech)
    points = [box.center(), db.Point(box.left + 100, box.bottom + 100)]
    report = check(edit_gds(gds(build, PAIR), PAIR, marked(tech, *points)), PAIR)

    assert len(lines_of(report, "logic")) == 1 and report.ok


# the opening's edge
def test_marker_on_the_opening_edge(build, edit_gds, tech):
    box = opening(gds(build, PAIR), PAIR, tech)
    report = check(edit_gds(gds(build, PAIR), PAIR, marked(tech, db.Point(box.left, box.center().y))), PAIR)

    assert report.ok and len(lines_of(report, "logic")) == 1


def test_marker_just_outside_the_opening(build, edit_gds, tech):
    box = opening(gds(build, PAIR), PAIR, tech)
    point = db.Point(box.left - 1, box.center().y)
    report = check(edit_gds(gds(build, PAIR), PAIR, marked(tech, point)), PAIR)

    (logic,) = lines_of(report, "logic")
    assert logic.text == f"marker at ({point.x / 1000:g}, {point.y / 1000:g}) um lies in no guard ring"
    assert not logic.ok and not report.ok
    assert lines_of(report, "set")


# wrong markers
def test_marker_in_an_empty_ring(build, edit_gds, tech):
    box = opening(gds(build, EMPTY), EMPTY, tech)
    report = check(edit_gds(gds(build, EMPTY), EMPTY, marked(tech, box.center())), EMPTY)

    (logic,) = lines_of(report, "logic")
    assert logic.text.startswith("marker in the ring at ") and logic.text.endswith("which holds no device")
    assert not report.ok


@pytest.mark.parametrize("text", ["Logic", "logic ", "logc"])
def test_other_text_on_the_marker_layer(build, edit_gds, tech, text):
    box = opening(gds(build, PAIR), PAIR, tech)
    report = check(edit_gds(gds(build, PAIR), PAIR, marked(tech, box.center(), text=text)), PAIR)

    (logic,) = lines_of(report, "logic")
    assert logic.text.startswith(f"text {text!r} at ") and logic.text.endswith("is no logic marker")
    assert not report.ok
    assert lines_of(report, "set")


def test_unmarked_ota_has_no_logic_lines(build):
    assert not lines_of(check(gds(build, "ota"), "ota"), "logic")

# ============================================================================
# test_expected_sets.py   matched sets a block declares against its GDS
# ============================================================================
import klayout.db as db
import pytest

from matchcells.blocks.clockgen import ClockGen
from matchcells.catalog import cells
from matchcells.checks.expected import missing_sets
from matchcells.checks.layout import CheckError, extract, is_dummy
from matchcells.checks.matching import check

BOX = (10.0, 20.0, 30.0, 40.0)
SET = ((12000, 22000, 28000, 38000), (4, 2, 4, 2))
ENTRY = ("array units", BOX, {"CP": 4, "CM": 4, "SP": 2, "SM": 2})


# answered entries
def test_entry_answered():
    assert missing_sets([ENTRY], [SET]) == []


def test_counts_in_another_order():
    assert missing_sets([ENTRY], [(SET[0], (2, 2, 4, 4))]) == []


def test_set_on_the_box_edges():
    assert missing_sets([ENTRY], [((10000, 20000, 30000, 40000), SET[1])]) == []


def test_no_entries():
    assert missing_sets([], [SET]) == []


# entries left unanswered
@pytest.mark.parametrize("side", range(4))
def test_set_one_nm_past_a_side(side):
    box = [10000, 20000, 30000, 40000]
    box[side] += 1 if side >= 2 else -1
    (line,) = missing_sets([ENTRY], [(tuple(box), SET[1])])
    assert line == ("array units: no set of 4 groups of 4+4+2+2 units in (10, 20, 30, 40) um; the sets there "
                    "hold none")


@pytest.mark.parametrize("counts", [(4, 2, 4, 1), (4, 2, 4, 3), (4, 2, 4), (4, 2, 4, 2, 2)])
def test_counts_that_differ(counts):
    (line,) = missing_sets([ENTRY], [(SET[0], counts)])
    assert line.startswith("array units: no set of 4 groups of 4+4+2+2 units")
    assert line.endswith(f"the sets there hold {'+'.join(map(str, sorted(counts, reverse=True)))}")


def test_no_sets_found():
    assert len(missing_sets([ENTRY, ENTRY], [])) == 2


def test_two_entries_need_two_sets():
    mirror = ("mirror row", BOX, {"M0": 4, "M1": 4})
    cascode = ("cascode row", BOX, {"C0": 4, "C1": 4})
    found = ((12000, 22000, 20000, 30000), (4, 4))
    assert missing_sets([mirror, cascode], [found, found]) == []
    (line,) = missing_sets([mirror, cascode], [found])
    assert line.startswith("cascode row: ") and line.endswith("that another entry does not take")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_each_entry_gets_a_set_in_either_order(order):
    # the wide entry fits both sets and the narrow one only the first
    wide = ("wide", (0.0, 0.0, 50.0, 50.0), {"A": 2, "B": 2})
    narrow = ("narrow", (0.0, 0.0, 10.0, 10.0), {"A": 2, "B": 2})
    found = [((1000, 1000, 9000, 9000), (2, 2)), ((20000, 20000, 30000, 30000), (2, 2))]
    entries = [(wide, narrow)[index] for index in order]
    assert missing_sets(entries, found) == []


# malformed entries
@pytest.mark.parametrize("entry, words", [
    (("pair", BOX), "is not \\(part, box, groups\\)"),
    ("pair", "is not \\(part, box, groups\\)"),
    (("", BOX, {"A": 2, "B": 2}), "has no part label"),
    (("pair", (10.0, 20.0, 30.0), {"A": 2, "B": 2}), "is not \\(left, bottom, right, top\\)"),
    (("pair", (10.0, 20.0, "30", 40.0), {"A": 2, "B": 2}), "is not \\(left, bottom, right, top\\)"),
    (("pair", (10.0, 20.0, float("nan"), 40.0), {"A": 2, "B": 2}), "is not \\(left, bottom, right, top\\)"),
    (("pair", (30.0, 20.0, 30.0, 40.0), {"A": 2, "B": 2}), "encloses no area"),
    (("pair", (10.0, 40.0, 30.0, 20.0), {"A": 2, "B": 2}), "encloses no area"),
    (("pair", BOX, {"A": 2}), "at least two groups"),
    (("pair", BOX, [("A", 2), ("B", 2)]), "at least two groups"),
    (("pair", BOX, {"A": 2, "B": 0}), "not a whole number above 0"),
    (("pair", BOX, {"A": 2, "B": 2.0}), "not a whole number above 0"),
    (("pair", BOX, {"A": 2, "B": True}), "not a whole number above 0"),
])
def test_malformed_entry(entry, words):
    with pytest.raises(CheckError, match=words):
        missing_sets([entry], [SET])


# catalogue primitives, each in its own cell
@pytest.mark.parametrize("cell", [cell for cell in cells() if hasattr(cell, "matched_groups")],
                         ids=lambda cell: cell.name)
def test_catalogue_sets_answer_their_groups(build, cell):
    path = build / "gds" / f"{cell.name}.gds"
    layout = db.Layout()
    layout.read(str(path))
    box = layout.cell(cell.name).dbbox()
    entries = [(name, (box.left, box.bottom, box.right, box.top), groups) for name, groups in cell.matched_groups()]
    assert missing_sets(entries, check(path, cell.name).sets) == []


# blocks
def test_ota_sets_answer_its_matched(build, built_blocks):
    entries = built_blocks["ota"].matched()
    assert [part for part, _, _ in entries] == [
        "sources mirror row", "sources cascode row", "pair units", "boosters units", "bias mirror row",
        "bias cascode row", "folding mirror row", "folding cascode row", "cmfb_caps units"]
    assert missing_sets(entries, check(build / "gds" / "ota.gds", "ota").sets) == []


def test_ota_with_a_capacitor_unit_removed(build, built_blocks, edit_gds, tech):
    ota = built_blocks["ota"]
    source = build / "gds" / "ota.gds"

    # one unit of a CS group, the smallest in the CMFB array
    layout = db.Layout()
    layout.read(str(source))
    units, _ = extract(layout, layout.cell("ota"), tech)
    groups = {}
    for unit in units:
        if unit.kind == "cap" and not is_dummy(unit):
            groups.setdefault(unit.key, []).append(unit)
    target = min(groups.values(), key=len)[0].box.center()

    # The units are instances of one cmim cell, so that one instance is pointed at a
    # copy of the cell without its MIM, which leaves the plates and their wiring.
    def drop(layout, cell):
        index = layout.find_layer(*tech.layer("MIM"))
        found = cell.begin_instances_rec_touching(db.Box(target, target))
        hits = []
        while not found.at_end():
            if not found.inst_cell().shapes(index).is_empty():
                hits.append((found.cell_index(), found.inst_cell().cell_index(), found.inst_trans()))
            found.next()
        assert len(hits) == 1
        parent, child, trans = hits[0]
        bare = layout.cell(child).dup()
        bare.shapes(index).clear()
        moved = 0
        for instance in layout.cell(parent).each_inst():
            if instance.cell_index == child and instance.cplx_trans == trans:
                instance.cell_index = bare.cell_index()
                moved += 1
        assert moved == 1

    report = check(edit_gds(source, "ota", drop), "ota")
    counts = sorted(ota.cmfb_caps.group_counts(), reverse=True)
    (line,) = missing_sets(ota.matched(), report.sets)
    assert line.startswith(f"cmfb_caps units: no set of 4 groups of {'+'.join(map(str, counts))} units")
    assert line.endswith(f"the sets there hold {'+'.join(map(str, counts[:-1] + [counts[-1] - 1]))}")


def test_clockgen_declares_no_sets(build):
    report = check(build / "gds" / "clockgen.gds", "clockgen")
    assert ClockGen().matched() == []
    assert missing_sets(ClockGen().matched(), report.sets) == []

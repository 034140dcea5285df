# ============================================================================
# test_views.py           netlist, GDS and LEF views agree
# ============================================================================
import random
import re
from pathlib import Path

import klayout.db as db
import pytest

from matchcells.checks.ports import PortError, compare, examine
from matchcells.catalog import blocks, cells
from matchcells.primitives import CascodeMirror, CcPair
from matchcells.views.gds import Canvas
from matchcells.views.spice import read_nets

ROOT = Path(__file__).resolve().parent.parent
NAMES = [cell.name for cell in cells()]
PAIR = NAMES[0]
OTA = "ota"
PIN_G1 = r"  PIN G1\n.*?  END G1\n"
NETLIST, GDS, LEF = 0, 1, 2


def views(folder, name):
    return [folder / "netlist" / f"{name}.spice",
            folder / "gds" / f"{name}.gds",
            folder / "lef" / f"{name}.lef"]


def replaced(build, tmp_path, name, view, change):
    paths = views(build, name)
    target = tmp_path / paths[view].name
    target.write_text(change(paths[view].read_text()))
    paths[view] = target
    return paths


# ports of every catalogue cell
@pytest.mark.parametrize("name", NAMES)
def test_ports_agree(build, name):
    assert compare(*views(build, name), name) == []


# committed views
@pytest.mark.parametrize("folder, suffix", [("netlist", "spice"), ("lef", "lef")])
def test_committed_views_current(build, folder, suffix):
    committed = sorted(path.name for path in (ROOT / folder).iterdir())
    block_names = [block.name for block in blocks() if block.drawn or folder == "netlist"]
    assert committed == sorted(f"{name}.{suffix}" for name in NAMES + block_names)
    for name in committed:
        assert (ROOT / folder / name).read_bytes() == (build / folder / name).read_bytes(), name


# netlist devices
@pytest.mark.parametrize("name", NAMES)
def test_netlist_devices(build, name):
    lines = (build / "netlist" / f"{name}.spice").read_text().splitlines()
    assert not any(re.search(r"(^|\s)m=", line, re.IGNORECASE) for line in lines)
    devices = [line.split() for line in lines if line[:1].upper() in ("X", "M")]
    models = [words[5] if len(words) > 5 and words[5].startswith("sg13") else words[3] for words in devices]
    assert set(models) <= {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim"}


# instances of row pairs and four-finger units, row by row
ROWS_AND_UNITS = [
    (CcPair(kind="pmos", w=8.75, l=1.0, fingers=8, pattern="2d", unit_fingers=4),     2, 2, ("35u",),          4),
    (CcPair(kind="nmos", w=2.0, l=0.5, fingers=8, pattern="1d", unit_fingers=4),      1, 4, ("8u",),           4),
    (CascodeMirror(kind="nmos", w=5.335, l=2.0, w_cascode=1.67, l_cascode=1.0, ratios=(3, 3), taps=True,
                   split_cascode=True, unit_fingers=4, row_pairs=2),                  4, 6, ("21.34u", "6.68u"), 4),
    (CascodeMirror(kind="pmos", w=9.0, l=1.0, w_cascode=8.5, l_cascode=0.5, ratios=(1, 1, 1, 4, 1, 1),
                   row_pairs=2),                                                      4, 9, ("18u", "17u"),    2),
    (CascodeMirror(kind="nmos", w=2.0, l=1.0, w_cascode=1.5, l_cascode=0.5, ratios=(2, 2, 4),
                   row_pairs=4),                                                      8, 4, ("4u", "3u"),      2),
    (CascodeMirror(kind="nmos", w=4.0, l=2.0, w_cascode=2.0, l_cascode=0.5, ratios=(1, 2),
                   unit_fingers=4),                                                   2, 6, ("16u", "8u"),     4),
]


@pytest.mark.parametrize("cell, rows, units, widths, fingers", ROWS_AND_UNITS,
                         ids=[case[0].name for case in ROWS_AND_UNITS])
def test_netlist_rows(cell, rows, units, widths, fingers):
    instances = [line.split() for line in cell.netlist().splitlines() if line.startswith("X")]
    width = units + 2 * cell.dummies
    assert len(instances) == rows * width
    for row in range(rows):
        names = [words[0] for words in instances[row * width:(row + 1) * width]]
        dummies = [name for name in names if name.startswith("XMD")]
        assert names[:cell.dummies] + names[-cell.dummies:] == dummies, names
        for words in instances[row * width:(row + 1) * width]:
            assert words[6] == f"w={widths[row % len(widths)]}"
            assert words[8] == f"ng={fingers}"


# broken views
def test_lef_pin_missing(build, tmp_path):
    paths = replaced(build, tmp_path, PAIR, LEF, lambda text: re.sub(PIN_G1, "", text, flags=re.S))
    assert compare(*paths, PAIR) == ["LEF pins lack ['G1']"]


def test_netlist_extra_port(build, tmp_path):
    paths = replaced(build, tmp_path, PAIR, NETLIST, lambda text: text.replace(" B\n", " B EXTRA\n", 1))
    assert compare(*paths, PAIR) == ["GDS labels lack ['EXTRA']", "LEF pins lack ['EXTRA']"]


def test_netlist_repeated_port(build, tmp_path):
    paths = replaced(build, tmp_path, PAIR, NETLIST, lambda text: text.replace(" B\n", " B B\n", 1))
    assert any("repeats" in problem for problem in compare(*paths, PAIR))


def test_lef_repeated_pin(build, tmp_path):
    def repeat(text):
        block = re.search(PIN_G1, text, flags=re.S).group(0)
        return text.replace(block, block + block)

    paths = replaced(build, tmp_path, PAIR, LEF, repeat)
    assert compare(*paths, PAIR) != []


def test_gds_label_missing(build, edit_gds):
    def drop(layout, cell):
        for index in layout.layer_indexes():
            for shape in list(cell.shapes(index).each()):
                if shape.is_text() and shape.text.string == "G2":
                    cell.shapes(index).erase(shape)

    netlist, gds, lef = views(build, PAIR)
    assert compare(netlist, edit_gds(gds, PAIR, drop), lef, PAIR) == ["GDS labels lack ['G2']"]


def test_gds_label_extra(build, edit_gds, tech):
    def add(layout, cell):
        centre = cell.bbox().center()
        cell.shapes(layout.layer(*tech.layer("Metal3", "pin"))).insert(db.Box(centre, centre).enlarged(200, 200))
        cell.shapes(layout.layer(*tech.layer("Metal3", "text"))).insert(db.Text("EXTRA", db.Trans(centre)))

    netlist, gds, lef = views(build, PAIR)
    assert compare(netlist, edit_gds(gds, PAIR, add), lef, PAIR) == ["GDS labels have extra ['EXTRA']"]


def moved_label(name, dx):
    """An edit that moves the text of a port dx nm right of its pin's right edge."""
    def move(layout, cell):
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            for shape in list(cell.shapes(index).each()):
                if shape.is_text() and shape.text.string == name:
                    pin = layout.find_layer(info.layer, 2)
                    box = next(pin_shape.bbox() for pin_shape in cell.shapes(pin).each()
                               if pin_shape.bbox().contains(db.Point(shape.text.x, shape.text.y)))
                    shape.text = db.Text(name, db.Trans(box.right + dx, shape.text.y))

    return move


def test_gds_label_on_pin_edge(build, edit_gds):
    netlist, gds, lef = views(build, PAIR)
    assert compare(netlist, edit_gds(gds, PAIR, moved_label("G1", 0)), lef, PAIR) == []


def test_gds_label_past_pin_edge(build, edit_gds):
    netlist, gds, lef = views(build, PAIR)
    assert compare(netlist, edit_gds(gds, PAIR, moved_label("G1", 1)), lef, PAIR) == [
        "GDS labels lack ['G1']", "GDS inner label G1 names a port"]


# inner-net labels
def inner_label(tech, name, metal="Metal3"):
    def add(layout, cell):
        centre = cell.bbox().center()
        cell.shapes(layout.layer(*tech.layer(metal, "text"))).insert(db.Text(name, db.Trans(centre)))

    return add


def test_ota_inner_label(build):
    assert examine(*views(build, OTA), OTA) == ([], ["VCMFB"])


@pytest.mark.parametrize("name", ["TAIL", "tail", "XSP"])
def test_inner_label_on_inner_net(build, edit_gds, tech, name):
    netlist, gds, lef = views(build, OTA)
    assert examine(netlist, edit_gds(gds, OTA, inner_label(tech, name, "Metal4")), lef, OTA) == \
        ([], sorted(["VCMFB", name]))


@pytest.mark.parametrize("name", ["INP", "vdd"])
def test_inner_label_naming_a_port(build, edit_gds, tech, name):
    netlist, gds, lef = views(build, OTA)
    assert compare(netlist, edit_gds(gds, OTA, inner_label(tech, name)), lef, OTA) == [
        f"GDS inner label {name} names a port"]


@pytest.mark.parametrize("name", ["VCMFBX", "EXTRA"])
def test_inner_label_naming_no_net(build, edit_gds, tech, name):
    netlist, gds, lef = views(build, OTA)
    assert compare(netlist, edit_gds(gds, OTA, inner_label(tech, name)), lef, OTA) == [
        f"GDS inner label {name} names no net of the netlist"]


def test_inner_label_on_a_catalogue_cell(build, edit_gds, tech):
    netlist, gds, lef = views(build, PAIR)
    assert compare(netlist, edit_gds(gds, PAIR, inner_label(tech, "D1")), lef, PAIR) == [
        "GDS inner label D1 names a port"]


def test_netlist_top_without_ends(build, tmp_path):
    paths = replaced(build, tmp_path, OTA, NETLIST, lambda text: text.replace(".ends ota\n", "", 1))
    with pytest.raises(PortError, match="a .subckt inside the first subcircuit"):
        compare(*paths, OTA)


# netlist nets
def test_read_nets():
    text = """.subckt top A B
* XC A B C
XU1 A n1 C cell
+ w=1u
M1 n2 n1 B B nch w=1u l=1u
+ ng=2
C1 n2 0 1p
Rpar n3
+ n4 1k
.ends top
.subckt cell P Q R
XV P Q hidden other
.ends cell
"""
    assert read_nets(text) == {"A", "B", "C", "n1", "n2", "0", "n3", "n4"}


@pytest.mark.parametrize("text, message", [("XU1 A B cell\n", "no .subckt"),
                                           (".subckt top A\nXU1 A B cell\n", "no .ends"),
                                           (".subckt top A\n.subckt inner B\n.ends inner\n.ends top\n",
                                            ".subckt inside")])
def test_read_nets_garbled(text, message):
    with pytest.raises(ValueError, match=message):
        read_nets(text)


# inner-net labels drawn
def test_net_label_has_no_pin(tech):
    canvas = Canvas(tech, "label")
    canvas.net_label("Metal3", db.Box(0, 0, 1000, 300), "VCMFB")
    texts = list(canvas.top.shapes(canvas.index("Metal3", "text")).each())
    assert [(shape.text.string, shape.text.x, shape.text.y) for shape in texts] == [("VCMFB", 500, 150)]
    assert canvas.top.shapes(canvas.index("Metal3", "pin")).is_empty()


@pytest.mark.parametrize("box", [db.Box(0, 0, 0, 300), db.Box(0, 0, 1000, 0), db.Box()], ids=["width", "height", "empty"])
def test_net_label_empty_box(tech, box):
    with pytest.raises(ValueError, match="empty"):
        Canvas(tech, "label").net_label("Metal3", box, "VCMFB")


@pytest.mark.parametrize("name", ["", "1X", "VCM FB", "VCMFB-", "x.net", None])
def test_net_label_not_an_identifier(tech, name):
    with pytest.raises(ValueError, match="not an identifier"):
        Canvas(tech, "label").net_label("Metal3", db.Box(0, 0, 1000, 300), name)


def test_lef_pin_extra(build, tmp_path):
    def add(text):
        block = re.search(PIN_G1, text, flags=re.S).group(0)
        return text.replace(block, block + block.replace("G1", "EXTRA"))

    paths = replaced(build, tmp_path, PAIR, LEF, add)
    assert compare(*paths, PAIR) == ["LEF pins have extra ['EXTRA']"]


@pytest.mark.parametrize("name", [PAIR, OTA])
@pytest.mark.parametrize("view", [NETLIST, GDS, LEF], ids=["netlist", "gds", "lef"])
def test_missing_file(build, tmp_path, view, name):
    paths = views(build, name)
    paths[view] = tmp_path / "absent"
    with pytest.raises(PortError):
        compare(*paths, name)


@pytest.mark.parametrize("name", [PAIR, OTA])
def test_garbled_gds(build, tmp_path, name):
    netlist, gds, lef = views(build, name)
    garbled = tmp_path / gds.name
    garbled.write_bytes(random.Random(1).randbytes(4096))
    with pytest.raises(PortError, match="unreadable"):
        compare(netlist, garbled, lef, name)


def test_cell_not_in_gds(build):
    with pytest.raises(PortError, match="no cell nocell"):
        compare(*views(build, PAIR), "nocell")

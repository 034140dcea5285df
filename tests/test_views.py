# ============================================================================
# test_views.py           netlist, GDS and LEF views agree
# ============================================================================
import random
import re
from pathlib import Path

import klayout.db as db
import pytest

from matchcells.checks.ports import PortError, compare
from matchcells.catalog import blocks, cells
from matchcells.primitives import CascodeMirror, CcPair

ROOT = Path(__file__).resolve().parent.parent
NAMES = [cell.name for cell in cells()]
PAIR = NAMES[0]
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
        cell.shapes(layout.layer(*tech.layer("Metal3", "text"))).insert(db.Text("EXTRA", db.Trans(centre)))

    netlist, gds, lef = views(build, PAIR)
    assert compare(netlist, edit_gds(gds, PAIR, add), lef, PAIR) == ["GDS labels have extra ['EXTRA']"]


def test_lef_pin_extra(build, tmp_path):
    def add(text):
        block = re.search(PIN_G1, text, flags=re.S).group(0)
        return text.replace(block, block + block.replace("G1", "EXTRA"))

    paths = replaced(build, tmp_path, PAIR, LEF, add)
    assert compare(*paths, PAIR) == ["LEF pins have extra ['EXTRA']"]


@pytest.mark.parametrize("view", [NETLIST, GDS, LEF], ids=["netlist", "gds", "lef"])
def test_missing_file(build, tmp_path, view):
    paths = views(build, PAIR)
    paths[view] = tmp_path / "absent"
    with pytest.raises(PortError):
        compare(*paths, PAIR)


def test_garbled_gds(build, tmp_path):
    netlist, gds, lef = views(build, PAIR)
    garbled = tmp_path / gds.name
    garbled.write_bytes(random.Random(1).randbytes(4096))
    with pytest.raises(PortError, match="unreadable"):
        compare(netlist, garbled, lef, PAIR)


def test_cell_not_in_gds(build):
    with pytest.raises(PortError, match="no cell nocell"):
        compare(*views(build, PAIR), "nocell")

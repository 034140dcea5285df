# ============================================================================
# test_floorplan.py       OTA placement, budget and instance count
# ============================================================================
from pathlib import Path

import pytest

from matchcells.characterise.floorplan import (CHANNEL_UM, FloorplanError, budget, flat_devices, main, part_boxes,
                                           place)
from matchcells.characterise.benches import ChecksError, NetlistFile
from matchcells.characterise.ota_checks import main as checks_main
from matchcells.blocks.ota import Ota

CASES = Path(__file__).parent / "cases"
NESTED = """
.subckt leaf A B
XM1 A B B B sg13_lv_nmos w=1u l=1u ng=2
XM2 A A B B sg13_lv_pmos w=1u l=1u ng=2
XC1 A B cap_cmim w=3u l=3u
.ends leaf
.subckt top A B
X1 A B leaf
X2 B A leaf
XM9 A B A B sg13_lv_nmos w=2u l=1u ng=4
.ends top
"""


# instance count
def test_nested_count():
    assert flat_devices(NESTED, "top") == (5, 2)
    assert flat_devices(NESTED, "leaf") == (2, 1)


def test_count_against_parts():
    ota = Ota()
    body = ota.netlist().split(".ends ota")[0]
    parts = {part.name: part for part in ota.parts()}
    expected = sum(len(parts[line.split()[-1]].devices()) for line in body.splitlines()
                   if line.startswith("X") and line.split()[-1] in parts)
    mos = sum(1 for line in body.splitlines() if line.startswith("X") and "sg13_lv_" in line)
    caps = len(ota.cmfb_caps.devices())
    assert flat_devices(ota.netlist(), "ota") == (expected - caps + mos, caps)


def test_count_before_and_after():
    before = (CASES / "ota_before_resize.spice").read_text()
    assert flat_devices(before, "ota") == (267, 49)
    assert flat_devices(Ota().netlist(), "ota")[0] == 139


@pytest.mark.parametrize("text, words", [
    (NESTED, "no subcircuit nothere"),
    (NESTED.replace("X2 B A leaf", "X2 B A leef"), "X2 names no known subcircuit"),
    (NESTED.replace("X2 B A leaf", "R2 B A 1k"), "unexpected element R2"),
    (NESTED.replace("XM1 A B B B sg13_lv_nmos", "X3 A B top"), "instantiates itself"),
], ids=["missing", "unknown", "element", "loop"])
def test_count_rejects(text, words):
    top = "nothere" if words.startswith("no subcircuit") else "top"
    with pytest.raises(FloorplanError, match=words):
        flat_devices(text, top)


# placement
BOXES = {"a": ("cell_a", 10.0, 4.0), "b": ("cell_b", 6.0, 8.0), "c": ("cell_c", 3.0, 2.0)}


@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
def test_row_takes_the_taller_part(first, second):
    placed, width, height = place(BOXES, ((((first, 1, 1), (second, 1, 1)),) + (((("c", 1, 1),),))),
                                  channel=CHANNEL_UM)
    assert width == pytest.approx(3 * CHANNEL_UM + 16.0, rel=0, abs=1e-9)
    assert height == pytest.approx(3 * CHANNEL_UM + 8.0 + 2.0, rel=0, abs=1e-9)
    spots = {item.label: (item.x, item.y) for item in placed}
    assert spots["c"] == (CHANNEL_UM, CHANNEL_UM)
    assert spots[first][0] == CHANNEL_UM
    assert spots["a"][1] + 4.0 == pytest.approx(height - CHANNEL_UM, rel=0, abs=1e-9)


def test_grid_of_copies():
    boxes = {"s": ("switch", 5.0, 7.0)}
    placed, width, height = place(boxes, ((("s", 2, 2),),), channel=1.0, copies={"s": 4})
    assert (width, height) == (1.0 + 2 * 5.0 + 1.0 + 1.0, 1.0 + 2 * 7.0 + 1.0 + 1.0)
    assert placed[0].area == 4 * 35.0


@pytest.mark.parametrize("placement, words", [
    (((("a", 1, 1), ("b", 1, 1), ("d", 1, 1)),), "names d"),
    (((("a", 1, 1), ("b", 1, 1)),), "holds 0 of c"),
    (((("a", 1, 1), ("b", 1, 1), ("c", 2, 1)),), "holds 2 of c"),
], ids=["unknown", "missing", "doubled"])
def test_placement_rejects(placement, words):
    with pytest.raises(FloorplanError, match=words):
        place(BOXES, placement)


def test_budget_by_hand():
    figures = budget(4000.0)
    assert figures["left_um2"] == 20000.0 - 8000.0
    assert figures["target_um2"] == (20000.0 - 7800.0 - 2200.0) / 2


def test_ota_parts_all_placed():
    boxes = part_boxes(Ota())
    placed, width, height = place(boxes)
    assert sum(item.copies for item in placed) == 15
    parts = sum(item.area for item in placed)
    assert 0 < parts < width * height


# command lines
def test_count_command(capsys):
    assert main(["--netlist", str(CASES / "ota_before_resize.spice")]) == 0
    assert "instances 267 MOS, 49 cap_cmim" in capsys.readouterr().out


def test_count_command_missing_file(capsys, tmp_path):
    assert main(["--netlist", str(tmp_path / "none.spice")]) == 1
    assert capsys.readouterr().out.startswith("FAIL")


def test_netlist_file_without_ota(tmp_path):
    path = tmp_path / "leaf.spice"
    path.write_text(NESTED)
    with pytest.raises(ChecksError, match="holds no ota subcircuit"):
        NetlistFile(path).netlist()


def test_cost_command_missing_file(capsys, tmp_path):
    assert checks_main(["cost", "--netlist", str(tmp_path / "none.spice")]) == 1
    assert capsys.readouterr().out.startswith("FAIL")


@pytest.mark.parametrize("case", ["missing", "no_ota"])
def test_ac_command_refuses_a_bad_netlist_before_simulating(capsys, tmp_path, monkeypatch, case):
    import matchcells.characterise.ota_checks as checks

    def no_simulation(*_, **__):
        raise AssertionError("simulated before the netlist was read")

    monkeypatch.setattr(checks, "open_loop", no_simulation)
    path = tmp_path / "none.spice"
    if case == "no_ota":
        path.write_text(NESTED)
    assert checks_main(["ac", "--netlist", str(path)]) == 1
    assert capsys.readouterr().out.startswith("FAIL")


# biquad area
class _Part:
    def __init__(self, box):
        self.box = box


def _parts():
    import klayout.db as db
    boxes = {"XOTA1": (0, 0, 100, 100), "XOTA2": (300, 0, 400, 100), "XARR1": (100, 0, 150, 50),
             "XARR2": (250, 0, 300, 50), "XSSC1P": (150, 0, 160, 10), "XSVC1M": (160, 0, 170, 10),
             "XSTT121P": (170, 0, 175, 5), "XCLK": (0, 100, 20, 120), "XBN": (20, 100, 30, 110),
             "XBP": (30, 100, 40, 110)}
    return {name: _Part(db.Box(*(1000 * value for value in box))) for name, box in boxes.items()}


def test_biquad_area_by_kind():
    import klayout.db as db
    from matchcells.characterise.floorplan import biquad_area
    rows = biquad_area(_parts(), db.Box(0, 0, 400000, 200000), [db.Box(0, 0, 2000, 5000)])
    found = {kind: (count, area) for kind, count, area in rows}
    assert found["OTAs"] == (2, pytest.approx(20000.0, abs=1e-6))
    assert found["capacitor arrays"] == (2, pytest.approx(5000.0, abs=1e-6))
    assert found["signal switches"] == (2, pytest.approx(200.0, abs=1e-6))
    assert found["summing-node switches"] == (1, pytest.approx(25.0, abs=1e-6))
    assert found["clock generator"] == (1, pytest.approx(400.0, abs=1e-6))
    assert found["bias mirrors"] == (2, pytest.approx(210.0, abs=1e-6))
    assert found["outline"] == (10, pytest.approx(80000.0, abs=1e-6))
    assert found["routing channels"][1] == pytest.approx(80000.0 - 25835.0, abs=1e-6)


def test_biquad_area_faults():
    import klayout.db as db
    from matchcells.characterise.floorplan import biquad_area
    parts = _parts()
    del parts["XCLK"]
    with pytest.raises(FloorplanError, match="no clock generator"):
        biquad_area(parts, db.Box(0, 0, 10, 10))
    parts = _parts()
    parts["XODD"] = _Part(db.Box(0, 0, 10, 10))
    with pytest.raises(FloorplanError, match="XODD"):
        biquad_area(parts, db.Box(0, 0, 10, 10))
    with pytest.raises(FloorplanError, match="outline is empty"):
        biquad_area(_parts(), db.Box())

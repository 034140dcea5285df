# ============================================================================
# test_latchup.py         distance from NMOS Activ to a substrate tie
# ============================================================================
import math

import klayout.db as db
import pytest

from matchcells.blocks import clockgen
from matchcells.blocks.clockgen import ClockGen
from matchcells.checks.latchup import check, main
from matchcells.checks.layout import CheckError
from matchcells.tech import get_tech

UM = 1000


def write(path, shapes, top_cells=1, dbu=0.001):
    """A GDS of one cell from (layer name, purpose, box in um) entries."""
    tech = get_tech()
    layout = db.Layout()
    layout.dbu = dbu
    cell = layout.create_cell("top")
    for name, purpose, (x1, y1, x2, y2) in shapes:
        index = layout.layer(*tech.layer(name, purpose))
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    for k in range(1, top_cells):
        layout.create_cell(f"other{k}")
    layout.write(str(path))
    return path


def ptap(x1, y1, x2, y2):
    return [("Activ", "drawing", (x1, y1, x2, y2)), ("pSD", "drawing", (x1, y1, x2, y2))]


def nactiv(x1, y1, x2, y2):
    return [("Activ", "drawing", (x1, y1, x2, y2))]


def lu(path):
    return check(path)[1]


# ============================================================================
# limit and figure
# ============================================================================
@pytest.mark.parametrize("far_um, ok", [(20.0, True), (20.01, False)])
def test_limit(tmp_path, far_um, ok):
    gds = write(tmp_path / "cell.gds", ptap(0, 0, 1, 1) + nactiv(far_um, 0, 1 + far_um, 1))
    distance = lu(gds)
    assert distance.worst_nm == round(far_um * UM)
    assert distance.ok is ok
    assert bool(distance.beyond) is not ok


def test_axis_distance_by_hand(tmp_path):
    # far edge of the device 16 um right of the tap's edge, both 1 um tall
    gds = write(tmp_path / "cell.gds", ptap(0, 0, 1, 1) + nactiv(10, 0, 17, 1))
    distance = lu(gds)
    assert distance.worst_nm == 16000
    assert distance.place[0] == pytest.approx(17000, abs=20)


def test_diagonal_distance_by_hand(tmp_path):
    # far corner 12 um right and 9 um above the tap's corner: 15 um apart, and the
    # octagon's 45 degree face reaches it at (12 + 9) / sqrt(2) = 14.85 um
    gds = write(tmp_path / "cell.gds", ptap(0, 0, 1, 1) + nactiv(12.5, 9.5, 13, 10))
    distance = lu(gds)
    assert distance.worst_nm == pytest.approx(21 / math.sqrt(2) * UM, abs=10)
    assert 0.98 < distance.worst_nm / 15000 <= 1


@pytest.mark.parametrize("order", ["near_first", "far_first"])
def test_worst_of_two_devices(tmp_path, order):
    near, far = nactiv(7, 0, 9, 1), nactiv(-19, 0, -17, 1)
    shapes = ptap(0, 0, 1, 1) + (near + far if order == "near_first" else far + near)
    distance = lu(write(tmp_path / "cell.gds", shapes))
    assert distance.worst_nm == 19000
    assert distance.place[0] < 0


# ============================================================================
# wells and missing ties
# ============================================================================
def test_activ_inside_nwell_is_no_nmos(tmp_path):
    # N+Activ in NWell 40 um from the ptap is an ntap
    shapes = ptap(0, 0, 1, 1) + nactiv(40, 0, 41, 1) + [("NWell", "drawing", (39, -1, 42, 2))]
    distance = lu(write(tmp_path / "cell.gds", shapes))
    assert distance.ok and distance.empty


def test_pactiv_inside_nwell_is_no_tie(tmp_path):
    shapes = nactiv(0, 0, 1, 1) + ptap(2, 0, 3, 1) + [("NWell", "drawing", (1.5, -1, 4, 2))]
    distance = lu(write(tmp_path / "cell.gds", shapes))
    assert distance.worst_nm is None and not distance.ok
    assert "no ptap" in distance.text(0.001)


def test_activ_under_pwell_block_is_left_out(tmp_path):
    shapes = ptap(0, 0, 1, 1) + nactiv(30, 0, 31, 1) + [("PWell", "block", (29, -1, 32, 2))]
    assert lu(write(tmp_path / "cell.gds", shapes)).empty


def test_cell_without_nmos_passes(tmp_path):
    distance = lu(write(tmp_path / "cell.gds", ptap(0, 0, 1, 1)))
    assert distance.ok and distance.empty


# ============================================================================
# bad input
# ============================================================================
def test_missing_file(tmp_path):
    with pytest.raises(CheckError, match="no such GDS"):
        check(tmp_path / "none.gds")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file\n")
    with pytest.raises(CheckError, match="unreadable"):
        check(path)


def test_other_database_unit(tmp_path):
    with pytest.raises(CheckError, match="database unit"):
        check(write(tmp_path / "cell.gds", ptap(0, 0, 1, 1), dbu=0.005))


def test_two_top_cells(tmp_path):
    with pytest.raises(CheckError, match="2 top cells"):
        check(write(tmp_path / "cell.gds", ptap(0, 0, 1, 1), top_cells=2))


def test_command_line(tmp_path, capsys):
    good = write(tmp_path / "good.gds", ptap(0, 0, 1, 1) + nactiv(5, 0, 6, 1))
    bad = write(tmp_path / "bad.gds", ptap(0, 0, 1, 1) + nactiv(25, 0, 26, 1))
    assert main([str(good)]) == 0
    assert main([str(good), str(bad)]) == 1
    assert main([str(tmp_path / "none.gds")]) == 1
    assert "part beyond 20 um centred at (25.50, 0.50)" in capsys.readouterr().out


# ============================================================================
# clock generator
# ============================================================================
def test_clockgen_rows_within_reach(tmp_path):
    ClockGen().write(tmp_path)
    distance = lu(tmp_path / "gds" / "clockgen.gds")
    assert distance.ok and distance.worst_nm < 11000


def test_clockgen_without_the_nmos_bar(tmp_path, monkeypatch):
    # part of the phase-2 NMOS row lies 21.26 um from the ring without the bar
    monkeypatch.setattr(clockgen, "BAR_ROWS", tuple(row for row in clockgen.BAR_ROWS if row >= len(clockgen.ROWS) // 2))
    ClockGen().write(tmp_path)
    distance = lu(tmp_path / "gds" / "clockgen.gds")
    assert not distance.ok
    assert distance.worst_nm == pytest.approx(21260, abs=20)
    assert distance.beyond == ((21470, 28540),)

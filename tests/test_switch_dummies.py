# ============================================================================
# test_switch_dummies.py  charge-injection dummies of the switches
# ============================================================================
import pytest

from cases.set_cases import Mos, dummy, write_rows
from cases.switch_cases import OddSwitch, drop_device, move_device
from matchcells.checks.layout import CENTROID_LIMIT_NM, CheckError
from matchcells.checks.matching import check, main
from matchcells.checks.switches import opposite_phase
from matchcells.blocks.ota import Ota
from matchcells.blocks.ota_layout import COPIES
from matchcells.catalog import cells
from matchcells.primitives import CmosSwitch

SWITCHES    = [cell for cell in cells() if isinstance(cell, CmosSwitch)]
NMOS_SWITCH = "nmos_switch_w2_l0p13"
CMOS_SWITCH = "cmos_switch_wn1_ln0p13_wp2_lp0p13"
MAINS       = {(NMOS_SWITCH, "nmos"): "nmos W=2 L=0.13 PH/A,B at (",
               (CMOS_SWITCH, "nmos"): "nmos W=1 L=0.13 PH/A,B at (",
               (CMOS_SWITCH, "pmos"): "pmos W=2 L=0.13 PHB/A,B at ("}


def gds(build, name):
    return build / "gds" / f"{name}.gds"


def switch_lines(report):
    return [line for line in report.lines if line.what == "switch"]


def line_for(report, kind):
    found = [line for line in switch_lines(report) if line.text.startswith(kind)]
    assert len(found) == 1, report.lines
    return found[0]


def rows(cell):
    return ["nmos", "pmos"] if cell.style == "cmos" else ["nmos"]


def test_named_switches_in_catalogue():
    names = [cell.name for cell in SWITCHES]
    assert NMOS_SWITCH in names and CMOS_SWITCH in names


# ============================================================================
# Catalogue and OTA
# ============================================================================
@pytest.mark.parametrize("cell", SWITCHES, ids=[cell.name for cell in SWITCHES])
def test_catalogue_switch_lines(build, cell):
    report = check(gds(build, cell.name), cell.name)

    assert report.ok, report.lines
    assert len(switch_lines(report)) == len(rows(cell))
    for kind in rows(cell):
        w, gate, phase = (cell.w_n, "PH", "PHB") if kind == "nmos" else (cell.w_p, "PHB", "PH")
        line = line_for(report, kind)
        assert line.text.startswith(f"{kind} W={w:g} L=0.13 {gate}/A,B at (")
        assert f"dummies {phase}/A W={w / 2:g} left, {phase}/B W={w / 2:g} right" in line.text
        assert "centroid offset 0.0 nm (limit 5 nm)" in line.text


def test_ota_switch_lines(build):
    ota = Ota.from_spec()
    expected = sum(count * len(rows(getattr(ota, label))) for label, count in COPIES.items())
    report = check(gds(build, "ota"), "ota")

    found = switch_lines(report)
    assert len(found) == expected == 12
    assert all(line.ok for line in found), found
    assert report.ok


# ============================================================================
# Review edits
# ============================================================================
EDITS = {
    "cmos_pmos_dummy_B": (CMOS_SWITCH, drop_device("pmos", "right"), "pmos", "no dummy on B"),
    "nmos_dummy_B":      (NMOS_SWITCH, drop_device("nmos", "right"), "nmos", "no dummy on B"),
    "nmos_main_220":     (NMOS_SWITCH, move_device("nmos", "main", 220), "nmos", "centroid offset 220.0 nm"),
}


@pytest.mark.parametrize("edit", EDITS)
def test_review_edit_fails(build, edit_gds, capsys, edit):
    name, change, kind, reason = EDITS[edit]
    path = edit_gds(gds(build, name), name, change)

    report = check(path, name)
    line = line_for(report, kind)
    assert reason in line.text
    assert line.text.startswith(f"{kind} W=2 L=0.13 ")
    assert not line.ok and not report.ok
    assert main([str(path), name]) != 0
    printed = capsys.readouterr().out
    assert line.text in printed and f"matching: FAIL {name}" in printed


@pytest.mark.parametrize("side, net", [("left", "A"), ("right", "B")])
@pytest.mark.parametrize("name, kind", MAINS, ids=["nmos_style", "cmos_nmos_row", "cmos_pmos_row"])
def test_missing_dummy(build, edit_gds, name, kind, side, net):
    path = edit_gds(gds(build, name), name, drop_device(kind, side))

    report = check(path, name)
    line = line_for(report, kind)
    assert line.text.startswith(MAINS[name, kind])
    assert line.text.endswith(f": no dummy on {net}")
    assert "centroid offset" not in line.text
    assert not line.ok
    assert all(other.ok for other in switch_lines(report) if other is not line)


# With both dummies gone the main device reads as a plain transistor, which the
# checker cannot tell from a lone device such as the OTA's cascode diode.
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="a switch without any dummy is not recognised as a switch")
def test_both_dummies_missing(build, edit_gds):
    path = edit_gds(gds(build, NMOS_SWITCH), NMOS_SWITCH, drop_device("nmos", "left", "right"))
    assert not check(path, NMOS_SWITCH).ok


def test_main_removed_leaves_strays(build, edit_gds):
    path = edit_gds(gds(build, NMOS_SWITCH), NMOS_SWITCH, drop_device("nmos", "main"))

    found = switch_lines(check(path, NMOS_SWITCH))
    assert [line.text.split(" at ")[0] for line in found] == ["nmos W=1 L=0.13 PHB/A", "nmos W=1 L=0.13 PHB/B"]
    assert all(line.text.endswith("source and drain shorted, in no switch") for line in found)
    assert not any(line.ok for line in found)


# ============================================================================
# Dummy width
# ============================================================================
STYLES = {
    "nmos_style": dict(style="nmos", w_n=2.0, odd_kind="nmos"),
    "cmos_pmos":  dict(w_n=4.0, w_p=8.0, odd_kind="pmos"),
}


@pytest.mark.parametrize("side, net", [("left", "A"), ("right", "B")])
@pytest.mark.parametrize("step, ok", [(-5, False), (0, True), (5, False)], ids=["narrower", "half", "wider"])
@pytest.mark.parametrize("style", STYLES)
def test_dummy_width(tmp_path, style, step, ok, side, net):
    cell = OddSwitch(**STYLES[style], odd_side=side, step_nm=step)
    report = check(gds(cell.write(tmp_path), cell.name), cell.name)

    # the PCell draws two fingers, so one 5 nm step a finger is 10 nm on the device
    kind = cell.odd_kind
    main_w = cell.w_n if kind == "nmos" else cell.w_p
    dummy_w = main_w / 2 + 2 * step / 1000
    line = line_for(report, kind)
    assert f"/{net} W={dummy_w:g} {side}" in line.text
    assert ("is not half of" in line.text) is not ok
    assert line.ok is ok and report.ok is ok


# ============================================================================
# Dummy phase
# ============================================================================
@pytest.mark.parametrize("side, net", [("left", "A"), ("right", "B")])
@pytest.mark.parametrize("style, gate", [("nmos_style", "PH"), ("cmos_pmos", "PHB")])
def test_dummy_on_own_phase(tmp_path, style, gate, side, net):
    cell = OddSwitch(**STYLES[style], odd_side=side, odd_gate=gate)
    report = check(gds(cell.write(tmp_path), cell.name), cell.name)

    line = line_for(report, cell.odd_kind)
    assert f"dummy on {net} gate {gate} is the main device's own phase" in line.text
    assert not line.ok and not report.ok


@pytest.mark.parametrize("main_gate, dummy_gate, ok", [
    ("PH",   "PHB",  True),
    ("PHB",  "PH",   True),
    ("PH1",  "PH1B", True),
    ("$4",   "$7",   True),
    ("CLK",  "NCLK", True),
    ("PH",   "PH",   False),
    ("PH1",  "PH2B", False),
    ("PH2B", "PH1",  False),
    ("PH1B", "PH2",  False),
    ("PH",   "VSS",  False),
    ("PHB",  "VDD",  False),
])
def test_opposite_phase(main_gate, dummy_gate, ok):
    assert opposite_phase(main_gate, dummy_gate) is ok


# ============================================================================
# Position along the row
# ============================================================================
@pytest.mark.parametrize("dx, offset, ok", [(-10, "10.0", False), (-5, "5.0", True), (5, "5.0", True),
                                            (10, "10.0", False)])
@pytest.mark.parametrize("name, kind", [(NMOS_SWITCH, "nmos"), (CMOS_SWITCH, "pmos")])
def test_main_moved(build, edit_gds, name, kind, dx, offset, ok):
    path = edit_gds(gds(build, name), name, move_device(kind, "main", dx))

    line = line_for(check(path, name), kind)
    assert CENTROID_LIMIT_NM == 5
    assert f"centroid offset {offset} nm (limit 5 nm)" in line.text
    assert line.ok is ok


# A dummy moves the centroid of both dummies by half its own move.
@pytest.mark.parametrize("dx, offset, ok", [(-15, "7.5", False), (-10, "5.0", True), (10, "5.0", True),
                                            (15, "7.5", False)])
@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("name, kind", [(NMOS_SWITCH, "nmos"), (CMOS_SWITCH, "pmos")])
def test_dummy_moved(build, edit_gds, name, kind, side, dx, offset, ok):
    path = edit_gds(gds(build, name), name, move_device(kind, side, dx))

    line = line_for(check(path, name), kind)
    assert f"centroid offset {offset} nm (limit 5 nm)" in line.text
    assert line.ok is ok


# ============================================================================
# Drawn rows
# ============================================================================
DUMMY_A = Mos("PHB", "A", "A", w_nm=500)
DUMMY_B = Mos("PHB", "B", "B", w_nm=500)
MAIN    = Mos("PH", "A", "B")


@pytest.mark.parametrize("reverse", [False, True], ids=["ab", "ba"])
def test_drawn_switch(tmp_path, reverse):
    row = [dummy(), DUMMY_A, MAIN, DUMMY_B, dummy()]
    path = write_rows(tmp_path / "drawn.gds", "drawn", [[row[::-1] if reverse else row]])

    line = line_for(check(path, "drawn"), "nmos")
    sides = ("right", "left") if reverse else ("left", "right")
    assert f"dummies PHB/A W=0.5 {sides[0]}, PHB/B W=0.5 {sides[1]}, centroid offset 0.0 nm" in line.text
    assert line.ok


@pytest.mark.parametrize("row, side", [([DUMMY_A, DUMMY_B, MAIN], "left"), ([MAIN, DUMMY_A, DUMMY_B], "right"),
                                       ([DUMMY_B, DUMMY_A, MAIN], "left"), ([MAIN, DUMMY_B, DUMMY_A], "right")],
                         ids=["ab_left", "ab_right", "ba_left", "ba_right"])
def test_dummies_on_one_side(tmp_path, row, side):
    path = write_rows(tmp_path / "side.gds", "side", [[row]])

    line = line_for(check(path, "side"), "nmos")
    assert f"both dummies {side} of the main device" in line.text
    assert not line.ok


# Each dummy on the shared net N joins the nearer of the two switches, so both pass.
@pytest.mark.parametrize("reverse", [False, True], ids=["n1_first", "n2_first"])
def test_series_switches_share_net(tmp_path, reverse):
    row = [DUMMY_A, Mos("PH", "A", "N"), Mos("PHB", "N", "N", w_nm=500), Mos("PHB", "N", "N", w_nm=500),
           Mos("PH", "N", "C"), Mos("PHB", "C", "C", w_nm=500)]
    path = write_rows(tmp_path / "series.gds", "series", [[row[::-1] if reverse else row]])

    found = switch_lines(check(path, "series"))
    assert sorted(line.text.split(" at ")[0] for line in found) == ["nmos W=1 L=0.5 PH/A,N", "nmos W=1 L=0.5 PH/C,N"]
    assert all("centroid offset 0.0 nm" in line.text and line.ok for line in found), found


def test_shorted_device_alone_fails(tmp_path):
    path = write_rows(tmp_path / "moscap.gds", "moscap", [[[dummy(), Mos("VB", "X", "X"), dummy()]]])

    line = line_for(check(path, "moscap"), "nmos")
    assert line.text.startswith("nmos W=1 L=0.5 VB/X at (")
    assert line.text.endswith("source and drain shorted, in no switch")
    assert not line.ok


# ============================================================================
# Unusable input
# ============================================================================
def test_truncated_switch_gds(build, tmp_path, capsys):
    path = tmp_path / f"{NMOS_SWITCH}.gds"
    data = gds(build, NMOS_SWITCH).read_bytes()
    path.write_bytes(data[:len(data) // 2])

    with pytest.raises(CheckError):
        check(path, NMOS_SWITCH)
    assert main([str(path), NMOS_SWITCH]) != 0
    assert f"matching: FAIL {path}" in capsys.readouterr().out


def test_absent_switch_gds(tmp_path):
    with pytest.raises(CheckError, match="no such GDS"):
        check(tmp_path / "absent.gds", NMOS_SWITCH)

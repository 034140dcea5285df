# ============================================================================
# test_benches.py         OTA decks, their shared stimulus and settled start
# ============================================================================
import re
from pathlib import Path

import pytest

from matchcells.characterise import benches, ota_checks
from matchcells.characterise.benches import ChecksError, Corner, bench_lines, deck_text

BENCHES = Path(__file__).resolve().parents[1] / "benches"
CLOCKED = ["ota_dc.sp", "ota_offset.sp", "ota_swing.sp", "ota_op.sp", "ota_cm.sp"]
SLOW_COLD = Corner("slow_cold", "mos_ss", "cap_wcs", -40, 1.08)


def params(lines, name):
    return [line for line in lines if line.lower().startswith(".param") and re.search(rf"\b{name}\s*=", line)]


# shared stimulus
@pytest.mark.parametrize("deck", CLOCKED)
def test_clocked_deck_reads_both_includes(deck):
    text = (BENCHES / deck).read_text()
    assert ".include ota_supply.inc" in text and ".include ota_clock.inc" in text
    lines = bench_lines(BENCHES / deck)
    for name in ("vdd", "vcm", "vcmi", "period", "release"):
        assert len(params(lines, name)) == 1, name
    assert any(line.startswith("XDUT ") for line in lines)


@pytest.mark.parametrize("deck", CLOCKED + ["ota_ac.sp"])
def test_no_fixed_start_or_literal_reference(deck):
    lines = bench_lines(BENCHES / deck)
    assert not [line for line in lines if line.lower().startswith(".ic")]
    feedback = [line for line in lines if re.match(r"E[PM] ", line)]
    assert feedback and all("vcmi" in line and "0.3" not in line for line in feedback)


def test_deck_text_sets_the_included_vdd():
    text = deck_text(BENCHES / "ota_offset.sp", SLOW_COLD)
    assert ".param vdd=1.08 " in text or ".param vdd=1.08\n" in text
    assert "VPH1  ph1  ph1s" in text and ".include ota_supply.inc" not in text


def test_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include nothere.inc\n.end\n")
    with pytest.raises(ChecksError, match="nothere.inc"):
        bench_lines(deck)


def test_include_read_in_place(tmp_path):
    (tmp_path / "part.inc").write_text(".param a=1\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param b=2\n.include part.inc\n.param c=3\n.end\n")
    assert bench_lines(deck) == ["title", ".param b=2", ".param a=1", ".param c=3", ".end"]


# settled start at the corner where the fixed .ic was furthest off
def test_offset_bench_settled_at_slow_cold():
    run = benches.simulate(BENCHES / "ota_offset.sp", SLOW_COLD, ["vos_mv", "vocm_error_mv"])
    assert 0 <= run.figures["vocm_error_mv"] <= 5


def test_clock_frequency_read_through_the_include():
    assert ota_checks.frequency() == pytest.approx(2e6, rel=1e-9, abs=0)
    assert ota_checks.frequency(BENCHES / "ota_cm.sp") == pytest.approx(2e6, rel=1e-9, abs=0)


def test_param_read_once_through_the_include(tmp_path):
    assert benches.bench_param(BENCHES / "ota_swing.sp", "vcm") == pytest.approx(0.6, rel=1e-9, abs=0)
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param vcm=0.6\n.param vcm=0.5\n.end\n")
    with pytest.raises(ChecksError, match="2 times"):
        benches.bench_param(deck, "vcm")
    deck.write_text("title\n.param vcm=six\n.end\n")
    with pytest.raises(ChecksError, match="not a number"):
        benches.bench_param(deck, "vcm")

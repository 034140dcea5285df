# ============================================================================
# test_biquad_psrr.py     supply rejection deck, readings and worst seed
# ============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from matchcells.characterise import biquad_psrr
from matchcells.characterise.biquad_psrr import (Level, PsrrError, deck_text, lowest, mismatch_header, read_level,
                                             rejection_db, supply_levels)

CASES  = Path(__file__).resolve().parent / "cases"
HEADER = (CASES / "psrr_header.spice").read_text()

PERIOD = 500e-9
FIRST  = 128.9e-9
VCM    = 0.6


# ============================================================================
# header and deck
# ============================================================================
def test_header_takes_the_mismatch_section_and_the_seed():
    lines = mismatch_header(HEADER, 3)
    mos = [line for line in lines if "cornerMOSlv.lib" in line]
    assert mos == [".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch"]
    assert [line for line in lines if "seed" in line] == [".option seed=3"]
    assert any(line.endswith("cornerMOShv.lib mos_tt") for line in lines)


def test_header_already_on_mismatch_is_kept():
    lines = mismatch_header(".lib cornerMOSlv.lib mos_ff_mismatch\n", 2)
    assert lines == [".lib cornerMOSlv.lib mos_ff_mismatch", ".option seed=2"]


@pytest.mark.parametrize("text", ["* tt\n.lib cornerCAP.lib cap_typ\n",
                                  ".lib cornerMOSlv.lib mos_tt\n.lib cornerMOSlv.lib mos_ss\n"])
def test_header_without_exactly_one_mos_corner_fails(text):
    with pytest.raises(PsrrError, match="cornerMOSlv.lib"):
        mismatch_header(text, 1)


@pytest.mark.parametrize("seed", [0, -1, 1.5, True])
def test_seed_must_be_a_positive_integer(seed):
    with pytest.raises(ValueError, match="seed"):
        mismatch_header(HEADER, seed)


def test_deck_holds_the_levels_settle_and_netlist():
    text, levels = deck_text(HEADER, Path("/x/cells.spice"), 1.2, 4)
    lines = text.splitlines()
    assert lines[0].startswith("biquad_psrr:")
    assert levels == pytest.approx((1.19, 1.21), rel=1e-6, abs=0)
    assert [line for line in lines if line.startswith("alterparam")] == ["alterparam vdd=1.19", "alterparam vdd=1.21"]
    assert ".param settle=24" in lines and ".include /x/cells.spice" in lines
    assert ".option seed=4" in lines and ".include biquad_supply.inc" not in text
    assert lines.index(".include /x/cells.spice") > lines.index(".option seed=4")


def test_levels_follow_the_corner_supply():
    _, levels = deck_text(HEADER, Path("cells.spice"), 1.08, 1, settle=3)
    assert levels == pytest.approx((1.07, 1.09), rel=1e-6, abs=0)


@pytest.mark.parametrize("body, says", [
    (["alterparam vdd=1.19"], "1 times"),
    (["alterparam vdd=1.19", "alterparam vdd=1.2x"], "not a number"),
    (["alterparam vdd=1.19", "alterparam vdd=1.22"], "steps vdd by 0.03"),
    (["alterparam vdd=1.21", "alterparam vdd=1.19"], "steps vdd by -0.02"),
])
def test_bad_alterparam_lines_fail(body, says):
    with pytest.raises(PsrrError, match=says):
        supply_levels(body, 1.2)


def test_missing_bench_fails(tmp_path):
    with pytest.raises(PsrrError, match="no bench"):
        deck_text(HEADER, Path("cells.spice"), 1.2, 1, bench=tmp_path / "nothere.sp")


# ============================================================================
# readings
# ============================================================================
def write_record(path, vdd=1.19, falls=25, vod=1e-3, vocm=VCM, ripple=0.0, supply_error=0.0):
    """A record with PH2E falling once a period, outputs steady apart from a step-to-step ripple."""
    step = 5e-9
    time = np.arange(0, FIRST + (falls - 0.5) * PERIOD, step)
    phase = ((time - FIRST) % PERIOD) < PERIOD / 2
    ph2e = np.where(phase, 0.0, vdd)
    sign = np.where(np.arange(len(time)) % 2, 1.0, -1.0)
    vod_wave = vod + ripple * sign
    rows = [" time v(outp) v(outm) v(xdut.ph2e) v(vdd)"]
    for t, d, p in zip(time, vod_wave, ph2e):
        rows.append(f" {t:.9e} {vocm + d / 2:.12e} {vocm - d / 2:.12e} {p:.6e} {vdd + supply_error:.12e}")
    path.write_text("\n".join(rows) + "\n")
    return path


def test_reading_at_the_fall_after_settle(tmp_path):
    level = read_level(write_record(tmp_path / "low.dat", falls=25), 1.19, VCM, 24)
    assert len(level.vod) == 25
    assert level.vod[-1] == pytest.approx(1e-3, abs=1e-12)


def test_one_fall_short_fails(tmp_path):
    path = write_record(tmp_path / "low.dat", falls=24)
    with pytest.raises(PsrrError, match="24 PH2E falls, the reading needs 25"):
        read_level(path, 1.19, VCM, 24)


def test_window_averages_the_step_ripple(tmp_path):
    level = read_level(write_record(tmp_path / "low.dat", falls=4, ripple=3e-6), 1.19, VCM, 3)
    assert abs(level.vod[-1] - 1e-3) < 0.5e-6


@pytest.mark.parametrize("error, fails", [(0.9e-6, False), (1.1e-6, True), (-1.1e-6, True)])
def test_supply_level_limit(tmp_path, error, fails):
    path = write_record(tmp_path / "low.dat", falls=3, supply_error=error)
    if fails:
        with pytest.raises(PsrrError, match="VDD runs"):
            read_level(path, 1.19, VCM, 2)
    else:
        read_level(path, 1.19, VCM, 2)


@pytest.mark.parametrize("vod, fails", [(0.0499, False), (0.0501, True), (-0.0501, True)])
def test_railed_output_limit(tmp_path, vod, fails):
    path = write_record(tmp_path / "low.dat", falls=3, vod=vod)
    if fails:
        with pytest.raises(PsrrError, match="apart at the reading"):
            read_level(path, 1.19, VCM, 2)
    else:
        read_level(path, 1.19, VCM, 2)


@pytest.mark.parametrize("offset, fails", [(0.0499, False), (0.0501, True), (-0.0501, True)])
def test_common_mode_limit(tmp_path, offset, fails):
    path = write_record(tmp_path / "low.dat", falls=3, vocm=VCM + offset)
    if fails:
        with pytest.raises(PsrrError, match="common mode"):
            read_level(path, 1.19, VCM, 2)
    else:
        read_level(path, 1.19, VCM, 2)


def test_missing_record_fails(tmp_path):
    with pytest.raises(ValueError, match="no data file"):
        read_level(tmp_path / "nothere.dat", 1.19, VCM, 2)


def test_garbled_record_fails():
    with pytest.raises(ValueError, match="not numeric"):
        read_level(CASES / "psrr_garbled.dat", 1.19, VCM, 2)


# ============================================================================
# rejection and worst seed
# ============================================================================
def levels(change):
    return Level(1.19, np.array([1e-3]), np.array([VCM])), Level(1.21, np.array([1e-3 + change]), np.array([VCM]))


def test_rejection_by_hand():
    # 20 mV over 20 uV is 1000, 60 dB; just over 20 uV falls under the row's 60 dB
    assert rejection_db(*levels(20e-6)) == pytest.approx(60.0, rel=1e-6, abs=0)
    assert rejection_db(*levels(-20e-6)) == pytest.approx(60.0, rel=1e-6, abs=0)
    assert rejection_db(*levels(20.02e-6)) < 60.0
    assert rejection_db(*levels(19.98e-6)) > 60.0


def test_no_change_fails():
    with pytest.raises(PsrrError, match="did not change"):
        rejection_db(*levels(0.0))


def test_falling_levels_fail():
    low, high = levels(1e-6)
    with pytest.raises(PsrrError, match="do not rise"):
        rejection_db(high, low)


@pytest.mark.parametrize("table", [{1: 70.0, 2: 65.0}, {1: 65.0, 2: 70.0}])
def test_lowest_in_both_orders(table):
    value, seed = lowest(table)
    assert value == 65.0 and table[seed] == 65.0


def test_lowest_of_five():
    assert lowest({1: 69.3, 2: 72.0, 3: 61.5, 4: 80.2, 5: 66.0}) == (61.5, 3)


@pytest.mark.parametrize("table, says", [({}, "no seed"), ({1: 70.0, 2: math.nan}, "seed 2"),
                                         ({1: "70"}, "seed 1")])
def test_lowest_of_bad_tables_fails(table, says):
    with pytest.raises(PsrrError, match=says):
        lowest(table)


# ============================================================================
# command
# ============================================================================
def test_command_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert biquad_psrr.main([]) == 1
    assert "FAIL SIGNOFF_HEADER" in capsys.readouterr().out


def test_command_with_a_missing_netlist_fails(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "psrr_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert biquad_psrr.main([]) == 1
    assert "no file" in capsys.readouterr().out


def test_repeated_seeds_fail(monkeypatch, capsys, tmp_path):
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "psrr_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert biquad_psrr.main(["--seeds", "1", "2", "1"]) == 1
    assert "repeat" in capsys.readouterr().out


def test_command_with_a_garbled_supply_fails(monkeypatch, capsys, tmp_path):
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "psrr_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2V")
    assert biquad_psrr.main([]) == 1
    assert "not a number" in capsys.readouterr().out

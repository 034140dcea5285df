# ============================================================================
# test_ota_checks.py      OTA operating point, hand values and parsers
# ============================================================================
import math
import random
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from matchcells.characterise import ota_checks, ota_point
from matchcells.characterise.benches import CORNERS, ChecksError, parse, read_values
from matchcells.characterise.ota_checks import (GAIN_BAND_DB, SIGMA_BAND, gain_check, hand_checks, monte_carlo_sigma,
                                                pelgrom, sigma_check)
from matchcells.characterise.ota_point import branch_units, pair_units
from matchcells.blocks.ota import Ota
from matchcells.primitives import CascodeMirror, CcPair

ROOT = Path(__file__).resolve().parent.parent
OTA = Ota()
DEVICES = ota_point.devices(OTA)
GROUPS = {"M1", "M2", "M3", "M4", "M5", "M6", "MA1", "MA2", "M9", "M10", "M7", "M8", "M0", "M0C",
          "ML1", "ML1C", "MR", "MRC", "MB", "MBC", "MCP"}

# The reference cascode sits between the mirror drain and the diode-tied gate,
# so its vds is the mirror's vgs less its vds, about 30 mV with the mirror in
# weak inversion.
TRIODE = {}

OUTPUT = """\
Note: No compatibility mode selected!
vcmfb               =  2.422951e-01
gm_m1               =  1.260740e-05 at=  4.745000e-06
a0_db = 8.085000e+01
"""


@pytest.fixture(scope="module")
def runs():
    # the op and the gain bench run side by side, so the module costs one gain run
    with ThreadPoolExecutor(max_workers=2) as pool:
        point = pool.submit(ota_point.operating_point, CORNERS["tt"], OTA)
        gain = pool.submit(ota_checks.dc_gain, CORNERS["tt"], OTA)
        return point.result(), gain.result()


@pytest.fixture(scope="module")
def point(runs):
    return runs[0]


@pytest.fixture(scope="module")
def hand(point):
    return {"gain_db": ota_checks.hand_gain(point)["unloaded_db"],
            "sigma_mv": 1e3 * ota_checks.hand_offset(point)["total"]}


def write_values(folder, gain_db=None, sigma_mv=None, garble=None):
    """A values.csv in the sign-off layout; None leaves the row out."""
    lines = ["row,where,value,unit,netlist", "dc_gain,slow,75.0,dB,schematic"]
    if gain_db is not None:
        lines.append(f"dc_gain,tt,{gain_db!r},dB,schematic")
    if sigma_mv is not None:
        mean = -0.1
        for value in (mean - 3 * sigma_mv, mean + 3 * sigma_mv):
            lines.append(f'offset_3sigma,"tt, 3sigma of 40 samples",{value!r},mV,schematic')
    if garble:
        lines.append(garble)
    path = folder / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


# ============================================================================
# operating point at tt
# ============================================================================
def test_every_group_is_probed():
    assert {device.label for device in DEVICES} == GROUPS


def test_operating_point_is_settled(point):
    assert abs(point.nodes["vocm"] - point.nodes["vocm_prior"]) < 0.003
    assert abs(point.nodes["vod"]) < 1e-4


def saturation_case(device):
    marks = [pytest.mark.xfail(reason=TRIODE[device.label], strict=True)] if device.label in TRIODE else []
    return pytest.param(device.label, marks=marks, id=device.label)


@pytest.mark.parametrize("label", [saturation_case(device) for device in DEVICES])
def test_device_is_saturated(point, label):
    row = point[label]
    assert row.margin > 0, f"{label}: vds {abs(row.vds):.3f} V, vdss {abs(row.vdss):.3f} V"


def test_hand_gain_agrees_with_gain_bench(runs, hand):
    _, gain = runs
    check = ota_checks.gain_check(hand["gain_db"], gain["gain_db"])
    assert check.passed, check.line()


# ============================================================================
# gain and offset checks against a values.csv
# ============================================================================
@pytest.mark.parametrize("offset, passed", [(GAIN_BAND_DB - 0.1, True), (0.1 - GAIN_BAND_DB, True),
                                            (GAIN_BAND_DB + 0.1, False), (-0.1 - GAIN_BAND_DB, False)])
def test_gain_band(tmp_path, point, hand, offset, passed):
    measured = hand["gain_db"] + offset
    path = write_values(tmp_path, gain_db=measured, sigma_mv=hand["sigma_mv"])
    gain, sigma = hand_checks(point, path)
    assert gain.passed is passed
    assert sigma.passed


@pytest.mark.parametrize("error, passed", [(SIGMA_BAND - 0.01, True), (0.01 - SIGMA_BAND, True),
                                           (SIGMA_BAND + 0.01, False), (-0.01 - SIGMA_BAND, False)])
def test_sigma_band(tmp_path, point, hand, error, passed):
    monte_carlo = hand["sigma_mv"] / (1 + error)
    path = write_values(tmp_path, gain_db=hand["gain_db"], sigma_mv=monte_carlo)
    gain, sigma = hand_checks(point, path)
    assert gain.passed
    assert sigma.passed is passed


@pytest.mark.parametrize("case", ["missing file", "no dc_gain", "no offset_3sigma", "garbled number"])
def test_bad_values_fail(tmp_path, point, hand, monkeypatch, case):
    if case == "missing file":
        path = tmp_path / "values.csv"
    elif case == "no dc_gain":
        path = write_values(tmp_path, sigma_mv=hand["sigma_mv"])
    elif case == "no offset_3sigma":
        path = write_values(tmp_path, gain_db=hand["gain_db"])
    else:
        path = write_values(tmp_path, hand["gain_db"], hand["sigma_mv"],
                            "offset_samples,tt sample 1,0.4x1,mV,schematic")
    with pytest.raises(ChecksError):
        hand_checks(point, path)
    monkeypatch.setattr(ota_checks, "operating_point", lambda *args, **options: point)
    assert ota_checks.main(["hand", "--values", str(path)]) == 1


def test_command_passes_on_good_values(tmp_path, point, hand, monkeypatch, capsys):
    monkeypatch.setattr(ota_checks, "operating_point", lambda *args, **options: point)
    path = write_values(tmp_path, gain_db=hand["gain_db"] + 1, sigma_mv=hand["sigma_mv"] * 1.1)
    assert ota_checks.main(["hand", "--values", str(path)]) == 0
    assert "dc_gain" in capsys.readouterr().out


# limits of the checks themselves
@pytest.mark.parametrize("hand_db, measured_db, passed", [
    (70.0,  74.0,  True),
    (74.0,  70.0,  True),
    (70.0,  74.01, False),
    (74.01, 70.0,  False),
], ids=["at-band", "at-band-swapped", "past", "past-swapped"])
def test_gain_check_at_band(hand_db, measured_db, passed):
    assert GAIN_BAND_DB == 4.0
    assert gain_check(hand_db, measured_db).passed is passed


# 10 mV and 30 % give exactly 3 mV in binary, so the cases sit on the band itself
@pytest.mark.parametrize("hand_mv, passed", [(13.0, True), (7.0, True), (13.01, False), (6.99, False)],
                         ids=["at-band-over", "at-band-under", "past-over", "past-under"])
def test_sigma_check_at_band(hand_mv, passed):
    assert abs(13.0 - 10.0) == SIGMA_BAND * 10.0 == abs(7.0 - 10.0)
    assert sigma_check(hand_mv, 10.0).passed is passed


@pytest.mark.parametrize("count", [1, 3])
def test_offset_rows_must_be_two(tmp_path, count):
    path = write_values(tmp_path, gain_db=80.0, sigma_mv=1.0)
    rows = read_values(path)
    assert monte_carlo_sigma(rows) == pytest.approx(1.0, rel=1e-12, abs=0)
    rows["offset_3sigma"] = (rows["offset_3sigma"] * 2)[:count]
    with pytest.raises(ChecksError, match=f"holds {count} offset_3sigma rows, not two"):
        monte_carlo_sigma(rows)


def test_gain_row_must_be_one(tmp_path):
    path = write_values(tmp_path, gain_db=80.0, sigma_mv=1.0, garble="dc_gain,tt,81.0,dB,schematic")
    with pytest.raises(ChecksError, match="holds 2 dc_gain rows at tt, not one"):
        ota_checks.measured_gain(read_values(path))


@pytest.mark.parametrize("value", ["nan", "inf", "-inf", "NaN"])
def test_values_must_be_finite(tmp_path, value):
    line = f"offset_samples,tt sample 1,{value},mV,schematic"
    path = write_values(tmp_path, gain_db=80.0, sigma_mv=1.0, garble=line)
    with pytest.raises(ChecksError, match="is not finite"):
        read_values(path)


# hand command exit status
def made_up_point():
    """A tt operating point from round figures, standing in for the op run."""
    unit = {"ids": 1e-5, "vds": 0.3, "vdss": 0.1, "gm": 1e-4, "gds": 1e-7}
    figures = {f"{quantity}_{device.label.lower()}": value
               for device in DEVICES for quantity, value in unit.items()}
    return ota_point.OperatingPoint(CORNERS["tt"], ota_point.rows_from(DEVICES, figures), {}, 0.0, OTA)


@pytest.mark.parametrize("gain_off, sigma_off, status", [
    (0.0,                0.0,              0),
    (GAIN_BAND_DB + 1,   0.0,              1),
    (-GAIN_BAND_DB - 1,  0.0,              1),
    (0.0,                SIGMA_BAND + 0.1, 1),
    (0.0,                -SIGMA_BAND - 0.1, 1),
], ids=["both-pass", "gain-high", "gain-low", "sigma-high", "sigma-low"])
def test_hand_command_status(tmp_path, monkeypatch, capsys, gain_off, sigma_off, status):
    point = made_up_point()
    monkeypatch.setattr(ota_checks, "operating_point", lambda *args, **options: point)
    gain_db = ota_checks.hand_gain(point)["unloaded_db"]
    sigma_mv = 1e3 * ota_checks.hand_offset(point)["total"]
    path = write_values(tmp_path, gain_db=gain_db + gain_off, sigma_mv=sigma_mv / (1 + sigma_off))

    assert ota_checks.main(["hand", "--values", str(path)]) == status
    verdicts = [line.split()[-1] for line in capsys.readouterr().out.splitlines()
                if line.startswith(("dc_gain", "offset_sigma"))]
    assert verdicts == ["pass" if gain_off == 0 else "FAIL", "pass" if sigma_off == 0 else "FAIL"]


def bad_values(folder, case):
    """A values file that the hand command must refuse, and a fragment of its message."""
    path = folder / "values.csv"
    good = ["row,where,value,unit,netlist", "dc_gain,tt,80.0,dB,schematic",
            'offset_3sigma,"tt, 3sigma of 40 samples",-3.1,mV,schematic',
            'offset_3sigma,"tt, 3sigma of 40 samples",2.9,mV,schematic']
    if case == "missing":
        return path, "cannot read"
    if case == "folder":
        path.mkdir()
        return path, "cannot read"
    if case == "binary":
        path.write_bytes(random.Random(1).randbytes(4096))
        return path, "is not UTF-8 text"
    if case == "nul":
        path.write_bytes("\n".join(good).encode() + b"\n\0\0\0\n")
        return path, "NUL bytes"
    edits = {
        "empty":         ([], "the header must hold row, where and value"),
        "no header":     (good[1:], "the header must hold row, where and value"),
        "no dc_gain":    ([good[0]] + good[2:], "holds 0 dc_gain rows at tt, not one"),
        "no offset":     (good[:2], "holds 0 offset_3sigma rows, not two"),
        "one offset":    (good[:3], "holds 1 offset_3sigma rows, not two"),
        "short row":     (good + ["offset_samples,tt sample 1,0.4,mV"], "line 5: 4 fields under a header of 5"),
        "long row":      (good + ["dc_gain,slow,75.0,dB,schematic,extra"], "line 5: 6 fields under a header of 5"),
        "unquoted":      (good + ["offset_3sigma,tt, 3sigma,0.4,mV,schematic"], "line 5: 6 fields"),
        "bad quoting":   (good + ['dc_gain,"slow"x,75.0,dB,schematic'], "line 5: "),
        "garbled":       (good + ["offset_samples,tt sample 1,0.4x1,mV,schematic"], "is not a number"),
        "not finite":    (good + ["offset_samples,tt sample 1,nan,mV,schematic"], "is not finite"),
    }
    lines, message = edits[case]
    path.write_text("".join(line + "\n" for line in lines))
    return path, message


BAD_VALUES = ["missing", "folder", "binary", "nul", "empty", "no header", "no dc_gain", "no offset", "one offset",
              "short row", "long row", "unquoted", "bad quoting", "garbled", "not finite"]


@pytest.mark.parametrize("case", BAD_VALUES)
def test_hand_command_refuses_values_before_simulating(tmp_path, monkeypatch, capsys, case):
    def simulation(*args, **options):
        raise AssertionError("a simulation started before the values file was checked")

    monkeypatch.setattr(ota_checks, "simulate", simulation)
    monkeypatch.setattr(ota_checks, "operating_point", simulation)
    path, message = bad_values(tmp_path, case)
    assert ota_checks.main(["hand", "--values", str(path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1 and lines[0].startswith("FAIL "), lines
    assert message in lines[0]


def test_good_values_reach_the_simulation(tmp_path, monkeypatch, capsys):
    path = write_values(tmp_path, gain_db=80.0, sigma_mv=1.0)
    calls = []

    def operating_point(*args, **options):
        calls.append(args)
        raise ChecksError("stopped at the op run")

    monkeypatch.setattr(ota_checks, "operating_point", operating_point)
    assert ota_checks.main(["hand", "--values", str(path)]) == 1
    assert len(calls) == 1
    assert capsys.readouterr().out == "FAIL stopped at the op run\n"


def test_hand_command_line_refuses_binary_values(tmp_path):
    path, _ = bad_values(tmp_path, "binary")
    result = subprocess.run([sys.executable, "-m", "matchcells.characterise.ota_checks", "hand", "--values", str(path)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stderr == ""
    assert result.stdout.startswith("FAIL ") and "is not UTF-8 text" in result.stdout


def test_make_check_hand_fails(tmp_path):
    # A short settle keeps the op run to a few seconds, and 20 dB fails at any settle.
    folder = tmp_path / "signoff" / "matchcells" / "spec"
    folder.mkdir(parents=True)
    write_values(folder, gain_db=20.0, sigma_mv=1.0)
    result = subprocess.run(["make", "-s", "-C", str(ROOT), "-o", ".venv/.installed", "check-hand",
                             f"BUILD={tmp_path}", f"PYTHON={sys.executable}", "HAND_OPTIONS=--periods 2"],
                            capture_output=True, text=True)
    gain = [line for line in result.stdout.splitlines() if line.startswith("dc_gain")]
    assert result.returncode != 0, result.stdout + result.stderr
    assert len(gain) == 1 and gain[0].endswith("FAIL"), result.stdout


# ============================================================================
# ngspice output parser
# ============================================================================
def test_parser_reads_figures():
    assert parse(OUTPUT, ["vcmfb", "gm_m1", "a0_db"]) == {"vcmfb": 2.422951e-01, "gm_m1": 1.260740e-05,
                                                          "a0_db": 8.085e+01}


@pytest.mark.parametrize("text", [
    OUTPUT.replace("a0_db = 8.085000e+01\n", ""),
    OUTPUT.replace("8.085000e+01", "8.08.5e+01"),
    OUTPUT.replace("8.085000e+01", "failed"),
    OUTPUT.replace("8.085000e+01", "nan"),
    OUTPUT + "a0_db = 8.085000e+01\n",
    OUTPUT + "Error: measure  gm_m3  find(AT) : out of interval\n",
], ids=["missing", "garbled", "failed", "nan", "twice", "error line"])
def test_parser_rejects(text):
    with pytest.raises(ChecksError):
        parse(text, ["vcmfb", "gm_m1", "a0_db"])


# ============================================================================
# unit counts
# ============================================================================
def block(netlist, name):
    match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends {re.escape(name)}$", netlist, re.M | re.S)
    assert match, name
    return match.group(0)


def count(text, prefix):
    return len(re.findall(rf"^{prefix}\d+ ", text, re.M))


@pytest.mark.parametrize("pair", [OTA.pair, CcPair(kind="nmos", w=1.0, l=0.5, fingers=12, pattern="1d")],
                         ids=["ota", "made-up"])
def test_pair_units_match_netlist(pair):
    text = block(pair.netlist(), pair.name)
    assert pair_units(pair) == count(text, "XMA") == count(text, "XMB")


@pytest.mark.parametrize("mirror", [OTA.folding, CascodeMirror(ratios=(3, 1, 2))], ids=["ota", "made-up"])
def test_branch_units_match_netlist(mirror):
    text = block(mirror.netlist(), mirror.name)
    for branch in range(len(mirror.ratios)):
        assert branch_units(mirror, branch) == count(text, f"XMM{branch}_") == count(text, f"XMC{branch}_")


def test_totals_scale_with_netlist_count():
    netlist = OTA.netlist()
    figures = {f"{quantity}_{device.label.lower()}": 1.0 for device in DEVICES for quantity in ota_point.QUANTITIES}
    rows = ota_point.rows_from(DEVICES, figures)
    pair_text = block(netlist, OTA.pair.name)
    fold_text = block(netlist, OTA.folding.name)
    assert rows["M1"].gm == rows["M1"].gds == rows["M1"].ids == count(pair_text, "XMA")
    assert rows["M3"].gm == rows["M3"].ids == count(fold_text, "XMM0_")
    assert rows["M5"].gds == count(fold_text, "XMC0_")


# ============================================================================
# Pelgrom hand value
# ============================================================================
def test_pelgrom_pair_of_areas():
    # 3.9 mV um over 12 um^2 and 48 um^2: 3.9 * sqrt(1/12 + 1/48) = 1.2587 mV
    assert pelgrom(0.0039, 12.0, 48.0) == pytest.approx(0.0039 * math.sqrt(1 / 12 + 1 / 48), rel=1e-12, abs=0)
    assert pelgrom(0.0039, 12.0, 48.0) == pytest.approx(1.2587e-3, rel=1e-4, abs=0)
    assert pelgrom(0.0022, 16.0) == pytest.approx(0.55e-3, rel=1e-12, abs=0)
    assert pelgrom(0.0022, 16.0, 16.0) == pytest.approx(math.sqrt(2) * 0.55e-3, rel=1e-12, abs=0)


def test_mismatch_file_is_read(tmp_path):
    (tmp_path / ota_checks.MISMATCH_FILE).write_text(".param sg13g2_lv_nmos_delvto_mm  = 0.005\n"
                                                     ".param sg13g2_lv_pmos_delvto_mm = 0.003\n")
    assert ota_checks.mismatch_params(tmp_path) == {"nmos": 0.005, "pmos": 0.003}
    (tmp_path / ota_checks.MISMATCH_FILE).write_text(".param sg13g2_lv_nmos_delvto_mm = 0.005\n")
    with pytest.raises(ChecksError):
        ota_checks.mismatch_params(tmp_path)


def test_offset_terms(point):
    coefficients = {"nmos": 0.004, "pmos": 0.002}
    terms = ota_checks.hand_offset(point, coefficients)
    pair = point["M1"].device
    assert terms["input pair M1/M2"] == pytest.approx(0.002 * math.sqrt(2 / pair.area), rel=1e-12, abs=0)
    parts = [value for name, value in terms.items() if name != "total"]
    assert terms["total"] == pytest.approx(math.sqrt(sum(value ** 2 for value in parts)), rel=1e-12, abs=0)

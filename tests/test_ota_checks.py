# ============================================================================
# test_ota_checks.py      OTA operating point, hand values and parsers
# ============================================================================
import math
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from matchcells.analysis import ota_checks
from matchcells.analysis.ota_checks import (CORNERS, GAIN_BAND_DB, SIGMA_BAND, ChecksError, branch_units,
                                            hand_checks, pair_units, parse, pelgrom)
from matchcells.blocks.ota import Ota
from matchcells.primitives import CascodeMirror, CcPair

OTA = Ota()
DEVICES = ota_checks.devices(OTA)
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
        point = pool.submit(ota_checks.operating_point, CORNERS["tt"], OTA)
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
    figures = {f"{quantity}_{device.label.lower()}": 1.0 for device in DEVICES for quantity in ota_checks.QUANTITIES}
    rows = ota_checks.rows_from(DEVICES, figures)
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
    assert pelgrom(0.0039, 12.0, 48.0) == pytest.approx(0.0039 * math.sqrt(1 / 12 + 1 / 48), rel=1e-12)
    assert pelgrom(0.0039, 12.0, 48.0) == pytest.approx(1.2587e-3, rel=1e-4)
    assert pelgrom(0.0022, 16.0) == pytest.approx(0.55e-3, rel=1e-12)
    assert pelgrom(0.0022, 16.0, 16.0) == pytest.approx(math.sqrt(2) * 0.55e-3, rel=1e-12)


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
    assert terms["input pair M1/M2"] == pytest.approx(0.002 * math.sqrt(2 / pair.area), rel=1e-12)
    parts = [value for name, value in terms.items() if name != "total"]
    assert terms["total"] == pytest.approx(math.sqrt(sum(value ** 2 for value in parts)), rel=1e-12)

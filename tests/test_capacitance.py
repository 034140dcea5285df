# ============================================================================
# test_capacitance.py     cap array group capacitance in ngspice
# ============================================================================
import re
import shutil

import pytest

from matchcells.characterise.capacitance import (CORNER_FILE, MODEL_FILE, CapacitanceError, hand_values,
                                             kit_figures, measure, parse)
from matchcells.catalog import cells
from matchcells.primitives import CapArray
from matchcells.tech import get_tech

ARRAY = next(cell for cell in cells() if isinstance(cell, CapArray) and len(cell.groups) == 3)

# hand calculation of one 6 um unit: 1.5 fF/um^2 * 36 um^2 + 0.04 fF/um * 24 um = 54.96 fF
AREA_F = 1.5e-15
PERIMETER_F = 0.04e-15
UNIT_F = AREA_F * 6 * 6 + PERIMETER_F * 2 * (6 + 6)


@pytest.fixture(scope="module")
def measured():
    return measure(ARRAY)


# ============================================================================
# catalogued six-group array
# ============================================================================
def test_hand_value():
    assert ARRAY.unit == 6.0
    assert UNIT_F == pytest.approx(54.96e-15, rel=1e-12, abs=0)
    assert kit_figures() == {"CJ":   pytest.approx(AREA_F, rel=1e-12, abs=0),
                             "CJSW": pytest.approx(PERIMETER_F, rel=1e-12, abs=0)}
    hand = hand_values(ARRAY)
    for group, count in zip(ARRAY.group_names(), ARRAY.group_counts()):
        assert hand[group] == pytest.approx(count * UNIT_F, rel=1e-12, abs=0), group


def test_groups_measure_count_units(measured):
    assert list(measured) == ARRAY.group_names() == ["CAP", "CAM", "CBP", "CBM", "CCP", "CCM"]
    for group, count in zip(ARRAY.group_names(), ARRAY.group_counts()):
        assert measured[group] == pytest.approx(count * UNIT_F, rel=0.005, abs=0), group


def test_netlist_text_measures_alike(measured):
    alone = measure(ARRAY.netlist(), ARRAY.ports, groups=["CCM"])
    assert alone == {"CCM": pytest.approx(measured["CCM"], rel=1e-9, abs=0)}


def test_doubled_count_doubles():
    values = measure(CapArray(unit=6.0, groups=(("CA", 8), ("CB", 4))), groups=["CAP", "CBM"])
    assert values["CAP"] / values["CBM"] == pytest.approx(2, rel=0.005, abs=0)


@pytest.mark.parametrize("group", ["CX", "CAP_T", "CAP_B", "CA", "VSS"])
def test_absent_group(group):
    with pytest.raises(CapacitanceError, match="no group"):
        measure(ARRAY, groups=[group])


# ============================================================================
# failures
# ============================================================================
CURRENT = "im_1 = -1.38129545793e-06"


def test_parse():
    values = parse(f"No. of Data Rows : 1\n{CURRENT}\nim_2 = -2.76259091586e-06\n", ["CP", "CM"])
    assert values == {"CP": pytest.approx(219.84e-15, rel=1e-9, abs=0),
                      "CM": pytest.approx(439.68e-15, rel=1e-9, abs=0)}


@pytest.mark.parametrize("output, words", [
    (f"{CURRENT}\nim_2 = -1.38e-06,x\n",         "cannot parse"),
    (f"{CURRENT}\nim_2 =\n",                      "cannot parse"),
    (f"{CURRENT}\nim_2 -1.38e-06\n",              "cannot parse"),
    (f"{CURRENT}\nim_two = -1.38e-06\n",          "cannot parse"),
    (f"{CURRENT}\n",                              "no figure for group CM"),
    ("",                                          "no figure for group CP"),
    (f"{CURRENT}\n{CURRENT}\nim_2 = -1e-06\n",    "twice"),
    (f"{CURRENT}\nim_2 = 0\n",                    "not a capacitance"),
    (f"{CURRENT}\nim_2 = 1.38e-06\n",             "not a capacitance"),
    (f"{CURRENT}\nim_2 = nan\n",                  "not a capacitance"),
], ids=["garbled", "empty", "no-equals", "name", "missing", "nothing", "twice", "zero", "negative", "nan"])
def test_parse_rejects(output, words):
    with pytest.raises(CapacitanceError, match=words):
        parse(output, ["CP", "CM"])


def test_failed_run():
    netlist = ARRAY.netlist().replace(" cap_cmim ", " nomodel ")
    with pytest.raises(CapacitanceError, match="ngspice failed"):
        measure(netlist, ARRAY.ports)


def fake_ngspice(tmp_path, script):
    path = tmp_path / "ngspice"
    path.write_text(f"#!/bin/sh\n{script}\n")
    path.chmod(0o755)
    return str(path)


@pytest.mark.parametrize("script, words", [
    ('echo "Error: no such vector"; exit 0',  "ngspice failed"),
    ("exit 1",                                "ngspice failed"),
    ('echo "No. of Data Rows : 1"; exit 0',   "no figure"),
], ids=["error-line", "exit", "silent"])
def test_failed_ngspice(tmp_path, script, words):
    with pytest.raises(CapacitanceError, match=words):
        measure(ARRAY, groups=["CAP"], ngspice=fake_ngspice(tmp_path, script))


def test_ngspice_missing(tmp_path):
    with pytest.raises(CapacitanceError, match="not found"):
        measure(ARRAY, groups=["CAP"], ngspice=str(tmp_path / "ngspice"))


def test_spiceinit_missing(tmp_path):
    with pytest.raises(CapacitanceError, match="set-up file"):
        measure(ARRAY, groups=["CAP"], spiceinit=tmp_path / ".spiceinit")


# kit model lines
@pytest.mark.parametrize("name, pattern, replacement, words", [
    (MODEL_FILE,  r"\.model cmim_core",     ".model cmim_other",   "no .model cmim_core"),
    (MODEL_FILE,  r"CJSW=\S+?\)",           ")",                   "no CJSW"),
    (MODEL_FILE,  r"CJSW=40E-18",           "CJSW=4x0",            "not a number"),
    (MODEL_FILE,  r"CJ=cap_carea",          "CJ=cap_nothing",      "CJ=cap_nothing is not a parameter"),
    (CORNER_FILE, r"\.LIB cap_typ\n",       ".LIB cap_other\n",    "no .LIB cap_typ"),
    (CORNER_FILE, r"\.param cap_carea",     ".param cap_other",    "not a parameter of cap_typ"),
], ids=["model", "cjsw", "cjsw-number", "cj-param", "corner", "carea"])
def test_kit_lines_missing(tmp_path, name, pattern, replacement, words):
    models = get_tech().models
    for file in (MODEL_FILE, CORNER_FILE):
        shutil.copy(models / file, tmp_path / file)
    text = (tmp_path / name).read_text()
    changed = re.sub(pattern, replacement, text, count=1, flags=re.IGNORECASE)
    assert changed != text
    (tmp_path / name).write_text(changed)
    with pytest.raises(CapacitanceError, match=re.escape(words)):
        hand_values(ARRAY, models=tmp_path)


def test_kit_file_missing(tmp_path):
    with pytest.raises(CapacitanceError, match=f"cannot read kit model file .*{MODEL_FILE}"):
        kit_figures(tmp_path)

# ============================================================================
# test_sizing.py          gm/ID tables, sizing and an ngspice check
# ============================================================================
import math
import re
from dataclasses import replace

import pytest

from matchcells.sizing import gmid, size
from matchcells.sizing.gmid import TableError

HEADER = ",".join(gmid.COLUMNS)
COMMENT = f"# test.csv, {{count}} rows. Written by {gmid.SOURCE}, must not be edited."

OP_DECK = """sizing check
.lib cornerMOSlv.lib mos_tt
.temp 27
X1 d g s b {model} w={width:g}u l={length:g}u ng={fingers}
VS s 0 {rail:g}
VB b 0 {rail:g}
VD d s {vds:g}
VG g s {vgs:.6f}
.control
op
print @n.x1.n{model}[gm] @n.x1.n{model}[ids]
.endc
.end
"""


def csv_text(rows, header=HEADER):
    lines = [COMMENT.format(count=len(rows)), header]
    lines += [",".join(f"{value:g}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def rows_from(vgs, gm_id, density):
    return [(1.0, 0.6, v, i, g, g * i, i / 50, 0.3, 0.1) for v, g, i in zip(vgs, gm_id, density)]


def numbers(text):
    lines = text.splitlines()
    return lines[:2], [[float(field) for field in line.split(",")] for line in lines[2:]]


# committed tables
@pytest.fixture(scope="module")
def fresh_tables(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tables")
    assert gmid.main([str(folder)]) == 0
    return folder


def test_committed_tables_are_the_generated_set(fresh_tables):
    committed = sorted(path.name for path in gmid.TABLES.glob("*.csv"))
    assert committed == sorted(path.name for path in fresh_tables.glob("*.csv"))
    assert len(committed) == len(gmid.MOS_MODELS) * len(gmid.CONDITIONS)


@pytest.mark.parametrize("name", [gmid.table_name(kind, condition)
                                  for kind in ("nmos", "pmos") for condition in ("tt", "slow", "fast")])
def test_committed_table_equals_generator_output(fresh_tables, name):
    committed_head, committed = numbers((gmid.TABLES / name).read_text())
    fresh_head, fresh = numbers((fresh_tables / name).read_text())
    assert committed_head == fresh_head
    assert len(committed) == len(fresh)
    for number, (old, new) in enumerate(zip(committed, fresh), start=3):
        assert new == pytest.approx(old, rel=1e-6, abs=1e-30), f"{name} line {number}"


def test_tables_hold_only_the_asked_gm_id_span():
    for kind in ("nmos", "pmos"):
        for condition in gmid.CONDITIONS:
            loaded = gmid.table(kind, condition)
            assert loaded.lengths_um == list(gmid.LENGTHS_UM)
            assert loaded.vds_v == list(gmid.VDS_V)
            for curve in loaded.curves.values():
                branch = curve.branch()
                assert branch.gm_id_per_v.min() < gmid.GMID_MIN
                assert curve.gm_id_per_v.min() > 2
                assert curve.gm_id_per_v.max() < 32


# sized devices in ngspice
def simulated(sizing):
    model = gmid.MOS_MODELS[sizing.kind]
    sign = -1 if sizing.kind == "pmos" else 1
    rail = gmid.PMOS_RAIL_V if sizing.kind == "pmos" else 0
    deck = OP_DECK.format(model=model, width=sizing.width_um, length=sizing.length_um,
                          fingers=sizing.fingers, rail=rail, vds=sign * sizing.vds_v, vgs=sign * sizing.vgs_v)
    log, _ = gmid.run_deck(deck)
    printed = dict(re.findall(r"^\s*@n\.x1\.n\w+\[(\w+)\]\s*=\s*(\S+)", log, re.MULTILINE))
    return float(printed["gm"]), float(printed["ids"])


@pytest.mark.parametrize("kind, length_um, gm_id, current_a", [("pmos", 1.0, 20, 8e-6),
                                                                ("nmos", 2.0, 18, 16e-6)])
def test_sized_device_gives_its_target_gm(kind, length_um, gm_id, current_a):
    sizing = size.width_for(kind, length_um, gm_id, current_a)
    gm, ids = simulated(sizing)
    target = gm_id * current_a
    assert gm == pytest.approx(target, rel=0.03, abs=0), (
        f"{kind} L={length_um}u W={sizing.width_um}u VGS={sizing.vgs_v:.4f} V: gm {gm:.4e} S, "
        f"target {target:.4e} S")
    assert ids == pytest.approx(current_a, rel=0.03, abs=0)


# sizing results
def test_width_is_whole_fingers_on_the_grid():
    sizing = size.width_for("pmos", 1.0, 20, 8e-6)
    assert sizing.width_um == pytest.approx(sizing.fingers * sizing.finger_um)
    assert round(sizing.width_um * 1000) % 5 == 0
    assert sizing.gm_id >= 20
    assert sizing.width_um * sizing.id_a_per_um == pytest.approx(8e-6, rel=1e-6, abs=0)
    assert sizing.gm_s == pytest.approx(sizing.gm_id * 8e-6, rel=1e-6, abs=0)
    assert 0 < sizing.vdsat_v < sizing.vgs_v
    assert sizing.gds_s > 0


def test_reverse_look_up_returns_the_target():
    branch = size.curve_for("nmos", 2.0, "tt", 0.6)
    target = size.point_at_gm_id(branch, 18)
    exact_um = 16e-6 / target.id_a_per_um
    point = size.operating_point("nmos", 2.0, exact_um, 16e-6)
    assert point.gm_id == pytest.approx(18, rel=1e-9)
    assert point.vgs_v == pytest.approx(target.vgs_v, rel=1e-9)
    assert point.gm_s == pytest.approx(18 * 16e-6, rel=1e-9, abs=0)


def test_saturation_voltage_gives_estimate_and_model_value():
    estimate = size.saturation_voltage("pmos", 1.0, 20)
    assert estimate.estimate_v == pytest.approx(0.1)
    assert 0.05 < estimate.table_v < 0.3


def test_widest_picks_the_larger_width_in_either_order():
    base = size.width_for("nmos", 1.0, 15, 10e-6)
    narrow = replace(base, width_um=10.0, condition="tt")
    wide = replace(base, width_um=12.0, condition="slow")
    assert size.widest([narrow, wide]) is wide
    assert size.widest([wide, narrow]) is wide
    with pytest.raises(ValueError, match="sizings"):
        size.widest([])


def test_width_over_conditions_is_the_largest_of_the_three():
    each = [size.width_for("pmos", 1.0, 18, 8e-6, condition) for condition in gmid.CONDITIONS]
    widest = size.width_over_conditions("pmos", 1.0, 18, 8e-6)
    assert len({sizing.width_um for sizing in each}) > 1
    assert widest.width_um == max(sizing.width_um for sizing in each)
    reordered = size.width_over_conditions("pmos", 1.0, 18, 8e-6, conditions=("fast", "slow", "tt"))
    assert reordered.width_um == widest.width_um


# right side of a curve
def test_branch_skips_the_leakage_side_of_a_real_curve():
    curve = gmid.table("pmos", "fast").curve(2.0, 0.6)
    assert curve.vgs_v[0] == 0 and curve.gm_id_per_v[0] < 25
    point = size.point_at_gm_id(curve.branch(), curve.gm_id_per_v[0])
    assert point.vgs_v > 0.3


def test_interpolation_picks_the_right_side(tmp_path):
    vgs = [0.01 * step for step in range(10)]
    gm_id = [10, 20, 25, 22, 18, 14, 10, 7, 5, 3]
    density = [1e-9 * 2 ** step for step in range(10)]
    path = tmp_path / "bump.csv"
    path.write_text(csv_text(rows_from(vgs, gm_id, density)))
    branch = gmid.load_table(path).curve(1.0, 0.6).branch()
    assert size.point_at_gm_id(branch, 20).vgs_v == pytest.approx(0.035)
    assert size.point_at_gm_id(branch, 10).vgs_v == pytest.approx(0.06)


def test_branch_stops_at_a_gap_in_vgs(tmp_path):
    vgs = [0.0, 0.01, 0.05, 0.06, 0.07, 0.08]
    gm_id = [27.0, 27.5, 27.2, 20, 10, 3]
    density = [1e-9, 2e-9, 1e-8, 3e-8, 1e-7, 1e-6]
    path = tmp_path / "gap.csv"
    path.write_text(csv_text(rows_from(vgs, gm_id, density)))
    branch = gmid.load_table(path).curve(1.0, 0.6).branch()
    assert list(branch.vgs_v) == vgs[2:]
    with pytest.raises(ValueError, match=r"gm_id=27.4 is over the table maximum 27.200"):
        size.point_at_gm_id(branch, 27.4)


def test_missing_vdsat_column_gives_none(tmp_path):
    header = ",".join(name for name in gmid.COLUMNS if name != "vdsat_v")
    rows = [row[:-1] for row in rows_from([0.0, 0.01, 0.02], [20, 10, 5], [1e-8, 1e-7, 1e-6])]
    path = tmp_path / "plain.csv"
    path.write_text(csv_text(rows, header))
    point = size.point_at_gm_id(gmid.load_table(path).curve(1.0, 0.6).branch(), 15)
    assert point.vdsat_v is None
    assert point.vgs_v == pytest.approx(0.005)


# out-of-range and garbled requests
@pytest.mark.parametrize("change, message", [
    ({"gm_id": 35}, r"gm_id=35 is over the table maximum 28\.\d+"),
    ({"gm_id": 1}, r"gm_id=1 is under the table minimum 2\.\d+"),
    ({"gm_id": 27, "condition": "slow"}, r"gm_id=27 is over the table maximum 26\.\d+"),
    ({"current_a": -8e-6}, r"current_a=-8e-06 is not above its bound 0"),
    ({"current_a": 0}, r"current_a=0 is not above its bound 0"),
    ({"length_um": 0.7}, r"length_um=0\.7 is not a table length in um \(0\.5, 1, 2\)"),
    ({"condition": "typical"}, r"condition='typical' is not one of \['fast', 'slow', 'tt'\]"),
    ({"kind": "resistor"}, r"kind='resistor' is not one of \['nmos', 'pmos'\]"),
    ({"finger_um": 4.0}, r"finger_um=4\.0 is not a table finger width in um \(2\)"),
    ({"vds_v": 0.3}, r"vds_v=0\.3 is not a table drain bias in V \(0\.15, 0\.6\)"),
    ({"gm_id": "20"}, r"gm_id='20' is not a number"),
    ({"current_a": "8u"}, r"current_a='8u' is not a number"),
    ({"length_um": True}, r"length_um=True is not a number"),
    ({"gm_id": math.nan}, r"gm_id=nan is not a finite number"),
])
def test_bad_request_raises(change, message):
    request = {"kind": "pmos", "length_um": 1.0, "gm_id": 20, "current_a": 8e-6, "condition": "tt",
               "finger_um": 2.0, "vds_v": 0.6}
    request.update(change)
    with pytest.raises(ValueError, match=message):
        size.width_for(**request)


@pytest.mark.parametrize("width_um, current_a, message", [
    (1.0, 8e-3, r"current density 0\.008 A/um is over the table maximum"),
    (1e4, 1e-9, r"current density 1e-13 A/um is under the table minimum"),
    (-1.0, 8e-6, r"width_um=-1\.0 is not above its bound 0"),
    ("40", 8e-6, r"width_um='40' is not a number"),
])
def test_bad_reverse_request_raises(width_um, current_a, message):
    with pytest.raises(ValueError, match=message):
        size.operating_point("pmos", 1.0, width_um, current_a)


# damaged tables
def damaged(text, how):
    lines = text.splitlines(keepends=True)
    if how == "short":
        return "".join(lines[:-5])
    if how == "cut":
        return text[:len(text) // 2]
    if how == "garbled":
        lines[10] = lines[10].replace(",", ",x", 1)
        return "".join(lines)
    if how == "header":
        lines[1] = lines[1].replace("gm_id_per_v", "gmid")
        return "".join(lines)
    if how == "comment":
        return "".join(lines[1:])
    if how == "negative":
        fields = lines[10].split(",")
        fields[3] = "-" + fields[3]
        lines[10] = ",".join(fields)
        return "".join(lines)
    if how == "nan":
        fields = lines[10].split(",")
        fields[4] = "nan"
        lines[10] = ",".join(fields)
        return "".join(lines)
    return ""


@pytest.mark.parametrize("how, message", [
    ("short", r"truncated, \d+ rows where the comment line gives \d+"),
    ("cut", r"line \d+: (\d+ fields|unparsed line)|truncated"),
    ("garbled", r"line 11: unparsed line"),
    ("header", r"header .* is not l_um,"),
    ("comment", r"first line is not the comment written by matchcells.sizing.gmid"),
    ("negative", r"line 11: id_a_per_um=-\S+ is not positive"),
    ("nan", r"line 11: value not finite"),
    ("empty", r"truncated, no header line"),
])
def test_damaged_table_fails_to_load(tmp_path, how, message):
    path = tmp_path / "nmos_tt.csv"
    path.write_text(damaged((gmid.TABLES / "nmos_tt.csv").read_text(), how))
    with pytest.raises(TableError, match=message) as error:
        gmid.load_table(path)
    assert str(path) in str(error.value)


# generator failures
def sweep_text(drop=None, garble=False, points=gmid.VGS_POINTS):
    model = gmid.MOS_MODELS["nmos"]
    names = [name for name in gmid.QUANTITIES if name != drop]
    lines = [" ".join(["v-sweep"] + [f"@n.x1.n{model}[{name}]" for name in names])]
    for step in range(points):
        vgs = step * gmid.VGS_STEP_V
        values = {"vgs": vgs, "vds": 0.6, "ids": 1e-9 * (step + 1), "gm": 1e-8, "gds": 1e-10,
                  "vth": 0.2, "vdss": 0.1}
        lines.append(" ".join(f"{value:.8e}" for value in [vgs] + [values[name] for name in names]))
    if garble:
        lines[5] = lines[5].replace("e", "?", 1)
    return "\n".join(lines) + "\n"


def test_sweep_parser_reads_a_clean_file():
    data = gmid.parse_sweep(sweep_text(), gmid.MOS_MODELS["nmos"], 0.6)
    assert len(data["vgs"]) == gmid.VGS_POINTS


@pytest.mark.parametrize("text, message", [
    (sweep_text(drop="vdss"), r"lacks \['@n\.x1\.nsg13_lv_nmos\[vdss\]'\]"),
    (sweep_text(garble=True), r"line 6: unparsed line"),
    (sweep_text(points=50), r"50 sweep points, expected 101"),
    ("", r"empty"),
])
def test_sweep_parser_rejects_bad_output(text, message):
    with pytest.raises(TableError, match=message):
        gmid.parse_sweep(text, gmid.MOS_MODELS["nmos"], 0.6)


def test_failed_simulation_raises():
    deck = gmid.deck_text("nmos", "tt", 1.0).replace("mos_tt", "mos_none")
    with pytest.raises(TableError, match=r"ngspice"):
        gmid.run_deck(deck, outputs=gmid.OUTPUTS)


def test_failed_sweep_writes_no_table(tmp_path, monkeypatch):
    def failing(kind, condition, length_um):
        raise TableError(f"{kind} {condition} L={length_um:g}u: planted failure")

    monkeypatch.setattr(gmid, "sweep", failing)
    with pytest.raises(TableError, match="planted failure"):
        gmid.write_tables(tmp_path)
    assert gmid.main([str(tmp_path)]) == 1
    assert list(tmp_path.iterdir()) == []
